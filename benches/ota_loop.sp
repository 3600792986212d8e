Ishvane OTA loop gain in the integrate and hold configurations
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/cells/ota.spice
.include build/cells/bias.spice
.param vdd=1.8

* supplies and references
vdd vdd 0 {vdd}
vcm vcm_s 0 {vdd/2}
rcm vcm_s vcm 50
vcmi vcmi_s 0 0.5
rcmi vcmi_s vcmi 50

* vt and it break each output pin for the differential loop (voltage and current injection).
* gc, if and cf reach the fold nodes and the control node inside the ota by name, so those nets
* must keep the names foldp, foldn and vctrl. bsv gives the control node a 1 nS dc path to a servo so .op
* has a solution; it is too weak to matter in ac or in the transient.

* phase p2
iba nba 0 20u
xba nba ib1a ib2a vdd 0 bias
vp2a p2a 0 dc {1*vdd} pulse(0 {vdd} 15.8n 0.1n 0.1n 14.6n 62.5n)
vp4a p4a 0 dc {0*vdd} pulse(0 {vdd} 46.5n 0.1n 0.1n 14.9n 62.5n)
xo1a s1ap s1an o1ap o1an vcm ib1a p2a p4a vdd 0 ota
vt1ap o1apb o1ap dc 0 ac 0
it1ap 0 o1apb dc 0 ac 0
xci1ap o1apb s1an sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1 m=1
xcw1ap s1ap 0 sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7 MF=1 m=1
xcq1ap o1apb 0 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 MF=1 m=1
xr1ap s1ap vcmi 0 sky130_fd_pr__res_high_po_0p35 L=50 mult=1 m=1
xcs1ap s1ap g1ap sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
rs1ap g1ap vcm 1.2k
if1ap xo1a.foldp 0 dc 0 ac 0
gc1ap 0 xo1a.foldp xo1a.vctrl vh1a 0
cf1ap xo1a.foldp nf1ap 1e-21
vf1ap nf1ap 0 dc 0
vt1an o1anb o1an dc 0 ac 0
it1an 0 o1anb dc 0 ac 0
xci1an o1anb s1ap sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1 m=1
xcw1an s1an 0 sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7 MF=1 m=1
xcq1an o1anb 0 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 MF=1 m=1
xr1an s1an vcmi 0 sky130_fd_pr__res_high_po_0p35 L=50 mult=1 m=1
xcs1an s1an g1an sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
rs1an g1an vcm 1.2k
if1an xo1a.foldn 0 dc 0 ac 0
gc1an 0 xo1a.foldn xo1a.vctrl vh1a 0
cf1an xo1a.foldn nf1an 1e-21
vf1an nf1an 0 dc 0
lh1a vh1a xo1a.vctrl 1e9
ch1a vh1a 0 1
cg1a gsrc xo1a.vctrl 1e-21
vtg1a tg1a 0 {vdd/2}
vcb1a cb1a 0 0.8
bsv1a xo1a.vctrl 0 i = 1e-9*(v(xo1a.vctrl) - v(cb1a) - 100*((v(o1ap)+v(o1an))/2 - v(tg1a)))
xo2a s2ap s2an o2ap o2an vcm ib2a p4a p2a vdd 0 ota
vt2ap o2apb o2ap dc 0 ac 0
it2ap 0 o2apb dc 0 ac 0
xci2ap o2apb s2an sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
xcw2ap s2ap 0 sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7 MF=1 m=1
xcq2ap o2apb 0 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 MF=1 m=1
xr2ap s2ap vcmi 0 sky130_fd_pr__res_high_po_0p35 L=50 mult=1 m=1
if2ap xo2a.foldp 0 dc 0 ac 0
gc2ap 0 xo2a.foldp xo2a.vctrl vh2a 0
cf2ap xo2a.foldp nf2ap 1e-21
vf2ap nf2ap 0 dc 0
vt2an o2anb o2an dc 0 ac 0
it2an 0 o2anb dc 0 ac 0
xci2an o2anb s2ap sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
xcw2an s2an 0 sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7 MF=1 m=1
xcq2an o2anb 0 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 MF=1 m=1
xr2an s2an vcmi 0 sky130_fd_pr__res_high_po_0p35 L=50 mult=1 m=1
if2an xo2a.foldn 0 dc 0 ac 0
gc2an 0 xo2a.foldn xo2a.vctrl vh2a 0
cf2an xo2a.foldn nf2an 1e-21
vf2an nf2an 0 dc 0
lh2a vh2a xo2a.vctrl 1e9
ch2a vh2a 0 1
cg2a gsrc xo2a.vctrl 1e-21
vtg2a tg2a 0 {vdd/2}
vcb2a cb2a 0 0.8
bsv2a xo2a.vctrl 0 i = 1e-9*(v(xo2a.vctrl) - v(cb2a) - 100*((v(o2ap)+v(o2an))/2 - v(tg2a)))

