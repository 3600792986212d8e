Ishvane comparator kickback onto the input pins and both OTA outputs
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/integrator.spice
.param vdd=1.8
.param period=62.5n
.param edge=0.1n
.param dc=0.001
.param clocks=8
.csparam period={period}
.csparam clocks={clocks}

* caps1's dummies and substrate plate reach nothing but capacitors; 1 Tohm from every node gives
* them a DC path without loading any node that is measured.
.option rshunt=1e12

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

* 1 mV DC through the sense network
vinp inp_source 0 {vdd/2+dc/2}
vinn inn_source 0 {vdd/2-dc/2}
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

* the modulator's analog part with both DACs held at mid scale and chop low
xbias ibias ib1 ib2 vdd 0 bias
xint1 p1 p1e p2 p2e 0 0 inp inn refp refn vcm vcmi ib1 p2 p4 a1p a1n vdd 0 integrator1
xint2 p3 p3e p4 p4e 0 0 a1p a1n refp refn vcm vcmi ib2 p4 p2 a2p a2n vdd 0 integrator2
xcmpx inp inn 0 s1 cx cxb vdd 0 strongarm
xcmpa1 a1p a1n 0 s2 ca1 ca1b vdd 0 strongarm
xcmpa2 a2p a2n 0 s1 ca2 ca2b vdd 0 strongarm
xguardref refp refn gp gn 0 guard_reference
xg1p a1p a1n gp gn s2 g1p g1pb vdd 0 guard
xg1n a1n a1p gp gn s2 g1n g1nb vdd 0 guard
xg2p a2p a2n gp gn s1 g2p g2pb vdd 0 guard
xg2n a2n a2p gp gn s1 g2n g2nb vdd 0 guard

.control
set num_threads=1
save inp inn a1p a1n a2p a2n cx ca1 ca2

* Run twice, strobed and with both strobes held low. The kickback is the difference between the
* runs in what each input moves from just before its strobe to its next sampling instant, in the
* last clock but one: the switched-capacitor transients common to both runs drop out, and so do
* the residue errors that earlier clocks left on a1 and a2. Eight clocks let OTA2's start-up
* drift settle; at four, its several mV of drift over a hold made the difference ten times larger.
let t0 = (clocks - 2)*period
let tx = t0 + period + 11.7n
let ta1 = t0 + 44.2n
let ta2 = t0 + 46.4n
let ts1 = t0 + 12.2n
let ts1end = t0 + 15.7n
let ts2 = t0 + 30.7n
let ts2end = t0 + 31.4n
let tend = clocks*period
set runs = ( strobed held )
foreach r $runs
  tran 0.05n $&tend 0 0.1n
  let dx = v(inp) - v(inn)
  let da1 = v(a1p) - v(a1n)
  let da2 = v(a2p) - v(a2n)
  let bx = -1e30
  let ba1 = -1e30
  let ba2 = -1e30
  let sx = -1e30
  let sa1 = -1e30
  let sa2 = -1e30
  meas tran bx find dx at=$&ts1
  meas tran ba1 find da1 at=$&ts2
  meas tran ba2 find da2 at=$&ts1
  meas tran sx find dx at=$&tx
  meas tran sa1 find da1 at=$&ta1
  meas tran sa2 find da2 at=$&ta2
  if bx < -1e29 or ba1 < -1e29 or ba2 < -1e29 or sx < -1e29 or sa1 < -1e29 or sa2 < -1e29
    echo kickback failed: a measure found no value
    quit 1
  end
  let mx = sx
  let ma1 = sa1 - ba1
  let ma2 = sa2 - ba2
  alter @vs1[pulse] = [ 0 0 12.3n 0.1n 0.1n 15.6n 62.5n ]
  alter @vs2[pulse] = [ 0 0 30.8n 0.1n 0.1n 15.1n 62.5n ]
end

* peaks in the quiet windows after each strobe, before the next phase starts
setplot tran1
let ex = abs(dx - bx)
let ea1 = abs(da1 - ba1)
let ea2 = abs(da2 - ba2)
let px = -1
let pa1 = -1
let pa2 = -1
let qx = -1
let qa1 = -1
let qa2 = -1
meas tran px max ex from=$&ts1 to=$&ts1end
meas tran pa1 max ea1 from=$&ts2 to=$&ts2end
meas tran pa2 max ea2 from=$&ts1 to=$&ts1end
meas tran qx find v(cx) at=$&ta1
meas tran qa1 find v(ca1) at=$&ta1
meas tran qa2 find v(ca2) at=$&ta1
echo decisions x a1 a2: $&qx $&qa1 $&qa2 V
let px = 1e3*px
let pa1 = 1e3*pa1
let pa2 = 1e3*pa2
echo kickback_peak_x_mv = $&px
echo kickback_peak_a1_mv = $&pa1
echo kickback_peak_a2_mv = $&pa2

let kx = 1e3*abs(tran1.mx - tran2.mx)
let ka1 = 1e3*abs(tran1.ma1 - tran2.ma1)
let ka2 = 1e3*abs(tran1.ma2 - tran2.ma2)
echo kickback_x_mv = $&kx
echo kickback_a1_mv = $&ka1
echo kickback_a2_mv = $&ka2
let worst = kx
if ka1 > worst
  let worst = ka1
end
if ka2 > worst
  let worst = ka2
end
echo kickback_mv = $&worst
* the CPU time of this run, for the table of CI time
shell python3 $ROOT/ishvane/cpu.py
quit 0
.endc
.end
