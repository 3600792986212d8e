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
T {0.25 pF each: two 125 fF units, point symmetric about the array centre} 0 -220 0 0 0.25 0.25 {}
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 60 80 0 0 {name=Ccin_r2c1 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {lab_pin.sym} 60 50 0 0 {name=l13 lab=cin_top}
C {lab_pin.sym} 60 110 0 0 {name=l14 lab=cin_bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 80 0 0 {name=Ccip_r2c2 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {lab_pin.sym} 220 50 0 0 {name=l15 lab=cip_top}
C {lab_pin.sym} 220 110 0 0 {name=l16 lab=cip_bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} 380 80 0 0 {name=Ccdn_r2c3 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {lab_pin.sym} 380 50 0 0 {name=l17 lab=cdn_top}
C {lab_pin.sym} 380 110 0 0 {name=l18 lab=cdn_bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 80 0 0 {name=Ccdp_r2c4 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {lab_pin.sym} 540 50 0 0 {name=l19 lab=cdp_top}
C {lab_pin.sym} 540 110 0 0 {name=l20 lab=cdp_bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 80 0 0 {name=Ccsn_r2c5 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 50 0 0 {name=l21 lab=csn_top}
C {lab_pin.sym} 700 110 0 0 {name=l22 lab=csn_bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} 860 80 0 0 {name=Ccsp_r2c6 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {lab_pin.sym} 860 50 0 0 {name=l23 lab=csp_top}
C {lab_pin.sym} 860 110 0 0 {name=l24 lab=csp_bot}