* phase p3
ibb nbb 0 20u
xbb nbb ib1b ib2b vdd 0 bias
vp2b p2b 0 dc {0*vdd} pulse(0 {vdd} 15.8n 0.1n 0.1n 14.6n 62.5n)
vp4b p4b 0 dc {0*vdd} pulse(0 {vdd} 46.5n 0.1n 0.1n 14.9n 62.5n)
xo1b s1bp s1bn o1bp o1bn vcm ib1b p2b p4b vdd 0 ota
vt1bp o1bpb o1bp dc 0 ac 0
it1bp 0 o1bpb dc 0 ac 0
xci1bp o1bpb s1bn sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1 m=1
xcw1bp s1bp 0 sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7 MF=1 m=1
xcq1bp o1bpb 0 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 MF=1 m=1
xr1bp s1bp vcmi 0 sky130_fd_pr__res_high_po_0p35 L=50 mult=1 m=1
xcn1bp o1bpb h1bp sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
rn1bp h1bp vcmi 1k
if1bp xo1b.foldp 0 dc 0 ac 0
gc1bp 0 xo1b.foldp xo1b.vctrl vh1b 0
cf1bp xo1b.foldp nf1bp 1e-21
vf1bp nf1bp 0 dc 0
vt1bn o1bnb o1bn dc 0 ac 0
it1bn 0 o1bnb dc 0 ac 0
xci1bn o1bnb s1bp sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1 m=1
xcw1bn s1bn 0 sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7 MF=1 m=1
xcq1bn o1bnb 0 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 MF=1 m=1
xr1bn s1bn vcmi 0 sky130_fd_pr__res_high_po_0p35 L=50 mult=1 m=1
xcn1bn o1bnb h1bn sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
rn1bn h1bn vcmi 1k
if1bn xo1b.foldn 0 dc 0 ac 0
gc1bn 0 xo1b.foldn xo1b.vctrl vh1b 0
cf1bn xo1b.foldn nf1bn 1e-21
vf1bn nf1bn 0 dc 0
lh1b vh1b xo1b.vctrl 1e9
ch1b vh1b 0 1
cg1b gsrc xo1b.vctrl 1e-21
vtg1b tg1b 0 {vdd/2}
vcb1b cb1b 0 0.8
bsv1b xo1b.vctrl 0 i = 1e-9*(v(xo1b.vctrl) - v(cb1b) - 100*((v(o1bp)+v(o1bn))/2 - v(tg1b)))
xo2b s2bp s2bn o2bp o2bn vcm ib2b p4b p2b vdd 0 ota
vt2bp o2bpb o2bp dc 0 ac 0
it2bp 0 o2bpb dc 0 ac 0
xci2bp o2bpb s2bn sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
xcw2bp s2bp 0 sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7 MF=1 m=1
xcq2bp o2bpb 0 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 MF=1 m=1
xr2bp s2bp vcmi 0 sky130_fd_pr__res_high_po_0p35 L=50 mult=1 m=1
if2bp xo2b.foldp 0 dc 0 ac 0
gc2bp 0 xo2b.foldp xo2b.vctrl vh2b 0
cf2bp xo2b.foldp nf2bp 1e-21
vf2bp nf2bp 0 dc 0
vt2bn o2bnb o2bn dc 0 ac 0
it2bn 0 o2bnb dc 0 ac 0
xci2bn o2bnb s2bp sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
xcw2bn s2bn 0 sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7 MF=1 m=1
xcq2bn o2bnb 0 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 MF=1 m=1
xr2bn s2bn vcmi 0 sky130_fd_pr__res_high_po_0p35 L=50 mult=1 m=1
if2bn xo2b.foldn 0 dc 0 ac 0
gc2bn 0 xo2b.foldn xo2b.vctrl vh2b 0
cf2bn xo2b.foldn nf2bn 1e-21
vf2bn nf2bn 0 dc 0
lh2b vh2b xo2b.vctrl 1e9
ch2b vh2b 0 1
cg2b gsrc xo2b.vctrl 1e-21
vtg2b tg2b 0 {vdd/2}
vcb2b cb2b 0 0.8
bsv2b xo2b.vctrl 0 i = 1e-9*(v(xo2b.vctrl) - v(cb2b) - 100*((v(o2bp)+v(o2bn))/2 - v(tg2b)))

