v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
G {}
V {}
S {}
E {}
L 4 -80 -90 80 -90 {}
L 4 80 -90 80 90 {}
L 4 80 90 -80 90 {}
L 4 -80 90 -80 -90 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -30 -80 -30 {}
L 4 -100 30 -80 30 {}
L 4 -100 60 -80 60 {}
L 4 -100 0 -80 0 {}
L 4 80 -30 100 -30 {}
L 4 80 30 100 30 {}
L 4 0 -110 0 -90 {}
L 4 0 90 0 110 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=inp dir=in}
B 5 -102.5 -32.5 -97.5 -27.5 {name=inn dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=refp dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=refn dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=clk dir=in}
B 5 97.5 -32.5 102.5 -27.5 {name=q dir=out}
B 5 97.5 27.5 102.5 32.5 {name=qb dir=out}
B 5 -2.5 -112.5 2.5 -107.5 {name=vdd dir=inout}
B 5 -2.5 107.5 2.5 112.5 {name=vss dir=inout}
T {inp} -75 -66 0 0 0.2 0.2 {}
T {inn} -75 -36 0 0 0.2 0.2 {}
T {refp} -75 -6 0 0 0.2 0.2 {}
T {refn} -75 24 0 0 0.2 0.2 {}
T {clk} -75 54 0 0 0.2 0.2 {}
T {q} 75 -36 0 1 0.2 0.2 {}
T {qb} 75 24 0 1 0.2 0.2 {}
T {vdd} 4 -86 0 0 0.2 0.2 {}
T {vss} 4 72 0 0 0.2 0.2 {}
T {@symname} -40 -6 0 0 0.25 0.25 {}
T {@name} 85 -110 0 0 0.2 0.2 {}
