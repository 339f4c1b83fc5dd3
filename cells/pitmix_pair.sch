v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {M2, M3: 48 fingers of 7.2 um at L 0.2, 69 um2 a switch. The extraction gives
one device a finger, so 7.2 um rather than 3.6 um fingers halve the drawn core's
simulation time. L 0.2 rather than 0.15 halves the output conductance that both
switches put across the IF during the LO overlap, which set most of the supply
dependence of the gain} -280 -250 0 0 0.2 0.2 {}
T {Cc 0.22 pF (10.5 um square) against about 0.55 pF of gate
and drawn wiring: the extracted core then keeps about 0.45 V
of differential amplitude and more than 15 V/ns at the crossing} -640 -80 0 0 0.2 0.2 {}
T {Rb 1 kohm: nine times the gate node
reactance at the LO, 0.6 ns to VLO,
4 nV per root Hz at the gate} -640 110 0 0 0.2 0.2 {}
C {devices/iopin.sym} 60 130 0 0 {name=p1 lab=TAIL}
C {devices/iopin.sym} -600 0 0 1 {name=p2 lab=LOB_P}
C {devices/iopin.sym} 600 0 0 0 {name=p3 lab=LOB_N}
C {devices/iopin.sym} -600 200 0 1 {name=p4 lab=VLO}
C {devices/iopin.sym} -320 -120 0 1 {name=p5 lab=IF_P}
C {devices/iopin.sym} 320 -120 0 0 {name=p6 lab=IF_N}
C {devices/iopin.sym} -600 280 0 1 {name=p7 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -200 0 0 0 {name=M2 L=0.2 W=345.6 nf=48 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 1 {name=M3 L=0.2 W=345.6 nf=48 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -440 0 3 0 {name=CCP model=cap_mim_m3_1 W=10.5 L=10.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 0 1 1 {name=CCN model=cap_mim_m3_1 W=10.5 L=10.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po_1p41.sym} -340 60 2 0 {name=RBP L=3.1 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 340 60 2 1 {name=RBN L=3.1 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -260 0 0 0 {name=l1 lab=GP}
C {devices/lab_pin.sym} 260 0 0 1 {name=l2 lab=GN}
C {devices/lab_pin.sym} -140 0 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 140 0 0 0 {name=l4 lab=VSS}
C {devices/lab_pin.sym} -300 60 0 1 {name=l5 lab=VSS}
C {devices/lab_pin.sym} 300 60 0 0 {name=l6 lab=VSS}
N -600 0 -470 0 {lab=LOB_P}
N -410 0 -340 0 {lab=GP}
N -340 0 -260 0 {lab=GP}
N -260 0 -220 0 {lab=GP}
N -340 0 -340 30 {lab=GP}
N 600 0 470 0 {lab=LOB_N}
N 410 0 340 0 {lab=GN}
N 340 0 260 0 {lab=GN}
N 260 0 220 0 {lab=GN}
N 340 0 340 30 {lab=GN}
N -180 -120 -180 -30 {lab=IF_P}
N -320 -120 -180 -120 {lab=IF_P}
N 180 -120 180 -30 {lab=IF_N}
N 180 -120 320 -120 {lab=IF_N}
N -180 30 -180 60 {lab=TAIL}
N 180 30 180 60 {lab=TAIL}
N -180 60 0 60 {lab=TAIL}
N 0 60 180 60 {lab=TAIL}
N 0 60 0 130 {lab=TAIL}
N 0 130 60 130 {lab=TAIL}
N -180 0 -140 0 {lab=VSS}
N 180 0 140 0 {lab=VSS}
N -320 60 -300 60 {lab=VSS}
N 320 60 300 60 {lab=VSS}
N -340 90 -340 200 {lab=VLO}
N 340 90 340 200 {lab=VLO}
N -600 200 -340 200 {lab=VLO}
N -340 200 340 200 {lab=VLO}
