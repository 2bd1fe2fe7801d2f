v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {inject_bias.sch   Injector gate bias, input coupling and test switch} 0 -180 0 0 0.3 0.3 {}
C {iopin.sym} -400 -120 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -100 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -80 0 0 {name=p3 lab=vtail}
C {ipin.sym} -400 -60 0 0 {name=p4 lab=inp}
C {ipin.sym} -400 -40 0 0 {name=p5 lab=inn}
C {ipin.sym} -400 -20 0 0 {name=p6 lab=test}
C {opin.sym} -400 0 0 0 {name=p7 lab=g0}
C {opin.sym} -400 20 0 0 {name=p8 lab=g1}
C {opin.sym} -400 40 0 0 {name=p9 lab=g2}
C {opin.sym} -400 60 0 0 {name=p10 lab=g3}
T {Replica bias} 0 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -600 -100 0 0 {name=MT W=9.6 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -620 -100 0 0 {name=l1 sel=true lab=vtail}
C {lab_pin.sym} -580 -130 0 1 {name=l2 sel=true lab=mirror}
C {lab_pin.sym} -580 -70 0 1 {name=l3 sel=true lab=vss}
C {lab_pin.sym} -580 -100 0 1 {name=l4 sel=true lab=vss}
T {a fifth of a ring tail: 25 uA at tt, follows the code} -540 -110 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -600 -300 0 0 {name=MD W=16 L=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -620 -300 0 0 {name=l5 sel=true lab=mirror}
C {lab_pin.sym} -580 -330 0 1 {name=l6 sel=true lab=vdd}
C {lab_pin.sym} -580 -270 0 1 {name=l7 sel=true lab=mirror}
C {lab_pin.sym} -580 -300 0 1 {name=l8 sel=true lab=vdd}
T {lvt PMOS mirror 1:1, L=2 for matching: leaves MT 0.3 V above Vdsat at ss_cold} -540 -310 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=MB0 W=32 L=2 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 -300 0 0 {name=l9 sel=true lab=mirror}
C {lab_pin.sym} 20 -330 0 1 {name=l10 sel=true lab=vdd}
C {lab_pin.sym} 20 -270 0 1 {name=l11 sel=true lab=rep}
C {lab_pin.sym} 20 -300 0 1 {name=l12 sel=true lab=vdd}
T {twice MD: 50 uA recharge the gates and their coupling capacitors after test falls} 60 -310 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MR W=64 L=0.25 nf=128 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l13 sel=true lab=rep}
C {lab_pin.sym} 20 -130 0 1 {name=l14 sel=true lab=rep}
C {lab_pin.sym} 20 -70 0 1 {name=l15 sel=true lab=rdeg}
C {lab_pin.sym} 20 -100 0 1 {name=l16 sel=true lab=vss}
T {128 fingers of the injector's 0.5 um finger at twice the current: sets the injector gate} 60 -110 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MRD W=6.72 L=5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 100 0 0 {name=l53 sel=true lab=vdd}
C {lab_pin.sym} 20 70 0 1 {name=l54 sel=true lab=rdeg}
C {lab_pin.sym} 20 130 0 1 {name=l55 sel=true lab=vss}
C {lab_pin.sym} 20 100 0 1 {name=l56 sel=true lab=vss}
T {triode, gate at vdd: raises the injector overdrive where vdd - Vt is small, so the band holds at the slow corners} 60 90 0 0 0.16 0.16 {}
T {Test switch} 1000 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -300 0 0 {name=MSP W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -300 0 0 {name=l17 sel=true lab=test}
C {lab_pin.sym} 1020 -330 0 1 {name=l18 sel=true lab=vdd}
C {lab_pin.sym} 1020 -270 0 1 {name=l19 sel=true lab=testb}
C {lab_pin.sym} 1020 -300 0 1 {name=l20 sel=true lab=vdd}
T {inverter for the switch gate} 1060 -310 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -100 0 0 {name=MSN W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -100 0 0 {name=l21 sel=true lab=test}
C {lab_pin.sym} 1020 -130 0 1 {name=l22 sel=true lab=testb}
C {lab_pin.sym} 1020 -70 0 1 {name=l23 sel=true lab=vss}
C {lab_pin.sym} 1020 -100 0 1 {name=l24 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -300 0 0 {name=MS1 W=4 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 -300 0 0 {name=l25 sel=true lab=testb}
C {lab_pin.sym} 1420 -330 0 1 {name=l26 sel=true lab=rep}
C {lab_pin.sym} 1420 -270 0 1 {name=l27 sel=true lab=gbias}
C {lab_pin.sym} 1420 -300 0 1 {name=l28 sel=true lab=vss}
T {transmission gate with MS1P: passes the bias level at every corner, opens in test mode; 4 um for the gates' recharge at ss_cold} 1460 -310 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -300 0 0 {name=MS1P W=4 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 -300 0 0 {name=l57 sel=true lab=test}
C {lab_pin.sym} 1820 -330 0 1 {name=l58 sel=true lab=rep}
C {lab_pin.sym} 1820 -270 0 1 {name=l59 sel=true lab=gbias}
C {lab_pin.sym} 1820 -300 0 1 {name=l60 sel=true lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -100 0 0 {name=MS2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 -100 0 0 {name=l29 sel=true lab=test}
C {lab_pin.sym} 1420 -130 0 1 {name=l30 sel=true lab=gbias}
C {lab_pin.sym} 1420 -70 0 1 {name=l31 sel=true lab=vss}
C {lab_pin.sym} 1420 -100 0 1 {name=l32 sel=true lab=vss}
T {then grounds the gates through their resistors} 1460 -110 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 -100 0 0 {name=MSW01 W=8 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 -100 0 0 {name=l61 sel=true lab=test}
C {lab_pin.sym} 1820 -130 0 1 {name=l62 sel=true lab=g0}
C {lab_pin.sym} 1820 -70 0 1 {name=l63 sel=true lab=g1}
C {lab_pin.sym} 1820 -100 0 1 {name=l64 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 -100 0 0 {name=MSW23 W=8 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2180 -100 0 0 {name=l65 sel=true lab=test}
C {lab_pin.sym} 2220 -130 0 1 {name=l66 sel=true lab=g2}
C {lab_pin.sym} 2220 -70 0 1 {name=l67 sel=true lab=g3}
C {lab_pin.sym} 2220 -100 0 1 {name=l68 sel=true lab=vss}
T {test mode: shorts each antiphase gate pair behind RS} 1860 -110 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 -100 0 0 {name=MSX01 W=12 L=0.15 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2580 -100 0 0 {name=l69 sel=true lab=test}
C {lab_pin.sym} 2620 -130 0 1 {name=l70 sel=true lab=x0}
C {lab_pin.sym} 2620 -70 0 1 {name=l71 sel=true lab=x1}
C {lab_pin.sym} 2620 -100 0 1 {name=l72 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 -100 0 0 {name=MSX23 W=12 L=0.15 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2980 -100 0 0 {name=l73 sel=true lab=test}
C {lab_pin.sym} 3020 -130 0 1 {name=l74 sel=true lab=x2}
C {lab_pin.sym} 3020 -70 0 1 {name=l75 sel=true lab=x3}
C {lab_pin.sym} 3020 -100 0 1 {name=l76 sel=true lab=vss}
T {test mode: shorts each antiphase pair of coupling nodes, so the gates keep at most 5% of their mission-mode swing} 2660 -110 0 0 0.16 0.16 {}
T {Gate resistors and input coupling} 0 200 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 350 0 0 {name=RG0 L=17.6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 320 0 1 {name=l33 sel=true lab=gbias}
C {lab_pin.sym} 0 380 0 1 {name=l34 sel=true lab=g0}
C {lab_pin.sym} -20 350 0 0 {name=l35 sel=true lab=vss}
T {20 kOhm: 6 ns against 290 fF, far below 3.2 GHz} 60 340 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 350 0 0 {name=CG0 model=cap_mim_m3_1 W=11.5 L=11.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 320 0 1 {name=l36 sel=true lab=x0}
C {lab_pin.sym} 200 380 0 1 {name=l37 sel=true lab=inp}
T {270 fF: holds the gate swing against the test switches' load and RS} 260 340 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 350 0 0 {name=RG1 L=17.6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 400 320 0 1 {name=l38 sel=true lab=gbias}
C {lab_pin.sym} 400 380 0 1 {name=l39 sel=true lab=g1}
C {lab_pin.sym} 380 350 0 0 {name=l40 sel=true lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 350 0 0 {name=CG1 model=cap_mim_m3_1 W=11.5 L=11.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 320 0 1 {name=l41 sel=true lab=x1}
C {lab_pin.sym} 600 380 0 1 {name=l42 sel=true lab=inn}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 350 0 0 {name=RG2 L=17.6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 320 0 1 {name=l43 sel=true lab=gbias}
C {lab_pin.sym} 800 380 0 1 {name=l44 sel=true lab=g2}
C {lab_pin.sym} 780 350 0 0 {name=l45 sel=true lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 350 0 0 {name=CG2 model=cap_mim_m3_1 W=11.5 L=11.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 320 0 1 {name=l46 sel=true lab=x2}
C {lab_pin.sym} 1000 380 0 1 {name=l47 sel=true lab=inp}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 350 0 0 {name=RG3 L=17.6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 320 0 1 {name=l48 sel=true lab=gbias}
C {lab_pin.sym} 1200 380 0 1 {name=l49 sel=true lab=g3}
C {lab_pin.sym} 1180 350 0 0 {name=l50 sel=true lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 350 0 0 {name=CG3 model=cap_mim_m3_1 W=11.5 L=11.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 320 0 1 {name=l51 sel=true lab=x3}
C {lab_pin.sym} 1400 380 0 1 {name=l52 sel=true lab=inn}
C {sky130_fd_pr/res_generic_po.sym} 100 500 0 0 {name=RS0 W=1 L=4 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 470 0 1 {name=l77 sel=true lab=x0}
C {lab_pin.sym} 100 530 0 1 {name=l78 sel=true lab=g0}
C {sky130_fd_pr/res_generic_po.sym} 500 500 0 0 {name=RS1 W=1 L=4 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 470 0 1 {name=l79 sel=true lab=x1}
C {lab_pin.sym} 500 530 0 1 {name=l80 sel=true lab=g1}
C {sky130_fd_pr/res_generic_po.sym} 900 500 0 0 {name=RS2 W=1 L=4 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 470 0 1 {name=l81 sel=true lab=x2}
C {lab_pin.sym} 900 530 0 1 {name=l82 sel=true lab=g2}
C {sky130_fd_pr/res_generic_po.sym} 1300 500 0 0 {name=RS3 W=1 L=4 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 470 0 1 {name=l83 sel=true lab=x3}
C {lab_pin.sym} 1300 530 0 1 {name=l84 sel=true lab=g3}
T {200 Ohm: lets the gate shorts act on what the coupling-node shorts leave; 12 ps against the gate's load} 160 490 0 0 0.16 0.16 {}
