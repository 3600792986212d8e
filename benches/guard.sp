guard threshold and offset by slow input ramp against its 0.9 VR reference
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/cells/guard.spice
.include build/cells/guard_reference.spice

.option reltol=1e-4
.param vdd=1.8

vdd vdd 0 {vdd}
vss vss 0 0

* references from 50 ohm, as the modulator's
vrefp refp_source 0 {vdd/2+0.3}
vrefn refn_source 0 {vdd/2-0.3}
rrefp refp_source refp 50
rrefn refn_source refn 50
xreference refp refn gp gn vss guard_reference

* strobe at s1 timing
vs1 strobe 0 pulse(0 {vdd} 12.3n 0.1n 0.1n 15.6n 62.5n)
rs1 strobe clk 50

* inputs about vcm, first ramp 0.50 v to 0.58 v differential in 5 mv steps per strobe
vcm cm 0 {vdd/2}
vp srcp cm pulse(0.25 0.29 12.3n 1u 1n 1 2)
vn srcn cm pulse(-0.25 -0.29 12.3n 1u 1n 1 2)
rp srcp inp 1k
rn srcn inn 1k

* The timestep control does not see the millivolt differential at the start of regeneration,
* and long steps there flip the decision. This ringing node keeps the steps short for 2.5 ns
* after each strobe edge.
vwindow window 0 pulse(0 1 12.2n 0.1n 0.1n 2.5n 62.5n)
bstep step 0 v = v(window)*sin(6.2832*5g*time)
cstep step 0 1p

xdut inp inn gp gn clk q qb vdd vss guard

.control
set num_threads=1
save v(q) v(qb) v(vdd) v(gp) v(gn) v(refp) v(refn)

* coarse pass
tran 0.5n 1.0173u
linearize v(q) v(vdd) v(gp) v(gn) v(refp) v(refn)
let first = -1
let late = 0
let k = 0
while k le 16
  let high = v(q)[35 + 125*k] gt 0.5*v(vdd)[0]
  if high & (first lt 0)
    let first = k
  end
  if (high eq 0) & (first ge 0)
    let late = 1
  end
  let k = k + 1
end
if (first lt 1) | (late gt 0)
  echo error: output did not flip once inside the coarse ramp
  quit 1
end

* fine pass, 0.5 mv per strobe across the coarse step
let low = 500 + 5*(first - 1) - 1
let high = 500 + 5*first + 1
set low = $&low
let vplow = low/2000
let vphigh = high/2000
let vnlow = -vplow
let vnhigh = -vphigh
alter @vp[pulse] = [ $&vplow $&vphigh 12.3n 875n 1n 1 2 ]
alter @vn[pulse] = [ $&vnlow $&vnhigh 12.3n 875n 1n 1 2 ]
tran 0.5n 892.3n
linearize v(q) v(vdd) v(gp) v(gn) v(refp) v(refn)
let first = -1
let late = 0
* the first strobe after the operating point starts from another tail precharge, so it is not read
let k = 1
while k le 14
  let high = v(q)[35 + 125*k] gt 0.5*v(vdd)[0]
  if high & (first lt 0)
    let first = k
  end
  if (high eq 0) & (first ge 0)
    let late = 1
  end
  let k = k + 1
end
if (first lt 2) | (late gt 0)
  echo error: output did not flip once inside the fine ramp
  quit 1
end
let trip = $low + 0.5*first - 0.25
set trip = $&trip
let reference = 1e3*(mean(v(gp)) - mean(v(gn)))
let span = 1e3*(mean(v(refp)) - mean(v(refn)))
let offset = $trip - reference
let threshold = $trip/span
echo offset_mv = $&offset
echo threshold_vr = $&threshold
let reference_vr = reference/span
echo reference_vr = $&reference_vr

* two strobes 1 mv below the trip point, the third 1 mv above it. The first strobe after
* the operating point starts from another tail precharge, so it only sets the latch.
let vplow = ($trip - 1)/2000
let vphigh = ($trip + 1)/2000
let vnlow = -vplow
let vnhigh = -vphigh
alter @vp[pulse] = [ $&vplow $&vphigh 100n 0.1n 0.1n 1u 2u ]
alter @vn[pulse] = [ $&vnlow $&vnhigh 100n 0.1n 0.1n 1u 2u ]
tran 0.5n 152n
let qnorm = v(q)/v(vdd)
let qbnorm = v(qb)/v(vdd)
let qlow = -1
let qset = -1
let qbreset = -1
let qend = -1
let qbend = 2
meas tran qlow find qnorm at=135n
meas tran qset when qnorm=0.9 rise=1 from=137.3n
meas tran qbreset when qbnorm=0.1 fall=1 from=137.3n
meas tran qend find qnorm at=151n
meas tran qbend find qbnorm at=151n
if (qlow lt -0.5) | (qlow gt 0.1) | (qset lt 0) | (qbreset lt 0) | (qend lt 0.9) | (qbend gt 0.1)
  echo error: 1 mv past the trip point did not resolve
  quit 1
end
let resolve = ((qset gt qbreset) ? qset : qbreset)*1e9 - 137.35
echo resolve_1mv_ns = $&resolve
* the CPU time of this run, for the table of CI time
shell python3 $ROOT/ishvane/cpu.py
quit 0
.endc
.end
