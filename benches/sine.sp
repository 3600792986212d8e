Ishvane sine bench: 16 clocks of reset, then 320 clocks of a -1 dBFS 250 kHz sine
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/integrator.spice
.include spice/modulator.spice
.param vdd=1.8
.param period=62.5n
.param edge=0.1n
.param amplitude={0.6*10**(-1/20)/2}
.param dc=0
.param reset_clocks=16
.param clocks=336

* supply and references, each reference from 50 ohm
vsupply vdd 0 {vdd}
vrefp refp_source 0 {vdd/2+0.3}
vrefn refn_source 0 {vdd/2-0.3}
vcm vcm_source 0 {vdd/2}
vcmi vcmi_source 0 0.5
rrefp refp_source refp 50
rrefn refn_source refn 50
rcm vcm_source vcm 50
rcmi vcmi_source vcmi 50
ibias ibias 0 20u

* input through the sense network
vinp inp_source 0 sin({vdd/2+dc/2} {amplitude} 250k)
vinn inn_source 0 sin({vdd/2-dc/2} {-amplitude} 250k)
rinp inp_source inp 1k
rinn inn_source inn 1k

* clock phases, each from 50 ohm
vp1 p1_source 0 pulse(0 {vdd} 0 {edge} {edge} {12.0n-edge} {period})
vp1e p1e_source 0 pulse(0 {vdd} 0 {edge} {edge} {11.7n-edge} {period})
vs1 s1_source 0 pulse(0 {vdd} 12.3n {edge} {edge} {15.7n-edge} {period})
vp2 p2_source 0 pulse(0 {vdd} 15.8n {edge} {edge} {14.7n-edge} {period})
vp2e p2e_source 0 pulse(0 {vdd} 15.8n {edge} {edge} {14.4n-edge} {period})
vs2 s2_source 0 pulse(0 {vdd} 30.8n {edge} {edge} {15.2n-edge} {period})
vp3 p3_source 0 pulse(0 {vdd} 31.5n {edge} {edge} {13.0n-edge} {period})
vp3e p3e_source 0 pulse(0 {vdd} 31.5n {edge} {edge} {12.7n-edge} {period})
vp4 p4_source 0 pulse(0 {vdd} 46.5n {edge} {edge} {15.0n-edge} {period})
vp4e p4e_source 0 pulse(0 {vdd} 46.5n {edge} {edge} {14.7n-edge} {period})
vrst rst_source 0 pwl(0 0 {reset_clocks*period} 0 {reset_clocks*period+edge} {vdd})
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

* KLU: the same codes and residues within 20 uV in three quarters of the default solver's CPU time
.options klu
.tran 1n {clocks*period}

.control
set num_threads=1
set filetype=binary
save v(inp) v(inn) v(xmod.a1p) v(xmod.a1n) v(xmod.a2p) v(xmod.a2n) v(xmod.t1p) v(xmod.t1n) v(xmod.t2p) v(xmod.t2n) v(xmod.chop) v(y3) v(y2) v(y1) v(y0) v(vdd) v(refp_source) v(refn_source) v(vcm_source) v(vcmi_source) i(vsupply) i(vrefp) i(vrefn) i(vcm) i(vcmi)
run
write sine.raw
* the CPU time of this run, for the table of CI time
shell python3 $ROOT/ishvane/cpu.py
.endc
.end
