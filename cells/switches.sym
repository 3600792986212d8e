v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -130 100 -130 {}
L 4 -100 130 100 130 {}
L 4 -100 -130 -100 130 {}
L 4 100 -130 100 130 {}
L 4 -100 -110 -120 -110 {}
T {ph_s} -95 -116 0 0 0.15 0.15 {}
L 4 -100 -90 -120 -90 {}
T {ph_se} -95 -96 0 0 0.15 0.15 {}
L 4 -100 -70 -120 -70 {}
T {ph_i} -95 -76 0 0 0.15 0.15 {}
L 4 -100 -50 -120 -50 {}
T {ph_ie} -95 -56 0 0 0.15 0.15 {}
L 4 -100 -30 -120 -30 {}
T {pos} -95 -36 0 0 0.15 0.15 {}
L 4 -100 -10 -120 -10 {}
T {neg} -95 -16 0 0 0.15 0.15 {}
L 4 -100 10 -120 10 {}
T {sigp} -95 4 0 0 0.15 0.15 {}
L 4 -100 30 -120 30 {}
T {sign} -95 24 0 0 0.15 0.15 {}
L 4 -100 50 -120 50 {}
T {refp} -95 44 0 0 0.15 0.15 {}
L 4 -100 70 -120 70 {}
T {refn} -95 64 0 0 0.15 0.15 {}
L 4 -100 90 -120 90 {}
T {vcm} -95 84 0 0 0.15 0.15 {}
L 4 -100 110 -120 110 {}
T {vcmi} -95 104 0 0 0.15 0.15 {}
L 4 100 -110 120 -110 {}
T {botsp} 95 -116 0 1 0.15 0.15 {}
L 4 100 -90 120 -90 {}
T {botsn} 95 -96 0 1 0.15 0.15 {}
L 4 100 -70 120 -70 {}
T {botdp} 95 -76 0 1 0.15 0.15 {}
L 4 100 -50 120 -50 {}
T {botdn} 95 -56 0 1 0.15 0.15 {}
L 4 100 -30 120 -30 {}
T {topsp} 95 -36 0 1 0.15 0.15 {}
L 4 100 -10 120 -10 {}
T {topsn} 95 -16 0 1 0.15 0.15 {}
L 4 100 10 120 10 {}
T {topdp} 95 4 0 1 0.15 0.15 {}
L 4 100 30 120 30 {}
T {topdn} 95 24 0 1 0.15 0.15 {}
L 4 100 50 120 50 {}
T {sump} 95 44 0 1 0.15 0.15 {}
L 4 100 70 120 70 {}
T {sumn} 95 64 0 1 0.15 0.15 {}
L 4 100 90 120 90 {}
T {vdd} 95 84 0 1 0.15 0.15 {}
L 4 100 110 120 110 {}
T {vss} 95 104 0 1 0.15 0.15 {}
T {@symname} -90 -155 0 0 0.25 0.25 {}
T {@name} -90 135 0 0 0.2 0.2 {}
B 5 -122.5 -112.5 -117.5 -107.5 {name=ph_s dir=in}
B 5 -122.5 -92.5 -117.5 -87.5 {name=ph_se dir=in}
B 5 -122.5 -72.5 -117.5 -67.5 {name=ph_i dir=in}
B 5 -122.5 -52.5 -117.5 -47.5 {name=ph_ie dir=in}
B 5 -122.5 -32.5 -117.5 -27.5 {name=pos dir=in}
B 5 -122.5 -12.5 -117.5 -7.5 {name=neg dir=in}
B 5 -122.5 7.5 -117.5 12.5 {name=sigp dir=inout}
B 5 -122.5 27.5 -117.5 32.5 {name=sign dir=inout}
B 5 -122.5 47.5 -117.5 52.5 {name=refp dir=inout}
B 5 -122.5 67.5 -117.5 72.5 {name=refn dir=inout}
B 5 -122.5 87.5 -117.5 92.5 {name=vcm dir=inout}
B 5 -122.5 107.5 -117.5 112.5 {name=vcmi dir=inout}
B 5 117.5 -112.5 122.5 -107.5 {name=botsp dir=inout}
B 5 117.5 -92.5 122.5 -87.5 {name=botsn dir=inout}
B 5 117.5 -72.5 122.5 -67.5 {name=botdp dir=inout}
B 5 117.5 -52.5 122.5 -47.5 {name=botdn dir=inout}
B 5 117.5 -32.5 122.5 -27.5 {name=topsp dir=inout}
B 5 117.5 -12.5 122.5 -7.5 {name=topsn dir=inout}
B 5 117.5 7.5 122.5 12.5 {name=topdp dir=inout}
B 5 117.5 27.5 122.5 32.5 {name=topdn dir=inout}
B 5 117.5 47.5 122.5 52.5 {name=sump dir=inout}
B 5 117.5 67.5 122.5 72.5 {name=sumn dir=inout}
B 5 117.5 87.5 122.5 92.5 {name=vdd dir=inout}
B 5 117.5 107.5 122.5 112.5 {name=vss dir=inout}
