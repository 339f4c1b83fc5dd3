v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {M2, M3: 48 fingers of 7.2 um at L 0.2, 69 um2 a switch. The extraction gives one device a finger, so 7.2 um rather than 3.6 um fingers halve the drawn core's simulation time. L 0.2 rather than 0.15 halves the output conductance that both switches put across the IF during the LO overlap, which set most of the supply dependence of the gain} 60 -80 0 0 0.2 0.2 {}
T {Cc 0.22 pF (10.5 um square) against about 0.55 pF of gate and drawn wiring: the extracted core then keeps about 0.45 V of differential amplitude and more than 15 V/ns at the crossing} -160 -260 0 0 0.2 0.2 {}
T {Rb 1 kohm: nine times the gate node reactance at the LO, 0.6 ns to VLO, 4 nV per root Hz at the gate} -560 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M2 L=0.2 W=345.6 nf=48 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=IF_P}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=GP}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=TAIL}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M3 L=0.2 W=345.6 nf=48 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=IF_N}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=GN}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 lab=TAIL}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -100 -200 0 0 {name=CCP model=cap_mim_m3_1 W=10.5 L=10.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -100 -230 0 0 {name=l9 lab=LOB_P}
C {devices/lab_pin.sym} -100 -170 0 0 {name=l10 lab=GP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -200 0 0 {name=CCN model=cap_mim_m3_1 W=10.5 L=10.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -230 0 0 {name=l11 lab=LOB_N}
C {devices/lab_pin.sym} 200 -170 0 0 {name=l12 lab=GN}
C {sky130_fd_pr/res_high_po_1p41.sym} -300 0 0 0 {name=RBP L=3.1 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -300 -30 0 0 {name=l13 lab=VLO}
C {devices/lab_pin.sym} -300 30 0 0 {name=l14 lab=GP}
C {devices/lab_pin.sym} -320 0 0 0 {name=l15 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 500 0 0 0 {name=RBN L=3.1 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l16 lab=VLO}
C {devices/lab_pin.sym} 500 30 0 0 {name=l17 lab=GN}
C {devices/lab_pin.sym} 480 0 0 0 {name=l18 lab=VSS}
C {devices/iopin.sym} -700 -200 0 0 {name=p1 lab=TAIL}
C {devices/iopin.sym} -700 -180 0 0 {name=p2 lab=LOB_P}
C {devices/iopin.sym} -700 -160 0 0 {name=p3 lab=LOB_N}
C {devices/iopin.sym} -700 -140 0 0 {name=p4 lab=VLO}
C {devices/iopin.sym} -700 -120 0 0 {name=p5 lab=IF_P}
C {devices/iopin.sym} -700 -100 0 0 {name=p6 lab=IF_N}
C {devices/iopin.sym} -700 -80 0 0 {name=p7 lab=VSS}
