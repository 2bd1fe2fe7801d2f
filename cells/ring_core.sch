v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ring_core.sch   Four-stage injection-locked CML ring} 0 -180 0 0 0.3 0.3 {}
C {iopin.sym} -400 -120 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -100 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -80 0 0 {name=p3 lab=vtail}
C {ipin.sym} -400 -60 0 0 {name=p4 lab=g0}
C {ipin.sym} -400 -40 0 0 {name=p5 lab=g1}
C {ipin.sym} -400 -20 0 0 {name=p6 lab=g2}
C {ipin.sym} -400 0 0 0 {name=p7 lab=g3}
C {opin.sym} -400 20 0 0 {name=p8 lab=op0}
C {opin.sym} -400 40 0 0 {name=p9 lab=on0}
C {opin.sym} -400 60 0 0 {name=p10 lab=op1}
C {opin.sym} -400 80 0 0 {name=p11 lab=on1}
C {opin.sym} -400 100 0 0 {name=p12 lab=op2}
C {opin.sym} -400 120 0 0 {name=p13 lab=on2}
C {opin.sym} -400 140 0 0 {name=p14 lab=op3}
C {opin.sym} -400 160 0 0 {name=p15 lab=on3}
T {Stage 0} 0 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=MP0a W=10 L=0.35 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 -300 0 0 {name=l1 sel=true lab=on0}
C {lab_pin.sym} 20 -330 0 1 {name=l2 sel=true lab=vdd}
C {lab_pin.sym} 20 -270 0 1 {name=l3 sel=true lab=on0}
C {lab_pin.sym} 20 -300 0 1 {name=l4 sel=true lab=vdd}
T {diode load, lvt, 10 um: a swing near 0.8 V, which keeps the centre pull small} 60 -310 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -300 0 0 {name=MX0a W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 -300 0 0 {name=l5 sel=true lab=op0}
C {lab_pin.sym} 320 -330 0 1 {name=l6 sel=true lab=vdd}
C {lab_pin.sym} 320 -270 0 1 {name=l7 sel=true lab=on0}
C {lab_pin.sym} 320 -300 0 1 {name=l8 sel=true lab=vdd}
T {cross-coupled, 0.2 of the diode: small swing, f0 follows gm} 360 -310 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -300 0 0 {name=MX0b W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 -300 0 0 {name=l9 sel=true lab=on0}
C {lab_pin.sym} 620 -330 0 1 {name=l10 sel=true lab=vdd}
C {lab_pin.sym} 620 -270 0 1 {name=l11 sel=true lab=op0}
C {lab_pin.sym} 620 -300 0 1 {name=l12 sel=true lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -300 0 0 {name=MP0b W=10 L=0.35 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 880 -300 0 0 {name=l13 sel=true lab=op0}
C {lab_pin.sym} 920 -330 0 1 {name=l14 sel=true lab=vdd}
C {lab_pin.sym} 920 -270 0 1 {name=l15 sel=true lab=op0}
C {lab_pin.sym} 920 -300 0 1 {name=l16 sel=true lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -100 0 0 {name=MN0a W=16 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l17 sel=true lab=on3}
C {lab_pin.sym} 20 -130 0 1 {name=l18 sel=true lab=on0}
C {lab_pin.sym} 20 -70 0 1 {name=l19 sel=true lab=tail0}
C {lab_pin.sym} 20 -100 0 1 {name=l20 sel=true lab=vss}
T {lvt pair, 16 um: tail headroom at ss_cold} 60 -110 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -100 0 0 {name=MN0b W=16 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 -100 0 0 {name=l21 sel=true lab=op3}
C {lab_pin.sym} 620 -130 0 1 {name=l22 sel=true lab=op0}
C {lab_pin.sym} 620 -70 0 1 {name=l23 sel=true lab=tail0}
C {lab_pin.sym} 620 -100 0 1 {name=l24 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=MT0 W=48 L=1 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 100 0 0 {name=l25 sel=true lab=vtail}
C {lab_pin.sym} 320 70 0 1 {name=l26 sel=true lab=tail0}
C {lab_pin.sym} 320 130 0 1 {name=l27 sel=true lab=vss}
C {lab_pin.sym} 320 100 0 1 {name=l28 sel=true lab=vss}
T {tail, 4x the DAC diode; L=1 for matching} 360 90 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=MI0 W=1 L=0.25 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 300 0 0 {name=l29 sel=true lab=g0}
C {lab_pin.sym} 920 270 0 1 {name=l30 sel=true lab=inj0}
C {lab_pin.sym} 920 330 0 1 {name=l31 sel=true lab=vss}
C {lab_pin.sym} 920 300 0 1 {name=l32 sel=true lab=vss}
T {injector, two fingers of the replica's: half-width near 6% at 300 mV} 960 290 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 920 100 0 0 {name=RI0 L=4.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 920 70 0 1 {name=l33 sel=true lab=vdd}
C {lab_pin.sym} 920 130 0 1 {name=l34 sel=true lab=inj0}
C {lab_pin.sym} 900 100 0 0 {name=l35 sel=true lab=vss}
T {5 kOhm drain load: up to 100 uA at ss_hot, DC stays off the ring} 980 90 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 150 0 0 {name=CI0 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 120 0 1 {name=l36 sel=true lab=tail0}
C {lab_pin.sym} 600 180 0 1 {name=l37 sel=true lab=inj0}
T {200 fF, 250 Ohm at 3.2 GHz; top plate on the tail, so its bottom-plate load sits on the injector drain} 660 140 0 0 0.16 0.16 {}
T {no load capacitors: the drawn core's wiring, about 25 fF a node, is the load} 1200 -310 0 0 0.16 0.16 {}
T {Stage 1} 1400 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -300 0 0 {name=MP1a W=10 L=0.35 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1380 -300 0 0 {name=l42 sel=true lab=on1}
C {lab_pin.sym} 1420 -330 0 1 {name=l43 sel=true lab=vdd}
C {lab_pin.sym} 1420 -270 0 1 {name=l44 sel=true lab=on1}
C {lab_pin.sym} 1420 -300 0 1 {name=l45 sel=true lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 -300 0 0 {name=MX1a W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1680 -300 0 0 {name=l46 sel=true lab=op1}
C {lab_pin.sym} 1720 -330 0 1 {name=l47 sel=true lab=vdd}
C {lab_pin.sym} 1720 -270 0 1 {name=l48 sel=true lab=on1}
C {lab_pin.sym} 1720 -300 0 1 {name=l49 sel=true lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -300 0 0 {name=MX1b W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1980 -300 0 0 {name=l50 sel=true lab=on1}
C {lab_pin.sym} 2020 -330 0 1 {name=l51 sel=true lab=vdd}
C {lab_pin.sym} 2020 -270 0 1 {name=l52 sel=true lab=op1}
C {lab_pin.sym} 2020 -300 0 1 {name=l53 sel=true lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 -300 0 0 {name=MP1b W=10 L=0.35 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2280 -300 0 0 {name=l54 sel=true lab=op1}
C {lab_pin.sym} 2320 -330 0 1 {name=l55 sel=true lab=vdd}
C {lab_pin.sym} 2320 -270 0 1 {name=l56 sel=true lab=op1}
C {lab_pin.sym} 2320 -300 0 1 {name=l57 sel=true lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 -100 0 0 {name=MN1a W=16 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1380 -100 0 0 {name=l58 sel=true lab=op0}
C {lab_pin.sym} 1420 -130 0 1 {name=l59 sel=true lab=on1}
C {lab_pin.sym} 1420 -70 0 1 {name=l60 sel=true lab=tail1}
C {lab_pin.sym} 1420 -100 0 1 {name=l61 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 -100 0 0 {name=MN1b W=16 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1980 -100 0 0 {name=l62 sel=true lab=on0}
C {lab_pin.sym} 2020 -130 0 1 {name=l63 sel=true lab=op1}
C {lab_pin.sym} 2020 -70 0 1 {name=l64 sel=true lab=tail1}
C {lab_pin.sym} 2020 -100 0 1 {name=l65 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 100 0 0 {name=MT1 W=48 L=1 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 100 0 0 {name=l66 sel=true lab=vtail}
C {lab_pin.sym} 1720 70 0 1 {name=l67 sel=true lab=tail1}
C {lab_pin.sym} 1720 130 0 1 {name=l68 sel=true lab=vss}
C {lab_pin.sym} 1720 100 0 1 {name=l69 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2300 300 0 0 {name=MI1 W=1 L=0.25 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2280 300 0 0 {name=l70 sel=true lab=g1}
C {lab_pin.sym} 2320 270 0 1 {name=l71 sel=true lab=inj1}
C {lab_pin.sym} 2320 330 0 1 {name=l72 sel=true lab=vss}
C {lab_pin.sym} 2320 300 0 1 {name=l73 sel=true lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2320 100 0 0 {name=RI1 L=4.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2320 70 0 1 {name=l74 sel=true lab=vdd}
C {lab_pin.sym} 2320 130 0 1 {name=l75 sel=true lab=inj1}
C {lab_pin.sym} 2300 100 0 0 {name=l76 sel=true lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 150 0 0 {name=CI1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 120 0 1 {name=l77 sel=true lab=tail1}
C {lab_pin.sym} 2000 180 0 1 {name=l78 sel=true lab=inj1}
T {Stage 2} 2800 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 -300 0 0 {name=MP2a W=10 L=0.35 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2780 -300 0 0 {name=l83 sel=true lab=on2}
C {lab_pin.sym} 2820 -330 0 1 {name=l84 sel=true lab=vdd}
C {lab_pin.sym} 2820 -270 0 1 {name=l85 sel=true lab=on2}
C {lab_pin.sym} 2820 -300 0 1 {name=l86 sel=true lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3100 -300 0 0 {name=MX2a W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3080 -300 0 0 {name=l87 sel=true lab=op2}
C {lab_pin.sym} 3120 -330 0 1 {name=l88 sel=true lab=vdd}
C {lab_pin.sym} 3120 -270 0 1 {name=l89 sel=true lab=on2}
C {lab_pin.sym} 3120 -300 0 1 {name=l90 sel=true lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3400 -300 0 0 {name=MX2b W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3380 -300 0 0 {name=l91 sel=true lab=on2}
C {lab_pin.sym} 3420 -330 0 1 {name=l92 sel=true lab=vdd}
C {lab_pin.sym} 3420 -270 0 1 {name=l93 sel=true lab=op2}
C {lab_pin.sym} 3420 -300 0 1 {name=l94 sel=true lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3700 -300 0 0 {name=MP2b W=10 L=0.35 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3680 -300 0 0 {name=l95 sel=true lab=op2}
C {lab_pin.sym} 3720 -330 0 1 {name=l96 sel=true lab=vdd}
C {lab_pin.sym} 3720 -270 0 1 {name=l97 sel=true lab=op2}
C {lab_pin.sym} 3720 -300 0 1 {name=l98 sel=true lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 -100 0 0 {name=MN2a W=16 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2780 -100 0 0 {name=l99 sel=true lab=op1}
C {lab_pin.sym} 2820 -130 0 1 {name=l100 sel=true lab=on2}
C {lab_pin.sym} 2820 -70 0 1 {name=l101 sel=true lab=tail2}
C {lab_pin.sym} 2820 -100 0 1 {name=l102 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3400 -100 0 0 {name=MN2b W=16 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3380 -100 0 0 {name=l103 sel=true lab=on1}
C {lab_pin.sym} 3420 -130 0 1 {name=l104 sel=true lab=op2}
C {lab_pin.sym} 3420 -70 0 1 {name=l105 sel=true lab=tail2}
C {lab_pin.sym} 3420 -100 0 1 {name=l106 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3100 100 0 0 {name=MT2 W=48 L=1 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3080 100 0 0 {name=l107 sel=true lab=vtail}
C {lab_pin.sym} 3120 70 0 1 {name=l108 sel=true lab=tail2}
C {lab_pin.sym} 3120 130 0 1 {name=l109 sel=true lab=vss}
C {lab_pin.sym} 3120 100 0 1 {name=l110 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3700 300 0 0 {name=MI2 W=1 L=0.25 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3680 300 0 0 {name=l111 sel=true lab=g2}
C {lab_pin.sym} 3720 270 0 1 {name=l112 sel=true lab=inj2}
C {lab_pin.sym} 3720 330 0 1 {name=l113 sel=true lab=vss}
C {lab_pin.sym} 3720 300 0 1 {name=l114 sel=true lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 3720 100 0 0 {name=RI2 L=4.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 3720 70 0 1 {name=l115 sel=true lab=vdd}
C {lab_pin.sym} 3720 130 0 1 {name=l116 sel=true lab=inj2}
C {lab_pin.sym} 3700 100 0 0 {name=l117 sel=true lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3400 150 0 0 {name=CI2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 3400 120 0 1 {name=l118 sel=true lab=tail2}
C {lab_pin.sym} 3400 180 0 1 {name=l119 sel=true lab=inj2}
T {Stage 3} 4200 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4200 -300 0 0 {name=MP3a W=10 L=0.35 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4180 -300 0 0 {name=l124 sel=true lab=on3}
C {lab_pin.sym} 4220 -330 0 1 {name=l125 sel=true lab=vdd}
C {lab_pin.sym} 4220 -270 0 1 {name=l126 sel=true lab=on3}
C {lab_pin.sym} 4220 -300 0 1 {name=l127 sel=true lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4500 -300 0 0 {name=MX3a W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4480 -300 0 0 {name=l128 sel=true lab=op3}
C {lab_pin.sym} 4520 -330 0 1 {name=l129 sel=true lab=vdd}
C {lab_pin.sym} 4520 -270 0 1 {name=l130 sel=true lab=on3}
C {lab_pin.sym} 4520 -300 0 1 {name=l131 sel=true lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4800 -300 0 0 {name=MX3b W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4780 -300 0 0 {name=l132 sel=true lab=on3}
C {lab_pin.sym} 4820 -330 0 1 {name=l133 sel=true lab=vdd}
C {lab_pin.sym} 4820 -270 0 1 {name=l134 sel=true lab=op3}
C {lab_pin.sym} 4820 -300 0 1 {name=l135 sel=true lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5100 -300 0 0 {name=MP3b W=10 L=0.35 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5080 -300 0 0 {name=l136 sel=true lab=op3}
C {lab_pin.sym} 5120 -330 0 1 {name=l137 sel=true lab=vdd}
C {lab_pin.sym} 5120 -270 0 1 {name=l138 sel=true lab=op3}
C {lab_pin.sym} 5120 -300 0 1 {name=l139 sel=true lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4200 -100 0 0 {name=MN3a W=16 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4180 -100 0 0 {name=l140 sel=true lab=op2}
C {lab_pin.sym} 4220 -130 0 1 {name=l141 sel=true lab=on3}
C {lab_pin.sym} 4220 -70 0 1 {name=l142 sel=true lab=tail3}
C {lab_pin.sym} 4220 -100 0 1 {name=l143 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4800 -100 0 0 {name=MN3b W=16 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4780 -100 0 0 {name=l144 sel=true lab=on2}
C {lab_pin.sym} 4820 -130 0 1 {name=l145 sel=true lab=op3}
C {lab_pin.sym} 4820 -70 0 1 {name=l146 sel=true lab=tail3}
C {lab_pin.sym} 4820 -100 0 1 {name=l147 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4500 100 0 0 {name=MT3 W=48 L=1 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4480 100 0 0 {name=l148 sel=true lab=vtail}
C {lab_pin.sym} 4520 70 0 1 {name=l149 sel=true lab=tail3}
C {lab_pin.sym} 4520 130 0 1 {name=l150 sel=true lab=vss}
C {lab_pin.sym} 4520 100 0 1 {name=l151 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 5100 300 0 0 {name=MI3 W=1 L=0.25 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5080 300 0 0 {name=l152 sel=true lab=g3}
C {lab_pin.sym} 5120 270 0 1 {name=l153 sel=true lab=inj3}
C {lab_pin.sym} 5120 330 0 1 {name=l154 sel=true lab=vss}
C {lab_pin.sym} 5120 300 0 1 {name=l155 sel=true lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 5120 100 0 0 {name=RI3 L=4.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 5120 70 0 1 {name=l156 sel=true lab=vdd}
C {lab_pin.sym} 5120 130 0 1 {name=l157 sel=true lab=inj3}
C {lab_pin.sym} 5100 100 0 0 {name=l158 sel=true lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4800 150 0 0 {name=CI3 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 4800 120 0 1 {name=l159 sel=true lab=tail3}
C {lab_pin.sym} 4800 180 0 1 {name=l160 sel=true lab=inj3}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 200 0 0 {name=CD model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} -200 170 0 1 {name=l165 sel=true lab=vtail}
C {lab_pin.sym} -200 230 0 1 {name=l166 sel=true lab=vss}
T {0.5 pF: holds vtail against tail kicks} -140 190 0 0 0.16 0.16 {}
