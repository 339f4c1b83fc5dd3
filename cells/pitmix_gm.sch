v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {M1: 22 fingers of 5 um at L 0.15, 2.3 mA from the mirror, 2.4 mA with the LO running (gm 24 mS, Cgs 86 fF)} 60 -60 0 0 0.2 0.2 {}
T {Cadd 0.40 pF: Ct 0.49 pF, F_M1 1.5 by eq. 2.20, Lg + Ls 9.4 nH, gain window 22 to 27 dB} -60 160 0 0 0.2 0.2 {}
T {C1 2.9 pF: DC block, 23 ohm of reactance at 2.45 GHz, taken up by Lg} -380 -100 0 0 0.2 0.2 {}
T {R_A 10 kohm: more than 100 times the input Q squared times Rs, 35 ns with C1 and Ct} -620 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=110 nf=22 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=TAIL}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=G1}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=RF_LS}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -100 200 0 0 {name=CADD model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -100 170 0 0 {name=l5 lab=G1}
C {devices/lab_pin.sym} -100 230 0 0 {name=l6 lab=RF_LS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 0 0 0 {name=C1 model=cap_mim_m3_1 W=38 L=38 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -300 -30 0 0 {name=l7 lab=RF_IN}
C {devices/lab_pin.sym} -300 30 0 0 {name=l8 lab=G1}
C {sky130_fd_pr/res_high_po_0p69.sym} -500 0 0 0 {name=RA L=20 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -500 -30 0 0 {name=l9 lab=VG}
C {devices/lab_pin.sym} -500 30 0 0 {name=l10 lab=G1}
C {devices/lab_pin.sym} -520 0 0 0 {name=l11 lab=VSS}
C {devices/iopin.sym} -700 -200 0 0 {name=p1 lab=RF_IN}
C {devices/iopin.sym} -700 -180 0 0 {name=p2 lab=RF_LS}
C {devices/iopin.sym} -700 -160 0 0 {name=p3 lab=TAIL}
C {devices/iopin.sym} -700 -140 0 0 {name=p4 lab=VG}
C {devices/iopin.sym} -700 -120 0 0 {name=p5 lab=VSS}
