v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {every stage repeats one unit inverter (n 3.5/0.15, p 8/0.15 in two fingers) instead of widening it with nf, so all stages share one trip point and the DC-coupled chain rests where RFBP, RFBN hold the first stage} 180 -340 0 0 0.2 0.2 {}
T {no termination on LO_P, LO_N: each pin sees CIN in series with the first gate (some 10 fF), so the 50 ohm source delivers nearly its open-circuit 0.4 V} -420 -340 0 0 0.2 0.2 {}
T {CIN 10x10 um, 0.2 pF: large against the first gate, so 0.38 V of the 0.4 V drive reaches it} -420 60 0 0 0.2 0.2 {}
T {RFBP, RFBN W 0.35 L 10, about 11 kohm: sets the DC point only. Kept low for its thermal noise (13 nV/rtHz) and a 2.4 ns bias time constant} 20 -300 0 0 0.2 0.2 {}
T {1 unit: 1.7 um2 of gate. A second unit lowers the 1 MHz noise by about 11 percent for 0.2 mW more} 180 130 0 0 0.2 0.2 {}
T {1 unit: light load on the first stage} 430 130 0 0 0.2 0.2 {}
T {3 units: fanout 3 from stage 2, 1.7 into stage 4} 680 130 0 0 0.2 0.2 {}
T {5 units: edge into Cc, keeps 10 V/ns at the switch gates at ss, 85 C, 1.62 V} 930 130 0 0 0.2 0.2 {}
T {N chain: same sizes and reasons as the P chain, no coupling between the two} -420 360 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -260 0 0 {name=p1 lab=LO_P}
C {devices/ipin.sym} -400 -230 0 0 {name=p2 lab=LO_N}
C {devices/opin.sym} -340 -200 0 0 {name=p3 lab=LOB_P}
C {devices/opin.sym} -340 -170 0 0 {name=p4 lab=LOB_N}
C {devices/iopin.sym} -400 -140 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -400 -110 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CINP model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=LO_P}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=IN1_P}
C {sky130_fd_pr/res_high_po.sym} 100 -200 0 0 {name=RFBP W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 -230 0 1 {name=l3 lab=OUT1_P}
C {devices/lab_pin.sym} 100 -170 0 1 {name=l4 lab=IN1_P}
C {devices/lab_pin.sym} 80 -200 0 0 {name=l5 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -60 0 0 {name=MP1P L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -90 0 1 {name=l6 lab=VDD}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l7 lab=OUT1_P}
C {devices/lab_pin.sym} 180 -60 0 0 {name=l8 lab=IN1_P}
C {devices/lab_pin.sym} 220 -60 0 1 {name=l9 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 60 0 0 {name=MN1P L=0.15 W=3.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 30 0 1 {name=l10 lab=OUT1_P}
C {devices/lab_pin.sym} 220 90 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 180 60 0 0 {name=l12 lab=IN1_P}
C {devices/lab_pin.sym} 220 60 0 1 {name=l13 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 450 -60 0 0 {name=MP2P L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 470 -90 0 1 {name=l14 lab=VDD}
C {devices/lab_pin.sym} 470 -30 0 1 {name=l15 lab=OUT2_P}
C {devices/lab_pin.sym} 430 -60 0 0 {name=l16 lab=OUT1_P}
C {devices/lab_pin.sym} 470 -60 0 1 {name=l17 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 450 60 0 0 {name=MN2P L=0.15 W=3.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 470 30 0 1 {name=l18 lab=OUT2_P}
C {devices/lab_pin.sym} 470 90 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 430 60 0 0 {name=l20 lab=OUT1_P}
C {devices/lab_pin.sym} 470 60 0 1 {name=l21 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 700 -60 0 0 {name=MP3P[2:0] L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -90 0 1 {name=l22 lab=VDD}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l23 lab=OUT3_P}
C {devices/lab_pin.sym} 680 -60 0 0 {name=l24 lab=OUT2_P}
C {devices/lab_pin.sym} 720 -60 0 1 {name=l25 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 60 0 0 {name=MN3P[2:0] L=0.15 W=3.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 30 0 1 {name=l26 lab=OUT3_P}
C {devices/lab_pin.sym} 720 90 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 680 60 0 0 {name=l28 lab=OUT2_P}
C {devices/lab_pin.sym} 720 60 0 1 {name=l29 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 950 -60 0 0 {name=MP4P[4:0] L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 970 -90 0 1 {name=l30 lab=VDD}
C {devices/lab_pin.sym} 970 -30 0 1 {name=l31 lab=LOB_P}
C {devices/lab_pin.sym} 930 -60 0 0 {name=l32 lab=OUT3_P}
C {devices/lab_pin.sym} 970 -60 0 1 {name=l33 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 950 60 0 0 {name=MN4P[4:0] L=0.15 W=3.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 970 30 0 1 {name=l34 lab=LOB_P}
C {devices/lab_pin.sym} 970 90 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 930 60 0 0 {name=l36 lab=OUT3_P}
C {devices/lab_pin.sym} 970 60 0 1 {name=l37 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 500 0 0 {name=CINN model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 470 0 0 {name=l38 lab=LO_N}
C {devices/lab_pin.sym} 0 530 0 0 {name=l39 lab=IN1_N}
C {sky130_fd_pr/res_high_po.sym} 100 300 0 0 {name=RFBN W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 270 0 1 {name=l40 lab=OUT1_N}
C {devices/lab_pin.sym} 100 330 0 1 {name=l41 lab=IN1_N}
C {devices/lab_pin.sym} 80 300 0 0 {name=l42 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 440 0 0 {name=MP1N L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 410 0 1 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 220 470 0 1 {name=l44 lab=OUT1_N}
C {devices/lab_pin.sym} 180 440 0 0 {name=l45 lab=IN1_N}
C {devices/lab_pin.sym} 220 440 0 1 {name=l46 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 560 0 0 {name=MN1N L=0.15 W=3.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 530 0 1 {name=l47 lab=OUT1_N}
C {devices/lab_pin.sym} 220 590 0 1 {name=l48 lab=VSS}
C {devices/lab_pin.sym} 180 560 0 0 {name=l49 lab=IN1_N}
C {devices/lab_pin.sym} 220 560 0 1 {name=l50 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 450 440 0 0 {name=MP2N L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 470 410 0 1 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 470 470 0 1 {name=l52 lab=OUT2_N}
C {devices/lab_pin.sym} 430 440 0 0 {name=l53 lab=OUT1_N}
C {devices/lab_pin.sym} 470 440 0 1 {name=l54 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 450 560 0 0 {name=MN2N L=0.15 W=3.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 470 530 0 1 {name=l55 lab=OUT2_N}
C {devices/lab_pin.sym} 470 590 0 1 {name=l56 lab=VSS}
C {devices/lab_pin.sym} 430 560 0 0 {name=l57 lab=OUT1_N}
C {devices/lab_pin.sym} 470 560 0 1 {name=l58 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 700 440 0 0 {name=MP3N[2:0] L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 410 0 1 {name=l59 lab=VDD}
C {devices/lab_pin.sym} 720 470 0 1 {name=l60 lab=OUT3_N}
C {devices/lab_pin.sym} 680 440 0 0 {name=l61 lab=OUT2_N}
C {devices/lab_pin.sym} 720 440 0 1 {name=l62 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 560 0 0 {name=MN3N[2:0] L=0.15 W=3.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 530 0 1 {name=l63 lab=OUT3_N}
C {devices/lab_pin.sym} 720 590 0 1 {name=l64 lab=VSS}
C {devices/lab_pin.sym} 680 560 0 0 {name=l65 lab=OUT2_N}
C {devices/lab_pin.sym} 720 560 0 1 {name=l66 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 950 440 0 0 {name=MP4N[4:0] L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 970 410 0 1 {name=l67 lab=VDD}
C {devices/lab_pin.sym} 970 470 0 1 {name=l68 lab=LOB_N}
C {devices/lab_pin.sym} 930 440 0 0 {name=l69 lab=OUT3_N}
C {devices/lab_pin.sym} 970 440 0 1 {name=l70 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 950 560 0 0 {name=MN4N[4:0] L=0.15 W=3.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 970 530 0 1 {name=l71 lab=LOB_N}
C {devices/lab_pin.sym} 970 590 0 1 {name=l72 lab=VSS}
C {devices/lab_pin.sym} 930 560 0 0 {name=l73 lab=OUT3_N}
C {devices/lab_pin.sym} 970 560 0 1 {name=l74 lab=VSS}
