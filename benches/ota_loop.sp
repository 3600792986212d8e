Ishvane OTA loop gain in the integrate and hold configurations
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/extracted_merged/integrator1_core.spice
.include build/cells/ota.spice
.include build/cells/bias.spice
.include build/cells/switches.spice
.include build/cells/caps2.spice
.include build/cells/strongarm.spice
.include build/cells/guard.spice
.include build/cells/guard_reference.spice
.param vdd=1.8
.param period=62.5n
.param edge=0.1n
.csparam supply={vdd}

* 1 Tohm from every node to ground: the transient of one build of integrator1_core stopped on a
* time step too small in a guard at p4e's fall without it
.option rshunt=1e12

* Integrator 1 is one flat extraction, so each OTA's loop is broken at its input pair's gates:
* ishvane.loop_bench gives this deck integrator1_open, a copy of integrator1_core whose input
* pair gates sit on sump_gate and sumn_gate, and integrator2_open breaks integrator 2 at its
* OTA's input pins. Both bring out the fold nodes and vctrl too.
.subckt integrator2_open ph_s ph_se ph_i ph_ie pos neg sigp sign refp refn vcm vcmi ibias ph_cm ph_cmb
+ outp outn vdd vss sump sumn sump_gate sumn_gate foldp foldn vctrl
xswitches ph_s ph_se ph_i ph_ie pos neg sigp sign refp refn vcm vcmi botsp botsn botdp botdn topsp topsn topdp topdn sump sumn vdd vss switches
xcaps topsp botsp topsn botsn topdp botdp topdn botdn sump outp sumn outn caps2
xota sumn_gate sump_gate outp outn vcm ibias ph_cm ph_cmb vdd vss ota
vfoldp xota.foldp foldp dc 0
vfoldn xota.foldn foldn dc 0
vvctrl xota.vctrl vctrl dc 0
.ends

* vtp/vtn and itp/itn break the differential loop (voltage and current injection); the gate side
* is spg/sng. if* inject at the fold nodes while gc* cancel the cmfb sinks' own gm, so the return
* ratio of those sinks is read at vctrl. bsv gives vctrl a 1 nS path to a servo so that .op has a
* solution; it is too weak to matter in ac or in the transient.
.subckt probes sp sn spg sng op on foldp foldn vctrl gsrc vdd vss
vtp spg sp dc 0 ac 0
itp vss spg dc 0 ac 0
vtn sng sn dc 0 ac 0
itn vss sng dc 0 ac 0

ifp foldp vss dc 0 ac 0
ifn foldn vss dc 0 ac 0
gcp vss foldp vctrl vh 0
gcn vss foldn vctrl vh 0
cfp foldp nfp 1e-21
vfp nfp vss dc 0
cfn foldn nfn 1e-21
vfn nfn vss dc 0
lh vh vctrl 1e9
ch vh vss 1
cg gsrc vctrl 1e-21
vtg tg vss {vdd/2}
vcb cb vss 0.8
bsv vctrl vss i = 1e-9*(v(vctrl) - v(cb) - 100*((v(op)+v(on))/2 - v(tg)))
.ends

* Each phase source runs the clock in the transient and sits at a static DC level for .op and ac,
* which the control block sets for each configuration. xrp*/xrn* give the summing nodes their DC
* path, to vcmi in the transient and to the transient's mean summing-node voltage in .op.

* references and input, each from its source resistance
vrefp refp_source 0 {vdd/2+0.3}
vrefn refn_source 0 {vdd/2-0.3}
vcm vcm_source 0 {vdd/2}
vcmi vcmi_source 0 0.5
rrefp refp_source refp 50
rrefn refn_source refn 50
rcm vcm_source vcm 50
rcmi vcmi_source vcmi 50
vsumdc1 sumdc1 0 0.5
vsumdc2 sumdc2 0 0.5
rinp vcm inp 1k
rinn vcm inn 1k
ibias ibias 0 20u
xbias ibias ib1 ib2 vdd 0 bias

