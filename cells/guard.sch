v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -570 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=refp}
C {ipin.sym} -400 -510 0 0 {name=p4 lab=refn}
C {ipin.sym} -400 -480 0 0 {name=p5 lab=clk}
C {opin.sym} -400 -450 0 0 {name=p6 lab=q}
C {opin.sym} -400 -420 0 0 {name=p7 lab=qb}
C {iopin.sym} -400 -390 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p9 lab=vss}
T {strongarm latch} 0 -600 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -500 0 0 {name=M7 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -530 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 20 -470 0 1 {name=l42 lab=latch_p}
C {lab_pin.sym} -20 -500 0 0 {name=l43 lab=clk}
C {lab_pin.sym} 20 -500 0 1 {name=l44 lab=vdd}
T {reset, settles well inside clk low} 70 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -500 0 0 {name=M5 L=0.3 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -530 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 220 -470 0 1 {name=l46 lab=latch_p}
C {lab_pin.sym} 180 -500 0 0 {name=l47 lab=latch_n}
C {lab_pin.sym} 220 -500 0 1 {name=l48 lab=vdd}
T {long l for matching} 270 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -500 0 0 {name=M6 L=0.3 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -530 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 420 -470 0 1 {name=l50 lab=latch_n}
C {lab_pin.sym} 380 -500 0 0 {name=l51 lab=latch_p}
C {lab_pin.sym} 420 -500 0 1 {name=l52 lab=vdd}
T {long l for matching} 470 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -500 0 0 {name=M8 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -530 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 620 -470 0 1 {name=l54 lab=latch_n}
C {lab_pin.sym} 580 -500 0 0 {name=l55 lab=clk}
C {lab_pin.sym} 620 -500 0 1 {name=l56 lab=vdd}
T {reset, settles well inside clk low} 670 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -350 0 0 {name=M3 L=0.3 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -380 0 1 {name=l57 lab=latch_p}
C {lab_pin.sym} 220 -320 0 1 {name=l58 lab=drain_p}
C {lab_pin.sym} 180 -350 0 0 {name=l59 lab=latch_n}
C {lab_pin.sym} 220 -350 0 1 {name=l60 lab=vss}
T {long l for matching} 270 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -350 0 0 {name=M4 L=0.3 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -380 0 1 {name=l61 lab=latch_n}
C {lab_pin.sym} 420 -320 0 1 {name=l62 lab=drain_n}
C {lab_pin.sym} 380 -350 0 0 {name=l63 lab=latch_p}
C {lab_pin.sym} 420 -350 0 1 {name=l64 lab=vss}
T {long l for matching} 470 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -250 0 0 {name=M9 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -280 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 20 -220 0 1 {name=l66 lab=drain_p}
C {lab_pin.sym} -20 -250 0 0 {name=l67 lab=clk}
C {lab_pin.sym} 20 -250 0 1 {name=l68 lab=vdd}
T {reset of the input pair drains} 70 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -250 0 0 {name=M10 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -280 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 620 -220 0 1 {name=l70 lab=drain_n}
C {lab_pin.sym} 580 -250 0 0 {name=l71 lab=clk}
C {lab_pin.sym} 620 -250 0 1 {name=l72 lab=vdd}
T {reset of the input pair drains} 670 -270 0 0 0.2 0.2 {}
T {buffers keep the latch load independent of the sr state} 700 -900 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -800 0 0 {name=M31 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -830 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 720 -770 0 1 {name=l86 lab=buffer_p}
C {lab_pin.sym} 680 -800 0 0 {name=l87 lab=latch_p}
C {lab_pin.sym} 720 -800 0 1 {name=l88 lab=vdd}
T {low threshold, ignores the common-mode dip} 770 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -700 0 0 {name=M32 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -730 0 1 {name=l89 lab=buffer_p}
C {lab_pin.sym} 720 -670 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 680 -700 0 0 {name=l91 lab=latch_p}
C {lab_pin.sym} 720 -700 0 1 {name=l92 lab=vss}
T {low threshold, ignores the common-mode dip} 770 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -800 0 0 {name=M33 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -830 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 920 -770 0 1 {name=l94 lab=set_b}
C {lab_pin.sym} 880 -800 0 0 {name=l95 lab=buffer_p}
C {lab_pin.sym} 920 -800 0 1 {name=l96 lab=vdd}
T {minimum} 970 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -700 0 0 {name=M34 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -730 0 1 {name=l97 lab=set_b}
C {lab_pin.sym} 920 -670 0 1 {name=l98 lab=vss}
C {lab_pin.sym} 880 -700 0 0 {name=l99 lab=buffer_p}
C {lab_pin.sym} 920 -700 0 1 {name=l100 lab=vss}
T {minimum} 970 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -800 0 0 {name=M35 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -830 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 1120 -770 0 1 {name=l102 lab=buffer_n}
C {lab_pin.sym} 1080 -800 0 0 {name=l103 lab=latch_n}
C {lab_pin.sym} 1120 -800 0 1 {name=l104 lab=vdd}
T {low threshold, ignores the common-mode dip} 1170 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -700 0 0 {name=M36 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -730 0 1 {name=l105 lab=buffer_n}
C {lab_pin.sym} 1120 -670 0 1 {name=l106 lab=vss}
C {lab_pin.sym} 1080 -700 0 0 {name=l107 lab=latch_n}
C {lab_pin.sym} 1120 -700 0 1 {name=l108 lab=vss}
T {low threshold, ignores the common-mode dip} 1170 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -800 0 0 {name=M37 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -830 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 1320 -770 0 1 {name=l110 lab=reset_b}
C {lab_pin.sym} 1280 -800 0 0 {name=l111 lab=buffer_n}
C {lab_pin.sym} 1320 -800 0 1 {name=l112 lab=vdd}
T {minimum} 1370 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -700 0 0 {name=M38 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -730 0 1 {name=l113 lab=reset_b}
C {lab_pin.sym} 1320 -670 0 1 {name=l114 lab=vss}
C {lab_pin.sym} 1280 -700 0 0 {name=l115 lab=buffer_n}
C {lab_pin.sym} 1320 -700 0 1 {name=l116 lab=vss}
T {minimum} 1370 -720 0 0 0.2 0.2 {}
T {nand sr latch, holds while clk is low; 1.68 um devices drive the logic like the kit's nand2_2, as the flow's constraints assume} 900 -600 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -500 0 0 {name=M21 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -530 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 920 -470 0 1 {name=l118 lab=q}
C {lab_pin.sym} 880 -500 0 0 {name=l119 lab=set_b}
C {lab_pin.sym} 920 -500 0 1 {name=l120 lab=vdd}
T {minimum, drives only the bridge} 970 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -500 0 0 {name=M22 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -530 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 1120 -470 0 1 {name=l122 lab=q}
C {lab_pin.sym} 1080 -500 0 0 {name=l123 lab=qb}
C {lab_pin.sym} 1120 -500 0 1 {name=l124 lab=vdd}
T {minimum, drives only the bridge} 1170 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -350 0 0 {name=M23 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -380 0 1 {name=l125 lab=q}
C {lab_pin.sym} 920 -320 0 1 {name=l126 lab=nand_q}
C {lab_pin.sym} 880 -350 0 0 {name=l127 lab=set_b}
C {lab_pin.sym} 920 -350 0 1 {name=l128 lab=vss}
T {minimum, drives only the bridge} 970 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -250 0 0 {name=M24 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -280 0 1 {name=l129 lab=nand_q}
C {lab_pin.sym} 920 -220 0 1 {name=l130 lab=vss}
C {lab_pin.sym} 880 -250 0 0 {name=l131 lab=qb}
C {lab_pin.sym} 920 -250 0 1 {name=l132 lab=vss}
T {minimum, drives only the bridge} 970 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -500 0 0 {name=M25 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -530 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} 1320 -470 0 1 {name=l134 lab=qb}
C {lab_pin.sym} 1280 -500 0 0 {name=l135 lab=reset_b}
C {lab_pin.sym} 1320 -500 0 1 {name=l136 lab=vdd}
T {minimum, drives only the bridge} 1370 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -500 0 0 {name=M26 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -530 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 1520 -470 0 1 {name=l138 lab=qb}
C {lab_pin.sym} 1480 -500 0 0 {name=l139 lab=q}
C {lab_pin.sym} 1520 -500 0 1 {name=l140 lab=vdd}
T {minimum, drives only the bridge} 1570 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -350 0 0 {name=M27 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -380 0 1 {name=l141 lab=qb}
C {lab_pin.sym} 1320 -320 0 1 {name=l142 lab=nand_qb}
C {lab_pin.sym} 1280 -350 0 0 {name=l143 lab=reset_b}
C {lab_pin.sym} 1320 -350 0 1 {name=l144 lab=vss}
T {minimum, drives only the bridge} 1370 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -250 0 0 {name=M28 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -280 0 1 {name=l145 lab=nand_qb}
C {lab_pin.sym} 1320 -220 0 1 {name=l146 lab=vss}
C {lab_pin.sym} 1280 -250 0 0 {name=l147 lab=q}
C {lab_pin.sym} 1320 -250 0 1 {name=l148 lab=vss}
T {minimum, drives only the bridge} 1370 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 0 0 0 {name=C1 model=cap_mim_m3_1 W=1.6 L=1.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l153 lab=q}
C {lab_pin.sym} 900 30 0 0 {name=l154 lab=vss}
T {wire estimate} 930 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 0 0 0 {name=C2 model=cap_mim_m3_1 W=1.6 L=1.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 0 {name=l155 lab=qb}
C {lab_pin.sym} 1100 30 0 0 {name=l156 lab=vss}
T {wire estimate} 1130 -20 0 0 0.2 0.2 {}
T {input pairs, each balanced at the trip point} 200 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -150 0 0 {name=M1 L=1 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -180 0 1 {name=l1001 lab=drain_p}
C {lab_pin.sym} 180 -150 0 0 {name=l1002 lab=inp}
C {lab_pin.sym} 220 -120 0 1 {name=l1003 lab=tail_high}
C {lab_pin.sym} 220 -150 0 1 {name=l1004 lab=vss}
T {upper pair, area for offset} 270 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -150 0 0 {name=M2 L=1 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -180 0 1 {name=l1005 lab=drain_n}
C {lab_pin.sym} 380 -150 0 0 {name=l1006 lab=refp}
C {lab_pin.sym} 420 -120 0 1 {name=l1007 lab=tail_high}
C {lab_pin.sym} 420 -150 0 1 {name=l1008 lab=vss}
T {upper pair, area for offset} 470 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -150 0 0 {name=M11 L=0.5 W=5.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -180 0 1 {name=l1009 lab=drain_p}
C {lab_pin.sym} 580 -150 0 0 {name=l1010 lab=refn}
C {lab_pin.sym} 620 -120 0 1 {name=l1011 lab=tail_low}
C {lab_pin.sym} 620 -150 0 1 {name=l1012 lab=vss}
T {lower pair, low vt for headroom at 1.7 v} 670 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -150 0 0 {name=M12 L=0.5 W=5.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -180 0 1 {name=l1013 lab=drain_n}
C {lab_pin.sym} 780 -150 0 0 {name=l1014 lab=inn}
C {lab_pin.sym} 820 -120 0 1 {name=l1015 lab=tail_low}
C {lab_pin.sym} 820 -150 0 1 {name=l1016 lab=vss}
T {lower pair, low vt for headroom at 1.7 v} 870 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M0 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l1017 lab=tail_high}
C {lab_pin.sym} 280 0 0 0 {name=l1018 lab=clk}
C {lab_pin.sym} 320 30 0 1 {name=l1019 lab=vss}
C {lab_pin.sym} 320 0 0 1 {name=l1020 lab=vss}
T {weak: the upper pair has the larger overdrive} 370 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=M13 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l1021 lab=tail_low}
C {lab_pin.sym} 680 0 0 0 {name=l1022 lab=clk}
C {lab_pin.sym} 720 30 0 1 {name=l1023 lab=vss}
C {lab_pin.sym} 720 0 0 1 {name=l1024 lab=vss}
T {lower tail, equal currents with the upper} 770 -20 0 0 0.2 0.2 {}
