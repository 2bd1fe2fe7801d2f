v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================================
bias_ref.sch   Constant-gm beta-multiplier current reference
==============================================================================} -400 -520 0 0 0.3 0.3 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=vss}
C {opin.sym} -400 -260 0 0 {name=p3 lab=vbp}
T {Beta multiplier, K = 16} 0 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=M3 W=80 L=20 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 -300 0 0 {name=l1 sel=true lab=vloop}
C {lab_pin.sym} 20 -330 0 1 {name=l2 sel=true lab=vdd}
C {lab_pin.sym} 20 -270 0 1 {name=l3 sel=true lab=vcas3}
C {lab_pin.sym} 20 -300 0 1 {name=l4 sel=true lab=vdd}
T {lvt, 1600 um2: its low Vdsat leaves M3c room at 1.62 V and 85 C} 60 -310 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -300 0 0 {name=M4 W=80 L=20 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 -300 0 0 {name=l5 sel=true lab=vloop}
C {lab_pin.sym} 620 -330 0 1 {name=l6 sel=true lab=vdd}
C {lab_pin.sym} 620 -270 0 1 {name=l7 sel=true lab=vloop}
C {lab_pin.sym} 620 -300 0 1 {name=l8 sel=true lab=vdd}
T {matches M3} 660 -310 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=M1 W=32 L=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l9 sel=true lab=vbn}
C {lab_pin.sym} 20 -130 0 1 {name=l10 sel=true lab=vcas1}
C {lab_pin.sym} 20 -70 0 1 {name=l11 sel=true lab=vss}
C {lab_pin.sym} 20 -100 0 1 {name=l12 sel=true lab=vss}
T {moderate inversion (gm/Id 13) keeps the corner behaviour; 256 um2} 60 -110 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -100 0 0 {name=M2 W=512 L=8 nf=64 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -100 0 0 {name=l13 sel=true lab=vbn}
C {lab_pin.sym} 620 -130 0 1 {name=l14 sel=true lab=vcas2}
C {lab_pin.sym} 620 -70 0 1 {name=l15 sel=true lab=vdegen}
C {lab_pin.sym} 620 -100 0 1 {name=l16 sel=true lab=vss}
T {K = 16: sixteen times M1, less offset gain than K = 4} 660 -110 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 150 0 0 {name=R1_0 L=61.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 600 120 0 1 {name=l17 sel=true lab=vres}
C {lab_pin.sym} 600 180 0 1 {name=l18 sel=true lab=vss}
C {lab_pin.sym} 580 150 0 0 {name=l19 sel=true lab=vss}
T {ten strips in parallel: 6.1 kOhm, half of the degeneration, sets the unit's fall at -40 C} 660 140 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 150 0 0 {name=R1_1 L=61.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 900 120 0 1 {name=l20 sel=true lab=vres}
C {lab_pin.sym} 900 180 0 1 {name=l21 sel=true lab=vss}
C {lab_pin.sym} 880 150 0 0 {name=l22 sel=true lab=vss}
T {ten strips in parallel: 6.1 kOhm, half of the degeneration, sets the unit's fall at -40 C} 960 140 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 150 0 0 {name=R1_2 L=61.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 120 0 1 {name=l23 sel=true lab=vres}
C {lab_pin.sym} 1200 180 0 1 {name=l24 sel=true lab=vss}
C {lab_pin.sym} 1180 150 0 0 {name=l25 sel=true lab=vss}
T {ten strips in parallel: 6.1 kOhm, half of the degeneration, sets the unit's fall at -40 C} 1260 140 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 150 0 0 {name=R1_3 L=61.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1500 120 0 1 {name=l26 sel=true lab=vres}
C {lab_pin.sym} 1500 180 0 1 {name=l27 sel=true lab=vss}
C {lab_pin.sym} 1480 150 0 0 {name=l28 sel=true lab=vss}
T {ten strips in parallel: 6.1 kOhm, half of the degeneration, sets the unit's fall at -40 C} 1560 140 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 150 0 0 {name=R1_4 L=61.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1800 120 0 1 {name=l29 sel=true lab=vres}
C {lab_pin.sym} 1800 180 0 1 {name=l30 sel=true lab=vss}
C {lab_pin.sym} 1780 150 0 0 {name=l31 sel=true lab=vss}
T {ten strips in parallel: 6.1 kOhm, half of the degeneration, sets the unit's fall at -40 C} 1860 140 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2100 150 0 0 {name=R1_5 L=61.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2100 120 0 1 {name=l32 sel=true lab=vres}
C {lab_pin.sym} 2100 180 0 1 {name=l33 sel=true lab=vss}
C {lab_pin.sym} 2080 150 0 0 {name=l34 sel=true lab=vss}
T {ten strips in parallel: 6.1 kOhm, half of the degeneration, sets the unit's fall at -40 C} 2160 140 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2400 150 0 0 {name=R1_6 L=61.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2400 120 0 1 {name=l35 sel=true lab=vres}
C {lab_pin.sym} 2400 180 0 1 {name=l36 sel=true lab=vss}
C {lab_pin.sym} 2380 150 0 0 {name=l37 sel=true lab=vss}
T {ten strips in parallel: 6.1 kOhm, half of the degeneration, sets the unit's fall at -40 C} 2460 140 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2700 150 0 0 {name=R1_7 L=61.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2700 120 0 1 {name=l38 sel=true lab=vres}
C {lab_pin.sym} 2700 180 0 1 {name=l39 sel=true lab=vss}
C {lab_pin.sym} 2680 150 0 0 {name=l40 sel=true lab=vss}
T {ten strips in parallel: 6.1 kOhm, half of the degeneration, sets the unit's fall at -40 C} 2760 140 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3000 150 0 0 {name=R1_8 L=61.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 3000 120 0 1 {name=l41 sel=true lab=vres}
C {lab_pin.sym} 3000 180 0 1 {name=l42 sel=true lab=vss}
C {lab_pin.sym} 2980 150 0 0 {name=l43 sel=true lab=vss}
T {ten strips in parallel: 6.1 kOhm, half of the degeneration, sets the unit's fall at -40 C} 3060 140 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_generic_nd.sym} 3300 150 0 0 {name=R2 W=2 L=107 model=res_generic_nd spiceprefix=X mult=1}
C {lab_pin.sym} 3300 120 0 1 {name=l156 sel=true lab=vdegen}
C {lab_pin.sym} 3300 180 0 1 {name=l157 sel=true lab=vres}
C {lab_pin.sym} 3280 150 0 0 {name=l158 sel=true lab=vss}
T {n-diffusion, 6.2 kOhm: its +0.14%/K flattens the unit's rise at 85 C and its 10% corner narrows the spread of f0} 3360 140 0 0 0.16 0.16 {}
T {Reference unit and follower} 1600 -1020 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -100 0 0 {name=M5 W=32 L=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 -100 0 0 {name=l44 sel=true lab=vbn}
C {lab_pin.sym} 1620 -130 0 1 {name=l45 sel=true lab=vcas5}
C {lab_pin.sym} 1620 -70 0 1 {name=l46 sel=true lab=vss}
C {lab_pin.sym} 1620 -100 0 1 {name=l47 sel=true lab=vss}
T {copy of M1: 9.6 uA} 1660 -110 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -700 0 0 {name=M6 W=2 L=8 nf=1 mult=20 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 -700 0 0 {name=l48 sel=true lab=vbp}
C {lab_pin.sym} 1620 -730 0 1 {name=l49 sel=true lab=vdd}
C {lab_pin.sym} 1620 -670 0 1 {name=l50 sel=true lab=vshift}
C {lab_pin.sym} 1620 -700 0 1 {name=l51 sel=true lab=vdd}
T {twenty DAC units in parallel take the 9.6 uA of M5} 1660 -710 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 -300 0 0 {name=M7 W=8 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2180 -300 0 0 {name=l128 sel=true lab=vshift}
C {lab_pin.sym} 2220 -330 0 1 {name=l129 sel=true lab=vdd}
C {lab_pin.sym} 2220 -270 0 1 {name=l130 sel=true lab=vbp}
C {lab_pin.sym} 2220 -300 0 1 {name=l131 sel=true lab=vss}
T {lvt follower: keeps vshift low enough for M6 at 1.98 V} 2260 -310 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -100 0 0 {name=M8 W=64 L=8 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 -100 0 0 {name=l132 sel=true lab=vbn}
C {lab_pin.sym} 2220 -130 0 1 {name=l133 sel=true lab=vbp}
C {lab_pin.sym} 2220 -70 0 1 {name=l134 sel=true lab=vss}
C {lab_pin.sym} 2220 -100 0 1 {name=l135 sel=true lab=vss}
T {2x M1: 19 uA into the follower} 2260 -110 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 -100 0 0 {name=C1_0 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2800 -130 0 1 {name=l136 sel=true lab=vshift}
C {lab_pin.sym} 2800 -70 0 1 {name=l137 sel=true lab=vdd}
T {7.2 pF in all: dominant pole, over 66 deg at every corner} 2860 -110 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3100 -100 0 0 {name=C1_1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 3100 -130 0 1 {name=l138 sel=true lab=vshift}
C {lab_pin.sym} 3100 -70 0 1 {name=l139 sel=true lab=vdd}
T {7.2 pF in all: dominant pole, over 66 deg at every corner} 3160 -110 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3400 -100 0 0 {name=C1_2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 3400 -130 0 1 {name=l140 sel=true lab=vshift}
C {lab_pin.sym} 3400 -70 0 1 {name=l141 sel=true lab=vdd}
T {7.2 pF in all: dominant pole, over 66 deg at every corner} 3460 -110 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3700 -100 0 0 {name=C1_3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 3700 -130 0 1 {name=l142 sel=true lab=vshift}
C {lab_pin.sym} 3700 -70 0 1 {name=l143 sel=true lab=vdd}
T {7.2 pF in all: dominant pole, over 66 deg at every corner} 3760 -110 0 0 0.16 0.16 {}
T {Start-up} 0 300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=M10 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 400 0 0 {name=l144 sel=true lab=vss}
C {lab_pin.sym} 20 370 0 1 {name=l145 sel=true lab=vdd}
C {lab_pin.sym} 20 430 0 1 {name=l146 sel=true lab=vsense}
C {lab_pin.sym} 20 400 0 1 {name=l147 sel=true lab=vdd}
T {weak pull-up: 0.3 to 1 uA} 60 390 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M11 W=32 L=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l148 sel=true lab=vbn}
C {lab_pin.sym} 20 570 0 1 {name=l149 sel=true lab=vsense}
C {lab_pin.sym} 20 630 0 1 {name=l150 sel=true lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l151 sel=true lab=vss}
T {copy of M1: once biased it can sink seven times what M10 sources} 60 590 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=M9 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 600 0 0 {name=l152 sel=true lab=vsense}
C {lab_pin.sym} 620 570 0 1 {name=l153 sel=true lab=vloop}
C {lab_pin.sym} 620 630 0 1 {name=l154 sel=true lab=vss}
C {lab_pin.sym} 620 600 0 1 {name=l155 sel=true lab=vss}
T {pulls the PMOS gates down until vbn rises; its gate sits below 10 mV once biased} 660 590 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3600 150 0 0 {name=R1_9 L=61.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 3600 120 0 1 {name=l159 sel=true lab=vres}
C {lab_pin.sym} 3600 180 0 1 {name=l160 sel=true lab=vss}
C {lab_pin.sym} 3580 150 0 0 {name=l161 sel=true lab=vss}
T {ten strips in parallel: 6.1 kOhm, half of the degeneration, sets the unit's fall at -40 C} 3660 140 0 0 0.16 0.16 {}
T {Cascodes} 0 900 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1000 0 0 {name=M1c W=32 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 1000 0 0 {name=l162 sel=true lab=vcn}
C {lab_pin.sym} 20 970 0 1 {name=l163 sel=true lab=vbn}
C {lab_pin.sym} 20 1030 0 1 {name=l164 sel=true lab=vcas1}
C {lab_pin.sym} 20 1000 0 1 {name=l165 sel=true lab=vss}
T {lvt cascode: M1, M2 and M5 all sit at one drain voltage set by vcn} 60 990 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1000 0 0 {name=M2c W=32 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 1000 0 0 {name=l166 sel=true lab=vcn}
C {lab_pin.sym} 620 970 0 1 {name=l167 sel=true lab=vloop}
C {lab_pin.sym} 620 1030 0 1 {name=l168 sel=true lab=vcas2}
C {lab_pin.sym} 620 1000 0 1 {name=l169 sel=true lab=vss}
T {as M1c: M2's drain no longer follows vdd through M4's diode} 660 990 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1000 0 0 {name=M5c W=32 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1180 1000 0 0 {name=l170 sel=true lab=vcn}
C {lab_pin.sym} 1220 970 0 1 {name=l171 sel=true lab=vshift}
C {lab_pin.sym} 1220 1030 0 1 {name=l172 sel=true lab=vcas5}
C {lab_pin.sym} 1220 1000 0 1 {name=l173 sel=true lab=vss}
T {as M1c: M5 copies M1 at equal Vds, whatever vshift does} 1260 990 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 1000 0 0 {name=M3c W=40 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 1000 0 0 {name=l174 sel=true lab=vcp}
C {lab_pin.sym} 1820 970 0 1 {name=l175 sel=true lab=vcas3}
C {lab_pin.sym} 1820 1030 0 1 {name=l176 sel=true lab=vbn}
C {lab_pin.sym} 1820 1000 0 1 {name=l177 sel=true lab=vdd}
T {lvt cascode: M3's Vds stays near 0.5 V at every supply} 1860 990 0 0 0.16 0.16 {}
T {Cascode bias} 0 1200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1300 0 0 {name=M12 W=20 L=8 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1300 0 0 {name=l178 sel=true lab=vcp}
C {lab_pin.sym} 20 1270 0 1 {name=l179 sel=true lab=vdd}
C {lab_pin.sym} 20 1330 0 1 {name=l180 sel=true lab=vcp}
C {lab_pin.sym} 20 1300 0 1 {name=l181 sel=true lab=vdd}
T {diode: vcp one pfet Vsg below vdd; its width sets M3's Vds, which tilts the law} 60 1290 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=M13 W=8 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1500 0 0 {name=l182 sel=true lab=vbn}
C {lab_pin.sym} 20 1470 0 1 {name=l183 sel=true lab=vcp}
C {lab_pin.sym} 20 1530 0 1 {name=l184 sel=true lab=vss}
C {lab_pin.sym} 20 1500 0 1 {name=l185 sel=true lab=vss}
T {a quarter of M1: 2.4 uA} 60 1490 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1500 0 0 {name=M14 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 1500 0 0 {name=l186 sel=true lab=vsense}
C {lab_pin.sym} 620 1470 0 1 {name=l187 sel=true lab=vcp}
C {lab_pin.sym} 620 1530 0 1 {name=l188 sel=true lab=vss}
C {lab_pin.sym} 620 1500 0 1 {name=l189 sel=true lab=vss}
T {start-up: holds vcp low so that M3c conducts before the loop runs} 660 1490 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1300 0 0 {name=M15 W=10 L=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1180 1300 0 0 {name=l190 sel=true lab=vloop}
C {lab_pin.sym} 1220 1270 0 1 {name=l191 sel=true lab=vdd}
C {lab_pin.sym} 1220 1330 0 1 {name=l192 sel=true lab=vcn}
C {lab_pin.sym} 1220 1300 0 1 {name=l193 sel=true lab=vdd}
T {W/L half of M4's: 5 uA into M16} 1260 1290 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1500 0 0 {name=M16 W=16 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1180 1500 0 0 {name=l194 sel=true lab=vcn}
C {lab_pin.sym} 1220 1470 0 1 {name=l195 sel=true lab=vcn}
C {lab_pin.sym} 1220 1530 0 1 {name=l196 sel=true lab=vrb}
C {lab_pin.sym} 1220 1500 0 1 {name=l197 sel=true lab=vss}
T {half of M1c at about half its current: vcn sits one cascode Vgs above vrb} 1260 1490 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 1500 0 0 {name=R3 L=72 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1800 1470 0 1 {name=l198 sel=true lab=vrb}
C {lab_pin.sym} 1800 1530 0 1 {name=l199 sel=true lab=vss}
C {lab_pin.sym} 1780 1500 0 0 {name=l200 sel=true lab=vss}
T {71 kOhm poly: vrb follows the degeneration's I R and holds the cascoded drains at 0.31 to 0.42 V} 1860 1490 0 0 0.16 0.16 {}
