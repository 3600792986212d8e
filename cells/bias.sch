v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=M1 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -170 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} 180 -200 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 220 -230 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 220 -200 0 1 {name=l4 lab=vdd}
T {bench current diode} 230 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 -200 0 0 {name=M2 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 -170 0 1 {name=l5 lab=ibias}
C {lab_pin.sym} 440 -200 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 480 -230 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 480 -200 0 1 {name=l8 lab=vdd}
T {unit device, long for vds match} 490 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 -200 0 0 {name=M3 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 -170 0 1 {name=l9 lab=ib1}
C {lab_pin.sym} 700 -200 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 740 -230 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 740 -200 0 1 {name=l12 lab=vdd}
T {ib1 equals bench current} 750 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 -200 0 0 {name=M4 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 -170 0 1 {name=l13 lab=ib1}
C {lab_pin.sym} 960 -200 0 0 {name=l14 lab=ibias}
C {lab_pin.sym} 1000 -230 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1000 -200 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -200 0 0 {name=M5 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 -170 0 1 {name=l17 lab=ib2}
C {lab_pin.sym} 1220 -200 0 0 {name=l18 lab=ibias}
C {lab_pin.sym} 1260 -230 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1260 -200 0 1 {name=l20 lab=vdd}
T {ib2 is half of ib1} 1270 -280 0 0 0.2 0.2 {}
C {iopin.sym} 0 -200 0 0 {name=p1 lab=ibias}
C {opin.sym} 0 -230 0 0 {name=p2 lab=ib1}
C {opin.sym} 0 -260 0 0 {name=p3 lab=ib2}
C {iopin.sym} 0 -290 0 0 {name=p4 lab=vdd}
C {iopin.sym} 0 -320 0 0 {name=p5 lab=vss}
