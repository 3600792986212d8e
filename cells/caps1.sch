v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -100 0 0 {name=p1 lab=csp_top}
C {iopin.sym} -300 -70 0 0 {name=p2 lab=csp_bot}
C {iopin.sym} -300 -40 0 0 {name=p3 lab=csn_top}
C {iopin.sym} -300 -10 0 0 {name=p4 lab=csn_bot}
C {iopin.sym} -300 20 0 0 {name=p5 lab=cdp_top}
C {iopin.sym} -300 50 0 0 {name=p6 lab=cdp_bot}
C {iopin.sym} -300 80 0 0 {name=p7 lab=cdn_top}
C {iopin.sym} -300 110 0 0 {name=p8 lab=cdn_bot}
C {iopin.sym} -300 140 0 0 {name=p9 lab=cip_top}
C {iopin.sym} -300 170 0 0 {name=p10 lab=cip_bot}
C {iopin.sym} -300 200 0 0 {name=p11 lab=cin_top}
C {iopin.sym} -300 230 0 0 {name=p12 lab=cin_bot}
T {planned placement, as drawn below (rows r1 down, columns c1 right)} 0 -260 0 0 0.3 0.3 {}
T {0.5 pF each: four 125 fF units, point symmetric about the array centre} 0 -220 0 0 0.25 0.25 {}
T {unit 7.76 um square, 125.1 fF in the kit model} 0 -180 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 60 -60 0 0 {name=Ccsp_r1c1 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {lab_pin.sym} 60 -90 0 0 {name=l1 lab=csp_top}
C {lab_pin.sym} 60 -30 0 0 {name=l2 lab=csp_bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 -60 0 0 {name=Ccsn_r1c2 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {lab_pin.sym} 220 -90 0 0 {name=l3 lab=csn_top}
C {lab_pin.sym} 220 -30 0 0 {name=l4 lab=csn_bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} 380 -60 0 0 {name=Ccdp_r1c3 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {lab_pin.sym} 380 -90 0 0 {name=l5 lab=cdp_top}
C {lab_pin.sym} 380 -30 0 0 {name=l6 lab=cdp_bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 -60 0 0 {name=Ccdn_r1c4 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {lab_pin.sym} 540 -90 0 0 {name=l7 lab=cdn_top}
C {lab_pin.sym} 540 -30 0 0 {name=l8 lab=cdn_bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -60 0 0 {name=Ccip_r1c5 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 -90 0 0 {name=l9 lab=cip_top}
C {lab_pin.sym} 700 -30 0 0 {name=l10 lab=cip_bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} 860 -60 0 0 {name=Ccin_r1c6 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {lab_pin.sym} 860 -90 0 0 {name=l11 lab=cin_top}
C {lab_pin.sym} 860 -30 0 0 {name=l12 lab=cin_bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} 60 220 0 0 {name=Ccdn_r3c1 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {lab_pin.sym} 60 190 0 0 {name=l13 lab=cdn_top}
C {lab_pin.sym} 60 250 0 0 {name=l14 lab=cdn_bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 220 0 0 {name=Ccdp_r3c2 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {lab_pin.sym} 220 190 0 0 {name=l15 lab=cdp_top}
C {lab_pin.sym} 220 250 0 0 {name=l16 lab=cdp_bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} 380 220 0 0 {name=Ccin_r3c3 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {lab_pin.sym} 380 190 0 0 {name=l17 lab=cin_top}
C {lab_pin.sym} 380 250 0 0 {name=l18 lab=cin_bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 220 0 0 {name=Ccip_r3c4 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {lab_pin.sym} 540 190 0 0 {name=l19 lab=cip_top}
C {lab_pin.sym} 540 250 0 0 {name=l20 lab=cip_bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 220 0 0 {name=Ccsp_r3c5 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 190 0 0 {name=l21 lab=csp_top}
C {lab_pin.sym} 700 250 0 0 {name=l22 lab=csp_bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} 860 220 0 0 {name=Ccsn_r3c6 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {lab_pin.sym} 860 190 0 0 {name=l23 lab=csn_top}
C {lab_pin.sym} 860 250 0 0 {name=l24 lab=csn_bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} 60 80 0 0 {name=Ccsn_r2c1 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {lab_pin.sym} 60 50 0 0 {name=l25 lab=csn_top}
C {lab_pin.sym} 60 110 0 0 {name=l26 lab=csn_bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 80 0 0 {name=Ccsp_r2c2 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {lab_pin.sym} 220 50 0 0 {name=l27 lab=csp_top}
C {lab_pin.sym} 220 110 0 0 {name=l28 lab=csp_bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} 380 80 0 0 {name=Ccip_r2c3 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {lab_pin.sym} 380 50 0 0 {name=l29 lab=cip_top}
C {lab_pin.sym} 380 110 0 0 {name=l30 lab=cip_bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 80 0 0 {name=Ccin_r2c4 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {lab_pin.sym} 540 50 0 0 {name=l31 lab=cin_top}
C {lab_pin.sym} 540 110 0 0 {name=l32 lab=cin_bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 80 0 0 {name=Ccdp_r2c5 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 50 0 0 {name=l33 lab=cdp_top}
C {lab_pin.sym} 700 110 0 0 {name=l34 lab=cdp_bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} 860 80 0 0 {name=Ccdn_r2c6 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {lab_pin.sym} 860 50 0 0 {name=l35 lab=cdn_top}
C {lab_pin.sym} 860 110 0 0 {name=l36 lab=cdn_bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} 60 360 0 0 {name=Ccin_r4c1 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {lab_pin.sym} 60 330 0 0 {name=l37 lab=cin_top}
C {lab_pin.sym} 60 390 0 0 {name=l38 lab=cin_bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 360 0 0 {name=Ccip_r4c2 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {lab_pin.sym} 220 330 0 0 {name=l39 lab=cip_top}
C {lab_pin.sym} 220 390 0 0 {name=l40 lab=cip_bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} 380 360 0 0 {name=Ccdn_r4c3 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {lab_pin.sym} 380 330 0 0 {name=l41 lab=cdn_top}
C {lab_pin.sym} 380 390 0 0 {name=l42 lab=cdn_bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 360 0 0 {name=Ccdp_r4c4 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {lab_pin.sym} 540 330 0 0 {name=l43 lab=cdp_top}
C {lab_pin.sym} 540 390 0 0 {name=l44 lab=cdp_bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 360 0 0 {name=Ccsn_r4c5 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 330 0 0 {name=l45 lab=csn_top}
C {lab_pin.sym} 700 390 0 0 {name=l46 lab=csn_bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} 860 360 0 0 {name=Ccsp_r4c6 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {lab_pin.sym} 860 330 0 0 {name=l47 lab=csp_top}
C {lab_pin.sym} 860 390 0 0 {name=l48 lab=csp_bot}
C {iopin.sym} -300 260 0 0 {name=p13 lab=vss}
T {dummy ring: 24 units, both plates on vss with the substrate taps} 0 460 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 60 560 0 0 {name=Cdummy1 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {lab_pin.sym} 60 530 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 60 590 0 0 {name=l50 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 560 0 0 {name=Cdummy2 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {lab_pin.sym} 220 530 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 220 590 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 380 560 0 0 {name=Cdummy3 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {lab_pin.sym} 380 530 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 380 590 0 0 {name=l54 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 560 0 0 {name=Cdummy4 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {lab_pin.sym} 540 530 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 540 590 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 560 0 0 {name=Cdummy5 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 530 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 700 590 0 0 {name=l58 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 860 560 0 0 {name=Cdummy6 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {lab_pin.sym} 860 530 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 860 590 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 60 700 0 0 {name=Cdummy7 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {lab_pin.sym} 60 670 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 60 730 0 0 {name=l62 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 700 0 0 {name=Cdummy8 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {lab_pin.sym} 220 670 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 220 730 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 380 700 0 0 {name=Cdummy9 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {lab_pin.sym} 380 670 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 380 730 0 0 {name=l66 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 700 0 0 {name=Cdummy10 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {lab_pin.sym} 540 670 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 540 730 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 700 0 0 {name=Cdummy11 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 670 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 700 730 0 0 {name=l70 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 860 700 0 0 {name=Cdummy12 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {lab_pin.sym} 860 670 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 860 730 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 60 840 0 0 {name=Cdummy13 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {lab_pin.sym} 60 810 0 0 {name=l73 lab=vss}
C {lab_pin.sym} 60 870 0 0 {name=l74 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 840 0 0 {name=Cdummy14 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {lab_pin.sym} 220 810 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 220 870 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 380 840 0 0 {name=Cdummy15 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {lab_pin.sym} 380 810 0 0 {name=l77 lab=vss}
C {lab_pin.sym} 380 870 0 0 {name=l78 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 840 0 0 {name=Cdummy16 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {lab_pin.sym} 540 810 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 540 870 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 840 0 0 {name=Cdummy17 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 810 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 700 870 0 0 {name=l82 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 860 840 0 0 {name=Cdummy18 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {lab_pin.sym} 860 810 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 860 870 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 60 980 0 0 {name=Cdummy19 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {lab_pin.sym} 60 950 0 0 {name=l85 lab=vss}
C {lab_pin.sym} 60 1010 0 0 {name=l86 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 980 0 0 {name=Cdummy20 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {lab_pin.sym} 220 950 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 220 1010 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 380 980 0 0 {name=Cdummy21 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {lab_pin.sym} 380 950 0 0 {name=l89 lab=vss}
C {lab_pin.sym} 380 1010 0 0 {name=l90 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 980 0 0 {name=Cdummy22 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {lab_pin.sym} 540 950 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 540 1010 0 0 {name=l92 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 980 0 0 {name=Cdummy23 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 950 0 0 {name=l93 lab=vss}
C {lab_pin.sym} 700 1010 0 0 {name=l94 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 860 980 0 0 {name=Cdummy24 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {lab_pin.sym} 860 950 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 860 1010 0 0 {name=l96 lab=vss}
