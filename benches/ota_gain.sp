Ishvane OTA DC gain over the output swing, both OTAs holding a switched-capacitor charge
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/cells/ota.spice
.include build/cells/bias.spice
.param vdd=1.8
.param period=62.5n
.param edge=0.1n
.param vsum=0.5
.param release={6*period}
.param start={20*period}
.param hold={2*period}
.param step=0.11
.options reltol=1e-5 vntol=1e-8 abstol=1e-14

* supplies and references
vdd vdd 0 {vdd}
vcmi vcmi_source 0 {vsum}
rcmi vcmi_source vcmi 50
ibias nbias 0 20u
xbias nbias ib1 ib2 vdd 0 bias

* cmfb phases and the reset across each integrating capacitor
vp2 p2_source 0 pulse(0 {vdd} 15.8n {edge} {edge} {14.7n-edge} {period})
vp4 p4_source 0 pulse(0 {vdd} 46.5n {edge} {edge} {15.0n-edge} {period})
vrst rst_source 0 pwl(0 {vdd} {release} {vdd} {release+edge} 0)
vrstb rstb_source 0 pwl(0 0 {release} 0 {release+edge} {vdd})
rp2 p2_source p2 50
rp4 p4_source p4 50
rrst rst_source rst 50
rrstb rstb_source rstb 50

* The OTAs reset in unity gain with their common mode at the summing-node level. After release
* their vcm rises to vdd/2 while the sampling plates fall by the same step, so with CS = CI the
* summing nodes stay near vsum.
vramp ramp 0 pwl(0 0 {release+period} 0 {release+5*period} 1)
bcm vcm_source 0 v={vsum} + v(ramp)*({vdd/2}-{vsum})
rcm vcm_source vcm 50

* differential staircase on the sampling plates, -0.66 V to +0.66 V of output (1.1 VR) in 0.11 V steps
bstair stair 0 v=(time < {start}) ? 0 : {step}*min(12, floor((time-{start})/{hold})) - {6*step}
bbp bp_source 0 v={vdd/2} - v(ramp)*({vdd/2}-{vsum}) - v(stair)/2
bbn bn_source 0 v={vdd/2} - v(ramp)*({vdd/2}-{vsum}) + v(stair)/2
rbp bp_source bp 50
rbn bn_source bn 50

.subckt gainhold bp bn outp outn sp sn vcm ibias ph_cm ph_cmb rst rstb vdd vss wc=15.6
xota sn sp outp outn vcm ibias ph_cm ph_cmb vdd vss ota
xcip outp sp sky130_fd_pr__cap_mim_m3_1 W={wc} L={wc} MF=1
xcin outn sn sky130_fd_pr__cap_mim_m3_1 W={wc} L={wc} MF=1
xcsp bp sp sky130_fd_pr__cap_mim_m3_1 W={wc} L={wc} MF=1
xcsn bn sn sky130_fd_pr__cap_mim_m3_1 W={wc} L={wc} MF=1
xmrp outp rst sp vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrpb outp rstb sp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrn outn rst sn vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrnb outn rstb sn vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

* each cmfb refreshes in the other integrator's phase, as in the modulator
x1 bp bn o1p o1n s1p s1n vcm ib1 p2 p4 rst rstb vdd 0 gainhold wc=15.6
x2 bp bn o2p o2n s2p s2n vcm ib2 p4 p2 rst rstb vdd 0 gainhold wc=11

.control
set num_threads=1
save o1p o1n s1p s1n o2p o2n s2p s2n vcm
tran 0.1n 2.88u
let out1 = v(o1p) - v(o1n)
let in1 = v(s1n) - v(s1p)
let cm1 = (v(o1p) + v(o1n))/2 - v(vcm)
let sum1 = (v(s1n) + v(s1p))/2
let out2 = v(o2p) - v(o2n)
let in2 = v(s2n) - v(s2p)
let cm2 = (v(o2p) + v(o2n))/2 - v(vcm)
let sum2 = (v(s2n) + v(s2p))/2