* phase p4
ibc nbc 0 20u
xbc nbc ib1c ib2c vdd 0 bias
vp2c p2c 0 dc {0*vdd} pulse(0 {vdd} 15.8n 0.1n 0.1n 14.6n 62.5n)
vp4c p4c 0 dc {1*vdd} pulse(0 {vdd} 46.5n 0.1n 0.1n 14.9n 62.5n)
xo1c s1cp s1cn o1cp o1cn vcm ib1c p2c p4c vdd 0 ota
vt1cp o1cpb o1cp dc 0 ac 0
it1cp 0 o1cpb dc 0 ac 0
xci1cp o1cpb s1cn sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1 m=1
xcw1cp s1cp 0 sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7 MF=1 m=1
xcq1cp o1cpb 0 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 MF=1 m=1
xr1cp s1cp vcmi 0 sky130_fd_pr__res_high_po_0p35 L=50 mult=1 m=1
if1cp xo1c.foldp 0 dc 0 ac 0
gc1cp 0 xo1c.foldp xo1c.vctrl vh1c 0
cf1cp xo1c.foldp nf1cp 1e-21
vf1cp nf1cp 0 dc 0
vt1cn o1cnb o1cn dc 0 ac 0
it1cn 0 o1cnb dc 0 ac 0
xci1cn o1cnb s1cp sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1 m=1
xcw1cn s1cn 0 sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7 MF=1 m=1
xcq1cn o1cnb 0 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 MF=1 m=1
xr1cn s1cn vcmi 0 sky130_fd_pr__res_high_po_0p35 L=50 mult=1 m=1
if1cn xo1c.foldn 0 dc 0 ac 0
gc1cn 0 xo1c.foldn xo1c.vctrl vh1c 0
cf1cn xo1c.foldn nf1cn 1e-21
vf1cn nf1cn 0 dc 0
lh1c vh1c xo1c.vctrl 1e9
ch1c vh1c 0 1
cg1c gsrc xo1c.vctrl 1e-21
vtg1c tg1c 0 {vdd/2}
vcb1c cb1c 0 0.8
bsv1c xo1c.vctrl 0 i = 1e-9*(v(xo1c.vctrl) - v(cb1c) - 100*((v(o1cp)+v(o1cn))/2 - v(tg1c)))
xo2c s2cp s2cn o2cp o2cn vcm ib2c p4c p2c vdd 0 ota
vt2cp o2cpb o2cp dc 0 ac 0
it2cp 0 o2cpb dc 0 ac 0
xci2cp o2cpb s2cn sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
xcw2cp s2cp 0 sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7 MF=1 m=1
xcq2cp o2cpb 0 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 MF=1 m=1
xr2cp s2cp vcmi 0 sky130_fd_pr__res_high_po_0p35 L=50 mult=1 m=1
xcs2cp s2cp g2cp sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1 m=1
rs2cp g2cp vcm 2.4k
if2cp xo2c.foldp 0 dc 0 ac 0
gc2cp 0 xo2c.foldp xo2c.vctrl vh2c 0
cf2cp xo2c.foldp nf2cp 1e-21
vf2cp nf2cp 0 dc 0
vt2cn o2cnb o2cn dc 0 ac 0
it2cn 0 o2cnb dc 0 ac 0
xci2cn o2cnb s2cp sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
xcw2cn s2cn 0 sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7 MF=1 m=1
xcq2cn o2cnb 0 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 MF=1 m=1
xr2cn s2cn vcmi 0 sky130_fd_pr__res_high_po_0p35 L=50 mult=1 m=1
xcs2cn s2cn g2cn sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1 m=1
rs2cn g2cn vcm 2.4k
if2cn xo2c.foldn 0 dc 0 ac 0
gc2cn 0 xo2c.foldn xo2c.vctrl vh2c 0
cf2cn xo2c.foldn nf2cn 1e-21
vf2cn nf2cn 0 dc 0
lh2c vh2c xo2c.vctrl 1e9
ch2c vh2c 0 1
cg2c gsrc xo2c.vctrl 1e-21
vtg2c tg2c 0 {vdd/2}
vcb2c cb2c 0 0.8
bsv2c xo2c.vctrl 0 i = 1e-9*(v(xo2c.vctrl) - v(cb2c) - 100*((v(o2cp)+v(o2cn))/2 - v(tg2c)))

* phase p1
ibd nbd 0 20u
xbd nbd ib1d ib2d vdd 0 bias
vp2d p2d 0 dc {0*vdd} pulse(0 {vdd} 15.8n 0.1n 0.1n 14.6n 62.5n)
vp4d p4d 0 dc {0*vdd} pulse(0 {vdd} 46.5n 0.1n 0.1n 14.9n 62.5n)
xo1d s1dp s1dn o1dp o1dn vcm ib1d p2d p4d vdd 0 ota
vt1dp o1dpb o1dp dc 0 ac 0
it1dp 0 o1dpb dc 0 ac 0
xci1dp o1dpb s1dn sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1 m=1
xcw1dp s1dp 0 sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7 MF=1 m=1
xcq1dp o1dpb 0 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 MF=1 m=1
xr1dp s1dp vcmi 0 sky130_fd_pr__res_high_po_0p35 L=50 mult=1 m=1
if1dp xo1d.foldp 0 dc 0 ac 0
gc1dp 0 xo1d.foldp xo1d.vctrl vh1d 0
cf1dp xo1d.foldp nf1dp 1e-21
vf1dp nf1dp 0 dc 0
vt1dn o1dnb o1dn dc 0 ac 0
it1dn 0 o1dnb dc 0 ac 0
xci1dn o1dnb s1dp sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1 m=1
xcw1dn s1dn 0 sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7 MF=1 m=1
xcq1dn o1dnb 0 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 MF=1 m=1
xr1dn s1dn vcmi 0 sky130_fd_pr__res_high_po_0p35 L=50 mult=1 m=1
if1dn xo1d.foldn 0 dc 0 ac 0
gc1dn 0 xo1d.foldn xo1d.vctrl vh1d 0
cf1dn xo1d.foldn nf1dn 1e-21
vf1dn nf1dn 0 dc 0
lh1d vh1d xo1d.vctrl 1e9
ch1d vh1d 0 1
cg1d gsrc xo1d.vctrl 1e-21
vtg1d tg1d 0 {vdd/2}
vcb1d cb1d 0 0.8
bsv1d xo1d.vctrl 0 i = 1e-9*(v(xo1d.vctrl) - v(cb1d) - 100*((v(o1dp)+v(o1dn))/2 - v(tg1d)))
xo2d s2dp s2dn o2dp o2dn vcm ib2d p4d p2d vdd 0 ota
vt2dp o2dpb o2dp dc 0 ac 0
it2dp 0 o2dpb dc 0 ac 0
xci2dp o2dpb s2dn sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
xcw2dp s2dp 0 sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7 MF=1 m=1
xcq2dp o2dpb 0 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 MF=1 m=1
xr2dp s2dp vcmi 0 sky130_fd_pr__res_high_po_0p35 L=50 mult=1 m=1
if2dp xo2d.foldp 0 dc 0 ac 0
gc2dp 0 xo2d.foldp xo2d.vctrl vh2d 0
cf2dp xo2d.foldp nf2dp 1e-21
vf2dp nf2dp 0 dc 0
vt2dn o2dnb o2dn dc 0 ac 0
it2dn 0 o2dnb dc 0 ac 0
xci2dn o2dnb s2dp sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
xcw2dn s2dn 0 sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7 MF=1 m=1
xcq2dn o2dnb 0 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 MF=1 m=1
xr2dn s2dn vcmi 0 sky130_fd_pr__res_high_po_0p35 L=50 mult=1 m=1
if2dn xo2d.foldn 0 dc 0 ac 0
gc2dn 0 xo2d.foldn xo2d.vctrl vh2d 0
cf2dn xo2d.foldn nf2dn 1e-21
vf2dn nf2dn 0 dc 0
lh2d vh2d xo2d.vctrl 1e9
ch2d vh2d 0 1
cg2d gsrc xo2d.vctrl 1e-21
vtg2d tg2d 0 {vdd/2}
vcb2d cb2d 0 0.8
bsv2d xo2d.vctrl 0 i = 1e-9*(v(xo2d.vctrl) - v(cb2d) - 100*((v(o2dp)+v(o2dn))/2 - v(tg2d)))

