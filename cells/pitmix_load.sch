v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {RLP, RLN 700 ohm of n-diffusion (W 5, L 29.2 um, body on VSS): 0.84 V
of drop with the LO running on the extracted core, near the low end of
the window, which leaves the switches their drain voltage at ss, 85 C
and 1.62 V. Its +1.42e-3 per K makes up part of the fall of M1's gm
with temperature, where res_high_po's +0.5e-3 did little, and its
corner spread of 10 percent is the kit's smallest. The kit's model of
it has no voltage coefficient.} -1060 -700 0 0 0.2 0.2 {}
T {CP, CN 1.1 pF (23.3 um square): with the 1 pF next stage, 0.3 pF of
pair drain and 0.3 pF of switch and poly parasitics a node holds 2.7
pF. Trimmed from 1.2 pF to keep 60 MHz at res and cap high, 85 C.} 200 -660 0 0 0.2 0.2 {}
T {RCP, RCN 60 kohm: common-mode tap for the switch wells. Their fixed shunt
(RL/Rcm = 1.3 %) is part of the trim law.} -300 -240 0 0 0.2 0.2 {}
T {trim unit 7.45 kohm (1.41 x 31.1 um). A side of bit 0 is 2
units in series, bit 1 one unit, bit 2 two in parallel, bit
3 four in parallel, so G(code) = code x 33.4 uS with the
switch and 2 G_LSB (RL || Rcm) = 0.046 with the 700 ohm load
(load bench, tt).} -1400 -150 0 0 0.2 0.2 {}
T {MS0 20 um (2 x 10 um fingers): Ron is 0.5 % of the 30 kohm
segment at 0.91 V of gate drive and at most about 2.7 % at
ss, res low and -20 C. 10 um fingers (the 7 to 100 um bin)
give no higher Ron than 5 um ones (145 against 148 ohm at
tt, 192 against 212 ohm at ss, -20 C) and half the
transistors in the extraction.} -1400 20 0 0 0.2 0.2 {}
T {The bodies of MS0 to MS3 go to VCM. The switches sit in one isolated p-well over deep n-well,
which the kit's SPICE models do not have, so the well and its junctions are a layout matter.} -600 420 0 0 0.2 0.2 {}
T {gate drivers 1 um pfet and 0.5 um nfet at L 0.15: static loads only.
The second inverter puts VDD on the switch gate when TRIMk is 1.} 880 560 0 0 0.2 0.2 {}
T {MS1 40 um (4 x 10 um): twice
MS0 for half the segment} -520 195 0 0 0.2 0.2 {}
T {MS2 80 um (8 x 10 um): four
times MS0} -260 195 0 0 0.2 0.2 {}
T {MS3 160 um (16 x 10 um): eight
times MS0} 200 195 0 0 0.2 0.2 {}
C {devices/iopin.sym} -1060 -400 0 1 {name=p1 lab=IF_P}
C {devices/iopin.sym} 1060 -400 0 0 {name=p2 lab=IF_N}
C {devices/ipin.sym} -1000 640 0 0 {name=p3 lab=TRIM0}
C {devices/ipin.sym} -520 640 0 0 {name=p4 lab=TRIM1}
C {devices/ipin.sym} -40 640 0 0 {name=p5 lab=TRIM2}
C {devices/ipin.sym} 440 640 0 0 {name=p6 lab=TRIM3}
C {devices/iopin.sym} -1060 -520 0 1 {name=p7 lab=VDD}
C {devices/iopin.sym} -1100 780 0 1 {name=p8 lab=VSS}
C {sky130_fd_pr/res_generic_nd.sym} -480 -460 0 0 {name=RLP W=5 L=29.2 model=res_generic_nd spiceprefix=X mult=1}
C {devices/lab_pin.sym} -520 -460 0 0 {name=l1 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -640 -340 0 0 {name=CP model=cap_mim_m3_1 W=23.3 L=23.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -670 -280 0 0 {name=l2 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} -320 -340 0 0 {name=RCP L=59.4 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -360 -340 0 0 {name=l3 lab=VSS}
C {sky130_fd_pr/res_generic_nd.sym} 480 -460 0 1 {name=RLN W=5 L=29.2 model=res_generic_nd spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 -460 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 -340 0 0 {name=CN model=cap_mim_m3_1 W=23.3 L=23.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 670 -280 0 1 {name=l5 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 320 -340 0 1 {name=RCN L=59.4 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 360 -340 0 1 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 0 -260 0 0 {name=l7 lab=VCM}
C {sky130_fd_pr/res_high_po_1p41.sym} -790 -100 0 0 {name=RU0_1 L=31.1 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} -790 0 0 0 {name=RU0_2 L=31.1 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} -790 240 0 0 {name=RU0_3 L=31.1 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} -790 340 0 0 {name=RU0_4 L=31.1 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -830 -100 0 0 {name=l8 lab=VSS}
C {devices/lab_pin.sym} -830 0 0 0 {name=l9 lab=VSS}
C {devices/lab_pin.sym} -830 240 0 0 {name=l10 lab=VSS}
C {devices/lab_pin.sym} -830 340 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} -790 -50 0 0 {name=l12 lab=SER_P0}
C {devices/lab_pin.sym} -790 290 0 0 {name=l13 lab=SER_N0}
C {sky130_fd_pr/nfet_01v8.sym} -810 120 0 0 {name=MS0 L=0.15 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -790 50 0 0 {name=l14 lab=SEG_P0}
C {devices/lab_pin.sym} -790 180 0 0 {name=l15 lab=SEG_N0}
C {devices/lab_pin.sym} -850 120 0 0 {name=l16 lab=GATE0}
C {devices/lab_pin.sym} -750 120 0 1 {name=l17 lab=VCM}
C {sky130_fd_pr/res_high_po_1p41.sym} -530 -100 0 0 {name=RU1_1 L=31.1 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -570 -100 0 0 {name=l18 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} -530 340 0 0 {name=RU1_2 L=31.1 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -570 340 0 0 {name=l19 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -550 120 0 0 {name=MS1 L=0.15 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -530 50 0 0 {name=l20 lab=SEG_P1}
C {devices/lab_pin.sym} -530 180 0 0 {name=l21 lab=SEG_N1}
C {devices/lab_pin.sym} -590 120 0 0 {name=l22 lab=GATE1}
C {devices/lab_pin.sym} -490 120 0 1 {name=l23 lab=VCM}
C {sky130_fd_pr/res_high_po_1p41.sym} -270 -100 0 0 {name=RU2_1 L=31.1 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -310 -100 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} -70 -100 0 0 {name=RU2_2 L=31.1 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -110 -100 0 0 {name=l25 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} -270 340 0 0 {name=RU2_3 L=31.1 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -310 340 0 0 {name=l26 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} -70 340 0 0 {name=RU2_4 L=31.1 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -110 340 0 0 {name=l27 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -290 120 0 0 {name=MS2 L=0.15 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -270 50 0 0 {name=l28 lab=SEG_P2}
C {devices/lab_pin.sym} -270 180 0 0 {name=l29 lab=SEG_N2}
C {devices/lab_pin.sym} -330 120 0 0 {name=l30 lab=GATE2}
C {devices/lab_pin.sym} -230 120 0 1 {name=l31 lab=VCM}
C {sky130_fd_pr/res_high_po_1p41.sym} 190 -100 0 0 {name=RU3_1 L=31.1 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 150 -100 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 390 -100 0 0 {name=RU3_2 L=31.1 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 350 -100 0 0 {name=l33 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 590 -100 0 0 {name=RU3_3 L=31.1 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 550 -100 0 0 {name=l34 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 790 -100 0 0 {name=RU3_4 L=31.1 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 750 -100 0 0 {name=l35 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 190 340 0 0 {name=RU3_5 L=31.1 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 150 340 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 390 340 0 0 {name=RU3_6 L=31.1 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 350 340 0 0 {name=l37 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 590 340 0 0 {name=RU3_7 L=31.1 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 550 340 0 0 {name=l38 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 790 340 0 0 {name=RU3_8 L=31.1 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 750 340 0 0 {name=l39 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 170 120 0 0 {name=MS3 L=0.15 W=160 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 190 50 0 0 {name=l40 lab=SEG_P3}
C {devices/lab_pin.sym} 190 180 0 0 {name=l41 lab=SEG_N3}
C {devices/lab_pin.sym} 130 120 0 0 {name=l42 lab=GATE3}
C {devices/lab_pin.sym} 230 120 0 1 {name=l43 lab=VCM}
C {sky130_fd_pr/pfet_01v8.sym} -900 580 0 0 {name=MPA0 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -900 700 0 0 {name=MNA0 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -740 580 0 0 {name=MPB0 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -740 700 0 0 {name=MNB0 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -780 640 0 0 {name=l44 lab=TRIMB0}
C {devices/lab_pin.sym} -680 640 0 1 {name=l45 lab=GATE0}
C {sky130_fd_pr/pfet_01v8.sym} -420 580 0 0 {name=MPA1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -420 700 0 0 {name=MNA1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -260 580 0 0 {name=MPB1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -260 700 0 0 {name=MNB1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -300 640 0 0 {name=l46 lab=TRIMB1}
C {devices/lab_pin.sym} -200 640 0 1 {name=l47 lab=GATE1}
C {sky130_fd_pr/pfet_01v8.sym} 60 580 0 0 {name=MPA2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 60 700 0 0 {name=MNA2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 220 580 0 0 {name=MPB2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 220 700 0 0 {name=MNB2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 640 0 0 {name=l48 lab=TRIMB2}
C {devices/lab_pin.sym} 280 640 0 1 {name=l49 lab=GATE2}
C {sky130_fd_pr/pfet_01v8.sym} 540 580 0 0 {name=MPA3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 540 700 0 0 {name=MNA3 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 700 580 0 0 {name=MPB3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 700 0 0 {name=MNB3 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 640 0 0 {name=l50 lab=TRIMB3}
C {devices/lab_pin.sym} 760 640 0 1 {name=l51 lab=GATE3}
C {devices/lab_pin.sym} -1100 500 0 0 {name=l52 lab=VDD}
N -1060 -520 -480 -520 {lab=VDD}
N -480 -520 480 -520 {lab=VDD}
N -1060 -400 -920 -400 {lab=IF_P}
N -920 -400 -640 -400 {lab=IF_P}
N -640 -400 -480 -400 {lab=IF_P}
N -480 -400 -320 -400 {lab=IF_P}
N -480 -490 -480 -520 {lab=VDD}
N -480 -430 -480 -400 {lab=IF_P}
N -500 -460 -520 -460 {lab=VSS}
N -640 -400 -640 -370 {lab=IF_P}
N -640 -310 -640 -280 {lab=VSS}
N -640 -280 -670 -280 {lab=VSS}
N -320 -400 -320 -370 {lab=IF_P}
N -320 -310 -320 -260 {lab=VCM}
N -320 -260 0 -260 {lab=VCM}
N -340 -340 -360 -340 {lab=VSS}
N 320 -400 480 -400 {lab=IF_N}
N 480 -400 640 -400 {lab=IF_N}
N 640 -400 920 -400 {lab=IF_N}
N 920 -400 1060 -400 {lab=IF_N}
N 480 -490 480 -520 {lab=VDD}
N 480 -430 480 -400 {lab=IF_N}
N 500 -460 520 -460 {lab=VSS}
N 640 -400 640 -370 {lab=IF_N}
N 640 -310 640 -280 {lab=VSS}
N 640 -280 670 -280 {lab=VSS}
N 320 -400 320 -370 {lab=IF_N}
N 320 -310 320 -260 {lab=VCM}
N 320 -260 0 -260 {lab=VCM}
N 340 -340 360 -340 {lab=VSS}
N -920 -400 -920 -160 {lab=IF_P}
N -920 -160 -790 -160 {lab=IF_P}
N -790 -160 -530 -160 {lab=IF_P}
N -530 -160 -270 -160 {lab=IF_P}
N -270 -160 -70 -160 {lab=IF_P}
N -70 -160 190 -160 {lab=IF_P}
N 190 -160 390 -160 {lab=IF_P}
N 390 -160 590 -160 {lab=IF_P}
N 590 -160 790 -160 {lab=IF_P}
N 920 -400 920 400 {lab=IF_N}
N -790 400 -530 400 {lab=IF_N}
N -530 400 -270 400 {lab=IF_N}
N -270 400 -70 400 {lab=IF_N}
N -70 400 190 400 {lab=IF_N}
N 190 400 390 400 {lab=IF_N}
N 390 400 590 400 {lab=IF_N}
N 590 400 790 400 {lab=IF_N}
N 790 400 920 400 {lab=IF_N}
N -810 -100 -830 -100 {lab=VSS}
N -810 0 -830 0 {lab=VSS}
N -810 240 -830 240 {lab=VSS}
N -810 340 -830 340 {lab=VSS}
N -790 -160 -790 -130 {lab=IF_P}
N -790 -70 -790 -50 {lab=SER_P0}
N -790 -50 -790 -30 {lab=SER_P0}
N -790 30 -790 50 {lab=SEG_P0}
N -790 270 -790 290 {lab=SER_N0}
N -790 290 -790 310 {lab=SER_N0}
N -790 370 -790 400 {lab=IF_N}
N -790 50 -790 90 {lab=SEG_P0}
N -790 150 -790 180 {lab=SEG_N0}
N -790 180 -790 210 {lab=SEG_N0}
N -830 120 -850 120 {lab=GATE0}
N -790 120 -750 120 {lab=VCM}
N -550 -100 -570 -100 {lab=VSS}
N -530 -160 -530 -130 {lab=IF_P}
N -530 -70 -530 -40 {lab=SEG_P1}
N -550 340 -570 340 {lab=VSS}
N -530 280 -530 310 {lab=SEG_N1}
N -530 370 -530 400 {lab=IF_N}
N -530 -40 -530 50 {lab=SEG_P1}
N -530 50 -530 90 {lab=SEG_P1}
N -530 150 -530 180 {lab=SEG_N1}
N -530 180 -530 280 {lab=SEG_N1}
N -570 120 -590 120 {lab=GATE1}
N -530 120 -490 120 {lab=VCM}
N -290 -100 -310 -100 {lab=VSS}
N -270 -160 -270 -130 {lab=IF_P}
N -270 -70 -270 -40 {lab=SEG_P2}
N -90 -100 -110 -100 {lab=VSS}
N -70 -160 -70 -130 {lab=IF_P}
N -70 -70 -70 -40 {lab=SEG_P2}
N -290 340 -310 340 {lab=VSS}
N -270 280 -270 310 {lab=SEG_N2}
N -270 370 -270 400 {lab=IF_N}
N -90 340 -110 340 {lab=VSS}
N -70 280 -70 310 {lab=SEG_N2}
N -70 370 -70 400 {lab=IF_N}
N -270 -40 -70 -40 {lab=SEG_P2}
N -270 280 -70 280 {lab=SEG_N2}
N -270 -40 -270 50 {lab=SEG_P2}
N -270 50 -270 90 {lab=SEG_P2}
N -270 150 -270 180 {lab=SEG_N2}
N -270 180 -270 280 {lab=SEG_N2}
N -310 120 -330 120 {lab=GATE2}
N -270 120 -230 120 {lab=VCM}
N 170 -100 150 -100 {lab=VSS}
N 190 -160 190 -130 {lab=IF_P}
N 190 -70 190 -40 {lab=SEG_P3}
N 370 -100 350 -100 {lab=VSS}
N 390 -160 390 -130 {lab=IF_P}
N 390 -70 390 -40 {lab=SEG_P3}
N 570 -100 550 -100 {lab=VSS}
N 590 -160 590 -130 {lab=IF_P}
N 590 -70 590 -40 {lab=SEG_P3}
N 770 -100 750 -100 {lab=VSS}
N 790 -160 790 -130 {lab=IF_P}
N 790 -70 790 -40 {lab=SEG_P3}
N 170 340 150 340 {lab=VSS}
N 190 280 190 310 {lab=SEG_N3}
N 190 370 190 400 {lab=IF_N}
N 370 340 350 340 {lab=VSS}
N 390 280 390 310 {lab=SEG_N3}
N 390 370 390 400 {lab=IF_N}
N 570 340 550 340 {lab=VSS}
N 590 280 590 310 {lab=SEG_N3}
N 590 370 590 400 {lab=IF_N}
N 770 340 750 340 {lab=VSS}
N 790 280 790 310 {lab=SEG_N3}
N 790 370 790 400 {lab=IF_N}
N 190 -40 390 -40 {lab=SEG_P3}
N 390 -40 590 -40 {lab=SEG_P3}
N 590 -40 790 -40 {lab=SEG_P3}
N 190 280 390 280 {lab=SEG_N3}
N 390 280 590 280 {lab=SEG_N3}
N 590 280 790 280 {lab=SEG_N3}
N 190 -40 190 50 {lab=SEG_P3}
N 190 50 190 90 {lab=SEG_P3}
N 190 150 190 180 {lab=SEG_N3}
N 190 180 190 280 {lab=SEG_N3}
N 150 120 130 120 {lab=GATE3}
N 190 120 230 120 {lab=VCM}
N -920 580 -940 580 {lab=TRIM0}
N -940 580 -940 640 {lab=TRIM0}
N -940 640 -940 700 {lab=TRIM0}
N -940 700 -920 700 {lab=TRIM0}
N -880 610 -880 640 {lab=TRIMB0}
N -880 640 -880 670 {lab=TRIMB0}
N -880 580 -850 580 {lab=VDD}
N -850 580 -850 550 {lab=VDD}
N -850 550 -880 550 {lab=VDD}
N -880 550 -880 500 {lab=VDD}
N -880 700 -850 700 {lab=VSS}
N -850 700 -850 730 {lab=VSS}
N -850 730 -880 730 {lab=VSS}
N -880 730 -880 780 {lab=VSS}
N -1000 640 -940 640 {lab=TRIM0}
N -760 580 -780 580 {lab=TRIMB0}
N -780 580 -780 640 {lab=TRIMB0}
N -780 640 -780 700 {lab=TRIMB0}
N -780 700 -760 700 {lab=TRIMB0}
N -720 610 -720 640 {lab=GATE0}
N -720 640 -720 670 {lab=GATE0}
N -720 580 -690 580 {lab=VDD}
N -690 580 -690 550 {lab=VDD}
N -690 550 -720 550 {lab=VDD}
N -720 550 -720 500 {lab=VDD}
N -720 700 -690 700 {lab=VSS}
N -690 700 -690 730 {lab=VSS}
N -690 730 -720 730 {lab=VSS}
N -720 730 -720 780 {lab=VSS}
N -880 640 -780 640 {lab=TRIMB0}
N -720 640 -680 640 {lab=GATE0}
N -440 580 -460 580 {lab=TRIM1}
N -460 580 -460 640 {lab=TRIM1}
N -460 640 -460 700 {lab=TRIM1}
N -460 700 -440 700 {lab=TRIM1}
N -400 610 -400 640 {lab=TRIMB1}
N -400 640 -400 670 {lab=TRIMB1}
N -400 580 -370 580 {lab=VDD}
N -370 580 -370 550 {lab=VDD}
N -370 550 -400 550 {lab=VDD}
N -400 550 -400 500 {lab=VDD}
N -400 700 -370 700 {lab=VSS}
N -370 700 -370 730 {lab=VSS}
N -370 730 -400 730 {lab=VSS}
N -400 730 -400 780 {lab=VSS}
N -520 640 -460 640 {lab=TRIM1}
N -280 580 -300 580 {lab=TRIMB1}
N -300 580 -300 640 {lab=TRIMB1}
N -300 640 -300 700 {lab=TRIMB1}
N -300 700 -280 700 {lab=TRIMB1}
N -240 610 -240 640 {lab=GATE1}
N -240 640 -240 670 {lab=GATE1}
N -240 580 -210 580 {lab=VDD}
N -210 580 -210 550 {lab=VDD}
N -210 550 -240 550 {lab=VDD}
N -240 550 -240 500 {lab=VDD}
N -240 700 -210 700 {lab=VSS}
N -210 700 -210 730 {lab=VSS}
N -210 730 -240 730 {lab=VSS}
N -240 730 -240 780 {lab=VSS}
N -400 640 -300 640 {lab=TRIMB1}
N -240 640 -200 640 {lab=GATE1}
N 40 580 20 580 {lab=TRIM2}
N 20 580 20 640 {lab=TRIM2}
N 20 640 20 700 {lab=TRIM2}
N 20 700 40 700 {lab=TRIM2}
N 80 610 80 640 {lab=TRIMB2}
N 80 640 80 670 {lab=TRIMB2}
N 80 580 110 580 {lab=VDD}
N 110 580 110 550 {lab=VDD}
N 110 550 80 550 {lab=VDD}
N 80 550 80 500 {lab=VDD}
N 80 700 110 700 {lab=VSS}
N 110 700 110 730 {lab=VSS}
N 110 730 80 730 {lab=VSS}
N 80 730 80 780 {lab=VSS}
N -40 640 20 640 {lab=TRIM2}
N 200 580 180 580 {lab=TRIMB2}
N 180 580 180 640 {lab=TRIMB2}
N 180 640 180 700 {lab=TRIMB2}
N 180 700 200 700 {lab=TRIMB2}
N 240 610 240 640 {lab=GATE2}
N 240 640 240 670 {lab=GATE2}
N 240 580 270 580 {lab=VDD}
N 270 580 270 550 {lab=VDD}
N 270 550 240 550 {lab=VDD}
N 240 550 240 500 {lab=VDD}
N 240 700 270 700 {lab=VSS}
N 270 700 270 730 {lab=VSS}
N 270 730 240 730 {lab=VSS}
N 240 730 240 780 {lab=VSS}
N 80 640 180 640 {lab=TRIMB2}
N 240 640 280 640 {lab=GATE2}
N 520 580 500 580 {lab=TRIM3}
N 500 580 500 640 {lab=TRIM3}
N 500 640 500 700 {lab=TRIM3}
N 500 700 520 700 {lab=TRIM3}
N 560 610 560 640 {lab=TRIMB3}
N 560 640 560 670 {lab=TRIMB3}
N 560 580 590 580 {lab=VDD}
N 590 580 590 550 {lab=VDD}
N 590 550 560 550 {lab=VDD}
N 560 550 560 500 {lab=VDD}
N 560 700 590 700 {lab=VSS}
N 590 700 590 730 {lab=VSS}
N 590 730 560 730 {lab=VSS}
N 560 730 560 780 {lab=VSS}
N 440 640 500 640 {lab=TRIM3}
N 680 580 660 580 {lab=TRIMB3}
N 660 580 660 640 {lab=TRIMB3}
N 660 640 660 700 {lab=TRIMB3}
N 660 700 680 700 {lab=TRIMB3}
N 720 610 720 640 {lab=GATE3}
N 720 640 720 670 {lab=GATE3}
N 720 580 750 580 {lab=VDD}
N 750 580 750 550 {lab=VDD}
N 750 550 720 550 {lab=VDD}
N 720 550 720 500 {lab=VDD}
N 720 700 750 700 {lab=VSS}
N 750 700 750 730 {lab=VSS}
N 750 730 720 730 {lab=VSS}
N 720 730 720 780 {lab=VSS}
N 560 640 660 640 {lab=TRIMB3}
N 720 640 760 640 {lab=GATE3}
N -1100 500 -880 500 {lab=VDD}
N -880 500 -720 500 {lab=VDD}
N -720 500 -400 500 {lab=VDD}
N -400 500 -240 500 {lab=VDD}
N -240 500 80 500 {lab=VDD}
N 80 500 240 500 {lab=VDD}
N 240 500 560 500 {lab=VDD}
N 560 500 720 500 {lab=VDD}
N -1100 780 -880 780 {lab=VSS}
N -880 780 -720 780 {lab=VSS}
N -720 780 -400 780 {lab=VSS}
N -400 780 -240 780 {lab=VSS}
N -240 780 80 780 {lab=VSS}
N 80 780 240 780 {lab=VSS}
N 240 780 560 780 {lab=VSS}
N 560 780 720 780 {lab=VSS}
