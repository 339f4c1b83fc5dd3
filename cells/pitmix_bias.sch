v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {MSR, MSC, MSD: 4 fingers of the switch finger, the current density of one switch at the LO crossing} 0 -200 0 0 0.2 0.2 {}
T {M1R, M1C: one finger of M1, so M1 runs at 22 times IREF with the same Vds} 0 180 0 0 0.2 0.2 {}
T {RX 2.2 kohm (L 8.5): TAIL near Vdsat of M1 plus 0.18 V at the LO crossing on the extracted core at typical, which leaves the rest of the stack to the switches at ss, 85 C and 1.62 V} 1200 100 0 0 0.2 0.2 {}
T {RF 5 kohm with CVG: filters the replica's noise before R_A} 1400 -200 0 0 0.2 0.2 {}
T {MPD, MPM at L 0.5: 100 uA copy for the VLO branch} 800 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MSR L=0.2 W=28.8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=IREF}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=VLO}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=TR}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=M1R L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 90 0 0 {name=l5 lab=TR}
C {devices/lab_pin.sym} -20 120 0 0 {name=l6 lab=IREF}
C {devices/lab_pin.sym} 20 150 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 120 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MSC L=0.2 W=28.8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l9 lab=PD}
C {devices/lab_pin.sym} 280 0 0 0 {name=l10 lab=VLO}
C {devices/lab_pin.sym} 320 30 0 0 {name=l11 lab=TC}
C {devices/lab_pin.sym} 320 0 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 120 0 0 {name=M1C L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 90 0 0 {name=l13 lab=TC}
C {devices/lab_pin.sym} 280 120 0 0 {name=l14 lab=IREF}
C {devices/lab_pin.sym} 320 150 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 320 120 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=MPD L=0.5 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -70 0 0 {name=l17 lab=PD}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l18 lab=PD}
C {devices/lab_pin.sym} 620 -130 0 0 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 620 -100 0 0 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 -100 0 0 {name=MPM L=0.5 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -70 0 0 {name=l21 lab=VLO}
C {devices/lab_pin.sym} 880 -100 0 0 {name=l22 lab=PD}
C {devices/lab_pin.sym} 920 -130 0 0 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 920 -100 0 0 {name=l24 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=MSD L=0.2 W=28.8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 70 0 0 {name=l25 lab=VLO}
C {devices/lab_pin.sym} 880 100 0 0 {name=l26 lab=VLO}
C {devices/lab_pin.sym} 920 130 0 0 {name=l27 lab=X}
C {devices/lab_pin.sym} 920 100 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1100 100 0 0 {name=RX L=8.5 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 70 0 0 {name=l29 lab=X}
C {devices/lab_pin.sym} 1100 130 0 0 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 1080 100 0 0 {name=l31 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1300 -100 0 0 {name=RF L=22 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 -130 0 0 {name=l32 lab=IREF}
C {devices/lab_pin.sym} 1300 -70 0 0 {name=l33 lab=VG}
C {devices/lab_pin.sym} 1280 -100 0 0 {name=l34 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -100 0 0 {name=CVG model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -130 0 0 {name=l35 lab=VG}
C {devices/lab_pin.sym} 1500 -70 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 100 0 0 {name=CVLO model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 70 0 0 {name=l37 lab=VLO}
C {devices/lab_pin.sym} 1500 130 0 0 {name=l38 lab=VSS}
T {MST: start-up, on only while IREF sits above VLO, which happens when the mirror has no current} 600 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=MST L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 0 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 580 300 0 0 {name=l40 lab=IREF}
C {devices/lab_pin.sym} 620 330 0 0 {name=l41 lab=VLO}
C {devices/lab_pin.sym} 620 300 0 0 {name=l42 lab=VSS}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=IREF}
C {devices/iopin.sym} -400 -180 0 0 {name=p2 lab=VG}
C {devices/iopin.sym} -400 -160 0 0 {name=p3 lab=VLO}
C {devices/iopin.sym} -400 -140 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -400 -120 0 0 {name=p5 lab=VSS}