* Each OTA is read at the instant where the modulator reads it (OTA1 at the end of p3, OTA2 at
* s1), in the second clock of every level, away from its own cmfb refresh.
let levels = 13
let o1 = vector(levels)
let i1 = vector(levels)
let o2 = vector(levels)
let i2 = vector(levels)
let c1 = vector(levels)
let c2 = vector(levels)
let m1 = vector(levels)
let m2 = vector(levels)
let k = 0
while k < levels
  let t1 = 20*62.5n + k*125n + 62.5n + 44n
  let t2 = 20*62.5n + k*125n + 62.5n + 12n
  let vo1 = -1e30
  let vi1 = -1e30
  let vo2 = -1e30
  let vi2 = -1e30
  let vc1 = -1e30
  let vc2 = -1e30
  let vm1 = -1e30
  let vm2 = -1e30
  meas tran vo1 find out1 at=$&t1
  meas tran vi1 find in1 at=$&t1
  meas tran vo2 find out2 at=$&t2
  meas tran vi2 find in2 at=$&t2
  meas tran vc1 find cm1 at=$&t1
  meas tran vc2 find cm2 at=$&t2
  meas tran vm1 find sum1 at=$&t1
  meas tran vm2 find sum2 at=$&t2
  if vo1 < -1e29 or vi1 < -1e29 or vo2 < -1e29 or vi2 < -1e29 or vc1 < -1e29 or vc2 < -1e29 or vm1 < -1e29 or vm2 < -1e29
    set failed = 1
  end
  let o1[k] = vo1
  let i1[k] = vi1
  let o2[k] = vo2
  let i2[k] = vi2
  let c1[k] = vc1
  let c2[k] = vc2
  let m1[k] = vm1
  let m2[k] = vm2
  let k = k + 1
end

* least gain over each 0.11 V segment of the swing
let g1 = 1e9
let g2 = 1e9
let k = 0
while k < levels - 1
  let d1 = (o1[k+1] - o1[k])/(i1[k+1] - i1[k])
  let d2 = (o2[k+1] - o2[k])/(i2[k+1] - i2[k])
  let x = o1[k]
  let y1 = 20*log10(abs(d1))
  let y2 = 20*log10(abs(d2))
  echo segment from $&x V: ota1 $&y1 dB, ota2 $&y2 dB
  if d1 < g1
    let g1 = d1
  end
  if d2 < g2
    let g2 = d2
  end
  let k = k + 1
end

* the swing must be covered and the common modes held
let span1 = o1[levels-1] - o1[0]
let span2 = o2[levels-1] - o2[0]
let cmerr = 1e3*vecmax(abs(c1))
if 1e3*vecmax(abs(c2)) > cmerr
  let cmerr = 1e3*vecmax(abs(c2))
end
let sumlo = vecmin(m1)
if vecmin(m2) < sumlo
  let sumlo = vecmin(m2)
end
let sumhi = vecmax(m1)
if vecmax(m2) > sumhi
  let sumhi = vecmax(m2)
end
echo output span ota1 $&span1 V, ota2 $&span2 V
echo worst output common-mode error $&cmerr mV, summing nodes $&sumlo to $&sumhi V
if span1 < 1.26 or span2 < 1.26 or cmerr > 50 or sumlo < 0.3 or sumhi > 0.7 or g1 <= 0 or g2 <= 0
  set failed = 1
end

if $?failed
  echo ota_gain failed: a measure, the swing, the common mode or the summing-node level
else
  let ota1_gain_db = 20*log10(g1)
  let ota2_gain_db = 20*log10(g2)
  let gain_db = 20*log10(min(g1, g2))
  echo ota1_gain_db = $&ota1_gain_db
  echo ota2_gain_db = $&ota2_gain_db
  echo gain_db = $&gain_db
end
* the CPU time of this run, for the table of CI time
shell python3 $ROOT/ishvane/cpu.py
.endc
.end