* clock phases, each from 50 ohm
vp1 p1_source 0 dc {vdd} pulse(0 {vdd} 0 {edge} {edge} {12.0n-edge} {period})
vp1e p1e_source 0 dc {vdd} pulse(0 {vdd} 0 {edge} {edge} {11.7n-edge} {period})
vs1 s1_source 0 dc 0 pulse(0 {vdd} 12.3n {edge} {edge} {15.7n-edge} {period})
vp2 p2_source 0 dc 0 pulse(0 {vdd} 15.8n {edge} {edge} {14.7n-edge} {period})
vp2e p2e_source 0 dc 0 pulse(0 {vdd} 15.8n {edge} {edge} {14.4n-edge} {period})
vs2 s2_source 0 dc 0 pulse(0 {vdd} 30.8n {edge} {edge} {15.2n-edge} {period})
vp3 p3_source 0 dc 0 pulse(0 {vdd} 31.5n {edge} {edge} {13.0n-edge} {period})
vp3e p3e_source 0 dc 0 pulse(0 {vdd} 31.5n {edge} {edge} {12.7n-edge} {period})
vp4 p4_source 0 dc 0 pulse(0 {vdd} 46.5n {edge} {edge} {15.0n-edge} {period})
vp4e p4e_source 0 dc 0 pulse(0 {vdd} 46.5n {edge} {edge} {14.7n-edge} {period})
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
xi1 p1 p1e p2 p2e 0 0 inp inn refp refn vcm vcmi ib1 p2 p4 op1 on1 vdd 0 sp1 sn1 spg1 sng1 fp1 fn1 ctl1 integrator1_open
xrp1 sp1 sumdc1 0 sky130_fd_pr__res_high_po_0p35 L=50 mult=1
xrn1 sn1 sumdc1 0 sky130_fd_pr__res_high_po_0p35 L=50 mult=1
x1 sp1 sn1 spg1 sng1 op1 on1 fp1 fn1 ctl1 gsrc vdd 0 probes

* integrator 2 sampling integrator 1, DAC at mid scale
xi2 p3 p3e p4 p4e 0 0 op1 on1 refp refn vcm vcmi ib2 p4 p2 op2 on2 vdd 0 sp2 sn2 spg2 sng2 fp2 fn2 ctl2 integrator2_open
xrp2 sp2 sumdc2 0 sky130_fd_pr__res_high_po_0p35 L=50 mult=1
xrn2 sn2 sumdc2 0 sky130_fd_pr__res_high_po_0p35 L=50 mult=1
x2 sp2 sn2 spg2 sng2 op2 on2 fp2 fn2 ctl2 gsrc vdd 0 probes

* comparator and guards on each OTA output
xguardref refp refn gp gn 0 guard_reference
xcmpa1 op1 on1 0 s2 ca1 ca1b vdd 0 strongarm
xg1p op1 on1 gp gn s2 g1p g1pb vdd 0 guard
xg1n on1 op1 gp gn s2 g1n g1nb vdd 0 guard
xcmpa2 op2 on2 0 s1 ca2 ca2b vdd 0 strongarm
xg2p op2 on2 gp gn s1 g2p g2pb vdd 0 guard
xg2n on2 op2 gp gn s1 g2n g2nb vdd 0 guard

vdd vdd 0 {vdd}
vg gsrc 0 dc 0 ac 0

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
  save op{$n} on{$n} sp{$n} sn{$n} spg{$n} sng{$n} ctl{$n}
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
    meas tran cmp find v(op{$n}) at=$&t
    meas tran cmn find v(on{$n}) at=$&t
    meas tran spa avg v(sp{$n}) from=687.5n to=750.0n
    meas tran ctl find v(ctl{$n}) at=$&t
    if cmp < -1e29 or cmn < -1e29 or spa < -1e29 or ctl < -1e29
      set failed = 1
    end
    let tp = t - 62.5n
    let cmq = 0
    let cnq = 0
    let ctq = 0
    meas tran cmq find v(op{$n}) at=$&tp
    meas tran cnq find v(on{$n}) at=$&tp
    meas tran ctq find v(ctl{$n}) at=$&tp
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
    alter v{$p} dc = $&level
    let j = j + 1
  end
  foreach n 1 2
    let i = 2*$k + $n - 1
    let target = tran1.cmt[i]
    alter v.x{$n}.vtg dc = $&target
    let base = tran1.ctlt[i]
    alter v.x{$n}.vcb dc = $&base
    let mean = tran1.spt[i]
    alter vsumdc{$n} dc = $&mean
  end

  op
  foreach n 1 2
    let i = 2*$k + $n - 1
    let e1 = 1e3*abs((v(op{$n}) + v(on{$n}))/2 - tran1.cmt[i])
    let e2 = 1e3*abs(v(sp{$n}) - tran1.spt[i])
    let e3 = 1e3*abs(v(ctl{$n}) - tran1.ctlt[i])
    let dm = 1e3*(v(op{$n}) - v(on{$n}))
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
    let tv{$n} = -(v(sp{$n}) - v(sn{$n}))/(v(spg{$n}) - v(sng{$n}))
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
    let tc = -{$gmplot}.gm{$n}*v(ctl{$n})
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
.endc
.end
