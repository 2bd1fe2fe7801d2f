v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================================
out_buffer.sch   CML-to-CMOS clock buffer on the ring outputs
==============================================================================} -400 -1960 0 0 0.3 0.3 {}
C {iopin.sym} -400 -1700 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -1680 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -1660 0 0 {name=p3 lab=op0}
C {ipin.sym} -400 -1640 0 0 {name=p4 lab=on0}
C {ipin.sym} -400 -1620 0 0 {name=p5 lab=op1}
C {ipin.sym} -400 -1600 0 0 {name=p6 lab=on1}
C {ipin.sym} -400 -1580 0 0 {name=p7 lab=op2}
C {ipin.sym} -400 -1560 0 0 {name=p8 lab=on2}
C {ipin.sym} -400 -1540 0 0 {name=p9 lab=op3}
C {ipin.sym} -400 -1520 0 0 {name=p10 lab=on3}
C {opin.sym} -400 -1500 0 0 {name=p11 lab=clk_out}
T {Stage 0 converters} 140 -1760 0 0 0.35 0.35 {}
L 4 140 -1725 1840 -1725 {}
T {op0} 140 -1700 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -1600 0 0 {name=CIp0 model=cap_mim_m3_1 W=2.9 L=2.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 -1630 0 1 {name=l1 sel=true lab=op0}
C {lab_pin.sym} 200 -1570 0 1 {name=l2 sel=true lab=gate_op0}
T {18.6 fF: 3/4 of the ring swing reaches the gate} 330 -1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 -1450 0 0 {name=RFp0a L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 200 -1480 0 1 {name=l3 sel=true lab=amp_op0}
C {lab_pin.sym} 200 -1420 0 1 {name=l4 sel=true lab=tap1_op0}
C {lab_pin.sym} 180 -1450 0 0 {name=l5 sel=true lab=vss}
T {6 x 40.8 kOhm: ring load under 13 uS, settles in 6 ns} 330 -1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 -1350 0 0 {name=RFp0b L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 200 -1380 0 1 {name=l6 sel=true lab=tap1_op0}
C {lab_pin.sym} 200 -1320 0 1 {name=l7 sel=true lab=tap2_op0}
C {lab_pin.sym} 180 -1350 0 0 {name=l8 sel=true lab=vss}
T {6 x 40.8 kOhm: ring load under 13 uS, settles in 6 ns} 330 -1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 -1250 0 0 {name=RFp0c L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 200 -1280 0 1 {name=l9 sel=true lab=tap2_op0}
C {lab_pin.sym} 200 -1220 0 1 {name=l10 sel=true lab=tap3_op0}
C {lab_pin.sym} 180 -1250 0 0 {name=l11 sel=true lab=vss}
T {6 x 40.8 kOhm: ring load under 13 uS, settles in 6 ns} 330 -1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 -1150 0 0 {name=RFp0d L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 200 -1180 0 1 {name=l12 sel=true lab=tap3_op0}
C {lab_pin.sym} 200 -1120 0 1 {name=l13 sel=true lab=tap4_op0}
C {lab_pin.sym} 180 -1150 0 0 {name=l14 sel=true lab=vss}
T {6 x 40.8 kOhm: ring load under 13 uS, settles in 6 ns} 330 -1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 -1050 0 0 {name=RFp0e L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 200 -1080 0 1 {name=l15 sel=true lab=tap4_op0}
C {lab_pin.sym} 200 -1020 0 1 {name=l16 sel=true lab=tap5_op0}
C {lab_pin.sym} 180 -1050 0 0 {name=l17 sel=true lab=vss}
T {6 x 40.8 kOhm: ring load under 13 uS, settles in 6 ns} 330 -1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 -950 0 0 {name=RFp0f L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 200 -980 0 1 {name=l18 sel=true lab=tap5_op0}
C {lab_pin.sym} 200 -920 0 1 {name=l19 sel=true lab=gate_op0}
C {lab_pin.sym} 180 -950 0 0 {name=l20 sel=true lab=vss}
T {6 x 40.8 kOhm: ring load under 13 uS, settles in 6 ns} 330 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -750 0 0 {name=MP1p0 W=2.24 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -750 0 0 {name=l21 sel=true lab=gate_op0}
C {lab_pin.sym} 220 -780 0 1 {name=l22 sel=true lab=vdd}
C {lab_pin.sym} 220 -720 0 1 {name=l23 sel=true lab=amp_op0}
C {lab_pin.sym} 220 -750 0 1 {name=l24 sel=true lab=vdd}
T {36 uA at the trip point} 330 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -600 0 0 {name=MN1p0 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -600 0 0 {name=l25 sel=true lab=gate_op0}
C {lab_pin.sym} 220 -630 0 1 {name=l26 sel=true lab=amp_op0}
C {lab_pin.sym} 220 -570 0 1 {name=l27 sel=true lab=vss}
C {lab_pin.sym} 220 -600 0 1 {name=l28 sel=true lab=vss}
T {1.68 um: its trip offset sets the duty} 330 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -480 0 0 {name=MPGp0 W=2.24 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -480 0 0 {name=l29 sel=true lab=amp_op0}
C {lab_pin.sym} 220 -510 0 1 {name=l30 sel=true lab=vdd}
C {lab_pin.sym} 220 -450 0 1 {name=l31 sel=true lab=gain_op0}
C {lab_pin.sym} 220 -480 0 1 {name=l32 sel=true lab=vdd}
T {gain stage: a 0.3 V ring swing at ss_cold} 330 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -380 0 0 {name=MNGp0 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -380 0 0 {name=l33 sel=true lab=amp_op0}
C {lab_pin.sym} 220 -410 0 1 {name=l34 sel=true lab=gain_op0}
C {lab_pin.sym} 220 -350 0 1 {name=l35 sel=true lab=vss}
C {lab_pin.sym} 220 -380 0 1 {name=l36 sel=true lab=vss}
T {ratio of stage 1, so it switches at the mean} 330 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -250 0 0 {name=MP2p0 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -250 0 0 {name=l37 sel=true lab=gain_op0}
C {lab_pin.sym} 220 -280 0 1 {name=l38 sel=true lab=vdd}
C {lab_pin.sym} 220 -220 0 1 {name=l39 sel=true lab=sq_op0}
C {lab_pin.sym} 220 -250 0 1 {name=l40 sel=true lab=vdd}
T {ratio of stage 1, so it switches at the mean} 330 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=MN2p0 W=1.26 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -100 0 0 {name=l41 sel=true lab=gain_op0}
C {lab_pin.sym} 220 -130 0 1 {name=l42 sel=true lab=sq_op0}
C {lab_pin.sym} 220 -70 0 1 {name=l43 sel=true lab=vss}
C {lab_pin.sym} 220 -100 0 1 {name=l44 sel=true lab=vss}
T {1.26 um for matching} 330 -110 0 0 0.2 0.2 {}
T {on0} 1040 -1700 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 -1600 0 0 {name=CIn0 model=cap_mim_m3_1 W=2.9 L=2.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 -1630 0 1 {name=l45 sel=true lab=on0}
C {lab_pin.sym} 1100 -1570 0 1 {name=l46 sel=true lab=gate_on0}
T {18.6 fF: 3/4 of the ring swing reaches the gate} 1230 -1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1100 -1450 0 0 {name=RFn0a L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1100 -1480 0 1 {name=l47 sel=true lab=amp_on0}
C {lab_pin.sym} 1100 -1420 0 1 {name=l48 sel=true lab=tap1_on0}
C {lab_pin.sym} 1080 -1450 0 0 {name=l49 sel=true lab=vss}
T {6 x 40.8 kOhm: ring load under 13 uS, settles in 6 ns} 1230 -1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1100 -1350 0 0 {name=RFn0b L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1100 -1380 0 1 {name=l50 sel=true lab=tap1_on0}
C {lab_pin.sym} 1100 -1320 0 1 {name=l51 sel=true lab=tap2_on0}
C {lab_pin.sym} 1080 -1350 0 0 {name=l52 sel=true lab=vss}
T {6 x 40.8 kOhm: ring load under 13 uS, settles in 6 ns} 1230 -1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1100 -1250 0 0 {name=RFn0c L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1100 -1280 0 1 {name=l53 sel=true lab=tap2_on0}
C {lab_pin.sym} 1100 -1220 0 1 {name=l54 sel=true lab=tap3_on0}
C {lab_pin.sym} 1080 -1250 0 0 {name=l55 sel=true lab=vss}
T {6 x 40.8 kOhm: ring load under 13 uS, settles in 6 ns} 1230 -1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1100 -1150 0 0 {name=RFn0d L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1100 -1180 0 1 {name=l56 sel=true lab=tap3_on0}
C {lab_pin.sym} 1100 -1120 0 1 {name=l57 sel=true lab=tap4_on0}
C {lab_pin.sym} 1080 -1150 0 0 {name=l58 sel=true lab=vss}
T {6 x 40.8 kOhm: ring load under 13 uS, settles in 6 ns} 1230 -1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1100 -1050 0 0 {name=RFn0e L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1100 -1080 0 1 {name=l59 sel=true lab=tap4_on0}
C {lab_pin.sym} 1100 -1020 0 1 {name=l60 sel=true lab=tap5_on0}
C {lab_pin.sym} 1080 -1050 0 0 {name=l61 sel=true lab=vss}
T {6 x 40.8 kOhm: ring load under 13 uS, settles in 6 ns} 1230 -1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1100 -950 0 0 {name=RFn0f L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1100 -980 0 1 {name=l62 sel=true lab=tap5_on0}
C {lab_pin.sym} 1100 -920 0 1 {name=l63 sel=true lab=gate_on0}
C {lab_pin.sym} 1080 -950 0 0 {name=l64 sel=true lab=vss}
T {6 x 40.8 kOhm: ring load under 13 uS, settles in 6 ns} 1230 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -750 0 0 {name=MP1n0 W=2.24 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 -750 0 0 {name=l65 sel=true lab=gate_on0}
C {lab_pin.sym} 1120 -780 0 1 {name=l66 sel=true lab=vdd}
C {lab_pin.sym} 1120 -720 0 1 {name=l67 sel=true lab=amp_on0}
C {lab_pin.sym} 1120 -750 0 1 {name=l68 sel=true lab=vdd}
T {36 uA at the trip point} 1230 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -600 0 0 {name=MN1n0 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 -600 0 0 {name=l69 sel=true lab=gate_on0}
C {lab_pin.sym} 1120 -630 0 1 {name=l70 sel=true lab=amp_on0}
C {lab_pin.sym} 1120 -570 0 1 {name=l71 sel=true lab=vss}
C {lab_pin.sym} 1120 -600 0 1 {name=l72 sel=true lab=vss}
T {1.68 um: its trip offset sets the duty} 1230 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -480 0 0 {name=MPGn0 W=2.24 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 -480 0 0 {name=l73 sel=true lab=amp_on0}
C {lab_pin.sym} 1120 -510 0 1 {name=l74 sel=true lab=vdd}
C {lab_pin.sym} 1120 -450 0 1 {name=l75 sel=true lab=gain_on0}
C {lab_pin.sym} 1120 -480 0 1 {name=l76 sel=true lab=vdd}
T {gain stage: a 0.3 V ring swing at ss_cold} 1230 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -380 0 0 {name=MNGn0 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 -380 0 0 {name=l77 sel=true lab=amp_on0}
C {lab_pin.sym} 1120 -410 0 1 {name=l78 sel=true lab=gain_on0}
C {lab_pin.sym} 1120 -350 0 1 {name=l79 sel=true lab=vss}
C {lab_pin.sym} 1120 -380 0 1 {name=l80 sel=true lab=vss}
T {ratio of stage 1, so it switches at the mean} 1230 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -250 0 0 {name=MP2n0 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 -250 0 0 {name=l81 sel=true lab=gain_on0}
C {lab_pin.sym} 1120 -280 0 1 {name=l82 sel=true lab=vdd}
C {lab_pin.sym} 1120 -220 0 1 {name=l83 sel=true lab=sq_on0}
C {lab_pin.sym} 1120 -250 0 1 {name=l84 sel=true lab=vdd}
T {ratio of stage 1, so it switches at the mean} 1230 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -100 0 0 {name=MN2n0 W=1.26 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 -100 0 0 {name=l85 sel=true lab=gain_on0}
C {lab_pin.sym} 1120 -130 0 1 {name=l86 sel=true lab=sq_on0}
C {lab_pin.sym} 1120 -70 0 1 {name=l87 sel=true lab=vss}
C {lab_pin.sym} 1120 -100 0 1 {name=l88 sel=true lab=vss}
T {1.26 um for matching} 1230 -110 0 0 0.2 0.2 {}
T {Dummy converters on stages 1 to 3} 1940 -1760 0 0 0.35 0.35 {}
L 4 1940 -1725 7240 -1725 {}
T {op1} 1940 -1700 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 -1600 0 0 {name=CIp1 model=cap_mim_m3_1 W=2.9 L=2.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 -1630 0 1 {name=l89 sel=true lab=op1}
C {lab_pin.sym} 2000 -1570 0 1 {name=l90 sel=true lab=gate_op1}
T {as on stage 0: equal load on every ring node} 2130 -1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 -1450 0 0 {name=RFp1a L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 -1480 0 1 {name=l91 sel=true lab=amp_op1}
C {lab_pin.sym} 2000 -1420 0 1 {name=l92 sel=true lab=tap1_op1}
C {lab_pin.sym} 1980 -1450 0 0 {name=l93 sel=true lab=vss}
T {as on stage 0: equal load on every ring node} 2130 -1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 -1350 0 0 {name=RFp1b L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 -1380 0 1 {name=l94 sel=true lab=tap1_op1}
C {lab_pin.sym} 2000 -1320 0 1 {name=l95 sel=true lab=tap2_op1}
C {lab_pin.sym} 1980 -1350 0 0 {name=l96 sel=true lab=vss}
T {as on stage 0: equal load on every ring node} 2130 -1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 -1250 0 0 {name=RFp1c L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 -1280 0 1 {name=l97 sel=true lab=tap2_op1}
C {lab_pin.sym} 2000 -1220 0 1 {name=l98 sel=true lab=tap3_op1}
C {lab_pin.sym} 1980 -1250 0 0 {name=l99 sel=true lab=vss}
T {as on stage 0: equal load on every ring node} 2130 -1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 -1150 0 0 {name=RFp1d L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 -1180 0 1 {name=l100 sel=true lab=tap3_op1}
C {lab_pin.sym} 2000 -1120 0 1 {name=l101 sel=true lab=tap4_op1}
C {lab_pin.sym} 1980 -1150 0 0 {name=l102 sel=true lab=vss}
T {as on stage 0: equal load on every ring node} 2130 -1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 -1050 0 0 {name=RFp1e L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 -1080 0 1 {name=l103 sel=true lab=tap4_op1}
C {lab_pin.sym} 2000 -1020 0 1 {name=l104 sel=true lab=tap5_op1}
C {lab_pin.sym} 1980 -1050 0 0 {name=l105 sel=true lab=vss}
T {as on stage 0: equal load on every ring node} 2130 -1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 -950 0 0 {name=RFp1f L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 -980 0 1 {name=l106 sel=true lab=tap5_op1}
C {lab_pin.sym} 2000 -920 0 1 {name=l107 sel=true lab=gate_op1}
C {lab_pin.sym} 1980 -950 0 0 {name=l108 sel=true lab=vss}
T {as on stage 0: equal load on every ring node} 2130 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -750 0 0 {name=MP1p1 W=2.24 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 -750 0 0 {name=l109 sel=true lab=gate_op1}
C {lab_pin.sym} 2020 -780 0 1 {name=l110 sel=true lab=vdd}
C {lab_pin.sym} 2020 -720 0 1 {name=l111 sel=true lab=amp_op1}
C {lab_pin.sym} 2020 -750 0 1 {name=l112 sel=true lab=vdd}
T {as on stage 0: equal load on every ring node} 2130 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -600 0 0 {name=MN1p1 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 -600 0 0 {name=l113 sel=true lab=gate_op1}
C {lab_pin.sym} 2020 -630 0 1 {name=l114 sel=true lab=amp_op1}
C {lab_pin.sym} 2020 -570 0 1 {name=l115 sel=true lab=vss}
C {lab_pin.sym} 2020 -600 0 1 {name=l116 sel=true lab=vss}
T {as on stage 0: equal load on every ring node} 2130 -610 0 0 0.2 0.2 {}
T {on1} 2840 -1700 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2900 -1600 0 0 {name=CIn1 model=cap_mim_m3_1 W=2.9 L=2.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 2900 -1630 0 1 {name=l117 sel=true lab=on1}
C {lab_pin.sym} 2900 -1570 0 1 {name=l118 sel=true lab=gate_on1}
T {as on stage 0: equal load on every ring node} 3030 -1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2900 -1450 0 0 {name=RFn1a L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2900 -1480 0 1 {name=l119 sel=true lab=amp_on1}
C {lab_pin.sym} 2900 -1420 0 1 {name=l120 sel=true lab=tap1_on1}
C {lab_pin.sym} 2880 -1450 0 0 {name=l121 sel=true lab=vss}
T {as on stage 0: equal load on every ring node} 3030 -1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2900 -1350 0 0 {name=RFn1b L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2900 -1380 0 1 {name=l122 sel=true lab=tap1_on1}
C {lab_pin.sym} 2900 -1320 0 1 {name=l123 sel=true lab=tap2_on1}
C {lab_pin.sym} 2880 -1350 0 0 {name=l124 sel=true lab=vss}
T {as on stage 0: equal load on every ring node} 3030 -1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2900 -1250 0 0 {name=RFn1c L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2900 -1280 0 1 {name=l125 sel=true lab=tap2_on1}
C {lab_pin.sym} 2900 -1220 0 1 {name=l126 sel=true lab=tap3_on1}
C {lab_pin.sym} 2880 -1250 0 0 {name=l127 sel=true lab=vss}
T {as on stage 0: equal load on every ring node} 3030 -1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2900 -1150 0 0 {name=RFn1d L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2900 -1180 0 1 {name=l128 sel=true lab=tap3_on1}
C {lab_pin.sym} 2900 -1120 0 1 {name=l129 sel=true lab=tap4_on1}
C {lab_pin.sym} 2880 -1150 0 0 {name=l130 sel=true lab=vss}
T {as on stage 0: equal load on every ring node} 3030 -1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2900 -1050 0 0 {name=RFn1e L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2900 -1080 0 1 {name=l131 sel=true lab=tap4_on1}
C {lab_pin.sym} 2900 -1020 0 1 {name=l132 sel=true lab=tap5_on1}
C {lab_pin.sym} 2880 -1050 0 0 {name=l133 sel=true lab=vss}
T {as on stage 0: equal load on every ring node} 3030 -1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2900 -950 0 0 {name=RFn1f L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2900 -980 0 1 {name=l134 sel=true lab=tap5_on1}
C {lab_pin.sym} 2900 -920 0 1 {name=l135 sel=true lab=gate_on1}
C {lab_pin.sym} 2880 -950 0 0 {name=l136 sel=true lab=vss}
T {as on stage 0: equal load on every ring node} 3030 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2900 -750 0 0 {name=MP1n1 W=2.24 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2880 -750 0 0 {name=l137 sel=true lab=gate_on1}
C {lab_pin.sym} 2920 -780 0 1 {name=l138 sel=true lab=vdd}
C {lab_pin.sym} 2920 -720 0 1 {name=l139 sel=true lab=amp_on1}
C {lab_pin.sym} 2920 -750 0 1 {name=l140 sel=true lab=vdd}
T {as on stage 0: equal load on every ring node} 3030 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 -600 0 0 {name=MN1n1 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2880 -600 0 0 {name=l141 sel=true lab=gate_on1}
C {lab_pin.sym} 2920 -630 0 1 {name=l142 sel=true lab=amp_on1}
C {lab_pin.sym} 2920 -570 0 1 {name=l143 sel=true lab=vss}
C {lab_pin.sym} 2920 -600 0 1 {name=l144 sel=true lab=vss}
T {as on stage 0: equal load on every ring node} 3030 -610 0 0 0.2 0.2 {}
T {op2} 3740 -1700 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3800 -1600 0 0 {name=CIp2 model=cap_mim_m3_1 W=2.9 L=2.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 3800 -1630 0 1 {name=l145 sel=true lab=op2}
C {lab_pin.sym} 3800 -1570 0 1 {name=l146 sel=true lab=gate_op2}
T {as on stage 0: equal load on every ring node} 3930 -1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3800 -1450 0 0 {name=RFp2a L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 3800 -1480 0 1 {name=l147 sel=true lab=amp_op2}
C {lab_pin.sym} 3800 -1420 0 1 {name=l148 sel=true lab=tap1_op2}
C {lab_pin.sym} 3780 -1450 0 0 {name=l149 sel=true lab=vss}
T {as on stage 0: equal load on every ring node} 3930 -1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3800 -1350 0 0 {name=RFp2b L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 3800 -1380 0 1 {name=l150 sel=true lab=tap1_op2}
C {lab_pin.sym} 3800 -1320 0 1 {name=l151 sel=true lab=tap2_op2}
C {lab_pin.sym} 3780 -1350 0 0 {name=l152 sel=true lab=vss}
T {as on stage 0: equal load on every ring node} 3930 -1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3800 -1250 0 0 {name=RFp2c L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 3800 -1280 0 1 {name=l153 sel=true lab=tap2_op2}
C {lab_pin.sym} 3800 -1220 0 1 {name=l154 sel=true lab=tap3_op2}
C {lab_pin.sym} 3780 -1250 0 0 {name=l155 sel=true lab=vss}
T {as on stage 0: equal load on every ring node} 3930 -1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3800 -1150 0 0 {name=RFp2d L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 3800 -1180 0 1 {name=l156 sel=true lab=tap3_op2}
C {lab_pin.sym} 3800 -1120 0 1 {name=l157 sel=true lab=tap4_op2}
C {lab_pin.sym} 3780 -1150 0 0 {name=l158 sel=true lab=vss}
T {as on stage 0: equal load on every ring node} 3930 -1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3800 -1050 0 0 {name=RFp2e L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 3800 -1080 0 1 {name=l159 sel=true lab=tap4_op2}
C {lab_pin.sym} 3800 -1020 0 1 {name=l160 sel=true lab=tap5_op2}
C {lab_pin.sym} 3780 -1050 0 0 {name=l161 sel=true lab=vss}
T {as on stage 0: equal load on every ring node} 3930 -1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3800 -950 0 0 {name=RFp2f L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 3800 -980 0 1 {name=l162 sel=true lab=tap5_op2}
C {lab_pin.sym} 3800 -920 0 1 {name=l163 sel=true lab=gate_op2}
C {lab_pin.sym} 3780 -950 0 0 {name=l164 sel=true lab=vss}
T {as on stage 0: equal load on every ring node} 3930 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3800 -750 0 0 {name=MP1p2 W=2.24 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3780 -750 0 0 {name=l165 sel=true lab=gate_op2}
C {lab_pin.sym} 3820 -780 0 1 {name=l166 sel=true lab=vdd}
C {lab_pin.sym} 3820 -720 0 1 {name=l167 sel=true lab=amp_op2}
C {lab_pin.sym} 3820 -750 0 1 {name=l168 sel=true lab=vdd}
T {as on stage 0: equal load on every ring node} 3930 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3800 -600 0 0 {name=MN1p2 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3780 -600 0 0 {name=l169 sel=true lab=gate_op2}
C {lab_pin.sym} 3820 -630 0 1 {name=l170 sel=true lab=amp_op2}
C {lab_pin.sym} 3820 -570 0 1 {name=l171 sel=true lab=vss}
C {lab_pin.sym} 3820 -600 0 1 {name=l172 sel=true lab=vss}
T {as on stage 0: equal load on every ring node} 3930 -610 0 0 0.2 0.2 {}
T {on2} 4640 -1700 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4700 -1600 0 0 {name=CIn2 model=cap_mim_m3_1 W=2.9 L=2.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 4700 -1630 0 1 {name=l173 sel=true lab=on2}
C {lab_pin.sym} 4700 -1570 0 1 {name=l174 sel=true lab=gate_on2}
T {as on stage 0: equal load on every ring node} 4830 -1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 4700 -1450 0 0 {name=RFn2a L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 4700 -1480 0 1 {name=l175 sel=true lab=amp_on2}
C {lab_pin.sym} 4700 -1420 0 1 {name=l176 sel=true lab=tap1_on2}
C {lab_pin.sym} 4680 -1450 0 0 {name=l177 sel=true lab=vss}
T {as on stage 0: equal load on every ring node} 4830 -1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 4700 -1350 0 0 {name=RFn2b L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 4700 -1380 0 1 {name=l178 sel=true lab=tap1_on2}
C {lab_pin.sym} 4700 -1320 0 1 {name=l179 sel=true lab=tap2_on2}
C {lab_pin.sym} 4680 -1350 0 0 {name=l180 sel=true lab=vss}
T {as on stage 0: equal load on every ring node} 4830 -1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 4700 -1250 0 0 {name=RFn2c L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 4700 -1280 0 1 {name=l181 sel=true lab=tap2_on2}
C {lab_pin.sym} 4700 -1220 0 1 {name=l182 sel=true lab=tap3_on2}
C {lab_pin.sym} 4680 -1250 0 0 {name=l183 sel=true lab=vss}
T {as on stage 0: equal load on every ring node} 4830 -1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 4700 -1150 0 0 {name=RFn2d L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 4700 -1180 0 1 {name=l184 sel=true lab=tap3_on2}
C {lab_pin.sym} 4700 -1120 0 1 {name=l185 sel=true lab=tap4_on2}
C {lab_pin.sym} 4680 -1150 0 0 {name=l186 sel=true lab=vss}
T {as on stage 0: equal load on every ring node} 4830 -1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 4700 -1050 0 0 {name=RFn2e L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 4700 -1080 0 1 {name=l187 sel=true lab=tap4_on2}
C {lab_pin.sym} 4700 -1020 0 1 {name=l188 sel=true lab=tap5_on2}
C {lab_pin.sym} 4680 -1050 0 0 {name=l189 sel=true lab=vss}
T {as on stage 0: equal load on every ring node} 4830 -1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 4700 -950 0 0 {name=RFn2f L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 4700 -980 0 1 {name=l190 sel=true lab=tap5_on2}
C {lab_pin.sym} 4700 -920 0 1 {name=l191 sel=true lab=gate_on2}
C {lab_pin.sym} 4680 -950 0 0 {name=l192 sel=true lab=vss}
T {as on stage 0: equal load on every ring node} 4830 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4700 -750 0 0 {name=MP1n2 W=2.24 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4680 -750 0 0 {name=l193 sel=true lab=gate_on2}
C {lab_pin.sym} 4720 -780 0 1 {name=l194 sel=true lab=vdd}
C {lab_pin.sym} 4720 -720 0 1 {name=l195 sel=true lab=amp_on2}
C {lab_pin.sym} 4720 -750 0 1 {name=l196 sel=true lab=vdd}
T {as on stage 0: equal load on every ring node} 4830 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4700 -600 0 0 {name=MN1n2 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4680 -600 0 0 {name=l197 sel=true lab=gate_on2}
C {lab_pin.sym} 4720 -630 0 1 {name=l198 sel=true lab=amp_on2}
C {lab_pin.sym} 4720 -570 0 1 {name=l199 sel=true lab=vss}
C {lab_pin.sym} 4720 -600 0 1 {name=l200 sel=true lab=vss}
T {as on stage 0: equal load on every ring node} 4830 -610 0 0 0.2 0.2 {}
T {op3} 5540 -1700 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5600 -1600 0 0 {name=CIp3 model=cap_mim_m3_1 W=2.9 L=2.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 5600 -1630 0 1 {name=l201 sel=true lab=op3}
C {lab_pin.sym} 5600 -1570 0 1 {name=l202 sel=true lab=gate_op3}
T {as on stage 0: equal load on every ring node} 5730 -1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 5600 -1450 0 0 {name=RFp3a L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 5600 -1480 0 1 {name=l203 sel=true lab=amp_op3}
C {lab_pin.sym} 5600 -1420 0 1 {name=l204 sel=true lab=tap1_op3}
C {lab_pin.sym} 5580 -1450 0 0 {name=l205 sel=true lab=vss}
T {as on stage 0: equal load on every ring node} 5730 -1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 5600 -1350 0 0 {name=RFp3b L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 5600 -1380 0 1 {name=l206 sel=true lab=tap1_op3}
C {lab_pin.sym} 5600 -1320 0 1 {name=l207 sel=true lab=tap2_op3}
C {lab_pin.sym} 5580 -1350 0 0 {name=l208 sel=true lab=vss}
T {as on stage 0: equal load on every ring node} 5730 -1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 5600 -1250 0 0 {name=RFp3c L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 5600 -1280 0 1 {name=l209 sel=true lab=tap2_op3}
C {lab_pin.sym} 5600 -1220 0 1 {name=l210 sel=true lab=tap3_op3}
C {lab_pin.sym} 5580 -1250 0 0 {name=l211 sel=true lab=vss}
T {as on stage 0: equal load on every ring node} 5730 -1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 5600 -1150 0 0 {name=RFp3d L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 5600 -1180 0 1 {name=l212 sel=true lab=tap3_op3}
C {lab_pin.sym} 5600 -1120 0 1 {name=l213 sel=true lab=tap4_op3}
C {lab_pin.sym} 5580 -1150 0 0 {name=l214 sel=true lab=vss}
T {as on stage 0: equal load on every ring node} 5730 -1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 5600 -1050 0 0 {name=RFp3e L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 5600 -1080 0 1 {name=l215 sel=true lab=tap4_op3}
C {lab_pin.sym} 5600 -1020 0 1 {name=l216 sel=true lab=tap5_op3}
C {lab_pin.sym} 5580 -1050 0 0 {name=l217 sel=true lab=vss}
T {as on stage 0: equal load on every ring node} 5730 -1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 5600 -950 0 0 {name=RFp3f L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 5600 -980 0 1 {name=l218 sel=true lab=tap5_op3}
C {lab_pin.sym} 5600 -920 0 1 {name=l219 sel=true lab=gate_op3}
C {lab_pin.sym} 5580 -950 0 0 {name=l220 sel=true lab=vss}
T {as on stage 0: equal load on every ring node} 5730 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5600 -750 0 0 {name=MP1p3 W=2.24 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5580 -750 0 0 {name=l221 sel=true lab=gate_op3}
C {lab_pin.sym} 5620 -780 0 1 {name=l222 sel=true lab=vdd}
C {lab_pin.sym} 5620 -720 0 1 {name=l223 sel=true lab=amp_op3}
C {lab_pin.sym} 5620 -750 0 1 {name=l224 sel=true lab=vdd}
T {as on stage 0: equal load on every ring node} 5730 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5600 -600 0 0 {name=MN1p3 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5580 -600 0 0 {name=l225 sel=true lab=gate_op3}
C {lab_pin.sym} 5620 -630 0 1 {name=l226 sel=true lab=amp_op3}
C {lab_pin.sym} 5620 -570 0 1 {name=l227 sel=true lab=vss}
C {lab_pin.sym} 5620 -600 0 1 {name=l228 sel=true lab=vss}
T {as on stage 0: equal load on every ring node} 5730 -610 0 0 0.2 0.2 {}
T {on3} 6440 -1700 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6500 -1600 0 0 {name=CIn3 model=cap_mim_m3_1 W=2.9 L=2.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 6500 -1630 0 1 {name=l229 sel=true lab=on3}
C {lab_pin.sym} 6500 -1570 0 1 {name=l230 sel=true lab=gate_on3}
T {as on stage 0: equal load on every ring node} 6630 -1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 6500 -1450 0 0 {name=RFn3a L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 6500 -1480 0 1 {name=l231 sel=true lab=amp_on3}
C {lab_pin.sym} 6500 -1420 0 1 {name=l232 sel=true lab=tap1_on3}
C {lab_pin.sym} 6480 -1450 0 0 {name=l233 sel=true lab=vss}
T {as on stage 0: equal load on every ring node} 6630 -1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 6500 -1350 0 0 {name=RFn3b L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 6500 -1380 0 1 {name=l234 sel=true lab=tap1_on3}
C {lab_pin.sym} 6500 -1320 0 1 {name=l235 sel=true lab=tap2_on3}
C {lab_pin.sym} 6480 -1350 0 0 {name=l236 sel=true lab=vss}
T {as on stage 0: equal load on every ring node} 6630 -1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 6500 -1250 0 0 {name=RFn3c L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 6500 -1280 0 1 {name=l237 sel=true lab=tap2_on3}
C {lab_pin.sym} 6500 -1220 0 1 {name=l238 sel=true lab=tap3_on3}
C {lab_pin.sym} 6480 -1250 0 0 {name=l239 sel=true lab=vss}
T {as on stage 0: equal load on every ring node} 6630 -1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 6500 -1150 0 0 {name=RFn3d L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 6500 -1180 0 1 {name=l240 sel=true lab=tap3_on3}
C {lab_pin.sym} 6500 -1120 0 1 {name=l241 sel=true lab=tap4_on3}
C {lab_pin.sym} 6480 -1150 0 0 {name=l242 sel=true lab=vss}
T {as on stage 0: equal load on every ring node} 6630 -1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 6500 -1050 0 0 {name=RFn3e L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 6500 -1080 0 1 {name=l243 sel=true lab=tap4_on3}
C {lab_pin.sym} 6500 -1020 0 1 {name=l244 sel=true lab=tap5_on3}
C {lab_pin.sym} 6480 -1050 0 0 {name=l245 sel=true lab=vss}
T {as on stage 0: equal load on every ring node} 6630 -1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 6500 -950 0 0 {name=RFn3f L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 6500 -980 0 1 {name=l246 sel=true lab=tap5_on3}
C {lab_pin.sym} 6500 -920 0 1 {name=l247 sel=true lab=gate_on3}
C {lab_pin.sym} 6480 -950 0 0 {name=l248 sel=true lab=vss}
T {as on stage 0: equal load on every ring node} 6630 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6500 -750 0 0 {name=MP1n3 W=2.24 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6480 -750 0 0 {name=l249 sel=true lab=gate_on3}
C {lab_pin.sym} 6520 -780 0 1 {name=l250 sel=true lab=vdd}
C {lab_pin.sym} 6520 -720 0 1 {name=l251 sel=true lab=amp_on3}
C {lab_pin.sym} 6520 -750 0 1 {name=l252 sel=true lab=vdd}
T {as on stage 0: equal load on every ring node} 6630 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6500 -600 0 0 {name=MN1n3 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6480 -600 0 0 {name=l253 sel=true lab=gate_on3}
C {lab_pin.sym} 6520 -630 0 1 {name=l254 sel=true lab=amp_on3}
C {lab_pin.sym} 6520 -570 0 1 {name=l255 sel=true lab=vss}
C {lab_pin.sym} 6520 -600 0 1 {name=l256 sel=true lab=vss}
T {as on stage 0: equal load on every ring node} 6630 -610 0 0 0.2 0.2 {}
T {Rail combining and output} 140 40 0 0 0.35 0.35 {}
L 4 140 75 7000 75 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=MP3p W=2.52 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 200 0 0 {name=l257 sel=true lab=sq_op0}
C {lab_pin.sym} 220 170 0 1 {name=l258 sel=true lab=vdd}
C {lab_pin.sym} 220 230 0 1 {name=l259 sel=true lab=drv_p}
C {lab_pin.sym} 220 200 0 1 {name=l260 sel=true lab=vdd}
T {drives the output stage and a keeper} 330 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 350 0 0 {name=MN3p W=1.26 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 350 0 0 {name=l261 sel=true lab=sq_op0}
C {lab_pin.sym} 220 320 0 1 {name=l262 sel=true lab=drv_p}
C {lab_pin.sym} 220 380 0 1 {name=l263 sel=true lab=vss}
C {lab_pin.sym} 220 350 0 1 {name=l264 sel=true lab=vss}
T {1.26 um, fanout 2 into the output stage} 330 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 200 0 0 {name=MP3n W=2.52 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 200 0 0 {name=l265 sel=true lab=sq_on0}
C {lab_pin.sym} 1120 170 0 1 {name=l266 sel=true lab=vdd}
C {lab_pin.sym} 1120 230 0 1 {name=l267 sel=true lab=drv_n}
C {lab_pin.sym} 1120 200 0 1 {name=l268 sel=true lab=vdd}
T {drives the output stage and a keeper} 1230 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 350 0 0 {name=MN3n W=1.26 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 350 0 0 {name=l269 sel=true lab=sq_on0}
C {lab_pin.sym} 1120 320 0 1 {name=l270 sel=true lab=drv_n}
C {lab_pin.sym} 1120 380 0 1 {name=l271 sel=true lab=vss}
C {lab_pin.sym} 1120 350 0 1 {name=l272 sel=true lab=vss}
T {1.26 um, fanout 2 into the output stage} 1230 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 200 0 0 {name=MPKsp W=0.56 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 200 0 0 {name=l273 sel=true lab=sq_op0}
C {lab_pin.sym} 2020 170 0 1 {name=l274 sel=true lab=vdd}
C {lab_pin.sym} 2020 230 0 1 {name=l275 sel=true lab=sq_on0}
C {lab_pin.sym} 2020 200 0 1 {name=l276 sel=true lab=vdd}
T {keeper, a third of stage 2} 2130 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 350 0 0 {name=MNKsp W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 350 0 0 {name=l277 sel=true lab=sq_op0}
C {lab_pin.sym} 2020 320 0 1 {name=l278 sel=true lab=sq_on0}
C {lab_pin.sym} 2020 380 0 1 {name=l279 sel=true lab=vss}
C {lab_pin.sym} 2020 350 0 1 {name=l280 sel=true lab=vss}
T {same ratio as stage 2} 2130 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2900 200 0 0 {name=MPKsn W=0.56 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2880 200 0 0 {name=l281 sel=true lab=sq_on0}
C {lab_pin.sym} 2920 170 0 1 {name=l282 sel=true lab=vdd}
C {lab_pin.sym} 2920 230 0 1 {name=l283 sel=true lab=sq_op0}
C {lab_pin.sym} 2920 200 0 1 {name=l284 sel=true lab=vdd}
T {keeper, a third of stage 2} 3030 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 350 0 0 {name=MNKsn W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2880 350 0 0 {name=l285 sel=true lab=sq_on0}
C {lab_pin.sym} 2920 320 0 1 {name=l286 sel=true lab=sq_op0}
C {lab_pin.sym} 2920 380 0 1 {name=l287 sel=true lab=vss}
C {lab_pin.sym} 2920 350 0 1 {name=l288 sel=true lab=vss}
T {same ratio as stage 2} 3030 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3800 200 0 0 {name=MPKdp W=1.28 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3780 200 0 0 {name=l289 sel=true lab=drv_p}
C {lab_pin.sym} 3820 170 0 1 {name=l290 sel=true lab=vdd}
C {lab_pin.sym} 3820 230 0 1 {name=l291 sel=true lab=drv_n}
C {lab_pin.sym} 3820 200 0 1 {name=l292 sel=true lab=vdd}
T {keeper, half of stage 3} 3930 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3800 350 0 0 {name=MNKdp W=0.64 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3780 350 0 0 {name=l293 sel=true lab=drv_p}
C {lab_pin.sym} 3820 320 0 1 {name=l294 sel=true lab=drv_n}
C {lab_pin.sym} 3820 380 0 1 {name=l295 sel=true lab=vss}
C {lab_pin.sym} 3820 350 0 1 {name=l296 sel=true lab=vss}
T {keeper: both rails cross together} 3930 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4700 200 0 0 {name=MPKdn W=1.28 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4680 200 0 0 {name=l297 sel=true lab=drv_n}
C {lab_pin.sym} 4720 170 0 1 {name=l298 sel=true lab=vdd}
C {lab_pin.sym} 4720 230 0 1 {name=l299 sel=true lab=drv_p}
C {lab_pin.sym} 4720 200 0 1 {name=l300 sel=true lab=vdd}
T {keeper, half of stage 3} 4830 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4700 350 0 0 {name=MNKdn W=0.64 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4680 350 0 0 {name=l301 sel=true lab=drv_n}
C {lab_pin.sym} 4720 320 0 1 {name=l302 sel=true lab=drv_p}
C {lab_pin.sym} 4720 380 0 1 {name=l303 sel=true lab=vss}
C {lab_pin.sym} 4720 350 0 1 {name=l304 sel=true lab=vss}
T {keeper: both rails cross together} 4830 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5600 200 0 0 {name=MP4p W=4.2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5580 200 0 0 {name=l305 sel=true lab=drv_p}
C {lab_pin.sym} 5620 170 0 1 {name=l306 sel=true lab=vdd}
C {lab_pin.sym} 5620 230 0 1 {name=l307 sel=true lab=clk_out}
C {lab_pin.sym} 5620 200 0 1 {name=l308 sel=true lab=vdd}
T {ratio 2.5 centres the duty at 50%} 5730 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5600 350 0 0 {name=MN4p W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5580 350 0 0 {name=l309 sel=true lab=drv_p}
C {lab_pin.sym} 5620 320 0 1 {name=l310 sel=true lab=clk_out}
C {lab_pin.sym} 5620 380 0 1 {name=l311 sel=true lab=vss}
C {lab_pin.sym} 5620 350 0 1 {name=l312 sel=true lab=vss}
T {DFF clock pin + 20 fF, 32 to 76 ps edges} 5730 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6500 200 0 0 {name=MP4n W=4.2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6480 200 0 0 {name=l313 sel=true lab=drv_n}
C {lab_pin.sym} 6520 170 0 1 {name=l314 sel=true lab=vdd}
C {lab_pin.sym} 6520 230 0 1 {name=l315 sel=true lab=clk_outb}
C {lab_pin.sym} 6520 200 0 1 {name=l316 sel=true lab=vdd}
T {copy of the output stage} 6630 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6500 350 0 0 {name=MN4n W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6480 350 0 0 {name=l317 sel=true lab=drv_n}
C {lab_pin.sym} 6520 320 0 1 {name=l318 sel=true lab=clk_outb}
C {lab_pin.sym} 6520 380 0 1 {name=l319 sel=true lab=vss}
C {lab_pin.sym} 6520 350 0 1 {name=l320 sel=true lab=vss}
T {equal load on drv_n, output unused} 6630 340 0 0 0.2 0.2 {}