vg gsrc 0 dc 0 ac 0

.control
set num_threads=1
set units=degrees
save o1ap o1an o1apb o1anb s1ap s1an xo1a.vctrl i(vt1ap) i(vt1an) i(vf1ap) o2ap o2an o2apb o2anb s2ap s2an xo2a.vctrl i(vt2ap) i(vt2an) i(vf2ap) o1bp o1bn o1bpb o1bnb s1bp s1bn xo1b.vctrl i(vt1bp) i(vt1bn) i(vf1bp) o2bp o2bn o2bpb o2bnb s2bp s2bn xo2b.vctrl i(vt2bp) i(vt2bn) i(vf2bp) o1cp o1cn o1cpb o1cnb s1cp s1cn xo1c.vctrl i(vt1cp) i(vt1cn) i(vf1cp) o2cp o2cn o2cpb o2cnb s2cp s2cn xo2c.vctrl i(vt2cp) i(vt2cn) i(vf2cp) o1dp o1dn o1dpb o1dnb s1dp s1dn xo1d.vctrl i(vt1dp) i(vt1dn) i(vf1dp) o2dp o2dn o2dpb o2dnb s2dp s2dn xo2d.vctrl i(vt2dp) i(vt2dn) i(vf2dp)
tran 0.05n 762n
meas tran cm1a find v(o1ap) at=717.3n
meas tran cmn1a find v(o1an) at=717.3n
meas tran sp1a avg v(s1ap) from=687.5n to=750.0n
meas tran ctl1a find v(xo1a.vctrl) at=717.3n
meas tran cm2a find v(o2ap) at=717.3n
meas tran cmn2a find v(o2an) at=717.3n
meas tran sp2a avg v(s2ap) from=687.5n to=750.0n
meas tran ctl2a find v(xo2a.vctrl) at=717.3n
meas tran cm1b find v(o1bp) at=731.5n
meas tran cmn1b find v(o1bn) at=731.5n
meas tran sp1b avg v(s1bp) from=687.5n to=750.0n
meas tran ctl1b find v(xo1b.vctrl) at=731.5n
meas tran cm2b find v(o2bp) at=731.5n
meas tran cmn2b find v(o2bn) at=731.5n
meas tran sp2b avg v(s2bp) from=687.5n to=750.0n
meas tran ctl2b find v(xo2b.vctrl) at=731.5n
meas tran cm1c find v(o1cp) at=748.5n
meas tran cmn1c find v(o1cn) at=748.5n
meas tran sp1c avg v(s1cp) from=687.5n to=750.0n
meas tran ctl1c find v(xo1c.vctrl) at=748.5n
meas tran cm2c find v(o2cp) at=748.5n
meas tran cmn2c find v(o2cn) at=748.5n
meas tran sp2c avg v(s2cp) from=687.5n to=750.0n
meas tran ctl2c find v(xo2c.vctrl) at=748.5n
meas tran cm1d find v(o1dp) at=761.5n
meas tran cmn1d find v(o1dn) at=761.5n
meas tran sp1d avg v(s1dp) from=687.5n to=750.0n
meas tran ctl1d find v(xo1d.vctrl) at=761.5n
meas tran cm2d find v(o2dp) at=761.5n
meas tran cmn2d find v(o2dn) at=761.5n
meas tran sp2d avg v(s2dp) from=687.5n to=750.0n
meas tran ctl2d find v(xo2d.vctrl) at=761.5n

