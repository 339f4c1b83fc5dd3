v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {M1: 22 fingers of 5 um at L 0.15, 2.3 mA from the mirror,
2.4 mA with the LO running (gm 24 mS, Cgs 86 fF)} 700 50 0 0 0.2 0.2 {}
T {Cadd 0.40 pF: Ct 0.49 pF, F_M1 1.5 by eq. 2.20,
Lg + Ls 9.4 nH, gain window 22 to 27 dB} 300 90 0 0 0.2 0.2 {}
T {C1 2.9 pF: DC block, 23 ohm of reactance
at 2.45 GHz, taken up by Lg} -170 -70 0 0 0.2 0.2 {}
T {R_A 10 kohm: more than 100 times the input Q squared
times Rs, 35 ns with C1 and Ct} 220 -140 0 0 0.2 0.2 {}
C {devices/iopin.sym} -200 0 0 1 {name=p1 lab=RF_IN}
C {devices/iopin.sym} -200 180 0 1 {name=p2 lab=RF_LS}
C {devices/iopin.sym} 820 -60 0 0 {name=p3 lab=TAIL}
C {devices/iopin.sym} -200 -180 0 1 {name=p4 lab=VG}
C {devices/iopin.sym} -200 260 0 1 {name=p5 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 3 0 {name=C1 model=cap_mim_m3_1 W=38 L=38 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p69.sym} 100 -110 0 0 {name=RA L=20 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 60 -110 0 0 {name=l1 lab=VSS}
C {devices/lab_pin.sym} 200 0 0 0 {name=l2 lab=G1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 100 0 0 {name=CADD model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 620 0 0 0 {name=M1 L=0.15 W=110 nf=22 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -200 0 -30 0 {lab=RF_IN}
N 30 0 100 0 {lab=G1}
N 100 0 200 0 {lab=G1}
N 200 0 600 0 {lab=G1}
N 100 -80 100 0 {lab=G1}
N 200 0 200 70 {lab=G1}
N -200 -180 100 -180 {lab=VG}
N 100 -180 100 -140 {lab=VG}
N 60 -110 80 -110 {lab=VSS}
N 640 -60 640 -30 {lab=TAIL}
N 640 -60 820 -60 {lab=TAIL}
N 200 130 200 180 {lab=RF_LS}
N -200 180 200 180 {lab=RF_LS}
N 200 180 640 180 {lab=RF_LS}
N 640 30 640 180 {lab=RF_LS}
N 640 0 680 0 {lab=VSS}
N 680 0 680 260 {lab=VSS}
N -200 260 680 260 {lab=VSS}
