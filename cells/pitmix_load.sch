v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {RLP, RLN 700 ohm (5.73 x 11.0 um): 0.84 V of drop with the LO running on the extracted core, near the low end of the window, which leaves the switches their drain voltage at ss, 85 C and 1.62 V. Wide for matching and 0.21 mA/um of poly} -100 -200 0 0 0.2 0.2 {}
T {CP, CN 1.1 pF (23.3 um square): with the 1 pF next stage, 0.3 pF of pair drain and 0.3 pF of switch and poly parasitics a node holds 2.7 pF. Trimmed from 1.2 pF to keep 60 MHz at res and cap high, 85 C.} -100 -160 0 0 0.2 0.2 {}
T {RCP, RCN 60 kohm: common-mode tap for the switch wells. Their fixed shunt (RL/Rcm = 1.3 %) is part of the trim law.} -100 -120 0 0 0.2 0.2 {}
T {trim unit 7.45 kohm (1.41 x 31.1 um). A side of bit 0 is 2 units in series, bit 1 one unit, bit 2 two in parallel, bit 3 four in parallel, so G(code) = code x 33.4 uS with the switch and 2 G_LSB (RL || Rcm) = 0.046 with the 700 ohm load (load bench, tt).} -100 300 0 0 0.2 0.2 {}
T {MS0 20 um (2 x 10 um fingers): Ron is 0.5 % of the 30 kohm segment at 0.91 V of gate drive and at most about 2.7 % at ss, res low and -20 C. 10 um fingers (the 7 to 100 um bin) give no higher Ron than 5 um ones (145 against 148 ohm at tt, 192 against 212 ohm at ss, -20 C) and half the transistors in the extraction.} 460 360 0 0 0.2 0.2 {}
T {MS1 40 um (4 x 10 um): twice MS0 for half the segment} 260 760 0 0 0.2 0.2 {}
T {MS2 80 um (8 x 10 um): four times MS0} 460 1160 0 0 0.2 0.2 {}
T {MS3 160 um (16 x 10 um): eight times MS0} 860 1520 0 0 0.2 0.2 {}
T {The bodies of MS0 to MS3 go to VCM. The switches sit in one isolated p-well over deep n-well, which the kit's SPICE models do not have, so the well and its junctions are a layout matter.} -100 1780 0 0 0.2 0.2 {}
T {gate drivers 1 um pfet and 0.5 um nfet at L 0.15: static loads only. The second inverter puts VDD on the switch gate when TRIMk is 1.} 1900 260 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=IF_P}
C {devices/iopin.sym} -400 -280 0 0 {name=p2 lab=IF_N}
C {devices/ipin.sym} -400 -260 0 0 {name=p3 lab=TRIM0}
C {devices/ipin.sym} -400 -240 0 0 {name=p4 lab=TRIM1}
C {devices/ipin.sym} -400 -220 0 0 {name=p5 lab=TRIM2}
C {devices/ipin.sym} -400 -200 0 0 {name=p6 lab=TRIM3}
C {devices/iopin.sym} -400 -180 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -400 -160 0 0 {name=p8 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 0 0 0 {name=RLP L=11.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=IF_P}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 200 0 0 0 {name=RLN L=11.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l4 lab=VDD}
C {devices/lab_pin.sym} 200 30 0 0 {name=l5 lab=IF_N}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=CP model=cap_mim_m3_1 W=23.3 L=23.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l7 lab=IF_P}
C {devices/lab_pin.sym} 400 30 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=CN model=cap_mim_m3_1 W=23.3 L=23.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l9 lab=IF_N}
C {devices/lab_pin.sym} 600 30 0 0 {name=l10 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 0 0 0 {name=RCP L=59.4 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l11 lab=IF_P}
C {devices/lab_pin.sym} 800 30 0 0 {name=l12 lab=VCM}
C {devices/lab_pin.sym} 780 0 0 0 {name=l13 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 0 0 0 {name=RCN L=59.4 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l14 lab=IF_N}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l15 lab=VCM}
C {devices/lab_pin.sym} 980 0 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 400 0 0 {name=RU0_1 L=31.1 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 370 0 0 {name=l17 lab=IF_P}
C {devices/lab_pin.sym} 0 430 0 0 {name=l18 lab=SER_P0}
C {devices/lab_pin.sym} -20 400 0 0 {name=l19 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 400 0 0 {name=RU0_2 L=31.1 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 370 0 0 {name=l20 lab=SER_P0}
C {devices/lab_pin.sym} 200 430 0 0 {name=l21 lab=SEG_P0}
C {devices/lab_pin.sym} 180 400 0 0 {name=l22 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=MS0 L=0.15 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 0 {name=l23 lab=SEG_P0}
C {devices/lab_pin.sym} 380 400 0 0 {name=l24 lab=GATE0}
C {devices/lab_pin.sym} 420 430 0 0 {name=l25 lab=SEG_N0}
C {devices/lab_pin.sym} 420 400 0 0 {name=l26 lab=VCM}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 400 0 0 {name=RU0_3 L=31.1 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 370 0 0 {name=l27 lab=SEG_N0}
C {devices/lab_pin.sym} 600 430 0 0 {name=l28 lab=SER_N0}
C {devices/lab_pin.sym} 580 400 0 0 {name=l29 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 400 0 0 {name=RU0_4 L=31.1 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 370 0 0 {name=l30 lab=SER_N0}
C {devices/lab_pin.sym} 800 430 0 0 {name=l31 lab=IF_N}
C {devices/lab_pin.sym} 780 400 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 800 0 0 {name=RU1_1 L=31.1 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 770 0 0 {name=l33 lab=IF_P}
C {devices/lab_pin.sym} 0 830 0 0 {name=l34 lab=SEG_P1}
C {devices/lab_pin.sym} -20 800 0 0 {name=l35 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 800 0 0 {name=MS1 L=0.15 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 770 0 0 {name=l36 lab=SEG_P1}
C {devices/lab_pin.sym} 180 800 0 0 {name=l37 lab=GATE1}
C {devices/lab_pin.sym} 220 830 0 0 {name=l38 lab=SEG_N1}
C {devices/lab_pin.sym} 220 800 0 0 {name=l39 lab=VCM}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 800 0 0 {name=RU1_2 L=31.1 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 770 0 0 {name=l40 lab=SEG_N1}
C {devices/lab_pin.sym} 400 830 0 0 {name=l41 lab=IF_N}
C {devices/lab_pin.sym} 380 800 0 0 {name=l42 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 1200 0 0 {name=RU2_1 L=31.1 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1170 0 0 {name=l43 lab=IF_P}
C {devices/lab_pin.sym} 0 1230 0 0 {name=l44 lab=SEG_P2}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l45 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 1200 0 0 {name=RU2_2 L=31.1 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 1170 0 0 {name=l46 lab=IF_P}
C {devices/lab_pin.sym} 200 1230 0 0 {name=l47 lab=SEG_P2}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=MS2 L=0.15 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1170 0 0 {name=l49 lab=SEG_P2}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l50 lab=GATE2}
C {devices/lab_pin.sym} 420 1230 0 0 {name=l51 lab=SEG_N2}
C {devices/lab_pin.sym} 420 1200 0 0 {name=l52 lab=VCM}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 1200 0 0 {name=RU2_3 L=31.1 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 1170 0 0 {name=l53 lab=SEG_N2}
C {devices/lab_pin.sym} 600 1230 0 0 {name=l54 lab=IF_N}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l55 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 1200 0 0 {name=RU2_4 L=31.1 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 1170 0 0 {name=l56 lab=SEG_N2}
C {devices/lab_pin.sym} 800 1230 0 0 {name=l57 lab=IF_N}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l58 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 1600 0 0 {name=RU3_1 L=31.1 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1570 0 0 {name=l59 lab=IF_P}
C {devices/lab_pin.sym} 0 1630 0 0 {name=l60 lab=SEG_P3}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l61 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 1600 0 0 {name=RU3_2 L=31.1 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 1570 0 0 {name=l62 lab=IF_P}
C {devices/lab_pin.sym} 200 1630 0 0 {name=l63 lab=SEG_P3}
C {devices/lab_pin.sym} 180 1600 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 1600 0 0 {name=RU3_3 L=31.1 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 1570 0 0 {name=l65 lab=IF_P}
C {devices/lab_pin.sym} 400 1630 0 0 {name=l66 lab=SEG_P3}
C {devices/lab_pin.sym} 380 1600 0 0 {name=l67 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 1600 0 0 {name=RU3_4 L=31.1 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 1570 0 0 {name=l68 lab=IF_P}
C {devices/lab_pin.sym} 600 1630 0 0 {name=l69 lab=SEG_P3}
C {devices/lab_pin.sym} 580 1600 0 0 {name=l70 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 1600 0 0 {name=MS3 L=0.15 W=160 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1570 0 0 {name=l71 lab=SEG_P3}
C {devices/lab_pin.sym} 780 1600 0 0 {name=l72 lab=GATE3}
C {devices/lab_pin.sym} 820 1630 0 0 {name=l73 lab=SEG_N3}
C {devices/lab_pin.sym} 820 1600 0 0 {name=l74 lab=VCM}
C {sky130_fd_pr/res_high_po_1p41.sym} 1000 1600 0 0 {name=RU3_5 L=31.1 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 1570 0 0 {name=l75 lab=SEG_N3}
C {devices/lab_pin.sym} 1000 1630 0 0 {name=l76 lab=IF_N}
C {devices/lab_pin.sym} 980 1600 0 0 {name=l77 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1200 1600 0 0 {name=RU3_6 L=31.1 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 1570 0 0 {name=l78 lab=SEG_N3}
C {devices/lab_pin.sym} 1200 1630 0 0 {name=l79 lab=IF_N}
C {devices/lab_pin.sym} 1180 1600 0 0 {name=l80 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1400 1600 0 0 {name=RU3_7 L=31.1 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 1570 0 0 {name=l81 lab=SEG_N3}
C {devices/lab_pin.sym} 1400 1630 0 0 {name=l82 lab=IF_N}
C {devices/lab_pin.sym} 1380 1600 0 0 {name=l83 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1600 1600 0 0 {name=RU3_8 L=31.1 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 1570 0 0 {name=l84 lab=SEG_N3}
C {devices/lab_pin.sym} 1600 1630 0 0 {name=l85 lab=IF_N}
C {devices/lab_pin.sym} 1580 1600 0 0 {name=l86 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 400 0 0 {name=MPA0 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 370 0 0 {name=l87 lab=VDD}
C {devices/lab_pin.sym} 1980 400 0 0 {name=l88 lab=TRIM0}
C {devices/lab_pin.sym} 2020 430 0 0 {name=l89 lab=TRIMB0}
C {devices/lab_pin.sym} 2020 400 0 0 {name=l90 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 500 0 0 {name=MNA0 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 470 0 0 {name=l91 lab=TRIMB0}
C {devices/lab_pin.sym} 1980 500 0 0 {name=l92 lab=TRIM0}
C {devices/lab_pin.sym} 2020 530 0 0 {name=l93 lab=VSS}
C {devices/lab_pin.sym} 2020 500 0 0 {name=l94 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2200 400 0 0 {name=MPB0 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 370 0 0 {name=l95 lab=VDD}
C {devices/lab_pin.sym} 2180 400 0 0 {name=l96 lab=TRIMB0}
C {devices/lab_pin.sym} 2220 430 0 0 {name=l97 lab=GATE0}
C {devices/lab_pin.sym} 2220 400 0 0 {name=l98 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2200 500 0 0 {name=MNB0 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 470 0 0 {name=l99 lab=GATE0}
C {devices/lab_pin.sym} 2180 500 0 0 {name=l100 lab=TRIMB0}
C {devices/lab_pin.sym} 2220 530 0 0 {name=l101 lab=VSS}
C {devices/lab_pin.sym} 2220 500 0 0 {name=l102 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 800 0 0 {name=MPA1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 770 0 0 {name=l103 lab=VDD}
C {devices/lab_pin.sym} 1980 800 0 0 {name=l104 lab=TRIM1}
C {devices/lab_pin.sym} 2020 830 0 0 {name=l105 lab=TRIMB1}
C {devices/lab_pin.sym} 2020 800 0 0 {name=l106 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 900 0 0 {name=MNA1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 870 0 0 {name=l107 lab=TRIMB1}
C {devices/lab_pin.sym} 1980 900 0 0 {name=l108 lab=TRIM1}
C {devices/lab_pin.sym} 2020 930 0 0 {name=l109 lab=VSS}
C {devices/lab_pin.sym} 2020 900 0 0 {name=l110 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2200 800 0 0 {name=MPB1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 770 0 0 {name=l111 lab=VDD}
C {devices/lab_pin.sym} 2180 800 0 0 {name=l112 lab=TRIMB1}
C {devices/lab_pin.sym} 2220 830 0 0 {name=l113 lab=GATE1}
C {devices/lab_pin.sym} 2220 800 0 0 {name=l114 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2200 900 0 0 {name=MNB1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 870 0 0 {name=l115 lab=GATE1}
C {devices/lab_pin.sym} 2180 900 0 0 {name=l116 lab=TRIMB1}
C {devices/lab_pin.sym} 2220 930 0 0 {name=l117 lab=VSS}
C {devices/lab_pin.sym} 2220 900 0 0 {name=l118 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1200 0 0 {name=MPA2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1170 0 0 {name=l119 lab=VDD}
C {devices/lab_pin.sym} 1980 1200 0 0 {name=l120 lab=TRIM2}
C {devices/lab_pin.sym} 2020 1230 0 0 {name=l121 lab=TRIMB2}
C {devices/lab_pin.sym} 2020 1200 0 0 {name=l122 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1300 0 0 {name=MNA2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1270 0 0 {name=l123 lab=TRIMB2}
C {devices/lab_pin.sym} 1980 1300 0 0 {name=l124 lab=TRIM2}
C {devices/lab_pin.sym} 2020 1330 0 0 {name=l125 lab=VSS}
C {devices/lab_pin.sym} 2020 1300 0 0 {name=l126 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2200 1200 0 0 {name=MPB2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 1170 0 0 {name=l127 lab=VDD}
C {devices/lab_pin.sym} 2180 1200 0 0 {name=l128 lab=TRIMB2}
C {devices/lab_pin.sym} 2220 1230 0 0 {name=l129 lab=GATE2}
C {devices/lab_pin.sym} 2220 1200 0 0 {name=l130 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1300 0 0 {name=MNB2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 1270 0 0 {name=l131 lab=GATE2}
C {devices/lab_pin.sym} 2180 1300 0 0 {name=l132 lab=TRIMB2}
C {devices/lab_pin.sym} 2220 1330 0 0 {name=l133 lab=VSS}
C {devices/lab_pin.sym} 2220 1300 0 0 {name=l134 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1600 0 0 {name=MPA3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1570 0 0 {name=l135 lab=VDD}
C {devices/lab_pin.sym} 1980 1600 0 0 {name=l136 lab=TRIM3}
C {devices/lab_pin.sym} 2020 1630 0 0 {name=l137 lab=TRIMB3}
C {devices/lab_pin.sym} 2020 1600 0 0 {name=l138 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1700 0 0 {name=MNA3 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1670 0 0 {name=l139 lab=TRIMB3}
C {devices/lab_pin.sym} 1980 1700 0 0 {name=l140 lab=TRIM3}
C {devices/lab_pin.sym} 2020 1730 0 0 {name=l141 lab=VSS}
C {devices/lab_pin.sym} 2020 1700 0 0 {name=l142 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2200 1600 0 0 {name=MPB3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 1570 0 0 {name=l143 lab=VDD}
C {devices/lab_pin.sym} 2180 1600 0 0 {name=l144 lab=TRIMB3}
C {devices/lab_pin.sym} 2220 1630 0 0 {name=l145 lab=GATE3}
C {devices/lab_pin.sym} 2220 1600 0 0 {name=l146 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1700 0 0 {name=MNB3 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 1670 0 0 {name=l147 lab=GATE3}
C {devices/lab_pin.sym} 2180 1700 0 0 {name=l148 lab=TRIMB3}
C {devices/lab_pin.sym} 2220 1730 0 0 {name=l149 lab=VSS}
C {devices/lab_pin.sym} 2220 1700 0 0 {name=l150 lab=VSS}
