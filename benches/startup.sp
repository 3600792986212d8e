Ishvane start-up bench: 1 us supply ramp with every capacitor discharged
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/integrator.spice
.include spice/modulator.spice
.param vdd=1.8
.param period=62.5n
.param edge=0.1n

* the supply ramps, and every bench level follows it
vramp ramp 0 pwl(0 0 1u 1)
bsupply vdd 0 v=v(ramp)*{vdd}
brefp refp_source 0 v=v(ramp)*{vdd/2+0.3}
brefn refn_source 0 v=v(ramp)*{vdd/2-0.3}
bcm vcm_source 0 v=v(ramp)*{vdd/2}
bcmi vcmi_source 0 v=v(ramp)*0.5
binp inp_source 0 v=v(ramp)*{vdd/2}
binn inn_source 0 v=v(ramp)*{vdd/2}
rrefp refp_source refp 50
rrefn refn_source refn 50
rcm vcm_source vcm 50
rcmi vcmi_source vcmi 50
rinp inp_source inp 1k
rinn inn_source inn 1k
bbias ibias 0 i=v(ramp)*20u

* clock phases, scaled by the ramp and fed from 50 ohm
vp1 p1_ideal 0 pulse(0 1 0 {edge} {edge} {12.0n-edge} {period})
vp1e p1e_ideal 0 pulse(0 1 0 {edge} {edge} {11.7n-edge} {period})
vs1 s1_ideal 0 pulse(0 1 12.3n {edge} {edge} {15.7n-edge} {period})
vp2 p2_ideal 0 pulse(0 1 15.8n {edge} {edge} {14.7n-edge} {period})
vp2e p2e_ideal 0 pulse(0 1 15.8n {edge} {edge} {14.4n-edge} {period})
vs2 s2_ideal 0 pulse(0 1 30.8n {edge} {edge} {15.2n-edge} {period})
vp3 p3_ideal 0 pulse(0 1 31.5n {edge} {edge} {13.0n-edge} {period})
vp3e p3e_ideal 0 pulse(0 1 31.5n {edge} {edge} {12.7n-edge} {period})
vp4 p4_ideal 0 pulse(0 1 46.5n {edge} {edge} {15.0n-edge} {period})
vp4e p4e_ideal 0 pulse(0 1 46.5n {edge} {edge} {14.7n-edge} {period})
vrst rst_ideal 0 pwl(0 0 {16*period} 0 {16*period+edge} 1)
bp1 p1_source 0 v=v(vdd)*v(p1_ideal)
bp1e p1e_source 0 v=v(vdd)*v(p1e_ideal)
bs1 s1_source 0 v=v(vdd)*v(s1_ideal)
bp2 p2_source 0 v=v(vdd)*v(p2_ideal)
bp2e p2e_source 0 v=v(vdd)*v(p2e_ideal)
bs2 s2_source 0 v=v(vdd)*v(s2_ideal)
bp3 p3_source 0 v=v(vdd)*v(p3_ideal)
bp3e p3e_source 0 v=v(vdd)*v(p3e_ideal)
bp4 p4_source 0 v=v(vdd)*v(p4_ideal)
bp4e p4e_source 0 v=v(vdd)*v(p4e_ideal)
brst rst_source 0 v=v(vdd)*v(rst_ideal)
rp1 p1_source p1 50
rp1e p1e_source p1e 50
rs1 s1_source s1 50
rp2 p2_source p2 50
rp2e p2e_source p2e 50
rs2 s2_source s2 50
rp3 p3_source p3 50
rp3e p3e_source p3e 50
rp4 p4_source p4 50
rp4e p4e_source p4e 50
rrst rst_source rst_n 50

xmod inp inn refp refn vcm vcmi ibias p1 p1e p2 p2e p3 p3e p4 p4e s1 s2 rst_n y3 y2 y1 y0 vdd 0 modulator

* KLU: see the sine bench. rshunt: 1 Tohm from every node to ground (1.8 pA at 1.8 V) gives the
* nets that the open switches leave floating at a low supply a DC path; without it Newton fails
* at most steps of the ramp at ss and ff, and a run there takes four to five times as long
.options klu rshunt=1e12
.tran 1n {64*period} uic

.control
set num_threads=1
set filetype=binary
save v(vdd) v(vcm) v(inp) v(inn) v(xmod.a1p) v(xmod.a1n) v(xmod.a2p) v(xmod.a2n) v(xmod.t1p) v(xmod.t1n) v(xmod.t2p) v(xmod.t2n)
run
write startup.raw
* the CPU time of this run, for the table of CI time
shell python3 $ROOT/ishvane/cpu.py
.endc
.end
