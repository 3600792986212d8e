v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -70 100 -70 {}
L 4 -100 70 100 70 {}
L 4 -100 -70 -100 70 {}
L 4 100 -70 100 70 {}
L 4 -100 -50 -120 -50 {}
T {csp_top} -95 -56 0 0 0.15 0.15 {}
L 4 -100 -30 -120 -30 {}
T {csn_top} -95 -36 0 0 0.15 0.15 {}
L 4 -100 -10 -120 -10 {}
T {cdp_top} -95 -16 0 0 0.15 0.15 {}
L 4 -100 10 -120 10 {}
T {cdn_top} -95 4 0 0 0.15 0.15 {}
L 4 -100 30 -120 30 {}
T {cip_top} -95 24 0 0 0.15 0.15 {}
L 4 -100 50 -120 50 {}
T {cin_top} -95 44 0 0 0.15 0.15 {}
L 4 100 -50 120 -50 {}
T {csp_bot} 95 -56 0 1 0.15 0.15 {}
L 4 100 -30 120 -30 {}
T {csn_bot} 95 -36 0 1 0.15 0.15 {}
L 4 100 -10 120 -10 {}
T {cdp_bot} 95 -16 0 1 0.15 0.15 {}
L 4 100 10 120 10 {}
T {cdn_bot} 95 4 0 1 0.15 0.15 {}
L 4 100 30 120 30 {}
T {cip_bot} 95 24 0 1 0.15 0.15 {}
L 4 100 50 120 50 {}
T {cin_bot} 95 44 0 1 0.15 0.15 {}
T {@symname} -90 -95 0 0 0.25 0.25 {}
L 4 0 70 0 90 {}
T {vss} -8 55 0 0 0.15 0.15 {}
T {@name} -90 75 0 0 0.2 0.2 {}
B 5 -122.5 -52.5 -117.5 -47.5 {name=csp_top dir=inout}
B 5 117.5 -52.5 122.5 -47.5 {name=csp_bot dir=inout}
B 5 -122.5 -32.5 -117.5 -27.5 {name=csn_top dir=inout}
B 5 117.5 -32.5 122.5 -27.5 {name=csn_bot dir=inout}
B 5 -122.5 -12.5 -117.5 -7.5 {name=cdp_top dir=inout}
B 5 117.5 -12.5 122.5 -7.5 {name=cdp_bot dir=inout}
B 5 -122.5 7.5 -117.5 12.5 {name=cdn_top dir=inout}
B 5 117.5 7.5 122.5 12.5 {name=cdn_bot dir=inout}
B 5 -122.5 27.5 -117.5 32.5 {name=cip_top dir=inout}
B 5 117.5 27.5 122.5 32.5 {name=cip_bot dir=inout}
B 5 -122.5 47.5 -117.5 52.5 {name=cin_top dir=inout}
B 5 117.5 47.5 122.5 52.5 {name=cin_bot dir=inout}
B 5 -2.5 87.5 2.5 92.5 {name=vss dir=inout}