* servo targets from the transient
let tgt = (tran1.cm1a + tran1.cmn1a)/2
alter vtg1a dc = $&tgt
let base = tran1.ctl1a
alter vcb1a dc = $&base
let tgt = (tran1.cm2a + tran1.cmn2a)/2
alter vtg2a dc = $&tgt
let base = tran1.ctl2a
alter vcb2a dc = $&base
let tgt = (tran1.cm1b + tran1.cmn1b)/2
alter vtg1b dc = $&tgt
let base = tran1.ctl1b
alter vcb1b dc = $&base
let tgt = (tran1.cm2b + tran1.cmn2b)/2
alter vtg2b dc = $&tgt
let base = tran1.ctl2b
alter vcb2b dc = $&base
let tgt = (tran1.cm1c + tran1.cmn1c)/2
alter vtg1c dc = $&tgt
let base = tran1.ctl1c
alter vcb1c dc = $&base
let tgt = (tran1.cm2c + tran1.cmn2c)/2
alter vtg2c dc = $&tgt
let base = tran1.ctl2c
alter vcb2c dc = $&base
let tgt = (tran1.cm1d + tran1.cmn1d)/2
alter vtg1d dc = $&tgt
let base = tran1.ctl1d
alter vcb1d dc = $&base
let tgt = (tran1.cm2d + tran1.cmn2d)/2
alter vtg2d dc = $&tgt
let base = tran1.ctl2d
alter vcb2d dc = $&base
op
let e1 = 1e3*abs((v(o1ap)+v(o1an))/2 - (tran1.cm1a+tran1.cmn1a)/2)
let e2 = 1e3*abs(v(s1ap) - tran1.sp1a)
let e3 = 1e3*abs(v(xo1a.vctrl) - tran1.ctl1a)
echo op_error_1a_mv = $&e1 $&e2 $&e3
if e1 > 2 or e2 > 5 or e3 > 10
  set failed = 1
end
let e1 = 1e3*abs((v(o2ap)+v(o2an))/2 - (tran1.cm2a+tran1.cmn2a)/2)
let e2 = 1e3*abs(v(s2ap) - tran1.sp2a)
let e3 = 1e3*abs(v(xo2a.vctrl) - tran1.ctl2a)
echo op_error_2a_mv = $&e1 $&e2 $&e3
if e1 > 2 or e2 > 5 or e3 > 10
  set failed = 1
end
let e1 = 1e3*abs((v(o1bp)+v(o1bn))/2 - (tran1.cm1b+tran1.cmn1b)/2)
let e2 = 1e3*abs(v(s1bp) - tran1.sp1b)
let e3 = 1e3*abs(v(xo1b.vctrl) - tran1.ctl1b)
echo op_error_1b_mv = $&e1 $&e2 $&e3
if e1 > 2 or e2 > 5 or e3 > 10
  set failed = 1
end
let e1 = 1e3*abs((v(o2bp)+v(o2bn))/2 - (tran1.cm2b+tran1.cmn2b)/2)
let e2 = 1e3*abs(v(s2bp) - tran1.sp2b)
let e3 = 1e3*abs(v(xo2b.vctrl) - tran1.ctl2b)
echo op_error_2b_mv = $&e1 $&e2 $&e3
if e1 > 2 or e2 > 5 or e3 > 10
  set failed = 1
end
let e1 = 1e3*abs((v(o1cp)+v(o1cn))/2 - (tran1.cm1c+tran1.cmn1c)/2)
let e2 = 1e3*abs(v(s1cp) - tran1.sp1c)
let e3 = 1e3*abs(v(xo1c.vctrl) - tran1.ctl1c)
echo op_error_1c_mv = $&e1 $&e2 $&e3
if e1 > 2 or e2 > 5 or e3 > 10
  set failed = 1
end
let e1 = 1e3*abs((v(o2cp)+v(o2cn))/2 - (tran1.cm2c+tran1.cmn2c)/2)
let e2 = 1e3*abs(v(s2cp) - tran1.sp2c)
let e3 = 1e3*abs(v(xo2c.vctrl) - tran1.ctl2c)
echo op_error_2c_mv = $&e1 $&e2 $&e3
if e1 > 2 or e2 > 5 or e3 > 10
  set failed = 1
end
let e1 = 1e3*abs((v(o1dp)+v(o1dn))/2 - (tran1.cm1d+tran1.cmn1d)/2)
let e2 = 1e3*abs(v(s1dp) - tran1.sp1d)
let e3 = 1e3*abs(v(xo1d.vctrl) - tran1.ctl1d)
echo op_error_1d_mv = $&e1 $&e2 $&e3
if e1 > 2 or e2 > 5 or e3 > 10
  set failed = 1
end
let e1 = 1e3*abs((v(o2dp)+v(o2dn))/2 - (tran1.cm2d+tran1.cmn2d)/2)
let e2 = 1e3*abs(v(s2dp) - tran1.sp2d)
let e3 = 1e3*abs(v(xo2d.vctrl) - tran1.ctl2d)
echo op_error_2d_mv = $&e1 $&e2 $&e3
if e1 > 2 or e2 > 5 or e3 > 10
  set failed = 1
end

* gm of the cmfb sinks
alter cg1a = 1
alter cf1ap = 1
alter cf1an = 1
alter cg2a = 1
alter cf2ap = 1
alter cf2an = 1
alter cg1b = 1
alter cf1bp = 1
alter cf1bn = 1
alter cg2b = 1
alter cf2bp = 1
alter cf2bn = 1
alter cg1c = 1
alter cf1cp = 1
alter cf1cn = 1
alter cg2c = 1
alter cf2cp = 1
alter cf2cn = 1
alter cg1d = 1
alter cf1dp = 1
alter cf1dn = 1
alter cg2d = 1
alter cf2dp = 1
alter cf2dn = 1
alter vg acmag=1
ac lin 1 1k 1k
let gm1a = abs(real(i(vf1ap)))
alter cg1a = 1e-21
alter cf1ap = 1e-21
alter cf1an = 1e-21
let gm2a = abs(real(i(vf2ap)))
alter cg2a = 1e-21
alter cf2ap = 1e-21
alter cf2an = 1e-21
let gm1b = abs(real(i(vf1bp)))
alter cg1b = 1e-21
alter cf1bp = 1e-21
alter cf1bn = 1e-21
let gm2b = abs(real(i(vf2bp)))
alter cg2b = 1e-21
alter cf2bp = 1e-21
alter cf2bn = 1e-21
let gm1c = abs(real(i(vf1cp)))
alter cg1c = 1e-21
alter cf1cp = 1e-21
alter cf1cn = 1e-21
let gm2c = abs(real(i(vf2cp)))
alter cg2c = 1e-21
alter cf2cp = 1e-21
alter cf2cn = 1e-21
let gm1d = abs(real(i(vf1dp)))
alter cg1d = 1e-21
alter cf1dp = 1e-21
alter cf1dn = 1e-21
let gm2d = abs(real(i(vf2dp)))
alter cg2d = 1e-21
alter cf2dp = 1e-21
alter cf2dn = 1e-21
alter vg acmag=0

