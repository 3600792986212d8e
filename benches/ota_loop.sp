Ishvane OTA loop gain in the integrate and hold configurations
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/cells/ota.spice
.include build/cells/bias.spice
.include build/cells/switches.spice
.include build/cells/caps1.spice
.include build/cells/caps2.spice
.include build/cells/strongarm.spice
.include build/cells/guard.spice
.include build/cells/guard_reference.spice
.param vdd=1.8
.param period=62.5n
.param edge=0.1n
.csparam supply={vdd}

* One OTA with its loop broken at the output pins. vtp/vtn and itp/itn break the differential
* loop (voltage and current injection); the load side is opb/onb. The common-mode probes reach
* only the nets that the layout labels (foldp, foldn, vctrl): if* inject at the fold nodes while
* gc* cancel the cmfb sinks' own gm, so the return ratio of those sinks is read at vctrl. bsv
* gives vctrl a 1 nS path to a servo so that .op has a solution; it is too weak to matter in ac or
* in the transient.
.subckt loopstage sp sn opb onb vcm ib ph_cm ph_cmb gsrc vdd vss
xo sn sp outp outn vcm ib ph_cm ph_cmb vdd vss ota

vtp opb outp dc 0 ac 0
itp vss opb dc 0 ac 0
vtn onb outn dc 0 ac 0
itn vss onb dc 0 ac 0

ifp xo.foldp vss dc 0 ac 0
ifn xo.foldn vss dc 0 ac 0
gcp vss xo.foldp xo.vctrl vh 0
gcn vss xo.foldn xo.vctrl vh 0
cfp xo.foldp nfp 1e-21
vfp nfp vss dc 0
cfn xo.foldn nfn 1e-21
vfn nfn vss dc 0
lh vh xo.vctrl 1e9
ch vh vss 1
cg gsrc xo.vctrl 1e-21
vtg tg vss {vdd/2}
vcb cb vss 0.8
bsv xo.vctrl vss i = 1e-9*(v(xo.vctrl) - v(cb) - 100*((v(outp)+v(outn))/2 - v(tg)))
.ends

* Both integrators' switches and capacitors, the comparator and guards on each OTA output, and
* the references and clock, with the two OTAs left outside. Each phase source runs the clock in
* the transient and sits at a static DC level for .op and ac, which the control block sets for
* each configuration. xrp*/xrn* give the summing nodes their DC path, to vcmi in the transient
* and to the transient's mean summing-node voltage in .op.
.subckt network sp1 sn1 op1 on1 sp2 sn2 op2 on2 vcm ib1 ib2 p2 p4 vdd vss

* references and input, each from its source resistance
vrefp refp_source vss {vdd/2+0.3}
vrefn refn_source vss {vdd/2-0.3}
vcm vcm_source vss {vdd/2}
vcmi vcmi_source vss 0.5
rrefp refp_source refp 50
rrefn refn_source refn 50
rcm vcm_source vcm 50
rcmi vcmi_source vcmi 50
vsumdc1 sumdc1 vss 0.5
vsumdc2 sumdc2 vss 0.5
rinp vcm inp 1k
rinn vcm inn 1k
ibias ibias vss 20u
xbias ibias ib1 ib2 vdd vss bias

* clock phases, each from 50 ohm
vp1 p1_source vss dc {vdd} pulse(0 {vdd} 0 {edge} {edge} {12.0n-edge} {period})
vp1e p1e_source vss dc {vdd} pulse(0 {vdd} 0 {edge} {edge} {11.7n-edge} {period})
vs1 s1_source vss dc 0 pulse(0 {vdd} 12.3n {edge} {edge} {15.7n-edge} {period})
vp2 p2_source vss dc 0 pulse(0 {vdd} 15.8n {edge} {edge} {14.7n-edge} {period})
vp2e p2e_source vss dc 0 pulse(0 {vdd} 15.8n {edge} {edge} {14.4n-edge} {period})
vs2 s2_source vss dc 0 pulse(0 {vdd} 30.8n {edge} {edge} {15.2n-edge} {period})
vp3 p3_source vss dc 0 pulse(0 {vdd} 31.5n {edge} {edge} {13.0n-edge} {period})
vp3e p3e_source vss dc 0 pulse(0 {vdd} 31.5n {edge} {edge} {12.7n-edge} {period})
vp4 p4_source vss dc 0 pulse(0 {vdd} 46.5n {edge} {edge} {15.0n-edge} {period})
vp4e p4e_source vss dc 0 pulse(0 {vdd} 46.5n {edge} {edge} {14.7n-edge} {period})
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

* integrator 1 with its DAC at mid scale
xswitches1 p1 p1e p2 p2e vss vss inp inn refp refn vcm vcmi bsp1 bsn1 bdp1 bdn1 tsp1 tsn1 tdp1 tdn1 sp1 sn1 vdd vss switches
xcaps1 tsp1 bsp1 tsn1 bsn1 tdp1 bdp1 tdn1 bdn1 sp1 op1 sn1 on1 vss caps1
xrp1 sp1 sumdc1 vss sky130_fd_pr__res_high_po_0p35 L=50 mult=1
xrn1 sn1 sumdc1 vss sky130_fd_pr__res_high_po_0p35 L=50 mult=1

