v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================================
trim_dac.sch   Six-bit trim DAC with a replica-biased tail mirror
==============================================================================} -400 -720 0 0 0.3 0.3 {}
C {iopin.sym} -400 -500 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -480 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -460 0 0 {name=p3 lab=vbp}
C {ipin.sym} -400 -440 0 0 {name=p4 lab=trim0}
C {ipin.sym} -400 -420 0 0 {name=p5 lab=trim1}
C {ipin.sym} -400 -400 0 0 {name=p6 lab=trim2}
C {ipin.sym} -400 -380 0 0 {name=p7 lab=trim3}
C {ipin.sym} -400 -360 0 0 {name=p8 lab=trim4}
C {ipin.sym} -400 -340 0 0 {name=p9 lab=trim5}
C {opin.sym} -400 -320 0 0 {name=p10 lab=vtail}
T {Base, 48 units} 0 -620 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=Mbase W=2 L=8 nf=1 mult=48 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 400 0 0 {name=l1 sel=true lab=vbp}
C {lab_pin.sym} 20 370 0 1 {name=l2 sel=true lab=vdd}
C {lab_pin.sym} 20 430 0 1 {name=l3 sel=true lab=steer_base}
C {lab_pin.sym} 20 400 0 1 {name=l4 sel=true lab=vdd}
T {48 units of M6 in parallel, Vds margin over 0.45 V; mult draws the mismatch of all 48} 60 390 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=Mon W=22 L=0.35 nf=44 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 -300 0 0 {name=l169 sel=true lab=vss}
C {lab_pin.sym} 20 -330 0 1 {name=l170 sel=true lab=steer_base}
C {lab_pin.sym} 20 -270 0 1 {name=l171 sel=true lab=dac_out}
C {lab_pin.sym} 20 -300 0 1 {name=l172 sel=true lab=vdd}
T {always-on copy of the switches: same steer voltage as the units} 60 -310 0 0 0.16 0.16 {}
T {Trim bits} 1200 -620 0 0 0.3 0.3 {}
T {bit 0, 1 unit} 1200 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -460 0 0 {name=Minvp0 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 -460 0 0 {name=l173 sel=true lab=trim0}
C {lab_pin.sym} 1220 -490 0 1 {name=l174 sel=true lab=vdd}
C {lab_pin.sym} 1220 -430 0 1 {name=l175 sel=true lab=trim0_b}
C {lab_pin.sym} 1220 -460 0 1 {name=l176 sel=true lab=vdd}
T {small inverter: static levels} 1260 -470 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -300 0 0 {name=Minvn0 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 -300 0 0 {name=l177 sel=true lab=trim0}
C {lab_pin.sym} 1220 -330 0 1 {name=l178 sel=true lab=trim0_b}
C {lab_pin.sym} 1220 -270 0 1 {name=l179 sel=true lab=vss}
C {lab_pin.sym} 1220 -300 0 1 {name=l180 sel=true lab=vss}
T {small inverter: static levels} 1260 -310 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -100 0 0 {name=Mout0 W=0.5 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1180 -100 0 0 {name=l181 sel=true lab=trim0_b}
C {lab_pin.sym} 1220 -130 0 1 {name=l182 sel=true lab=steer0}
C {lab_pin.sym} 1220 -70 0 1 {name=l183 sel=true lab=dac_out}
C {lab_pin.sym} 1220 -100 0 1 {name=l184 sel=true lab=vdd}
T {lvt, 1 finger: the steer node sits near vtail, not a pfet Vth up} 1260 -110 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1650 -100 0 0 {name=Mdump0 W=0.5 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1630 -100 0 0 {name=l185 sel=true lab=trim0}
C {lab_pin.sym} 1670 -130 0 1 {name=l186 sel=true lab=steer0}
C {lab_pin.sym} 1670 -70 0 1 {name=l187 sel=true lab=vss}
C {lab_pin.sym} 1670 -100 0 1 {name=l188 sel=true lab=vdd}
T {same as the output switch} 1710 -110 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 100 0 0 {name=Munit0 W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 100 0 0 {name=l189 sel=true lab=vbp}
C {lab_pin.sym} 1220 70 0 1 {name=l190 sel=true lab=vdd}
C {lab_pin.sym} 1220 130 0 1 {name=l191 sel=true lab=steer0}
C {lab_pin.sym} 1220 100 0 1 {name=l192 sel=true lab=vdd}
T {one unit, the size of the reference unit M6, Vds margin over 0.45 V} 1260 90 0 0 0.16 0.16 {}
T {bit 1, 2 units} 2100 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -460 0 0 {name=Minvp1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2080 -460 0 0 {name=l193 sel=true lab=trim1}
C {lab_pin.sym} 2120 -490 0 1 {name=l194 sel=true lab=vdd}
C {lab_pin.sym} 2120 -430 0 1 {name=l195 sel=true lab=trim1_b}
C {lab_pin.sym} 2120 -460 0 1 {name=l196 sel=true lab=vdd}
T {small inverter: static levels} 2160 -470 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -300 0 0 {name=Minvn1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2080 -300 0 0 {name=l197 sel=true lab=trim1}
C {lab_pin.sym} 2120 -330 0 1 {name=l198 sel=true lab=trim1_b}
C {lab_pin.sym} 2120 -270 0 1 {name=l199 sel=true lab=vss}
C {lab_pin.sym} 2120 -300 0 1 {name=l200 sel=true lab=vss}
T {small inverter: static levels} 2160 -310 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 -100 0 0 {name=Mout1 W=1 L=0.35 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2080 -100 0 0 {name=l201 sel=true lab=trim1_b}
C {lab_pin.sym} 2120 -130 0 1 {name=l202 sel=true lab=steer1}
C {lab_pin.sym} 2120 -70 0 1 {name=l203 sel=true lab=dac_out}
C {lab_pin.sym} 2120 -100 0 1 {name=l204 sel=true lab=vdd}
T {lvt, 2 fingers: the steer node sits near vtail, not a pfet Vth up} 2160 -110 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2550 -100 0 0 {name=Mdump1 W=1 L=0.35 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2530 -100 0 0 {name=l205 sel=true lab=trim1}
C {lab_pin.sym} 2570 -130 0 1 {name=l206 sel=true lab=steer1}
C {lab_pin.sym} 2570 -70 0 1 {name=l207 sel=true lab=vss}
C {lab_pin.sym} 2570 -100 0 1 {name=l208 sel=true lab=vdd}
T {same as the output switch} 2610 -110 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 100 0 0 {name=Munit1 W=2 L=8 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2080 100 0 0 {name=l209 sel=true lab=vbp}
C {lab_pin.sym} 2120 70 0 1 {name=l210 sel=true lab=vdd}
C {lab_pin.sym} 2120 130 0 1 {name=l211 sel=true lab=steer1}
C {lab_pin.sym} 2120 100 0 1 {name=l212 sel=true lab=vdd}
T {2 units of M6 in parallel; mult draws the mismatch of all 2} 2160 90 0 0 0.16 0.16 {}
T {bit 2, 4 units} 3000 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -460 0 0 {name=Minvp2 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2980 -460 0 0 {name=l217 sel=true lab=trim2}
C {lab_pin.sym} 3020 -490 0 1 {name=l218 sel=true lab=vdd}
C {lab_pin.sym} 3020 -430 0 1 {name=l219 sel=true lab=trim2_b}
C {lab_pin.sym} 3020 -460 0 1 {name=l220 sel=true lab=vdd}
T {small inverter: static levels} 3060 -470 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -300 0 0 {name=Minvn2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2980 -300 0 0 {name=l221 sel=true lab=trim2}
C {lab_pin.sym} 3020 -330 0 1 {name=l222 sel=true lab=trim2_b}
C {lab_pin.sym} 3020 -270 0 1 {name=l223 sel=true lab=vss}
C {lab_pin.sym} 3020 -300 0 1 {name=l224 sel=true lab=vss}
T {small inverter: static levels} 3060 -310 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 -100 0 0 {name=Mout2 W=2 L=0.35 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2980 -100 0 0 {name=l225 sel=true lab=trim2_b}
C {lab_pin.sym} 3020 -130 0 1 {name=l226 sel=true lab=steer2}
C {lab_pin.sym} 3020 -70 0 1 {name=l227 sel=true lab=dac_out}
C {lab_pin.sym} 3020 -100 0 1 {name=l228 sel=true lab=vdd}
T {lvt, 4 fingers: the steer node sits near vtail, not a pfet Vth up} 3060 -110 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3450 -100 0 0 {name=Mdump2 W=2 L=0.35 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3430 -100 0 0 {name=l229 sel=true lab=trim2}
C {lab_pin.sym} 3470 -130 0 1 {name=l230 sel=true lab=steer2}
C {lab_pin.sym} 3470 -70 0 1 {name=l231 sel=true lab=vss}
C {lab_pin.sym} 3470 -100 0 1 {name=l232 sel=true lab=vdd}
T {same as the output switch} 3510 -110 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 100 0 0 {name=Munit2 W=2 L=8 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2980 100 0 0 {name=l233 sel=true lab=vbp}
C {lab_pin.sym} 3020 70 0 1 {name=l234 sel=true lab=vdd}
C {lab_pin.sym} 3020 130 0 1 {name=l235 sel=true lab=steer2}
C {lab_pin.sym} 3020 100 0 1 {name=l236 sel=true lab=vdd}
T {4 units of M6 in parallel; mult draws the mismatch of all 4} 3060 90 0 0 0.16 0.16 {}
T {bit 3, 8 units} 3900 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3900 -460 0 0 {name=Minvp3 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3880 -460 0 0 {name=l249 sel=true lab=trim3}
C {lab_pin.sym} 3920 -490 0 1 {name=l250 sel=true lab=vdd}
C {lab_pin.sym} 3920 -430 0 1 {name=l251 sel=true lab=trim3_b}
C {lab_pin.sym} 3920 -460 0 1 {name=l252 sel=true lab=vdd}
T {small inverter: static levels} 3960 -470 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 3900 -300 0 0 {name=Minvn3 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3880 -300 0 0 {name=l253 sel=true lab=trim3}
C {lab_pin.sym} 3920 -330 0 1 {name=l254 sel=true lab=trim3_b}
C {lab_pin.sym} 3920 -270 0 1 {name=l255 sel=true lab=vss}
C {lab_pin.sym} 3920 -300 0 1 {name=l256 sel=true lab=vss}
T {small inverter: static levels} 3960 -310 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3900 -100 0 0 {name=Mout3 W=4 L=0.35 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3880 -100 0 0 {name=l257 sel=true lab=trim3_b}
C {lab_pin.sym} 3920 -130 0 1 {name=l258 sel=true lab=steer3}
C {lab_pin.sym} 3920 -70 0 1 {name=l259 sel=true lab=dac_out}
C {lab_pin.sym} 3920 -100 0 1 {name=l260 sel=true lab=vdd}
T {lvt, 8 fingers: the steer node sits near vtail, not a pfet Vth up} 3960 -110 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4350 -100 0 0 {name=Mdump3 W=4 L=0.35 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4330 -100 0 0 {name=l261 sel=true lab=trim3}
C {lab_pin.sym} 4370 -130 0 1 {name=l262 sel=true lab=steer3}
C {lab_pin.sym} 4370 -70 0 1 {name=l263 sel=true lab=vss}
C {lab_pin.sym} 4370 -100 0 1 {name=l264 sel=true lab=vdd}
T {same as the output switch} 4410 -110 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 3900 100 0 0 {name=Munit3 W=2 L=8 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3880 100 0 0 {name=l265 sel=true lab=vbp}
C {lab_pin.sym} 3920 70 0 1 {name=l266 sel=true lab=vdd}
C {lab_pin.sym} 3920 130 0 1 {name=l267 sel=true lab=steer3}
C {lab_pin.sym} 3920 100 0 1 {name=l268 sel=true lab=vdd}
T {8 units of M6 in parallel; mult draws the mismatch of all 8} 3960 90 0 0 0.16 0.16 {}
T {bit 4, 16 units} 4800 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4800 -460 0 0 {name=Minvp4 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4780 -460 0 0 {name=l297 sel=true lab=trim4}
C {lab_pin.sym} 4820 -490 0 1 {name=l298 sel=true lab=vdd}
C {lab_pin.sym} 4820 -430 0 1 {name=l299 sel=true lab=trim4_b}
C {lab_pin.sym} 4820 -460 0 1 {name=l300 sel=true lab=vdd}
T {small inverter: static levels} 4860 -470 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 4800 -300 0 0 {name=Minvn4 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4780 -300 0 0 {name=l301 sel=true lab=trim4}
C {lab_pin.sym} 4820 -330 0 1 {name=l302 sel=true lab=trim4_b}
C {lab_pin.sym} 4820 -270 0 1 {name=l303 sel=true lab=vss}
C {lab_pin.sym} 4820 -300 0 1 {name=l304 sel=true lab=vss}
T {small inverter: static levels} 4860 -310 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4800 -100 0 0 {name=Mout4 W=8 L=0.35 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4780 -100 0 0 {name=l305 sel=true lab=trim4_b}
C {lab_pin.sym} 4820 -130 0 1 {name=l306 sel=true lab=steer4}
C {lab_pin.sym} 4820 -70 0 1 {name=l307 sel=true lab=dac_out}
C {lab_pin.sym} 4820 -100 0 1 {name=l308 sel=true lab=vdd}
T {lvt, 16 fingers: the steer node sits near vtail, not a pfet Vth up} 4860 -110 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5250 -100 0 0 {name=Mdump4 W=8 L=0.35 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5230 -100 0 0 {name=l309 sel=true lab=trim4}
C {lab_pin.sym} 5270 -130 0 1 {name=l310 sel=true lab=steer4}
C {lab_pin.sym} 5270 -70 0 1 {name=l311 sel=true lab=vss}
C {lab_pin.sym} 5270 -100 0 1 {name=l312 sel=true lab=vdd}
T {same as the output switch} 5310 -110 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 4800 100 0 0 {name=Munit4 W=2 L=8 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4780 100 0 0 {name=l313 sel=true lab=vbp}
C {lab_pin.sym} 4820 70 0 1 {name=l314 sel=true lab=vdd}
C {lab_pin.sym} 4820 130 0 1 {name=l315 sel=true lab=steer4}
C {lab_pin.sym} 4820 100 0 1 {name=l316 sel=true lab=vdd}
T {16 units of M6 in parallel; mult draws the mismatch of all 16} 4860 90 0 0 0.16 0.16 {}
T {bit 5, 32 units} 5700 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5700 -460 0 0 {name=Minvp5 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5680 -460 0 0 {name=l377 sel=true lab=trim5}
C {lab_pin.sym} 5720 -490 0 1 {name=l378 sel=true lab=vdd}
C {lab_pin.sym} 5720 -430 0 1 {name=l379 sel=true lab=trim5_b}
C {lab_pin.sym} 5720 -460 0 1 {name=l380 sel=true lab=vdd}
T {small inverter: static levels} 5760 -470 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 5700 -300 0 0 {name=Minvn5 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5680 -300 0 0 {name=l381 sel=true lab=trim5}
C {lab_pin.sym} 5720 -330 0 1 {name=l382 sel=true lab=trim5_b}
C {lab_pin.sym} 5720 -270 0 1 {name=l383 sel=true lab=vss}
C {lab_pin.sym} 5720 -300 0 1 {name=l384 sel=true lab=vss}
T {small inverter: static levels} 5760 -310 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5700 -100 0 0 {name=Mout5 W=16 L=0.35 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5680 -100 0 0 {name=l385 sel=true lab=trim5_b}
C {lab_pin.sym} 5720 -130 0 1 {name=l386 sel=true lab=steer5}
C {lab_pin.sym} 5720 -70 0 1 {name=l387 sel=true lab=dac_out}
C {lab_pin.sym} 5720 -100 0 1 {name=l388 sel=true lab=vdd}
T {lvt, 32 fingers: the steer node sits near vtail, not a pfet Vth up} 5760 -110 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6150 -100 0 0 {name=Mdump5 W=16 L=0.35 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 6130 -100 0 0 {name=l389 sel=true lab=trim5}
C {lab_pin.sym} 6170 -130 0 1 {name=l390 sel=true lab=steer5}
C {lab_pin.sym} 6170 -70 0 1 {name=l391 sel=true lab=vss}
C {lab_pin.sym} 6170 -100 0 1 {name=l392 sel=true lab=vdd}
T {same as the output switch} 6210 -110 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 5700 100 0 0 {name=Munit5 W=2 L=8 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5680 100 0 0 {name=l393 sel=true lab=vbp}
C {lab_pin.sym} 5720 70 0 1 {name=l394 sel=true lab=vdd}
C {lab_pin.sym} 5720 130 0 1 {name=l395 sel=true lab=steer5}
C {lab_pin.sym} 5720 100 0 1 {name=l396 sel=true lab=vdd}
T {32 units of M6 in parallel; mult draws the mismatch of all 32} 5760 90 0 0 0.16 0.16 {}
T {Tail mirror and replica} 0 5300 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 5500 0 0 {name=Mref W=12.55 L=1 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 5500 0 0 {name=l601 sel=true lab=vtail}
C {lab_pin.sym} 20 5470 0 1 {name=l602 sel=true lab=dac_out}
C {lab_pin.sym} 20 5530 0 1 {name=l603 sel=true lab=vss}
C {lab_pin.sym} 20 5500 0 1 {name=l604 sel=true lab=vss}
T {W=12.55 L=1: each ring tail (W=48 L=1) carries 3.82 times its current at the same drain voltage} 60 5490 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 5500 0 0 {name=Rsense L=7 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 900 5470 0 1 {name=l605 sel=true lab=rep_tail}
C {lab_pin.sym} 900 5530 0 1 {name=l606 sel=true lab=dac_out}
C {lab_pin.sym} 880 5500 0 0 {name=l607 sel=true lab=vss}
T {8 kOhm: the current error reaches the amplifier as a voltage, with no DC when balanced} 960 5490 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 5500 0 0 {name=Crt model=cap_mim_m3_1 W=28 L=28 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 5470 0 1 {name=l608 sel=true lab=rep_tail}
C {lab_pin.sym} 1800 5530 0 1 {name=l609 sel=true lab=vss}
T {1.6 pF: holds rep_tail still, so the pole on dac_out stays above the crossing} 1860 5490 0 0 0.16 0.16 {}
T {Replica half-stage} 0 5700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 5900 0 0 {name=Mload W=3.14 L=0.35 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 5900 0 0 {name=l610 sel=true lab=rep_load}
C {lab_pin.sym} 20 5870 0 1 {name=l611 sel=true lab=vdd}
C {lab_pin.sym} 20 5930 0 1 {name=l612 sel=true lab=rep_load}
C {lab_pin.sym} 20 5900 0 1 {name=l613 sel=true lab=vdd}
T {diode load at about half the ring's current density: rep_tail sits on the running tail level, not the balanced one} 60 5890 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 5900 0 0 {name=Mpair W=4.2 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 880 5900 0 0 {name=l614 sel=true lab=rep_load}
C {lab_pin.sym} 920 5870 0 1 {name=l615 sel=true lab=rep_load}
C {lab_pin.sym} 920 5930 0 1 {name=l616 sel=true lab=rep_tail}
C {lab_pin.sym} 920 5900 0 1 {name=l617 sel=true lab=vss}
T {pair device held on by its own drain, as at the ring's balanced point, at Mload's density} 960 5890 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 5900 0 0 {name=Mcopy W=3.14 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 5900 0 0 {name=l618 sel=true lab=copy_bias}
C {lab_pin.sym} 1820 5870 0 1 {name=l619 sel=true lab=rep_tail}
C {lab_pin.sym} 1820 5930 0 1 {name=l620 sel=true lab=vss}
C {lab_pin.sym} 1820 5900 0 1 {name=l621 sel=true lab=vss}
T {tail unit: 10 uA from vbp, not from vtail, so the reference level cannot feed back into the loop} 1860 5890 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 5900 0 0 {name=Mbias_n W=3.14 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2680 5900 0 0 {name=l622 sel=true lab=copy_bias}
C {lab_pin.sym} 2720 5870 0 1 {name=l623 sel=true lab=copy_bias}
C {lab_pin.sym} 2720 5930 0 1 {name=l624 sel=true lab=vss}
C {lab_pin.sym} 2720 5900 0 1 {name=l625 sel=true lab=vss}
T {copy of Mcopy} 2760 5890 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 5900 0 0 {name=Mbias_p W=10 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3580 5900 0 0 {name=l626 sel=true lab=vbp}
C {lab_pin.sym} 3620 5870 0 1 {name=l627 sel=true lab=vdd}
C {lab_pin.sym} 3620 5930 0 1 {name=l628 sel=true lab=copy_bias}
C {lab_pin.sym} 3620 5900 0 1 {name=l629 sel=true lab=vdd}
T {W/L of twenty DAC units at L=2: 10 uA with a sixteenth of their gate area on vbp} 3660 5890 0 0 0.16 0.16 {}
T {Error amplifier} 0 6100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 6300 0 0 {name=Msource W=50 L=2 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 6300 0 0 {name=l630 sel=true lab=vbp}
C {lab_pin.sym} 20 6270 0 1 {name=l631 sel=true lab=vdd}
C {lab_pin.sym} 20 6330 0 1 {name=l632 sel=true lab=amp_tail}
C {lab_pin.sym} 20 6300 0 1 {name=l633 sel=true lab=vdd}
T {W/L of a hundred DAC units at L=2, 49 uA: gm for a 45 MHz crossing on the 2.7 pF of vtail, with a sixteenth of their gate area on vbp, whose follower loop it would slow} 60 6290 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 6300 0 0 {name=Minp W=16 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 880 6300 0 0 {name=l634 sel=true lab=dac_out}
C {lab_pin.sym} 920 6270 0 1 {name=l635 sel=true lab=amp_tail}
C {lab_pin.sym} 920 6330 0 1 {name=l636 sel=true lab=amp_mirror}
C {lab_pin.sym} 920 6300 0 1 {name=l637 sel=true lab=amp_tail}
T {lvt in weak inversion: gm with little gate load on dac_out, and headroom at ss_cold} 960 6290 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 6300 0 0 {name=Minn W=16 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 6300 0 0 {name=l638 sel=true lab=rep_tail}
C {lab_pin.sym} 1820 6270 0 1 {name=l639 sel=true lab=amp_tail}
C {lab_pin.sym} 1820 6330 0 1 {name=l640 sel=true lab=vtail}
C {lab_pin.sym} 1820 6300 0 1 {name=l641 sel=true lab=amp_tail}
T {matches Minp} 1860 6290 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 6600 0 0 {name=Mmirror_in W=8 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 6600 0 0 {name=l642 sel=true lab=amp_mirror}
C {lab_pin.sym} 920 6570 0 1 {name=l643 sel=true lab=amp_mirror}
C {lab_pin.sym} 920 6630 0 1 {name=l644 sel=true lab=vss}
C {lab_pin.sym} 920 6600 0 1 {name=l645 sel=true lab=vss}
T {L=1 and the tails' current density: its Vgs sits near vtail, which keeps the offset small} 960 6590 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 6600 0 0 {name=Mmirror_out W=8 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 6600 0 0 {name=l646 sel=true lab=amp_mirror}
C {lab_pin.sym} 1820 6570 0 1 {name=l647 sel=true lab=vtail}
C {lab_pin.sym} 1820 6630 0 1 {name=l648 sel=true lab=vss}
C {lab_pin.sym} 1820 6600 0 1 {name=l649 sel=true lab=vss}
T {matches Mmirror_in} 1860 6590 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 6300 0 0 {name=Mstart W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2680 6300 0 0 {name=l650 sel=true lab=dac_out}
C {lab_pin.sym} 2720 6270 0 1 {name=l651 sel=true lab=vdd}
C {lab_pin.sym} 2720 6330 0 1 {name=l652 sel=true lab=vtail}
C {lab_pin.sym} 2720 6300 0 1 {name=l653 sel=true lab=vss}
T {start-up: lifts vtail while dac_out sits near vdd and the input pair is off, and leaks under 1 nA once dac_out drops} 2760 6290 0 0 0.16 0.16 {}