* differential loop, voltage then current injection
alter vt1ap acmag=0.5
alter vt1an acmag=0.5
alter vt1an acphase=180
alter vt2ap acmag=0.5
alter vt2an acmag=0.5
alter vt2an acphase=180
alter vt1bp acmag=0.5
alter vt1bn acmag=0.5
alter vt1bn acphase=180
alter vt2bp acmag=0.5
alter vt2bn acmag=0.5
alter vt2bn acphase=180
alter vt1cp acmag=0.5
alter vt1cn acmag=0.5
alter vt1cn acphase=180
alter vt2cp acmag=0.5
alter vt2cn acmag=0.5
alter vt2cn acphase=180
alter vt1dp acmag=0.5
alter vt1dn acmag=0.5
alter vt1dn acphase=180
alter vt2dp acmag=0.5
alter vt2dn acmag=0.5
alter vt2dn acphase=180
ac dec 40 10k 10g
let tv1a = -(v(o1ap)-v(o1an))/(v(o1apb)-v(o1anb))
let tv2a = -(v(o2ap)-v(o2an))/(v(o2apb)-v(o2anb))
let tv1b = -(v(o1bp)-v(o1bn))/(v(o1bpb)-v(o1bnb))
let tv2b = -(v(o2bp)-v(o2bn))/(v(o2bpb)-v(o2bnb))
let tv1c = -(v(o1cp)-v(o1cn))/(v(o1cpb)-v(o1cnb))
let tv2c = -(v(o2cp)-v(o2cn))/(v(o2cpb)-v(o2cnb))
let tv1d = -(v(o1dp)-v(o1dn))/(v(o1dpb)-v(o1dnb))
let tv2d = -(v(o2dp)-v(o2dn))/(v(o2dpb)-v(o2dnb))
alter vt1ap acmag=0
alter vt1an acmag=0
alter it1ap acmag=0.5
alter it1an acmag=0.5
alter it1an acphase=180
alter vt2ap acmag=0
alter vt2an acmag=0
alter it2ap acmag=0.5
alter it2an acmag=0.5
alter it2an acphase=180
alter vt1bp acmag=0
alter vt1bn acmag=0
alter it1bp acmag=0.5
alter it1bn acmag=0.5
alter it1bn acphase=180
alter vt2bp acmag=0
alter vt2bn acmag=0
alter it2bp acmag=0.5
alter it2bn acmag=0.5
alter it2bn acphase=180
alter vt1cp acmag=0
alter vt1cn acmag=0
alter it1cp acmag=0.5
alter it1cn acmag=0.5
alter it1cn acphase=180
alter vt2cp acmag=0
alter vt2cn acmag=0
alter it2cp acmag=0.5
alter it2cn acmag=0.5
alter it2cn acphase=180
alter vt1dp acmag=0
alter vt1dn acmag=0
alter it1dp acmag=0.5
alter it1dn acmag=0.5
alter it1dn acphase=180
alter vt2dp acmag=0
alter vt2dn acmag=0
alter it2dp acmag=0.5
alter it2dn acmag=0.5
alter it2dn acphase=180
ac dec 40 10k 10g
let ia = i(vt1ap) - i(vt1an)
let ti = ia/(1 - ia)
let tl1a = (ac2.tv1a*ti - 1)/(ac2.tv1a + ti + 2)
let ia = i(vt2ap) - i(vt2an)
let ti = ia/(1 - ia)
let tl2a = (ac2.tv2a*ti - 1)/(ac2.tv2a + ti + 2)
let ia = i(vt1bp) - i(vt1bn)
let ti = ia/(1 - ia)
let tl1b = (ac2.tv1b*ti - 1)/(ac2.tv1b + ti + 2)
let ia = i(vt2bp) - i(vt2bn)
let ti = ia/(1 - ia)
let tl2b = (ac2.tv2b*ti - 1)/(ac2.tv2b + ti + 2)
let ia = i(vt1cp) - i(vt1cn)
let ti = ia/(1 - ia)
let tl1c = (ac2.tv1c*ti - 1)/(ac2.tv1c + ti + 2)
let ia = i(vt2cp) - i(vt2cn)
let ti = ia/(1 - ia)
let tl2c = (ac2.tv2c*ti - 1)/(ac2.tv2c + ti + 2)
let ia = i(vt1dp) - i(vt1dn)
let ti = ia/(1 - ia)
let tl1d = (ac2.tv1d*ti - 1)/(ac2.tv1d + ti + 2)
let ia = i(vt2dp) - i(vt2dn)
let ti = ia/(1 - ia)
let tl2d = (ac2.tv2d*ti - 1)/(ac2.tv2d + ti + 2)
alter it1ap acmag=0
alter it1an acmag=0
alter it2ap acmag=0
alter it2an acmag=0
alter it1bp acmag=0
alter it1bn acmag=0
alter it2bp acmag=0
alter it2bn acmag=0
alter it1cp acmag=0
alter it1cn acmag=0
alter it2cp acmag=0
alter it2cn acmag=0
alter it1dp acmag=0
alter it1dn acmag=0
alter it2dp acmag=0
alter it2dn acmag=0