* integrator 2 sampling integrator 1, DAC at mid scale
xswitches2 p3 p3e p4 p4e vss vss op1 on1 refp refn vcm vcmi bsp2 bsn2 bdp2 bdn2 tsp2 tsn2 tdp2 tdn2 sp2 sn2 vdd vss switches
xcaps2 tsp2 bsp2 tsn2 bsn2 tdp2 bdp2 tdn2 bdn2 sp2 op2 sn2 on2 caps2
xrp2 sp2 sumdc2 vss sky130_fd_pr__res_high_po_0p35 L=50 mult=1
xrn2 sn2 sumdc2 vss sky130_fd_pr__res_high_po_0p35 L=50 mult=1

* comparator and guards on each OTA output
xguardref refp refn gp gn vss guard_reference
xcmpa1 op1 on1 vss s2 ca1 ca1b vdd vss strongarm
xg1p op1 on1 gp gn s2 g1p g1pb vdd vss guard
xg1n on1 op1 gp gn s2 g1n g1nb vdd vss guard
xcmpa2 op2 on2 vss s1 ca2 ca2b vdd vss strongarm
xg2p op2 on2 gp gn s1 g2p g2pb vdd vss guard
xg2n on2 op2 gp gn s1 g2n g2nb vdd vss guard
.ends

vdd vdd 0 {vdd}
vg gsrc 0 dc 0 ac 0

xn sp1 sn1 opb1 onb1 sp2 sn2 opb2 onb2 cm ib1 ib2 p2 p4 vdd 0 network
x1 sp1 sn1 opb1 onb1 cm ib1 p2 p4 gsrc vdd 0 loopstage
x2 sp2 sn2 opb2 onb2 cm ib2 p4 p2 gsrc vdd 0 loopstage

.control
set num_threads=1
set units=degrees

* static levels of p1 p1e s1 p2 p2e s2 p3 p3e p4 p4e in each configuration: a is p2
* (integrator 1 integrates), b is p3 (OTA1 holds with integrator 2 sampling it), c is p4
* (integrator 2 integrates, OTA1 holds lightly loaded) and d is p1 (both hold lightly loaded);
* s1 and s2 as they stand through most of each phase
set phases = ( p1 p1e s1 p2 p2e s2 p3 p3e p4 p4e )
compose levels_a values 0 0 1 1 1 0 0 0 0 0
compose levels_b values 0 0 0 0 0 1 1 1 0 0
compose levels_c values 0 0 0 0 0 0 0 0 1 1
compose levels_d values 1 1 0 0 0 0 0 0 0 0

foreach n 1 2
  save x{$n}.outp x{$n}.outn opb{$n} onb{$n} sp{$n} x{$n}.xo.vctrl
  save v.x{$n}.vtp#branch v.x{$n}.vtn#branch v.x{$n}.vfp#branch
end
tran 0.2n 762n

* operating point of each stage from the transient at the end of its phase. Configuration a is
* read before s1 falls, as its levels hold s1 high: the fall moves OTA2's vctrl by about 9 mV.
compose tread values 715.3n 715.3n 731.5n 731.5n 748.5n 748.5n 761.5n 761.5n
let cmt = vector(8)
let spt = vector(8)
let ctlt = vector(8)
let k = 0
foreach c a b c d
  foreach n 1 2
    let t = tread[k]
    let cmp = -1e30
    let cmn = -1e30
    let spa = -1e30
    let ctl = -1e30
    meas tran cmp find v(x{$n}.outp) at=$&t
    meas tran cmn find v(x{$n}.outn) at=$&t
    meas tran spa avg v(sp{$n}) from=687.5n to=750.0n
    meas tran ctl find v(x{$n}.xo.vctrl) at=$&t
    if cmp < -1e29 or cmn < -1e29 or spa < -1e29 or ctl < -1e29
      set failed = 1
    end
    let tp = t - 62.5n
    let cmq = 0
    let cnq = 0
    let ctq = 0
    meas tran cmq find v(x{$n}.outp) at=$&tp
    meas tran cnq find v(x{$n}.outn) at=$&tp
    meas tran ctq find v(x{$n}.xo.vctrl) at=$&tp
    let dcm = 1e3*((cmp+cmn)/2 - (cmq+cnq)/2)
    let dct = 1e3*(ctl - ctq)
    echo settling {$c}{$n}: cm $&dcm mV vctrl $&dct mV in the last clock
    let cmt[k] = (cmp + cmn)/2
    let spt[k] = spa
    let ctlt[k] = ctl
    let k = k + 1
  end
end

