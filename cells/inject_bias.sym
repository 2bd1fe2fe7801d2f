v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -10 80 200 {}
T {@symname} -60 205 0 0 0.25 0.25 {}
T {@name} -60 -35 0 0 0.25 0.25 {}
T {inject_bias.sym   Injector bias and input coupling} -60 230 0 0 0.15 0.15 {layer=8}
B 5 -102.5 -2.5 -97.5 2.5 {name=vdd dir=inout}
L 4 -100 0 -80 0 {}
T {vdd} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=vss dir=inout}
L 4 -100 20 -80 20 {}
T {vss} -75 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=vtail dir=in}
L 4 -100 40 -80 40 {}
T {vtail} -75 34 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=inp dir=in}
L 4 -100 60 -80 60 {}
T {inp} -75 54 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=inn dir=in}
L 4 -100 80 -80 80 {}
T {inn} -75 74 0 0 0.15 0.15 {}
B 5 -102.5 97.5 -97.5 102.5 {name=test dir=in}
L 4 -100 100 -80 100 {}
T {test} -75 94 0 0 0.15 0.15 {}
B 5 97.5 117.5 102.5 122.5 {name=g0 dir=out}
L 4 100 120 80 120 {}
T {g0} 75 114 0 1 0.15 0.15 {}
B 5 97.5 137.5 102.5 142.5 {name=g1 dir=out}
L 4 100 140 80 140 {}
T {g1} 75 134 0 1 0.15 0.15 {}
B 5 97.5 157.5 102.5 162.5 {name=g2 dir=out}
L 4 100 160 80 160 {}
T {g2} 75 154 0 1 0.15 0.15 {}
B 5 97.5 177.5 102.5 182.5 {name=g3 dir=out}
L 4 100 180 80 180 {}
T {g3} 75 174 0 1 0.15 0.15 {}