* common-mode loop, return ratio of the cmfb sinks
let g = ac1.gm1a
alter gc1ap gain = $&g
alter gc1an gain = $&g
alter if1ap acmag=1
alter if1an acmag=1
let g = ac1.gm2a
alter gc2ap gain = $&g
alter gc2an gain = $&g
alter if2ap acmag=1
alter if2an acmag=1
let g = ac1.gm1b
alter gc1bp gain = $&g
alter gc1bn gain = $&g
alter if1bp acmag=1
alter if1bn acmag=1
let g = ac1.gm2b
alter gc2bp gain = $&g
alter gc2bn gain = $&g
alter if2bp acmag=1
alter if2bn acmag=1
let g = ac1.gm1c
alter gc1cp gain = $&g
alter gc1cn gain = $&g
alter if1cp acmag=1
alter if1cn acmag=1
let g = ac1.gm2c
alter gc2cp gain = $&g
alter gc2cn gain = $&g
alter if2cp acmag=1
alter if2cn acmag=1
let g = ac1.gm1d
alter gc1dp gain = $&g
alter gc1dn gain = $&g
alter if1dp acmag=1
alter if1dn acmag=1
let g = ac1.gm2d
alter gc2dp gain = $&g
alter gc2dn gain = $&g
alter if2dp acmag=1
alter if2dn acmag=1
ac dec 40 10k 10g
let tc1a = -ac1.gm1a*v(xo1a.vctrl)
let tc2a = -ac1.gm2a*v(xo2a.vctrl)
let tc1b = -ac1.gm1b*v(xo1b.vctrl)
let tc2b = -ac1.gm2b*v(xo2b.vctrl)
let tc1c = -ac1.gm1c*v(xo1c.vctrl)
let tc2c = -ac1.gm2c*v(xo2c.vctrl)
let tc1d = -ac1.gm1d*v(xo1d.vctrl)
let tc2d = -ac1.gm2d*v(xo2d.vctrl)

* margins
let pm = 360
let cmpm = 360
let mag = db(ac3.tl1a)
let phase = cph(ac3.tl1a)
let fc1a = -1
let ph1a = -1000
let fcc1a = -1
let phc1a = -1000
meas ac fc1a when mag=0 fall=last
meas ac ph1a find phase at=fc1a
let pm1a = 180 + ph1a
let mag = db(tc1a)
let phase = cph(tc1a)
meas ac fcc1a when mag=0 fall=last
meas ac phc1a find phase at=fcc1a
let cmpm1a = 180 + phc1a
let f1 = fc1a/1e6
let f2 = fcc1a/1e6
echo config_1a: ugf_mhz = $&f1 pm = $&pm1a cm_ugf_mhz = $&f2 cm_pm = $&cmpm1a
if pm1a < pm
  let pm = pm1a
end
if cmpm1a < cmpm
  let cmpm = cmpm1a
end
if fc1a < 0 or fcc1a < 0 or ph1a < -999 or phc1a < -999
  set failed = 1
end
let mag = db(ac3.tl2a)
let phase = cph(ac3.tl2a)
let fc2a = -1
let ph2a = -1000
let fcc2a = -1
let phc2a = -1000
meas ac fc2a when mag=0 fall=last
meas ac ph2a find phase at=fc2a
let pm2a = 180 + ph2a
let mag = db(tc2a)
let phase = cph(tc2a)
meas ac fcc2a when mag=0 fall=last
meas ac phc2a find phase at=fcc2a
let cmpm2a = 180 + phc2a
let f1 = fc2a/1e6
let f2 = fcc2a/1e6
echo config_2a: ugf_mhz = $&f1 pm = $&pm2a cm_ugf_mhz = $&f2 cm_pm = $&cmpm2a
if pm2a < pm
  let pm = pm2a
end
if cmpm2a < cmpm
  let cmpm = cmpm2a
end
if fc2a < 0 or fcc2a < 0 or ph2a < -999 or phc2a < -999
  set failed = 1
end
let mag = db(ac3.tl1b)
let phase = cph(ac3.tl1b)
let fc1b = -1
let ph1b = -1000
let fcc1b = -1
let phc1b = -1000
meas ac fc1b when mag=0 fall=last
meas ac ph1b find phase at=fc1b
let pm1b = 180 + ph1b
let mag = db(tc1b)
let phase = cph(tc1b)
meas ac fcc1b when mag=0 fall=last
meas ac phc1b find phase at=fcc1b
let cmpm1b = 180 + phc1b
let f1 = fc1b/1e6
let f2 = fcc1b/1e6
echo config_1b: ugf_mhz = $&f1 pm = $&pm1b cm_ugf_mhz = $&f2 cm_pm = $&cmpm1b
if pm1b < pm
  let pm = pm1b
end
if cmpm1b < cmpm
  let cmpm = cmpm1b