set pm = 360
set cmpm = 360
set k = 0
foreach c a b c d
  let j = 0
  foreach p $phases
    let level = supply*levels_{$c}[j]
    alter v.xn.v{$p} dc = $&level
    let j = j + 1
  end
  foreach n 1 2
    let i = 2*$k + $n - 1
    let target = tran1.cmt[i]
    alter v.x{$n}.vtg dc = $&target
    let base = tran1.ctlt[i]
    alter v.x{$n}.vcb dc = $&base
    let mean = tran1.spt[i]
    alter v.xn.vsumdc{$n} dc = $&mean
  end

  op
  foreach n 1 2
    let i = 2*$k + $n - 1
    let e1 = 1e3*abs((v(x{$n}.outp) + v(x{$n}.outn))/2 - tran1.cmt[i])
    let e2 = 1e3*abs(v(sp{$n}) - tran1.spt[i])
    let e3 = 1e3*abs(v(x{$n}.xo.vctrl) - tran1.ctlt[i])
    let dm = 1e3*(v(x{$n}.outp) - v(x{$n}.outn))
    echo op error of stage {$c}{$n} in mV: $&e1 $&e2 $&e3, differential output $&dm mV
    if e1 > 2 or e2 > 5 or e3 > 10
      set failed = 1
    end
  end

  * gm of the cmfb sinks
  foreach n 1 2
    alter c.x{$n}.cg = 1
    alter c.x{$n}.cfp = 1
    alter c.x{$n}.cfn = 1
  end
  alter vg acmag=1
  ac lin 1 1k 1k
  let gm1 = abs(real(i(v.x1.vfp)))
  let gm2 = abs(real(i(v.x2.vfp)))
  set gmplot = $curplot
  foreach n 1 2
    alter c.x{$n}.cg = 1e-21
    alter c.x{$n}.cfp = 1e-21
    alter c.x{$n}.cfn = 1e-21
  end
  alter vg acmag=0

  * differential loop, voltage then current injection
  foreach n 1 2
    alter v.x{$n}.vtp acmag=0.5
    alter v.x{$n}.vtn acmag=0.5
    alter v.x{$n}.vtn acphase=180
  end
  ac dec 40 10k 10g
  foreach n 1 2
    let tv{$n} = -(v(x{$n}.outp) - v(x{$n}.outn))/(v(opb{$n}) - v(onb{$n}))
    alter v.x{$n}.vtp acmag=0
    alter v.x{$n}.vtn acmag=0
    alter i.x{$n}.itp acmag=0.5
    alter i.x{$n}.itn acmag=0.5
    alter i.x{$n}.itn acphase=180
  end
  set vplot = $curplot
  ac dec 40 10k 10g
  foreach n 1 2
    let ia = i(v.x{$n}.vtp) - i(v.x{$n}.vtn)
    let ti = ia/(1 - ia)
    let tl{$n} = ({$vplot}.tv{$n}*ti - 1)/({$vplot}.tv{$n} + ti + 2)
    alter i.x{$n}.itp acmag=0
    alter i.x{$n}.itn acmag=0
  end
  set iplot = $curplot

  * common-mode loop, return ratio of the cmfb sinks
  foreach n 1 2
    let g = {$gmplot}.gm{$n}
    alter g.x{$n}.gcp gain = $&g
    alter g.x{$n}.gcn gain = $&g
    alter i.x{$n}.ifp acmag=1
    alter i.x{$n}.ifn acmag=1
  end
  ac dec 40 10k 10g
  foreach n 1 2
    alter g.x{$n}.gcp gain = 0
    alter g.x{$n}.gcn gain = 0
    alter i.x{$n}.ifp acmag=0
    alter i.x{$n}.ifn acmag=0
  end

  * margins
  foreach n 1 2
    let tc = -{$gmplot}.gm{$n}*v(x{$n}.xo.vctrl)
    let mag = db({$iplot}.tl{$n})
    let phase = cph({$iplot}.tl{$n})
    let fc = -1
    let ph = -1000
    meas ac fc when mag=0 fall=last
    meas ac ph find phase at=fc
    let mag = db(tc)
    let phase = cph(tc)
    let fcc = -1
    let phc = -1000
    meas ac fcc when mag=0 fall=last
    meas ac phc find phase at=fcc
    if fc < 0 or fcc < 0 or ph < -999 or phc < -999
      set failed = 1
    end
    let pms = 180 + ph
    let cmpms = 180 + phc
    let f1 = fc/1e6
    let f2 = fcc/1e6
    echo stage {$c}{$n}: ugf $&f1 MHz, pm $&pms deg, cm ugf $&f2 MHz, cm pm $&cmpms deg
    if pms < $pm
      set pm = "$&pms"
    end
    if cmpms < $cmpm
      set cmpm = "$&cmpms"
    end
    let tau = 1e9/(2*pi*fc)
    if $k eq 0 and $n eq 1
      set tau1 = "$&tau"
    end
    if $k eq 2 and $n eq 2
      set tau2 = "$&tau"
    end
  end
  let next = $k + 1
  set k = "$&next"
end
echo tau_integrate_ota1_ns = $tau1
echo tau_integrate_ota2_ns = $tau2
if $?failed
  echo ota_loop failed: operating point or a measure
else
  echo pm_deg = $pm
  echo cm_pm_deg = $cmpm
end
* the CPU time of this run, for the table of CI time
shell python3 $ROOT/ishvane/cpu.py
.endc
.end
