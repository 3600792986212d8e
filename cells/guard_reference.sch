v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=refp}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=refn}
C {opin.sym} -400 -540 0 0 {name=p3 lab=gp}
C {opin.sym} -400 -510 0 0 {name=p4 lab=gn}
C {iopin.sym} -400 -480 0 0 {name=p5 lab=vss}
T {divider of 20 equal units, taps one unit in from each end: gp - gn = 0.9 (refp - refn)} 0 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -500 0 0 {name=R1 L=10 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -530 0 1 {name=l1 lab=refp}
C {lab_pin.sym} 0 -470 0 1 {name=l2 lab=gp}
C {lab_pin.sym} -20 -500 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 -500 0 0 {name=R2 L=10 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 200 -530 0 1 {name=l4 lab=gp}
C {lab_pin.sym} 200 -470 0 1 {name=l5 lab=tap2}
C {lab_pin.sym} 180 -500 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 -500 0 0 {name=R3 L=10 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 400 -530 0 1 {name=l7 lab=tap2}
C {lab_pin.sym} 400 -470 0 1 {name=l8 lab=tap3}
C {lab_pin.sym} 380 -500 0 0 {name=l9 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 -500 0 0 {name=R4 L=10 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 600 -530 0 1 {name=l10 lab=tap3}
C {lab_pin.sym} 600 -470 0 1 {name=l11 lab=tap4}
C {lab_pin.sym} 580 -500 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 -500 0 0 {name=R5 L=10 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 -530 0 1 {name=l13 lab=tap4}
C {lab_pin.sym} 800 -470 0 1 {name=l14 lab=tap5}
C {lab_pin.sym} 780 -500 0 0 {name=l15 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 -500 0 0 {name=R6 L=10 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1000 -530 0 1 {name=l16 lab=tap5}
C {lab_pin.sym} 1000 -470 0 1 {name=l17 lab=tap6}
C {lab_pin.sym} 980 -500 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 -500 0 0 {name=R7 L=10 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -530 0 1 {name=l19 lab=tap6}
C {lab_pin.sym} 1200 -470 0 1 {name=l20 lab=tap7}
C {lab_pin.sym} 1180 -500 0 0 {name=l21 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1400 -500 0 0 {name=R8 L=10 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1400 -530 0 1 {name=l22 lab=tap7}
C {lab_pin.sym} 1400 -470 0 1 {name=l23 lab=tap8}
C {lab_pin.sym} 1380 -500 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 -500 0 0 {name=R9 L=10 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 -530 0 1 {name=l25 lab=tap8}
C {lab_pin.sym} 1600 -470 0 1 {name=l26 lab=tap9}
C {lab_pin.sym} 1580 -500 0 0 {name=l27 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 -500 0 0 {name=R10 L=10 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1800 -530 0 1 {name=l28 lab=tap9}
C {lab_pin.sym} 1800 -470 0 1 {name=l29 lab=tap10}
C {lab_pin.sym} 1780 -500 0 0 {name=l30 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -300 0 0 {name=R11 L=10 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -330 0 1 {name=l31 lab=tap10}
C {lab_pin.sym} 0 -270 0 1 {name=l32 lab=tap11}
C {lab_pin.sym} -20 -300 0 0 {name=l33 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 -300 0 0 {name=R12 L=10 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 200 -330 0 1 {name=l34 lab=tap11}
C {lab_pin.sym} 200 -270 0 1 {name=l35 lab=tap12}
C {lab_pin.sym} 180 -300 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 -300 0 0 {name=R13 L=10 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 400 -330 0 1 {name=l37 lab=tap12}
C {lab_pin.sym} 400 -270 0 1 {name=l38 lab=tap13}
C {lab_pin.sym} 380 -300 0 0 {name=l39 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 -300 0 0 {name=R14 L=10 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 600 -330 0 1 {name=l40 lab=tap13}
C {lab_pin.sym} 600 -270 0 1 {name=l41 lab=tap14}
C {lab_pin.sym} 580 -300 0 0 {name=l42 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 -300 0 0 {name=R15 L=10 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 -330 0 1 {name=l43 lab=tap14}
C {lab_pin.sym} 800 -270 0 1 {name=l44 lab=tap15}
C {lab_pin.sym} 780 -300 0 0 {name=l45 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 -300 0 0 {name=R16 L=10 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1000 -330 0 1 {name=l46 lab=tap15}
C {lab_pin.sym} 1000 -270 0 1 {name=l47 lab=tap16}
C {lab_pin.sym} 980 -300 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 -300 0 0 {name=R17 L=10 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -330 0 1 {name=l49 lab=tap16}
C {lab_pin.sym} 1200 -270 0 1 {name=l50 lab=tap17}
C {lab_pin.sym} 1180 -300 0 0 {name=l51 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1400 -300 0 0 {name=R18 L=10 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1400 -330 0 1 {name=l52 lab=tap17}
C {lab_pin.sym} 1400 -270 0 1 {name=l53 lab=tap18}
C {lab_pin.sym} 1380 -300 0 0 {name=l54 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 -300 0 0 {name=R19 L=10 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 -330 0 1 {name=l55 lab=tap18}
C {lab_pin.sym} 1600 -270 0 1 {name=l56 lab=gn}
C {lab_pin.sym} 1580 -300 0 0 {name=l57 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 -300 0 0 {name=R20 L=10 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1800 -330 0 1 {name=l58 lab=gn}
C {lab_pin.sym} 1800 -270 0 1 {name=l59 lab=refn}
C {lab_pin.sym} 1780 -300 0 0 {name=l60 lab=vss}
T {long units: 3 uA from the references, matched to far under 1%} 0 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 100 0 0 {name=C1 model=cap_mim_m3_1 W=100 L=100 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 70 0 1 {name=l61 lab=gp}
C {lab_pin.sym} 0 130 0 1 {name=l62 lab=vss}
T {20 pf: four guards' kickback moves gp - gn by well under 1 mv} 40 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 100 0 0 {name=C2 model=cap_mim_m3_1 W=100 L=100 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 70 0 1 {name=l63 lab=gn}
C {lab_pin.sym} 300 130 0 1 {name=l64 lab=vss}
T {20 pf: four guards' kickback moves gp - gn by well under 1 mv} 340 80 0 0 0.2 0.2 {}