end
if fc1b < 0 or fcc1b < 0 or ph1b < -999 or phc1b < -999
  set failed = 1
end
let mag = db(ac3.tl2b)
let phase = cph(ac3.tl2b)
let fc2b = -1
let ph2b = -1000
let fcc2b = -1
let phc2b = -1000
meas ac fc2b when mag=0 fall=last
meas ac ph2b find phase at=fc2b
let pm2b = 180 + ph2b
let mag = db(tc2b)
let phase = cph(tc2b)
meas ac fcc2b when mag=0 fall=last
meas ac phc2b find phase at=fcc2b
let cmpm2b = 180 + phc2b
let f1 = fc2b/1e6
let f2 = fcc2b/1e6
echo config_2b: ugf_mhz = $&f1 pm = $&pm2b cm_ugf_mhz = $&f2 cm_pm = $&cmpm2b
if pm2b < pm
  let pm = pm2b
end
if cmpm2b < cmpm
  let cmpm = cmpm2b
end
if fc2b < 0 or fcc2b < 0 or ph2b < -999 or phc2b < -999
  set failed = 1
end
let mag = db(ac3.tl1c)
let phase = cph(ac3.tl1c)
let fc1c = -1
let ph1c = -1000
let fcc1c = -1
let phc1c = -1000
meas ac fc1c when mag=0 fall=last
meas ac ph1c find phase at=fc1c
let pm1c = 180 + ph1c
let mag = db(tc1c)
let phase = cph(tc1c)
meas ac fcc1c when mag=0 fall=last
meas ac phc1c find phase at=fcc1c
let cmpm1c = 180 + phc1c
let f1 = fc1c/1e6
let f2 = fcc1c/1e6
echo config_1c: ugf_mhz = $&f1 pm = $&pm1c cm_ugf_mhz = $&f2 cm_pm = $&cmpm1c
if pm1c < pm
  let pm = pm1c
end
if cmpm1c < cmpm
  let cmpm = cmpm1c
end
if fc1c < 0 or fcc1c < 0 or ph1c < -999 or phc1c < -999
  set failed = 1
end
let mag = db(ac3.tl2c)
let phase = cph(ac3.tl2c)
let fc2c = -1
let ph2c = -1000
let fcc2c = -1
let phc2c = -1000
meas ac fc2c when mag=0 fall=last
meas ac ph2c find phase at=fc2c
let pm2c = 180 + ph2c
let mag = db(tc2c)
let phase = cph(tc2c)
meas ac fcc2c when mag=0 fall=last
meas ac phc2c find phase at=fcc2c
let cmpm2c = 180 + phc2c
let f1 = fc2c/1e6
let f2 = fcc2c/1e6
echo config_2c: ugf_mhz = $&f1 pm = $&pm2c cm_ugf_mhz = $&f2 cm_pm = $&cmpm2c
if pm2c < pm
  let pm = pm2c
end
if cmpm2c < cmpm
  let cmpm = cmpm2c
end
if fc2c < 0 or fcc2c < 0 or ph2c < -999 or phc2c < -999
  set failed = 1
end
let mag = db(ac3.tl1d)
let phase = cph(ac3.tl1d)
let fc1d = -1
let ph1d = -1000
let fcc1d = -1
let phc1d = -1000
meas ac fc1d when mag=0 fall=last
meas ac ph1d find phase at=fc1d
let pm1d = 180 + ph1d
let mag = db(tc1d)
let phase = cph(tc1d)
meas ac fcc1d when mag=0 fall=last
meas ac phc1d find phase at=fcc1d
let cmpm1d = 180 + phc1d
let f1 = fc1d/1e6
let f2 = fcc1d/1e6
echo config_1d: ugf_mhz = $&f1 pm = $&pm1d cm_ugf_mhz = $&f2 cm_pm = $&cmpm1d
if pm1d < pm
  let pm = pm1d
end
if cmpm1d < cmpm
  let cmpm = cmpm1d
end
if fc1d < 0 or fcc1d < 0 or ph1d < -999 or phc1d < -999
  set failed = 1
end
let mag = db(ac3.tl2d)
let phase = cph(ac3.tl2d)
let fc2d = -1
let ph2d = -1000
let fcc2d = -1
let phc2d = -1000
meas ac fc2d when mag=0 fall=last
meas ac ph2d find phase at=fc2d
let pm2d = 180 + ph2d
let mag = db(tc2d)
let phase = cph(tc2d)
meas ac fcc2d when mag=0 fall=last
meas ac phc2d find phase at=fcc2d
let cmpm2d = 180 + phc2d
let f1 = fc2d/1e6
let f2 = fcc2d/1e6
echo config_2d: ugf_mhz = $&f1 pm = $&pm2d cm_ugf_mhz = $&f2 cm_pm = $&cmpm2d
if pm2d < pm
  let pm = pm2d
end
if cmpm2d < cmpm
  let cmpm = cmpm2d
end
if fc2d < 0 or fcc2d < 0 or ph2d < -999 or phc2d < -999
  set failed = 1
end
let tau1 = 1e9/(2*pi*fc1a)
let tau2 = 1e9/(2*pi*fc2c)
echo tau_integrate_ota1_ns = $&tau1
echo tau_integrate_ota2_ns = $&tau2
if $?failed
  echo ota_loop failed: operating point or a measure
else
  echo pm_deg = $&pm
  echo cm_pm_deg = $&cmpm
end
.endc
.end
