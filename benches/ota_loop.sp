Ishvane OTA loop gain in the integrate and hold configurations
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/cells/ota.spice
.include build/cells/bias.spice
.param vdd=1.8

* One OTA with its integrating capacitors, summing-node wiring and references. vtp/vtn and
* itp/itn break the output pins for the differential loop (voltage and current injection). The
* common-mode probes reach only the nets that the layout labels (foldp, foldn, vctrl): if* inject
* at the fold nodes while gc* cancel the cmfb sinks' own gm, so the return ratio of those sinks is
* read at vctrl. bsv gives vctrl a 1 nS path to a servo so that .op has a solution; it is too weak
* to matter in ac or in the transient.
.subckt loopstage sp sn opb onb vcm vcmi ib ph_cm ph_cmb gsrc vdd vss ci=15.6
vcm_source vcm_s vss {vdd/2}
rcm vcm_s vcm 50
vcmi_source vcmi_s vss 0.5
rcmi vcmi_s vcmi 50
xo sn sp outp outn vcm ib ph_cm ph_cmb vdd vss ota

vtp opb outp dc 0 ac 0
itp vss opb dc 0 ac 0
vtn onb outn dc 0 ac 0
itn vss onb dc 0 ac 0
xcip opb sp sky130_fd_pr__cap_mim_m3_1 W={ci} L={ci} MF=1
xcin onb sn sky130_fd_pr__cap_mim_m3_1 W={ci} L={ci} MF=1
xcwp sp vss sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7 MF=1
xcwn sn vss sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7 MF=1
xcqp opb vss sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 MF=1
xcqn onb vss sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 MF=1
xrp sp vcmi vss sky130_fd_pr__res_high_po_0p35 L=50 mult=1
xrn sn vcmi vss sky130_fd_pr__res_high_po_0p35 L=50 mult=1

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

vdd vdd 0 {vdd}
vg gsrc 0 dc 0 ac 0

* one bias cell and one static phase for each configuration: a is p2 (integrator 1
* integrates), b is p3 (OTA1 holds with integrator 2 sampling it), c is p4 (integrator 2
* integrates, OTA1 holds lightly loaded) and d is p1 (both hold lightly loaded)
iba nba 0 20u
xba nba ib1a ib2a vdd 0 bias
vp2a p2a 0 dc {vdd} pulse(0 {vdd} 15.8n 0.1n 0.1n 14.6n 62.5n)
vp4a p4a 0 dc 0 pulse(0 {vdd} 46.5n 0.1n 0.1n 14.9n 62.5n)
xa1 spa1 sna1 opba1 onba1 cma1 cmia1 ib1a p2a p4a gsrc vdd 0 loopstage ci=15.6
xa2 spa2 sna2 opba2 onba2 cma2 cmia2 ib2a p4a p2a gsrc vdd 0 loopstage ci=11

ibb nbb 0 20u
xbb nbb ib1b ib2b vdd 0 bias
vp2b p2b 0 dc 0 pulse(0 {vdd} 15.8n 0.1n 0.1n 14.6n 62.5n)
vp4b p4b 0 dc 0 pulse(0 {vdd} 46.5n 0.1n 0.1n 14.9n 62.5n)
xb1 spb1 snb1 opbb1 onbb1 cmb1 cmib1 ib1b p2b p4b gsrc vdd 0 loopstage ci=15.6
xb2 spb2 snb2 opbb2 onbb2 cmb2 cmib2 ib2b p4b p2b gsrc vdd 0 loopstage ci=11

ibc nbc 0 20u
xbc nbc ib1c ib2c vdd 0 bias
vp2c p2c 0 dc 0 pulse(0 {vdd} 15.8n 0.1n 0.1n 14.6n 62.5n)
vp4c p4c 0 dc {vdd} pulse(0 {vdd} 46.5n 0.1n 0.1n 14.9n 62.5n)
xc1 spc1 snc1 opbc1 onbc1 cmc1 cmic1 ib1c p2c p4c gsrc vdd 0 loopstage ci=15.6
xc2 spc2 snc2 opbc2 onbc2 cmc2 cmic2 ib2c p4c p2c gsrc vdd 0 loopstage ci=11

