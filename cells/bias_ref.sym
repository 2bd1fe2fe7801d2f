v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -20 80 40 {}
T {@symname} -60 45 0 0 0.25 0.25 {}
T {@name} -60 -45 0 0 0.25 0.25 {}
T {========================================
bias_ref.sym   Constant-gm current reference
========================================} -60 70 0 0 0.15 0.15 {layer=8}
B 5 -102.5 -2.5 -97.5 2.5 {name=vdd dir=inout}
L 4 -100 0 -80 0 {}
T {vdd} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=vss dir=inout}
L 4 -100 20 -80 20 {}
T {vss} -75 14 0 0 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=vbp dir=out}
L 4 100 0 80 0 {}
T {vbp} 75 -6 0 1 0.15 0.15 {}
