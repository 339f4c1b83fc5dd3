v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {RF 5 kohm with CVG:
filters the replica's
noise before R_A} -350 -170 0 0 0.2 0.2 {}
T {MST: start-up, on only
while IREF sits above VLO,
which happens when the mirror
has no current. LVT and 16 um
wide, so that it lifts VLO to
the cascodes' turn-on with the
least supply on a slow ramp} 430 -190 0 0 0.2 0.2 {}
T {RX 2.2 kohm (L 8.5): TAIL near Vdsat of M1 plus 0.18 V
at the LO crossing on the extracted core at typical,
which leaves the rest of the stack to the switches
at ss, 85 C and 1.62 V} 260 150 0 0 0.2 0.2 {}
T {MPD, MPM LVT at L 1: the standard pfet's 1.15 V threshold
at ss and -20 C kept the VLO branch off below 1.45 V of supply.
MPM is 6 percent narrower than MPD because MSC now stays
saturated and M1C copies IREF in full, so VLO keeps its value} 1070 -300 0 0 0.2 0.2 {}
T {MSR, MSC, MSD: 4 fingers of the switch finger,
the current density of one switch at the LO crossing} 1070 -40 0 0 0.2 0.2 {}
T {M1R, M1C: one finger of M1, so M1 runs
at 22 times IREF with the same Vds} 1070 90 0 0 0.2 0.2 {}
C {devices/iopin.sym} -360 -200 0 1 {name=p1 lab=IREF}
C {devices/iopin.sym} -360 0 0 1 {name=p2 lab=VG}
C {devices/iopin.sym} 760 -120 0 0 {name=p3 lab=VLO}
C {devices/iopin.sym} -360 -320 0 1 {name=p4 lab=VDD}
C {devices/iopin.sym} -360 320 0 1 {name=p5 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} -120 -100 0 0 {name=RF L=22 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -160 -100 0 0 {name=l1 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -120 80 0 0 {name=CVG model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 180 -40 0 1 {name=MSR L=0.2 W=28.8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -40 0 0 {name=l2 lab=VSS}
C {devices/lab_pin.sym} 160 20 0 0 {name=l3 lab=TR}
C {sky130_fd_pr/nfet_01v8.sym} 140 80 0 0 {name=M1R L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 200 80 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 -200 0 0 {name=MST L=1 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 -200 0 1 {name=l5 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 660 -260 0 1 {name=MPM L=1 W=18.8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 660 20 0 1 {name=MSD L=0.2 W=28.8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 600 20 0 0 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 640 100 0 0 {name=l7 lab=X}
C {sky130_fd_pr/res_high_po_1p41.sym} 640 180 0 0 {name=RX L=8.5 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 180 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 40 0 0 {name=CVLO model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 940 -260 0 0 {name=MPD L=1 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 840 -260 0 0 {name=l9 lab=PD}
C {sky130_fd_pr/nfet_01v8.sym} 940 -10 0 0 {name=MSC L=0.2 W=28.8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -10 0 1 {name=l10 lab=VSS}
C {devices/lab_pin.sym} 960 50 0 0 {name=l11 lab=TC}
C {sky130_fd_pr/nfet_01v8.sym} 940 110 0 0 {name=M1C L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 110 0 0 {name=l12 lab=IREF}
C {devices/lab_pin.sym} 1000 110 0 1 {name=l13 lab=VSS}
N -360 -320 340 -320 {lab=VDD}
N 340 -320 600 -320 {lab=VDD}
N 600 -320 640 -320 {lab=VDD}
N 640 -320 960 -320 {lab=VDD}
N 960 -320 1000 -320 {lab=VDD}
N -360 320 -120 320 {lab=VSS}
N -120 320 160 320 {lab=VSS}
N 160 320 640 320 {lab=VSS}
N 640 320 840 320 {lab=VSS}
N 840 320 960 320 {lab=VSS}
N -360 -200 -120 -200 {lab=IREF}
N -120 -200 40 -200 {lab=IREF}
N 40 -200 160 -200 {lab=IREF}
N 160 -200 300 -200 {lab=IREF}
N -120 -200 -120 -130 {lab=IREF}
N 40 -200 40 80 {lab=IREF}
N 40 80 120 80 {lab=IREF}
N 160 -200 160 -70 {lab=IREF}
N -160 -100 -140 -100 {lab=VSS}
N -120 -70 -120 0 {lab=VG}
N -120 0 -120 50 {lab=VG}
N -360 0 -120 0 {lab=VG}
N -120 110 -120 320 {lab=VSS}
N 160 -40 120 -40 {lab=VSS}
N 160 -10 160 20 {lab=TR}
N 160 20 160 50 {lab=TR}
N 160 80 200 80 {lab=VSS}
N 160 110 160 320 {lab=VSS}
N 340 -230 340 -320 {lab=VDD}
N 340 -200 380 -200 {lab=VSS}
N 340 -170 340 -40 {lab=VLO}
N 200 -40 340 -40 {lab=VLO}
N 340 -40 640 -40 {lab=VLO}
N 640 -290 640 -320 {lab=VDD}
N 640 -260 600 -260 {lab=VDD}
N 600 -260 600 -320 {lab=VDD}
N 640 -230 640 -40 {lab=VLO}
N 640 -40 640 -10 {lab=VLO}
N 640 -10 680 -10 {lab=VLO}
N 680 -10 680 20 {lab=VLO}
N 680 -10 760 -10 {lab=VLO}
N 760 -10 840 -10 {lab=VLO}
N 840 -10 920 -10 {lab=VLO}
N 760 -10 760 -120 {lab=VLO}
N 840 -10 840 10 {lab=VLO}
N 840 70 840 320 {lab=VSS}
N 640 20 600 20 {lab=VSS}
N 640 50 640 100 {lab=X}
N 640 100 640 150 {lab=X}
N 620 180 600 180 {lab=VSS}
N 640 210 640 320 {lab=VSS}
N 680 -260 840 -260 {lab=PD}
N 840 -260 920 -260 {lab=PD}
N 840 -180 840 -260 {lab=PD}
N 960 -180 840 -180 {lab=PD}
N 960 -230 960 -180 {lab=PD}
N 960 -180 960 -40 {lab=PD}
N 960 -290 960 -320 {lab=VDD}
N 960 -260 1000 -260 {lab=VDD}
N 1000 -260 1000 -320 {lab=VDD}
N 960 -10 1000 -10 {lab=VSS}
N 960 20 960 50 {lab=TC}
N 960 50 960 80 {lab=TC}
N 900 110 920 110 {lab=IREF}
N 960 110 1000 110 {lab=VSS}
N 960 140 960 320 {lab=VSS}