ibd nbd 0 20u
xbd nbd ib1d ib2d vdd 0 bias
vp2d p2d 0 dc 0 pulse(0 {vdd} 15.8n 0.1n 0.1n 14.6n 62.5n)
vp4d p4d 0 dc 0 pulse(0 {vdd} 46.5n 0.1n 0.1n 14.9n 62.5n)
xd1 spd1 snd1 opbd1 onbd1 cmd1 cmid1 ib1d p2d p4d gsrc vdd 0 loopstage ci=15.6
xd2 spd2 snd2 opbd2 onbd2 cmd2 cmid2 ib2d p4d p2d gsrc vdd 0 loopstage ci=11

* sampling capacitors of the integrating stage, through two switches to vcm
xcs1ap spa1 g1ap sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
rs1ap g1ap cma1 1.2k
xcs1an sna1 g1an sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
rs1an g1an cma1 1.2k
xcs2cp spc2 g2cp sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1
rs2cp g2cp cmc2 2.4k
xcs2cn snc2 g2cn sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1
rs2cn g2cn cmc2 2.4k

* integrator 2 sampling OTA1 in p3
xcn1bp opbb1 h1bp sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
rn1bp h1bp cmib1 1k
xcn1bn onbb1 h1bn sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
rn1bn h1bn cmib1 1k

.control
set num_threads=1
set units=degrees
set stages = ( a1 a2 b1 b2 c1 c2 d1 d2 )
foreach s $stages
  save x{$s}.outp x{$s}.outn opb{$s} onb{$s} sp{$s} x{$s}.xo.vctrl v.x{$s}.vtp#branch v.x{$s}.vtn#branch v.x{$s}.vfp#branch
end
save spa1 spa2 spb1 spb2 spc1 spc2 spd1 spd2
save i(v.xa1.vtp) i(v.xa1.vtn) i(v.xa1.vfp) i(v.xa2.vtp) i(v.xa2.vtn) i(v.xa2.vfp)
save i(v.xb1.vtp) i(v.xb1.vtn) i(v.xb1.vfp) i(v.xb2.vtp) i(v.xb2.vtn) i(v.xb2.vfp)
save i(v.xc1.vtp) i(v.xc1.vtn) i(v.xc1.vfp) i(v.xc2.vtp) i(v.xc2.vtn) i(v.xc2.vfp)
save i(v.xd1.vtp) i(v.xd1.vtn) i(v.xd1.vfp) i(v.xd2.vtp) i(v.xd2.vtn) i(v.xd2.vfp)
tran 0.05n 762n

* operating point of each stage from the transient, at the end of its phase
compose tread values 717.3n 717.3n 731.5n 731.5n 748.5n 748.5n 761.5n 761.5n
let cmt = vector(8)
let spt = vector(8)
let ctlt = vector(8)
let k = 0
foreach s $stages
  let t = tran1.tread[k]
  let cmp = -1e30
  let cmn = -1e30
  let spa = -1e30
  let ctl = -1e30
  meas tran cmp find v(x{$s}.outp) at=$&t
  meas tran cmn find v(x{$s}.outn) at=$&t
  meas tran spa avg v(sp{$s}) from=687.5n to=750.0n
  meas tran ctl find v(x{$s}.xo.vctrl) at=$&t
  if cmp < -1e29 or cmn < -1e29 or spa < -1e29 or ctl < -1e29
    set failed = 1
  end
  let cmt[k] = (cmp + cmn)/2
  let spt[k] = spa
  let ctlt[k] = ctl
  let target = cmt[k]
  alter v.x{$s}.vtg dc = $&target
  let base = ctlt[k]
  alter v.x{$s}.vcb dc = $&base
  let k = k + 1
