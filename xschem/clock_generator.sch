v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vcc}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=gnd}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=clk_p}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=clk_n}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=ck_cmp_p}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=ck_cmp_n}
C {devices/opin.sym} -400 240 0 0 {name=p7 lab=ck_rz_p}
C {devices/opin.sym} -400 280 0 0 {name=p8 lab=ck_rz_n}
C {devices/ipin.sym} -400 320 0 0 {name=p9 lab=ib}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R21 w=1e-06 l=2.101e-05 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 lab=clk_p}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 lab=i_p}
T {0.55 V shift at 0.1 mA} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=R22 w=1e-06 l=2.101e-05 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 -30 0 1 {name=l3 lab=clk_n}
C {devices/lab_pin.sym} 300 30 0 1 {name=l4 lab=i_n}
T {0.55 V shift at 0.1 mA} 340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C9 model=cap_cmim w=8.16e-06 l=8.16e-06 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 1 {name=l5 lab=clk_p}
C {devices/lab_pin.sym} 600 30 0 1 {name=l6 lab=i_p}
T {passes edges past R21} 640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=C10 model=cap_cmim w=8.16e-06 l=8.16e-06 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -30 0 1 {name=l7 lab=clk_n}
C {devices/lab_pin.sym} 900 30 0 1 {name=l8 lab=i_n}
T {passes edges past R22} 940 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=Ma l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l9 lab=i_p}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l10 lab=ib}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l11 lab=sa}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l12 lab=gnd}
T {0.1 mA shift sink} 1240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 0 0 0 {name=Ra w=1e-06 l=5.533e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1500 -30 0 1 {name=l13 lab=sa}
C {devices/lab_pin.sym} 1500 30 0 1 {name=l14 lab=gnd}
T {degeneration, as Rref} 1540 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 260 0 0 {name=Mb l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l15 lab=i_n}
C {devices/lab_pin.sym} -20 260 0 0 {name=l16 lab=ib}
C {devices/lab_pin.sym} 20 290 0 1 {name=l17 lab=sb}
C {devices/lab_pin.sym} 20 260 0 1 {name=l18 lab=gnd}
T {0.1 mA shift sink} 40 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 260 0 0 {name=Rb w=1e-06 l=5.533e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 230 0 1 {name=l19 lab=sb}
C {devices/lab_pin.sym} 300 290 0 1 {name=l20 lab=gnd}
T {degeneration, as Rref} 340 300 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 260 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 620 230 0 1 {name=l21 lab=a_n}
C {devices/lab_pin.sym} 580 260 0 0 {name=l22 lab=i_p}
C {devices/lab_pin.sym} 620 290 0 1 {name=l23 lab=ea}
C {devices/lab_pin.sym} 620 260 0 1 {name=l24 lab=gnd}
T {ck_cmp stage} 640 300 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 900 260 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 920 230 0 1 {name=l25 lab=a_p}
C {devices/lab_pin.sym} 880 260 0 0 {name=l26 lab=i_n}
C {devices/lab_pin.sym} 920 290 0 1 {name=l27 lab=ea}
C {devices/lab_pin.sym} 920 260 0 1 {name=l28 lab=gnd}
T {ck_cmp stage} 940 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 260 0 0 {name=R2 w=1e-06 l=1.7e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 230 0 1 {name=l29 lab=acm}
C {devices/lab_pin.sym} 1200 290 0 1 {name=l30 lab=a_n}
T {0.3 V swing, follower Vce} 1240 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 260 0 0 {name=R3 w=1e-06 l=1.7e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1500 230 0 1 {name=l31 lab=acm}
C {devices/lab_pin.sym} 1500 290 0 1 {name=l32 lab=a_p}
T {0.3 V swing, follower Vce} 1540 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 520 0 0 {name=R4 w=1e-06 l=4.6e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 490 0 1 {name=l33 lab=vcc}
C {devices/lab_pin.sym} 0 550 0 1 {name=l34 lab=acm}
T {ck_cmp high near VCC - 1.5 V} 40 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 520 0 0 {name=Mc l=1u w=120u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 490 0 1 {name=l35 lab=ea}
C {devices/lab_pin.sym} 280 520 0 0 {name=l36 lab=ib}
C {devices/lab_pin.sym} 320 550 0 1 {name=l37 lab=sc}
C {devices/lab_pin.sym} 320 520 0 1 {name=l38 lab=gnd}
T {0.6 mA stage tail} 340 560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 520 0 0 {name=Rc w=6e-06 l=5.506e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 490 0 1 {name=l39 lab=sc}
C {devices/lab_pin.sym} 600 550 0 1 {name=l40 lab=gnd}
T {degeneration, ratio of Rref} 640 560 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 900 520 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 920 490 0 1 {name=l41 lab=bc}
C {devices/lab_pin.sym} 880 520 0 0 {name=l42 lab=a_p}
C {devices/lab_pin.sym} 920 550 0 1 {name=l43 lab=ck_cmp_p}
C {devices/lab_pin.sym} 920 520 0 1 {name=l44 lab=gnd}
T {ck_cmp follower} 940 560 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 520 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1220 490 0 1 {name=l45 lab=bc}
C {devices/lab_pin.sym} 1180 520 0 0 {name=l46 lab=a_n}
C {devices/lab_pin.sym} 1220 550 0 1 {name=l47 lab=ck_cmp_n}
C {devices/lab_pin.sym} 1220 520 0 1 {name=l48 lab=gnd}
T {ck_cmp follower} 1240 560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 520 0 0 {name=R5 w=1e-06 l=3.8e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1500 490 0 1 {name=l49 lab=vcc}
C {devices/lab_pin.sym} 1500 550 0 1 {name=l50 lab=bc}
T {follower Vce under 1.45 V} 1540 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 780 0 0 {name=C2 model=cap_cmim w=1.15e-05 l=1.15e-05 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 750 0 1 {name=l51 lab=vcc}
C {devices/lab_pin.sym} 0 810 0 1 {name=l52 lab=bc}
T {holds bc over edges} 40 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 780 0 0 {name=Md l=1u w=60u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 750 0 1 {name=l53 lab=ck_cmp_p}
C {devices/lab_pin.sym} 280 780 0 0 {name=l54 lab=ib}
C {devices/lab_pin.sym} 320 810 0 1 {name=l55 lab=sd}
C {devices/lab_pin.sym} 320 780 0 1 {name=l56 lab=gnd}
T {0.3 mA, drives core clock} 340 820 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 780 0 0 {name=Rd w=3e-06 l=5.511e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 750 0 1 {name=l57 lab=sd}
C {devices/lab_pin.sym} 600 810 0 1 {name=l58 lab=gnd}
T {degeneration, ratio of Rref} 640 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 780 0 0 {name=Me l=1u w=60u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 750 0 1 {name=l59 lab=ck_cmp_n}
C {devices/lab_pin.sym} 880 780 0 0 {name=l60 lab=ib}
C {devices/lab_pin.sym} 920 810 0 1 {name=l61 lab=se}
C {devices/lab_pin.sym} 920 780 0 1 {name=l62 lab=gnd}
T {0.3 mA, drives core clock} 940 820 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 780 0 0 {name=Re w=3e-06 l=5.511e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 750 0 1 {name=l63 lab=se}
C {devices/lab_pin.sym} 1200 810 0 1 {name=l64 lab=gnd}
T {degeneration, ratio of Rref} 1240 820 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1500 780 0 0 {name=Q15 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1520 750 0 1 {name=l65 lab=e_n}
C {devices/lab_pin.sym} 1480 780 0 0 {name=l66 lab=a_p}
C {devices/lab_pin.sym} 1520 810 0 1 {name=l67 lab=ee}
C {devices/lab_pin.sym} 1520 780 0 1 {name=l68 lab=gnd}
T {from a_p, a Vbe above ck_cmp} 1540 820 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 1040 0 0 {name=Q16 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 1010 0 1 {name=l69 lab=e_p}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l70 lab=a_n}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l71 lab=ee}
C {devices/lab_pin.sym} 20 1040 0 1 {name=l72 lab=gnd}
T {from a_n, a Vbe above ck_cmp} 40 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 1040 0 0 {name=R15 w=1e-06 l=5.533e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 1010 0 1 {name=l73 lab=ecm}
C {devices/lab_pin.sym} 300 1070 0 1 {name=l74 lab=e_n}
T {as flip-flop R13} 340 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 1040 0 0 {name=R16 w=1e-06 l=5.533e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 1010 0 1 {name=l75 lab=ecm}
C {devices/lab_pin.sym} 600 1070 0 1 {name=l76 lab=e_p}
T {as flip-flop R14} 640 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 1040 0 0 {name=R17 w=1e-06 l=7.5e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 1010 0 1 {name=l77 lab=vcc}
C {devices/lab_pin.sym} 900 1070 0 1 {name=l78 lab=ecm}
T {e high, Q7 Q8 out of saturation} 940 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1040 0 0 {name=Mk l=1u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1010 0 1 {name=l79 lab=ee}
C {devices/lab_pin.sym} 1180 1040 0 0 {name=l80 lab=ib}
C {devices/lab_pin.sym} 1220 1070 0 1 {name=l81 lab=sk}
C {devices/lab_pin.sym} 1220 1040 0 1 {name=l82 lab=gnd}
T {0.2 mA, as ck_ff stage 1} 1240 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 1040 0 0 {name=Rk w=2e-06 l=5.516e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1500 1010 0 1 {name=l83 lab=sk}
C {devices/lab_pin.sym} 1500 1070 0 1 {name=l84 lab=gnd}
T {degeneration, ratio of Rref} 1540 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 1300 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l85 lab=f_n}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l86 lab=e_p}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l87 lab=ef}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l88 lab=gnd}
T {replica of ck_ff stage 2} 40 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 1300 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 320 1270 0 1 {name=l89 lab=f_p}
C {devices/lab_pin.sym} 280 1300 0 0 {name=l90 lab=e_n}
C {devices/lab_pin.sym} 320 1330 0 1 {name=l91 lab=ef}
C {devices/lab_pin.sym} 320 1300 0 1 {name=l92 lab=gnd}
T {replica of ck_ff stage 2} 340 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 1300 0 0 {name=R6 w=1e-06 l=5.533e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 1270 0 1 {name=l93 lab=fcm}
C {devices/lab_pin.sym} 600 1330 0 1 {name=l94 lab=f_n}
T {as flip-flop R1} 640 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 1300 0 0 {name=R7 w=1e-06 l=5.533e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 1270 0 1 {name=l95 lab=fcm}
C {devices/lab_pin.sym} 900 1330 0 1 {name=l96 lab=f_p}
T {as flip-flop R2} 940 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 1300 0 0 {name=R8 w=1e-06 l=8.435e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 1270 0 1 {name=l97 lab=vcc}
C {devices/lab_pin.sym} 1200 1330 0 1 {name=l98 lab=fcm}
T {Q7 Q8 Vce and saturation} 1240 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1300 0 0 {name=Mf l=1u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 1270 0 1 {name=l99 lab=ef}
C {devices/lab_pin.sym} 1480 1300 0 0 {name=l100 lab=ib}
C {devices/lab_pin.sym} 1520 1330 0 1 {name=l101 lab=sf}
C {devices/lab_pin.sym} 1520 1300 0 1 {name=l102 lab=gnd}
T {0.2 mA, as ck_ff stage 2} 1540 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1560 0 0 {name=Rf w=2e-06 l=5.516e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 1530 0 1 {name=l103 lab=sf}
C {devices/lab_pin.sym} 0 1590 0 1 {name=l104 lab=gnd}
T {degeneration, ratio of Rref} 40 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 1560 0 0 {name=Q9 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 320 1530 0 1 {name=l105 lab=gc}
C {devices/lab_pin.sym} 280 1560 0 0 {name=l106 lab=f_p}
C {devices/lab_pin.sym} 320 1590 0 1 {name=l107 lab=g_p}
C {devices/lab_pin.sym} 320 1560 0 1 {name=l108 lab=gnd}
T {replica of ck_ff follower} 340 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 1560 0 0 {name=Q10 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 620 1530 0 1 {name=l109 lab=gc}
C {devices/lab_pin.sym} 580 1560 0 0 {name=l110 lab=f_n}
C {devices/lab_pin.sym} 620 1590 0 1 {name=l111 lab=g_n}
C {devices/lab_pin.sym} 620 1560 0 1 {name=l112 lab=gnd}
T {replica of ck_ff follower} 640 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 1560 0 0 {name=R9 w=1e-06 l=5.533e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 1530 0 1 {name=l113 lab=vcc}
C {devices/lab_pin.sym} 900 1590 0 1 {name=l114 lab=gc}
T {follower Vce, with C11} 940 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1560 0 0 {name=Mg l=1u w=30u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1530 0 1 {name=l115 lab=g_p}
C {devices/lab_pin.sym} 1180 1560 0 0 {name=l116 lab=ib}
C {devices/lab_pin.sym} 1220 1590 0 1 {name=l117 lab=sg}
C {devices/lab_pin.sym} 1220 1560 0 1 {name=l118 lab=gnd}
T {0.15 mA, as ck_ff follower} 1240 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 1560 0 0 {name=Rg w=1.5e-06 l=5.522e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1500 1530 0 1 {name=l119 lab=sg}
C {devices/lab_pin.sym} 1500 1590 0 1 {name=l120 lab=gnd}
T {degeneration, ratio of Rref} 1540 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1820 0 0 {name=Mh l=1u w=30u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1790 0 1 {name=l121 lab=g_n}
C {devices/lab_pin.sym} -20 1820 0 0 {name=l122 lab=ib}
C {devices/lab_pin.sym} 20 1850 0 1 {name=l123 lab=sh}
C {devices/lab_pin.sym} 20 1820 0 1 {name=l124 lab=gnd}
T {0.15 mA, as ck_ff follower} 40 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 1820 0 0 {name=Rh w=1.5e-06 l=5.522e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 1790 0 1 {name=l125 lab=sh}
C {devices/lab_pin.sym} 300 1850 0 1 {name=l126 lab=gnd}
T {degeneration, ratio of Rref} 340 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 1820 0 0 {name=Q11 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 620 1790 0 1 {name=l127 lab=s_n}
C {devices/lab_pin.sym} 580 1820 0 0 {name=l128 lab=g_p}
C {devices/lab_pin.sym} 620 1850 0 1 {name=l129 lab=es}
C {devices/lab_pin.sym} 620 1820 0 1 {name=l130 lab=gnd}
T {replica of slave clock} 640 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 900 1820 0 0 {name=Q12 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 920 1790 0 1 {name=l131 lab=s_p}
C {devices/lab_pin.sym} 880 1820 0 0 {name=l132 lab=g_n}
C {devices/lab_pin.sym} 920 1850 0 1 {name=l133 lab=es}
C {devices/lab_pin.sym} 920 1820 0 1 {name=l134 lab=gnd}
T {replica of slave clock} 940 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 1820 0 0 {name=R10 w=1e-06 l=4.372e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 1790 0 1 {name=l135 lab=scm}
C {devices/lab_pin.sym} 1200 1850 0 1 {name=l136 lab=s_n}
T {slave at half current} 1240 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 1820 0 0 {name=R11 w=1e-06 l=4.372e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1500 1790 0 1 {name=l137 lab=scm}
C {devices/lab_pin.sym} 1500 1850 0 1 {name=l138 lab=s_p}
T {slave at half current} 1540 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2080 0 0 {name=R12 w=1e-06 l=14.43e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 2050 0 1 {name=l139 lab=vcc}
C {devices/lab_pin.sym} 0 2110 0 1 {name=l140 lab=scm}
T {0.95 V shift, Vce under 1.45 V} 40 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 2080 0 0 {name=Mi l=1u w=50u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 2050 0 1 {name=l141 lab=es}
C {devices/lab_pin.sym} 280 2080 0 0 {name=l142 lab=ib}
C {devices/lab_pin.sym} 320 2110 0 1 {name=l143 lab=si}
C {devices/lab_pin.sym} 320 2080 0 1 {name=l144 lab=gnd}
T {0.25 mA, half slave tail} 340 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 2080 0 0 {name=Ri w=2.5e-06 l=5.513e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 2050 0 1 {name=l145 lab=si}
C {devices/lab_pin.sym} 600 2110 0 1 {name=l146 lab=gnd}
T {degeneration, ratio of Rref} 640 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 900 2080 0 0 {name=Q17 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 920 2050 0 1 {name=l147 lab=u_n}
C {devices/lab_pin.sym} 880 2080 0 0 {name=l148 lab=s_p}
C {devices/lab_pin.sym} 920 2110 0 1 {name=l149 lab=eu}
C {devices/lab_pin.sym} 920 2080 0 1 {name=l150 lab=gnd}
T {setup margin over data} 940 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 2080 0 0 {name=Q18 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1220 2050 0 1 {name=l151 lab=u_p}
C {devices/lab_pin.sym} 1180 2080 0 0 {name=l152 lab=s_n}
C {devices/lab_pin.sym} 1220 2110 0 1 {name=l153 lab=eu}
C {devices/lab_pin.sym} 1220 2080 0 1 {name=l154 lab=gnd}
T {setup margin over data} 1240 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 2080 0 0 {name=R18 w=1e-06 l=5.533e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1500 2050 0 1 {name=l155 lab=ucm}
C {devices/lab_pin.sym} 1500 2110 0 1 {name=l156 lab=u_n}
T {0.3 V swing at 0.2 mA} 1540 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2340 0 0 {name=R19 w=1e-06 l=5.533e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 2310 0 1 {name=l157 lab=ucm}
C {devices/lab_pin.sym} 0 2370 0 1 {name=l158 lab=u_p}
T {0.3 V swing at 0.2 mA} 40 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 2340 0 0 {name=R20 w=1e-06 l=8.435e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 2310 0 1 {name=l159 lab=vcc}
C {devices/lab_pin.sym} 300 2370 0 1 {name=l160 lab=ucm}
T {0.45 V shift, Vce under 1.45 V} 340 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 2340 0 0 {name=Ml l=1u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 2310 0 1 {name=l161 lab=eu}
C {devices/lab_pin.sym} 580 2340 0 0 {name=l162 lab=ib}
C {devices/lab_pin.sym} 620 2370 0 1 {name=l163 lab=sl}
C {devices/lab_pin.sym} 620 2340 0 1 {name=l164 lab=gnd}
T {0.2 mA margin tail} 640 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 2340 0 0 {name=Rl w=2e-06 l=5.516e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 2310 0 1 {name=l165 lab=sl}
C {devices/lab_pin.sym} 900 2370 0 1 {name=l166 lab=gnd}
T {degeneration, ratio of Rref} 940 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 2340 0 0 {name=Q13 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1220 2310 0 1 {name=l167 lab=ck_rz_n}
C {devices/lab_pin.sym} 1180 2340 0 0 {name=l168 lab=u_p}
C {devices/lab_pin.sym} 1220 2370 0 1 {name=l169 lab=er}
C {devices/lab_pin.sym} 1220 2340 0 1 {name=l170 lab=gnd}
T {ck_rz stage, setup margin} 1240 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1500 2340 0 0 {name=Q14 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1520 2310 0 1 {name=l171 lab=ck_rz_p}
C {devices/lab_pin.sym} 1480 2340 0 0 {name=l172 lab=u_n}
C {devices/lab_pin.sym} 1520 2370 0 1 {name=l173 lab=er}
C {devices/lab_pin.sym} 1520 2340 0 1 {name=l174 lab=gnd}
T {ck_rz stage, setup margin} 1540 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2600 0 0 {name=R13 w=1e-06 l=7.605e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 2570 0 1 {name=l175 lab=vcc}
C {devices/lab_pin.sym} 0 2630 0 1 {name=l176 lab=ck_rz_n}
T {0.6 V swing at 0.3 mA, 2 kohm into the wire} 40 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 2600 0 0 {name=R14 w=1e-06 l=7.605e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 2570 0 1 {name=l177 lab=vcc}
C {devices/lab_pin.sym} 300 2630 0 1 {name=l178 lab=ck_rz_p}
T {0.6 V swing at 0.3 mA, 2 kohm into the wire} 340 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 2600 0 0 {name=Mj l=1u w=60u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 2570 0 1 {name=l179 lab=er}
C {devices/lab_pin.sym} 580 2600 0 0 {name=l180 lab=ib}
C {devices/lab_pin.sym} 620 2630 0 1 {name=l181 lab=sj}
C {devices/lab_pin.sym} 620 2600 0 1 {name=l182 lab=gnd}
T {0.3 mA output tail} 640 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 2600 0 0 {name=Rj w=3e-06 l=5.522e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 2570 0 1 {name=l183 lab=sj}
C {devices/lab_pin.sym} 900 2630 0 1 {name=l184 lab=gnd}
T {degeneration, ratio of Rref} 940 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2600 0 0 {name=Mref l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 2570 0 1 {name=l185 lab=ib}
C {devices/lab_pin.sym} 1180 2600 0 0 {name=l186 lab=ib}
C {devices/lab_pin.sym} 1220 2630 0 1 {name=l187 lab=sref}
C {devices/lab_pin.sym} 1220 2600 0 1 {name=l188 lab=gnd}
T {100 uA reference} 1240 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 2600 0 0 {name=Rref w=1e-06 l=5.533e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1500 2570 0 1 {name=l189 lab=sref}
C {devices/lab_pin.sym} 1500 2630 0 1 {name=l190 lab=gnd}
T {0.15 V degeneration} 1540 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2860 0 0 {name=Cref model=cap_cmim w=1.83e-05 l=1.83e-05 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 2830 0 1 {name=l191 lab=ib}
C {devices/lab_pin.sym} 0 2890 0 1 {name=l192 lab=gnd}
T {holds tail gates at edges} 40 2900 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 2860 0 0 {name=C3 m=1 value=3f}
C {devices/lab_pin.sym} 300 2830 0 1 {name=l193 lab=a_p}
C {devices/lab_pin.sym} 300 2890 0 1 {name=l194 lab=gnd}
T {wire load est.} 340 2900 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 2860 0 0 {name=C4 m=1 value=3f}
C {devices/lab_pin.sym} 600 2830 0 1 {name=l195 lab=a_n}
C {devices/lab_pin.sym} 600 2890 0 1 {name=l196 lab=gnd}
T {wire load est.} 640 2900 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 2860 0 0 {name=C5 m=1 value=3f}
C {devices/lab_pin.sym} 900 2830 0 1 {name=l197 lab=g_p}
C {devices/lab_pin.sym} 900 2890 0 1 {name=l198 lab=gnd}
T {wire load est.} 940 2900 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 2860 0 0 {name=C6 m=1 value=3f}
C {devices/lab_pin.sym} 1200 2830 0 1 {name=l199 lab=g_n}
C {devices/lab_pin.sym} 1200 2890 0 1 {name=l200 lab=gnd}
T {wire load est.} 1240 2900 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 2860 0 0 {name=C7 m=1 value=3f}
C {devices/lab_pin.sym} 1500 2830 0 1 {name=l201 lab=s_p}
C {devices/lab_pin.sym} 1500 2890 0 1 {name=l202 lab=gnd}
T {wire load est.} 1540 2900 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 3120 0 0 {name=C8 m=1 value=3f}
C {devices/lab_pin.sym} 0 3090 0 1 {name=l203 lab=s_n}
C {devices/lab_pin.sym} 0 3150 0 1 {name=l204 lab=gnd}
T {wire load est.} 40 3160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3000 1560 0 0 {name=C11 model=cap_cmim w=1.15e-05 l=1.15e-05 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3000 1530 0 1 {name=l301 lab=vcc}
C {devices/lab_pin.sym} 3000 1590 0 1 {name=l302 lab=gc}
T {holds gc over edges} 3040 1600 0 0 0.2 0.2 {}
