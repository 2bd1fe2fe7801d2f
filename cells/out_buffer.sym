v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -10 80 190 {}
T {@symname} -60 195 0 0 0.25 0.25 {}
T {========================================
out_buffer.sym   CML-to-CMOS clock buffer
========================================} -60 220 0 0 0.15 0.15 {layer=8}
T {@name} -60 -30 0 0 0.25 0.25 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vdd dir=inout}
L 4 -100 0 -80 0 {}
T {vdd} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=vss dir=inout}
L 4 -100 20 -80 20 {}
T {vss} -75 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=op0 dir=in}
L 4 -100 40 -80 40 {}
T {op0} -75 34 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=on0 dir=in}
L 4 -100 60 -80 60 {}
T {on0} -75 54 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=op1 dir=in}
L 4 -100 80 -80 80 {}
T {op1} -75 74 0 0 0.15 0.15 {}
B 5 -102.5 97.5 -97.5 102.5 {name=on1 dir=in}
L 4 -100 100 -80 100 {}
T {on1} -75 94 0 0 0.15 0.15 {}
B 5 -102.5 117.5 -97.5 122.5 {name=op2 dir=in}
L 4 -100 120 -80 120 {}
T {op2} -75 114 0 0 0.15 0.15 {}
B 5 -102.5 137.5 -97.5 142.5 {name=on2 dir=in}
L 4 -100 140 -80 140 {}
T {on2} -75 134 0 0 0.15 0.15 {}
B 5 -102.5 157.5 -97.5 162.5 {name=op3 dir=in}
L 4 -100 160 -80 160 {}
T {op3} -75 154 0 0 0.15 0.15 {}
B 5 -102.5 177.5 -97.5 182.5 {name=on3 dir=in}
L 4 -100 180 -80 180 {}
T {on3} -75 174 0 0 0.15 0.15 {}
B 5 97.5 97.5 102.5 102.5 {name=clk_out dir=out}
L 4 100 100 80 100 {}
T {clk_out} 75 94 0 1 0.15 0.15 {}