end

op
let k = 0
foreach s $stages
  let e1 = 1e3*abs((v(x{$s}.outp) + v(x{$s}.outn))/2 - tran1.cmt[k])
  let e2 = 1e3*abs(v(sp{$s}) - tran1.spt[k])
  let e3 = 1e3*abs(v(x{$s}.xo.vctrl) - tran1.ctlt[k])
  echo op error of stage {$s} in mV: $&e1 $&e2 $&e3
  if e1 > 2 or e2 > 5 or e3 > 10
    set failed = 1
  end
  let k = k + 1
end

* gm of the cmfb sinks
foreach s $stages
  alter c.x{$s}.cg = 1
  alter c.x{$s}.cfp = 1
  alter c.x{$s}.cfn = 1
end
alter vg acmag=1
ac lin 1 1k 1k
let gm = vector(8)
let k = 0
foreach s $stages
  let gm[k] = abs(real(i(v.x{$s}.vfp)))
  alter c.x{$s}.cg = 1e-21
  alter c.x{$s}.cfp = 1e-21
  alter c.x{$s}.cfn = 1e-21
  let k = k + 1
end
alter vg acmag=0

* differential loop, voltage then current injection
foreach s $stages
  alter v.x{$s}.vtp acmag=0.5
  alter v.x{$s}.vtn acmag=0.5
  alter v.x{$s}.vtn acphase=180
end
ac dec 40 10k 10g
foreach s $stages
  let tv_{$s} = -(v(x{$s}.outp) - v(x{$s}.outn))/(v(opb{$s}) - v(onb{$s}))
  alter v.x{$s}.vtp acmag=0
  alter v.x{$s}.vtn acmag=0
  alter i.x{$s}.itp acmag=0.5
  alter i.x{$s}.itn acmag=0.5
  alter i.x{$s}.itn acphase=180
end
ac dec 40 10k 10g
foreach s $stages
  let ia = i(v.x{$s}.vtp) - i(v.x{$s}.vtn)
  let ti = ia/(1 - ia)
  let tl_{$s} = (ac2.tv_{$s}*ti - 1)/(ac2.tv_{$s} + ti + 2)
  alter i.x{$s}.itp acmag=0
  alter i.x{$s}.itn acmag=0
end

* common-mode loop, return ratio of the cmfb sinks
let k = 0
foreach s $stages
  let g = ac1.gm[k]
  alter g.x{$s}.gcp gain = $&g
  alter g.x{$s}.gcn gain = $&g
  alter i.x{$s}.ifp acmag=1
  alter i.x{$s}.ifn acmag=1
  let k = k + 1
end
ac dec 40 10k 10g

* margins
let pm = 360
let cmpm = 360
let k = 0
foreach s $stages
  let tc = -ac1.gm[k]*v(x{$s}.xo.vctrl)
  let mag = db(ac3.tl_{$s})
  let phase = cph(ac3.tl_{$s})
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
  echo stage {$s}: ugf $&f1 MHz, pm $&pms deg, cm ugf $&f2 MHz, cm pm $&cmpms deg
  if pms < pm
    let pm = pms
  end
  if cmpms < cmpm
    let cmpm = cmpms
  end
  if k eq 0
    let tau1 = 1e9/(2*pi*fc)
  end
  if k eq 5
    let tau2 = 1e9/(2*pi*fc)
  end
  let k = k + 1
end
echo tau_integrate_ota1_ns = $&tau1
echo tau_integrate_ota2_ns = $&tau2
if $?failed
  echo ota_loop failed: operating point or a measure
else
  echo pm_deg = $&pm
  echo cm_pm_deg = $&cmpm
end
* the CPU time of this run, for the table of CI time
shell python3 $ROOT/ishvane/cpu.py
.endc
.end
