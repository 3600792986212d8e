v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -200 0 0 {name=M1 L=2 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -230 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} 180 -200 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 220 -170 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 220 -200 0 1 {name=l4 lab=vss}
T {sink mirror input, l 2 for fold resistance} 230 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 -200 0 0 {name=M2 L=2 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 -230 0 1 {name=l5 lab=vbp}
C {lab_pin.sym} 440 -200 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 480 -170 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 480 -200 0 1 {name=l8 lab=vss}
T {1x ibias to pmos diode} 490 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 -200 0 0 {name=M3 L=1 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 -170 0 1 {name=l9 lab=vbp}
C {lab_pin.sym} 700 -200 0 0 {name=l10 lab=vbp}
C {lab_pin.sym} 740 -230 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 740 -200 0 1 {name=l12 lab=vdd}
T {pmos reference, low vdsat for load headroom} 750 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 -200 0 0 {name=M4 L=2 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 -230 0 1 {name=l13 lab=vbpc}
C {lab_pin.sym} 960 -200 0 0 {name=l14 lab=ibias}
C {lab_pin.sym} 1000 -170 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1000 -200 0 1 {name=l16 lab=vss}
T {half ibias} 1010 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -200 0 0 {name=M5 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 -170 0 1 {name=l17 lab=vbpc}
C {lab_pin.sym} 1220 -200 0 0 {name=l18 lab=vbpc}
C {lab_pin.sym} 1260 -230 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1260 -200 0 1 {name=l20 lab=vdd}
T {sets load vds near 0.3 v} 1270 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -200 0 0 {name=M6 L=1 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -170 0 1 {name=l21 lab=vbnc}
C {lab_pin.sym} 1480 -200 0 0 {name=l22 lab=vbp}
C {lab_pin.sym} 1520 -230 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 1520 -200 0 1 {name=l24 lab=vdd}
T {half ibias} 1530 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 -200 0 0 {name=M7 L=2 W=1.1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 -230 0 1 {name=l25 lab=vbnc}
C {lab_pin.sym} 1740 -200 0 0 {name=l26 lab=vbnc}
C {lab_pin.sym} 1780 -170 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1780 -200 0 1 {name=l28 lab=vss}
T {puts fold 0.08 v above sink vdsat at ss_hot} 1790 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2020 -200 0 0 {name=M8 L=1 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 -170 0 1 {name=l29 lab=vcmref}
C {lab_pin.sym} 2000 -200 0 0 {name=l30 lab=vbp}
C {lab_pin.sym} 2040 -230 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 2040 -200 0 1 {name=l32 lab=vdd}
T {1x ibias into the cmfb replica} 2050 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -420 0 0 {name=M9 L=1 W=3.13 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -450 0 1 {name=l33 lab=vcmref}
C {lab_pin.sym} 180 -420 0 0 {name=l34 lab=vcmref}
C {lab_pin.sym} 220 -390 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 220 -420 0 1 {name=l36 lab=vss}
T {cmfb replica, m15 fingers, ratio centres the common mode over corners} 230 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 -420 0 0 {name=M10 L=1 W=576 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 -390 0 1 {name=l37 lab=tail}
C {lab_pin.sym} 440 -420 0 0 {name=l38 lab=vbp}
C {lab_pin.sym} 480 -450 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 480 -420 0 1 {name=l40 lab=vdd}
T {24x ibias} 490 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 -420 0 0 {name=M11 L=0.7 W=168 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 -390 0 1 {name=l41 lab=foldn}
C {lab_pin.sym} 700 -420 0 0 {name=l42 lab=inp}
C {lab_pin.sym} 740 -450 0 1 {name=l43 lab=tail}
C {lab_pin.sym} 740 -420 0 1 {name=l44 lab=tail}
T {gm/id 8.4 at ss_hot, l 0.7 for fold resistance} 750 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 -420 0 0 {name=M12 L=0.7 W=168 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1000 -390 0 1 {name=l45 lab=foldp}
C {lab_pin.sym} 960 -420 0 0 {name=l46 lab=inn}
C {lab_pin.sym} 1000 -450 0 1 {name=l47 lab=tail}
C {lab_pin.sym} 1000 -420 0 1 {name=l48 lab=tail}
T {gm/id 8.4 at ss_hot, l 0.7 for fold resistance} 1010 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 -420 0 0 {name=M13 L=2 W=72 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 -450 0 1 {name=l49 lab=foldn}
C {lab_pin.sym} 1220 -420 0 0 {name=l50 lab=ibias}
C {lab_pin.sym} 1260 -390 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1260 -420 0 1 {name=l52 lab=vss}
T {12x ibias, high vdsat for low noise} 1270 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -420 0 0 {name=M14 L=2 W=72 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -450 0 1 {name=l53 lab=foldp}
C {lab_pin.sym} 1480 -420 0 0 {name=l54 lab=ibias}
C {lab_pin.sym} 1520 -390 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1520 -420 0 1 {name=l56 lab=vss}
T {12x ibias, high vdsat for low noise} 1530 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 -420 0 0 {name=M15 L=1 W=21 nf=7 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 -450 0 1 {name=l57 lab=foldn}
C {lab_pin.sym} 1740 -420 0 0 {name=l58 lab=vctrl}
C {lab_pin.sym} 1780 -390 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1780 -420 0 1 {name=l60 lab=vss}
T {cmfb share, 6.7x at vctrl = vcmref} 1790 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 -420 0 0 {name=M16 L=1 W=21 nf=7 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 -450 0 1 {name=l61 lab=foldp}
C {lab_pin.sym} 2000 -420 0 0 {name=l62 lab=vctrl}
C {lab_pin.sym} 2040 -390 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 2040 -420 0 1 {name=l64 lab=vss}
T {cmfb share, 6.7x at vctrl = vcmref} 2050 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -640 0 0 {name=M17 L=1 W=150 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -670 0 1 {name=l65 lab=outn}
C {lab_pin.sym} 180 -640 0 0 {name=l66 lab=vbnc}
C {lab_pin.sym} 220 -610 0 1 {name=l67 lab=foldn}
C {lab_pin.sym} 220 -640 0 1 {name=l68 lab=vss}
T {low vdsat at the swing edge, fold pole above crossover} 230 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 -640 0 0 {name=M18 L=1 W=150 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 -670 0 1 {name=l69 lab=outp}
C {lab_pin.sym} 440 -640 0 0 {name=l70 lab=vbnc}
C {lab_pin.sym} 480 -610 0 1 {name=l71 lab=foldp}
C {lab_pin.sym} 480 -640 0 1 {name=l72 lab=vss}
T {low vdsat at the swing edge, fold pole above crossover} 490 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 -640 0 0 {name=M19 L=0.6 W=150 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 -610 0 1 {name=l73 lab=outn}
C {lab_pin.sym} 700 -640 0 0 {name=l74 lab=vbpc}
C {lab_pin.sym} 740 -670 0 1 {name=l75 lab=srcn}
C {lab_pin.sym} 740 -640 0 1 {name=l76 lab=vdd}
T {low vdsat at the swing edge} 750 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 -640 0 0 {name=M20 L=0.6 W=150 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 -610 0 1 {name=l77 lab=outp}
C {lab_pin.sym} 960 -640 0 0 {name=l78 lab=vbpc}
C {lab_pin.sym} 1000 -670 0 1 {name=l79 lab=srcp}
C {lab_pin.sym} 1000 -640 0 1 {name=l80 lab=vdd}
T {low vdsat at the swing edge} 1010 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -640 0 0 {name=M21 L=1 W=144 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 -610 0 1 {name=l81 lab=srcn}
C {lab_pin.sym} 1220 -640 0 0 {name=l82 lab=vbp}
C {lab_pin.sym} 1260 -670 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 1260 -640 0 1 {name=l84 lab=vdd}
T {6x ibias} 1270 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -640 0 0 {name=M22 L=1 W=144 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -610 0 1 {name=l85 lab=srcp}
C {lab_pin.sym} 1480 -640 0 0 {name=l86 lab=vbp}
C {lab_pin.sym} 1520 -670 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 1520 -640 0 1 {name=l88 lab=vdd}
T {6x ibias} 1530 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 -640 0 0 {name=C1 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1760 -670 0 1 {name=l89 lab=outp}
C {lab_pin.sym} 1760 -610 0 1 {name=l90 lab=vctrl}
T {cmfb sense} 1790 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2020 -640 0 0 {name=C2 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 2020 -670 0 1 {name=l91 lab=outn}
C {lab_pin.sym} 2020 -610 0 1 {name=l92 lab=vctrl}
T {cmfb sense} 2050 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -860 0 0 {name=C3 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 -890 0 1 {name=l93 lab=shp}
C {lab_pin.sym} 200 -830 0 1 {name=l94 lab=shbp}
T {refresh charge, equal to sense} 230 -940 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 -860 0 0 {name=C4 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 460 -890 0 1 {name=l95 lab=shn}
C {lab_pin.sym} 460 -830 0 1 {name=l96 lab=shbn}
T {refresh charge, equal to sense} 490 -940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 -860 0 0 {name=M23 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 -890 0 1 {name=l97 lab=shp}
C {lab_pin.sym} 700 -860 0 0 {name=l98 lab=ph_cmb}
C {lab_pin.sym} 740 -830 0 1 {name=l99 lab=outp}
C {lab_pin.sym} 740 -860 0 1 {name=l100 lab=vss}
T {transmission gate, lvt nmos conducts at mid-rail} 750 -940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 -860 0 0 {name=M24 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 -830 0 1 {name=l101 lab=shp}
C {lab_pin.sym} 960 -860 0 0 {name=l102 lab=ph_cmb_b}
C {lab_pin.sym} 1000 -890 0 1 {name=l103 lab=outp}
C {lab_pin.sym} 1000 -860 0 1 {name=l104 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 -860 0 0 {name=M25 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1260 -890 0 1 {name=l105 lab=shn}
C {lab_pin.sym} 1220 -860 0 0 {name=l106 lab=ph_cmb}
C {lab_pin.sym} 1260 -830 0 1 {name=l107 lab=outn}
C {lab_pin.sym} 1260 -860 0 1 {name=l108 lab=vss}
T {transmission gate, lvt nmos conducts at mid-rail} 1270 -940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -860 0 0 {name=M26 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -830 0 1 {name=l109 lab=shn}
C {lab_pin.sym} 1480 -860 0 0 {name=l110 lab=ph_cmb_b}
C {lab_pin.sym} 1520 -890 0 1 {name=l111 lab=outn}
C {lab_pin.sym} 1520 -860 0 1 {name=l112 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1760 -860 0 0 {name=M27 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 -890 0 1 {name=l113 lab=shp}
C {lab_pin.sym} 1740 -860 0 0 {name=l114 lab=ph_cm}
C {lab_pin.sym} 1780 -830 0 1 {name=l115 lab=vcm}
C {lab_pin.sym} 1780 -860 0 1 {name=l116 lab=vss}
T {transmission gate, lvt nmos conducts at mid-rail} 1790 -940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2020 -860 0 0 {name=M28 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 -830 0 1 {name=l117 lab=shp}
C {lab_pin.sym} 2000 -860 0 0 {name=l118 lab=ph_cm_b}
C {lab_pin.sym} 2040 -890 0 1 {name=l119 lab=vcm}
C {lab_pin.sym} 2040 -860 0 1 {name=l120 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -1080 0 0 {name=M29 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -1110 0 1 {name=l121 lab=shn}
C {lab_pin.sym} 180 -1080 0 0 {name=l122 lab=ph_cm}
C {lab_pin.sym} 220 -1050 0 1 {name=l123 lab=vcm}
C {lab_pin.sym} 220 -1080 0 1 {name=l124 lab=vss}
T {transmission gate, lvt nmos conducts at mid-rail} 230 -1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 -1080 0 0 {name=M30 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 -1050 0 1 {name=l125 lab=shn}
C {lab_pin.sym} 440 -1080 0 0 {name=l126 lab=ph_cm_b}
C {lab_pin.sym} 480 -1110 0 1 {name=l127 lab=vcm}
C {lab_pin.sym} 480 -1080 0 1 {name=l128 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 -1080 0 0 {name=M31 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 -1110 0 1 {name=l129 lab=shbp}
C {lab_pin.sym} 700 -1080 0 0 {name=l130 lab=ph_cmb}
C {lab_pin.sym} 740 -1050 0 1 {name=l131 lab=vctrl}
C {lab_pin.sym} 740 -1080 0 1 {name=l132 lab=vss}
T {low-side switch, lvt conducts at the vctrl level} 750 -1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 -1080 0 0 {name=M32 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1000 -1110 0 1 {name=l133 lab=shbn}
C {lab_pin.sym} 960 -1080 0 0 {name=l134 lab=ph_cmb}
C {lab_pin.sym} 1000 -1050 0 1 {name=l135 lab=vctrl}
C {lab_pin.sym} 1000 -1080 0 1 {name=l136 lab=vss}
T {low-side switch, lvt conducts at the vctrl level} 1010 -1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 -1080 0 0 {name=M33 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1260 -1110 0 1 {name=l137 lab=shbp}
C {lab_pin.sym} 1220 -1080 0 0 {name=l138 lab=ph_cm}
C {lab_pin.sym} 1260 -1050 0 1 {name=l139 lab=vcmref}
C {lab_pin.sym} 1260 -1080 0 1 {name=l140 lab=vss}
T {low-side switch, lvt conducts at the vctrl level} 1270 -1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 -1080 0 0 {name=M34 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 -1110 0 1 {name=l141 lab=shbn}
C {lab_pin.sym} 1480 -1080 0 0 {name=l142 lab=ph_cm}
C {lab_pin.sym} 1520 -1050 0 1 {name=l143 lab=vcmref}
C {lab_pin.sym} 1520 -1080 0 1 {name=l144 lab=vss}
T {low-side switch, lvt conducts at the vctrl level} 1530 -1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 -1080 0 0 {name=M35 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 -1110 0 1 {name=l145 lab=ph_cm_b}
C {lab_pin.sym} 1740 -1080 0 0 {name=l146 lab=ph_cm}
C {lab_pin.sym} 1780 -1050 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 1780 -1080 0 1 {name=l148 lab=vss}
T {gate inverter} 1790 -1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2020 -1080 0 0 {name=M36 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 -1050 0 1 {name=l149 lab=ph_cm_b}
C {lab_pin.sym} 2000 -1080 0 0 {name=l150 lab=ph_cm}
C {lab_pin.sym} 2040 -1110 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} 2040 -1080 0 1 {name=l152 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 -1300 0 0 {name=M37 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -1330 0 1 {name=l153 lab=ph_cmb_b}
C {lab_pin.sym} 180 -1300 0 0 {name=l154 lab=ph_cmb}
C {lab_pin.sym} 220 -1270 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 220 -1300 0 1 {name=l156 lab=vss}
T {gate inverter} 230 -1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 -1300 0 0 {name=M38 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 -1270 0 1 {name=l157 lab=ph_cmb_b}
C {lab_pin.sym} 440 -1300 0 0 {name=l158 lab=ph_cmb}
C {lab_pin.sym} 480 -1330 0 1 {name=l159 lab=vdd}
C {lab_pin.sym} 480 -1300 0 1 {name=l160 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 -1300 0 0 {name=C5 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {lab_pin.sym} 720 -1330 0 1 {name=l161 lab=outp}
C {lab_pin.sym} 720 -1270 0 1 {name=l162 lab=vss}
T {fixed load for hold phase margin} 750 -1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 -1300 0 0 {name=C6 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {lab_pin.sym} 980 -1330 0 1 {name=l163 lab=outn}
C {lab_pin.sym} 980 -1270 0 1 {name=l164 lab=vss}
T {fixed load for hold phase margin} 1010 -1380 0 0 0.2 0.2 {}
C {ipin.sym} 0 -200 0 0 {name=p1 lab=inp}
C {ipin.sym} 0 -230 0 0 {name=p2 lab=inn}
C {opin.sym} 0 -260 0 0 {name=p3 lab=outp}
C {opin.sym} 0 -290 0 0 {name=p4 lab=outn}
C {ipin.sym} 0 -320 0 0 {name=p5 lab=vcm}
C {ipin.sym} 0 -350 0 0 {name=p6 lab=ibias}
C {ipin.sym} 0 -380 0 0 {name=p7 lab=ph_cm}
C {ipin.sym} 0 -410 0 0 {name=p8 lab=ph_cmb}
C {iopin.sym} 0 -440 0 0 {name=p9 lab=vdd}
C {iopin.sym} 0 -470 0 0 {name=p10 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 -1300 0 0 {name=C9 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 1760 -1330 0 1 {name=l201 lab=vcmref}
C {lab_pin.sym} 1760 -1270 0 1 {name=l202 lab=vss}
T {holds cmfb reference through refresh kicks} 1790 -1380 0 0 0.2 0.2 {}
