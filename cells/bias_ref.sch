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
T {Beta multiplier, K = 4} 0 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=M3 W=16 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -300 0 0 {name=l1 sel=true lab=vloop}
C {lab_pin.sym} 20 -330 0 1 {name=l2 sel=true lab=vdd}
C {lab_pin.sym} 20 -270 0 1 {name=l3 sel=true lab=vbn}
C {lab_pin.sym} 20 -300 0 1 {name=l4 sel=true lab=vdd}
T {W=16: vloop stays high enough for M2 at ss_cold} 60 -310 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -300 0 0 {name=M4 W=16 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 -300 0 0 {name=l5 sel=true lab=vloop}
C {lab_pin.sym} 520 -330 0 1 {name=l6 sel=true lab=vdd}
C {lab_pin.sym} 520 -270 0 1 {name=l7 sel=true lab=vloop}
C {lab_pin.sym} 520 -300 0 1 {name=l8 sel=true lab=vdd}
T {matches M3} 560 -310 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=M1 W=16 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l9 sel=true lab=vbn}
C {lab_pin.sym} 20 -130 0 1 {name=l10 sel=true lab=vbn}
C {lab_pin.sym} 20 -70 0 1 {name=l11 sel=true lab=vss}
C {lab_pin.sym} 20 -100 0 1 {name=l12 sel=true lab=vss}
T {L=4: loop current flat over supply} 60 -110 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -100 0 0 {name=M2 W=64 L=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 -100 0 0 {name=l13 sel=true lab=vbn}
C {lab_pin.sym} 520 -130 0 1 {name=l14 sel=true lab=vloop}
C {lab_pin.sym} 520 -70 0 1 {name=l15 sel=true lab=vdegen}
C {lab_pin.sym} 520 -100 0 1 {name=l16 sel=true lab=vss}
T {K = 4: four fingers the size of M1} 560 -110 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 100 0 0 {name=R1 L=5.96 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 520 70 0 1 {name=l17 sel=true lab=vdegen}
C {lab_pin.sym} 520 130 0 1 {name=l18 sel=true lab=vss}
C {lab_pin.sym} 500 100 0 0 {name=l19 sel=true lab=vss}
T {6.9 kOhm: 10 uA in each branch at tt} 580 90 0 0 0.16 0.16 {}
T {Output mirror and level shift} 1100 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -300 0 0 {name=M6 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 -300 0 0 {name=l20 sel=true lab=vbp}
C {lab_pin.sym} 1120 -330 0 1 {name=l21 sel=true lab=vdd}
C {lab_pin.sym} 1120 -270 0 1 {name=l22 sel=true lab=vshift}
C {lab_pin.sym} 1120 -300 0 1 {name=l23 sel=true lab=vdd}
T {reference unit: 10 uA at vbp} 1160 -310 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -100 0 0 {name=M5 W=16 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 -100 0 0 {name=l24 sel=true lab=vbn}
C {lab_pin.sym} 1120 -130 0 1 {name=l25 sel=true lab=vshift}
C {lab_pin.sym} 1120 -70 0 1 {name=l26 sel=true lab=vss}
C {lab_pin.sym} 1120 -100 0 1 {name=l27 sel=true lab=vss}
T {copy of M1} 1160 -110 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -300 0 0 {name=M7 W=8 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 -300 0 0 {name=l28 sel=true lab=vshift}
C {lab_pin.sym} 1620 -330 0 1 {name=l29 sel=true lab=vdd}
C {lab_pin.sym} 1620 -270 0 1 {name=l30 sel=true lab=vbp}
C {lab_pin.sym} 1620 -300 0 1 {name=l31 sel=true lab=vss}
T {W=8 L=1: low output impedance into the vbp load} 1660 -310 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -100 0 0 {name=M8 W=32 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 -100 0 0 {name=l32 sel=true lab=vbn}
C {lab_pin.sym} 1620 -130 0 1 {name=l33 sel=true lab=vbp}
C {lab_pin.sym} 1620 -70 0 1 {name=l34 sel=true lab=vss}
C {lab_pin.sym} 1620 -100 0 1 {name=l35 sel=true lab=vss}
T {2x M1: pulls the vbp load down at start-up} 1660 -110 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 100 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1120 70 0 1 {name=l36 sel=true lab=vshift}
C {lab_pin.sym} 1120 130 0 1 {name=l37 sel=true lab=vdd}
T {1.8 pF: dominant pole of the follower loop} 1180 90 0 0 0.16 0.16 {}
T {Start-up} 0 220 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=M9 W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 320 0 0 {name=l38 sel=true lab=vbp}
C {lab_pin.sym} 20 290 0 1 {name=l39 sel=true lab=vloop}
C {lab_pin.sym} 20 350 0 1 {name=l40 sel=true lab=vdegen}
C {lab_pin.sym} 20 320 0 1 {name=l41 sel=true lab=vss}
T {L=8: leaks under 30 pA once biased} 60 310 0 0 0.16 0.16 {}
