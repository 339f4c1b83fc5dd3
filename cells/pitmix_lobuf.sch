v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {no termination on LO_P, LO_N: each pin sees CIN in
series with the first gate (some 10 fF), so the 50 ohm
source delivers nearly its open-circuit 0.4 V} -480 -330 0 0 0.2 0.2 {}
T {every stage repeats one unit inverter (n 3.5/0.15, p 8/0.15 in two fingers)
instead of widening it with nf, so stages 1 to 3 share one trip point and the
DC-coupled chain rests where RFBP, RFBN hold the first stage} 200 -330 0 0 0.2 0.2 {}
T {RFBP, RFBN W 0.35 L 10, about 11 kohm: sets the DC
point only. Kept low for its thermal noise (13 nV/rtHz)
and a 2.4 ns bias time constant} -480 -170 0 0 0.2 0.2 {}
T {CIN 10x10 um, 0.2 pF: large
against the first gate, so 0.38 V
of the 0.4 V drive reaches it} -480 40 0 0 0.2 0.2 {}
T {N chain: same sizes and reasons as the P
chain, no coupling between the two} -480 330 0 0 0.2 0.2 {}
T {MPUP, MPUN: 3 more pull-up units on stage 4, so LOB
rises faster than it falls and the switch gates cross
near their high level. TAIL then dips less at each
crossing, and its 2 LO ripple, which reaches RF_IN
through Cgd of M1, falls by 7 to 11 dB} 1000 -330 0 0 0.2 0.2 {}
T {3 units: 5.1 um2 of gate. Against 1 unit the
model's DSB noise figure at ss, -20 C and
1.62 V falls from 13.6 to 6.9 dB (buffer term
18.9 to 0.75) for 1.0 mW more} -60 180 0 0 0.2 0.2 {}
T {3 units: fanout 1 into stage 3, so its edge
stays sharp at ss, where a slow edge here
turned the first stage's flicker into
switching jitter} 240 180 0 0 0.2 0.2 {}
T {3 units: fanout 1.7 into stage 4} 540 180 0 0 0.2 0.2 {}
T {5 units: edge into Cc, keeps 10 V/ns at the
switch gates at ss, 85 C, 1.62 V} 840 180 0 0 0.2 0.2 {}
C {devices/ipin.sym} -420 0 0 0 {name=p1 lab=LO_P}
C {devices/ipin.sym} -420 480 0 0 {name=p2 lab=LO_N}
C {devices/opin.sym} 1000 0 0 0 {name=p3 lab=LOB_P}
C {devices/opin.sym} 1000 480 0 0 {name=p4 lab=LOB_N}
C {devices/iopin.sym} -640 -200 0 1 {name=p5 lab=VDD}
C {devices/iopin.sym} -640 640 0 1 {name=p6 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -260 0 3 0 {name=CINP model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} -100 -120 0 0 {name=RFBP W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -140 -120 0 0 {name=l1 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=MP1P[2:0] L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MN1P[2:0] L=0.15 W=3.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 300 -60 0 0 {name=MP2P[2:0] L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 60 0 0 {name=MN2P[2:0] L=0.15 W=3.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 600 -60 0 0 {name=MP3P[2:0] L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 60 0 0 {name=MN3P[2:0] L=0.15 W=3.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 900 -60 0 0 {name=MP4P[4:0] L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 60 0 0 {name=MN4P[4:0] L=0.15 W=3.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -100 0 0 0 {name=l2 lab=IN1_P}
C {devices/lab_pin.sym} 260 0 0 0 {name=l3 lab=OUT1_P}
C {devices/lab_pin.sym} 560 0 0 0 {name=l4 lab=OUT2_P}
C {devices/lab_pin.sym} 860 0 0 0 {name=l5 lab=OUT3_P}
C {sky130_fd_pr/pfet_01v8.sym} 1060 -100 0 0 {name=MPUP[2:0] L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 -100 0 0 {name=l6 lab=OUT3_P}
C {devices/lab_pin.sym} 1080 -70 0 1 {name=l7 lab=LOB_P}
C {devices/lab_pin.sym} 1080 -130 0 1 {name=l8 lab=VDD}
C {devices/lab_pin.sym} 1080 -100 0 1 {name=l9 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} -260 480 3 0 {name=CINN model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} -100 360 0 0 {name=RFBN W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -140 360 0 0 {name=l10 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 420 0 0 {name=MP1N[2:0] L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 540 0 0 {name=MN1N[2:0] L=0.15 W=3.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 300 420 0 0 {name=MP2N[2:0] L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 540 0 0 {name=MN2N[2:0] L=0.15 W=3.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 600 420 0 0 {name=MP3N[2:0] L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 540 0 0 {name=MN3N[2:0] L=0.15 W=3.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 900 420 0 0 {name=MP4N[4:0] L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 540 0 0 {name=MN4N[4:0] L=0.15 W=3.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -100 480 0 0 {name=l11 lab=IN1_N}
C {devices/lab_pin.sym} 260 480 0 0 {name=l12 lab=OUT1_N}
C {devices/lab_pin.sym} 560 480 0 0 {name=l13 lab=OUT2_N}
C {devices/lab_pin.sym} 860 480 0 0 {name=l14 lab=OUT3_N}
C {sky130_fd_pr/pfet_01v8.sym} 1060 380 0 0 {name=MPUN[2:0] L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 380 0 0 {name=l15 lab=OUT3_N}
C {devices/lab_pin.sym} 1080 410 0 1 {name=l16 lab=LOB_N}
C {devices/lab_pin.sym} 1080 350 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 1080 380 0 1 {name=l18 lab=VDD}
N -420 0 -290 0 {lab=LO_P}
N -120 -120 -140 -120 {lab=VSS}
N -230 0 -100 0 {lab=IN1_P}
N -100 -90 -100 0 {lab=IN1_P}
N -20 -60 -40 -60 {lab=IN1_P}
N -40 -60 -40 0 {lab=IN1_P}
N -40 0 -40 60 {lab=IN1_P}
N -40 60 -20 60 {lab=IN1_P}
N 20 -30 20 0 {lab=OUT1_P}
N 20 0 20 30 {lab=OUT1_P}
N 20 -60 50 -60 {lab=VDD}
N 50 -60 50 -90 {lab=VDD}
N 50 -90 20 -90 {lab=VDD}
N 20 -90 20 -200 {lab=VDD}
N 20 60 50 60 {lab=VSS}
N 50 60 50 90 {lab=VSS}
N 50 90 20 90 {lab=VSS}
N 20 90 20 160 {lab=VSS}
N 280 -60 260 -60 {lab=OUT1_P}
N 260 -60 260 0 {lab=OUT1_P}
N 260 0 260 60 {lab=OUT1_P}
N 260 60 280 60 {lab=OUT1_P}
N 320 -30 320 0 {lab=OUT2_P}
N 320 0 320 30 {lab=OUT2_P}
N 320 -60 350 -60 {lab=VDD}
N 350 -60 350 -90 {lab=VDD}
N 350 -90 320 -90 {lab=VDD}
N 320 -90 320 -200 {lab=VDD}
N 320 60 350 60 {lab=VSS}
N 350 60 350 90 {lab=VSS}
N 350 90 320 90 {lab=VSS}
N 320 90 320 160 {lab=VSS}
N 580 -60 560 -60 {lab=OUT2_P}
N 560 -60 560 0 {lab=OUT2_P}
N 560 0 560 60 {lab=OUT2_P}
N 560 60 580 60 {lab=OUT2_P}
N 620 -30 620 0 {lab=OUT3_P}
N 620 0 620 30 {lab=OUT3_P}
N 620 -60 650 -60 {lab=VDD}
N 650 -60 650 -90 {lab=VDD}
N 650 -90 620 -90 {lab=VDD}
N 620 -90 620 -200 {lab=VDD}
N 620 60 650 60 {lab=VSS}
N 650 60 650 90 {lab=VSS}
N 650 90 620 90 {lab=VSS}
N 620 90 620 160 {lab=VSS}
N 880 -60 860 -60 {lab=OUT3_P}
N 860 -60 860 0 {lab=OUT3_P}
N 860 0 860 60 {lab=OUT3_P}
N 860 60 880 60 {lab=OUT3_P}
N 920 -30 920 0 {lab=LOB_P}
N 920 0 920 30 {lab=LOB_P}
N 920 -60 950 -60 {lab=VDD}
N 950 -60 950 -90 {lab=VDD}
N 950 -90 920 -90 {lab=VDD}
N 920 -90 920 -200 {lab=VDD}
N 920 60 950 60 {lab=VSS}
N 950 60 950 90 {lab=VSS}
N 950 90 920 90 {lab=VSS}
N 920 90 920 160 {lab=VSS}
N -100 0 -40 0 {lab=IN1_P}
N -100 -150 -100 -170 {lab=OUT1_P}
N -100 -170 80 -170 {lab=OUT1_P}
N 80 -170 80 0 {lab=OUT1_P}
N 20 0 80 0 {lab=OUT1_P}
N 80 0 260 0 {lab=OUT1_P}
N 320 0 560 0 {lab=OUT2_P}
N 620 0 860 0 {lab=OUT3_P}
N 920 0 1000 0 {lab=LOB_P}
N -640 -200 -560 -200 {lab=VDD}
N -560 -200 20 -200 {lab=VDD}
N 20 -200 320 -200 {lab=VDD}
N 320 -200 620 -200 {lab=VDD}
N 620 -200 920 -200 {lab=VDD}
N 20 160 320 160 {lab=VSS}
N 320 160 620 160 {lab=VSS}
N 620 160 920 160 {lab=VSS}
N 920 160 1120 160 {lab=VSS}
N -420 480 -290 480 {lab=LO_N}
N -120 360 -140 360 {lab=VSS}
N -230 480 -100 480 {lab=IN1_N}
N -100 390 -100 480 {lab=IN1_N}
N -20 420 -40 420 {lab=IN1_N}
N -40 420 -40 480 {lab=IN1_N}
N -40 480 -40 540 {lab=IN1_N}
N -40 540 -20 540 {lab=IN1_N}
N 20 450 20 480 {lab=OUT1_N}
N 20 480 20 510 {lab=OUT1_N}
N 20 420 50 420 {lab=VDD}
N 50 420 50 390 {lab=VDD}
N 50 390 20 390 {lab=VDD}
N 20 390 20 280 {lab=VDD}
N 20 540 50 540 {lab=VSS}
N 50 540 50 570 {lab=VSS}
N 50 570 20 570 {lab=VSS}
N 20 570 20 640 {lab=VSS}
N 280 420 260 420 {lab=OUT1_N}
N 260 420 260 480 {lab=OUT1_N}
N 260 480 260 540 {lab=OUT1_N}
N 260 540 280 540 {lab=OUT1_N}
N 320 450 320 480 {lab=OUT2_N}
N 320 480 320 510 {lab=OUT2_N}
N 320 420 350 420 {lab=VDD}
N 350 420 350 390 {lab=VDD}
N 350 390 320 390 {lab=VDD}
N 320 390 320 280 {lab=VDD}
N 320 540 350 540 {lab=VSS}
N 350 540 350 570 {lab=VSS}
N 350 570 320 570 {lab=VSS}
N 320 570 320 640 {lab=VSS}
N 580 420 560 420 {lab=OUT2_N}
N 560 420 560 480 {lab=OUT2_N}
N 560 480 560 540 {lab=OUT2_N}
N 560 540 580 540 {lab=OUT2_N}
N 620 450 620 480 {lab=OUT3_N}
N 620 480 620 510 {lab=OUT3_N}
N 620 420 650 420 {lab=VDD}
N 650 420 650 390 {lab=VDD}
N 650 390 620 390 {lab=VDD}
N 620 390 620 280 {lab=VDD}
N 620 540 650 540 {lab=VSS}
N 650 540 650 570 {lab=VSS}
N 650 570 620 570 {lab=VSS}
N 620 570 620 640 {lab=VSS}
N 880 420 860 420 {lab=OUT3_N}
N 860 420 860 480 {lab=OUT3_N}
N 860 480 860 540 {lab=OUT3_N}
N 860 540 880 540 {lab=OUT3_N}
N 920 450 920 480 {lab=LOB_N}
N 920 480 920 510 {lab=LOB_N}
N 920 420 950 420 {lab=VDD}
N 950 420 950 390 {lab=VDD}
N 950 390 920 390 {lab=VDD}
N 920 390 920 280 {lab=VDD}
N 920 540 950 540 {lab=VSS}
N 950 540 950 570 {lab=VSS}
N 950 570 920 570 {lab=VSS}
N 920 570 920 640 {lab=VSS}
N -100 480 -40 480 {lab=IN1_N}
N -100 330 -100 310 {lab=OUT1_N}
N -100 310 80 310 {lab=OUT1_N}
N 80 310 80 480 {lab=OUT1_N}
N 20 480 80 480 {lab=OUT1_N}
N 80 480 260 480 {lab=OUT1_N}
N 320 480 560 480 {lab=OUT2_N}
N 620 480 860 480 {lab=OUT3_N}
N 920 480 1000 480 {lab=LOB_N}
N -560 280 20 280 {lab=VDD}
N 20 280 320 280 {lab=VDD}
N 320 280 620 280 {lab=VDD}
N 620 280 920 280 {lab=VDD}
N -640 640 20 640 {lab=VSS}
N 20 640 320 640 {lab=VSS}
N 320 640 620 640 {lab=VSS}
N 620 640 920 640 {lab=VSS}
N 920 640 1120 640 {lab=VSS}
N -560 -200 -560 280 {lab=VDD}
N 1120 160 1120 640 {lab=VSS}
