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
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=ic}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=clk_p}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=i_p}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=gnd}
T {input follower} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l5 lab=ic}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=clk_n}
C {devices/lab_pin.sym} 320 30 0 1 {name=l7 lab=i_n}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 lab=gnd}
T {input follower} 340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=R1 w=1e-06 l=3.115e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 -30 0 1 {name=l9 lab=vcc}
C {devices/lab_pin.sym} 600 30 0 1 {name=l10 lab=ic}
T {0.35 V drop, follower Vce} 640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=C1 model=cap_cmim w=1.15e-05 l=1.15e-05 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -30 0 1 {name=l11 lab=vcc}
C {devices/lab_pin.sym} 900 30 0 1 {name=l12 lab=ic}
T {holds ic over edges} 940 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=Ma l=1u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l13 lab=i_p}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 lab=ib}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l15 lab=sa}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l16 lab=gnd}
T {0.2 mA follower} 1240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 0 0 0 {name=Ra w=2e-06 l=5.516e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1500 -30 0 1 {name=l17 lab=sa}
C {devices/lab_pin.sym} 1500 30 0 1 {name=l18 lab=gnd}
T {degeneration, ratio of Rref} 1540 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 260 0 0 {name=Mb l=1u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l19 lab=i_n}
C {devices/lab_pin.sym} -20 260 0 0 {name=l20 lab=ib}
C {devices/lab_pin.sym} 20 290 0 1 {name=l21 lab=sb}
C {devices/lab_pin.sym} 20 260 0 1 {name=l22 lab=gnd}
T {0.2 mA follower} 40 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 260 0 0 {name=Rb w=2e-06 l=5.516e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 230 0 1 {name=l23 lab=sb}
C {devices/lab_pin.sym} 300 290 0 1 {name=l24 lab=gnd}
T {degeneration, ratio of Rref} 340 300 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 260 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 620 230 0 1 {name=l25 lab=a_n}
C {devices/lab_pin.sym} 580 260 0 0 {name=l26 lab=i_p}
C {devices/lab_pin.sym} 620 290 0 1 {name=l27 lab=ea}
C {devices/lab_pin.sym} 620 260 0 1 {name=l28 lab=gnd}
T {ck_cmp stage} 640 300 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 900 260 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 920 230 0 1 {name=l29 lab=a_p}
C {devices/lab_pin.sym} 880 260 0 0 {name=l30 lab=i_n}
C {devices/lab_pin.sym} 920 290 0 1 {name=l31 lab=ea}
C {devices/lab_pin.sym} 920 260 0 1 {name=l32 lab=gnd}
T {ck_cmp stage} 940 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 260 0 0 {name=R2 w=1e-06 l=1.985e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 230 0 1 {name=l33 lab=acm}
C {devices/lab_pin.sym} 1200 290 0 1 {name=l34 lab=a_n}
T {0.35 V swing at 0.6 mA} 1240 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 260 0 0 {name=R3 w=1e-06 l=1.985e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1500 230 0 1 {name=l35 lab=acm}
C {devices/lab_pin.sym} 1500 290 0 1 {name=l36 lab=a_p}
T {0.35 V swing at 0.6 mA} 1540 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 520 0 0 {name=R4 w=1e-06 l=3.598e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 490 0 1 {name=l37 lab=vcc}
C {devices/lab_pin.sym} 0 550 0 1 {name=l38 lab=acm}
T {0.6 V shift, ck_cmp high} 40 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 520 0 0 {name=Mc l=1u w=120u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 490 0 1 {name=l39 lab=ea}
C {devices/lab_pin.sym} 280 520 0 0 {name=l40 lab=ib}
C {devices/lab_pin.sym} 320 550 0 1 {name=l41 lab=sc}
C {devices/lab_pin.sym} 320 520 0 1 {name=l42 lab=gnd}
T {0.6 mA stage tail} 340 560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 520 0 0 {name=Rc w=6e-06 l=5.506e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 490 0 1 {name=l43 lab=sc}
C {devices/lab_pin.sym} 600 550 0 1 {name=l44 lab=gnd}
T {degeneration, ratio of Rref} 640 560 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 900 520 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 920 490 0 1 {name=l45 lab=bc}
C {devices/lab_pin.sym} 880 520 0 0 {name=l46 lab=a_p}
C {devices/lab_pin.sym} 920 550 0 1 {name=l47 lab=ck_cmp_p}
C {devices/lab_pin.sym} 920 520 0 1 {name=l48 lab=gnd}
T {ck_cmp follower} 940 560 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 520 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1220 490 0 1 {name=l49 lab=bc}
C {devices/lab_pin.sym} 1180 520 0 0 {name=l50 lab=a_n}
C {devices/lab_pin.sym} 1220 550 0 1 {name=l51 lab=ck_cmp_n}
C {devices/lab_pin.sym} 1220 520 0 1 {name=l52 lab=gnd}
T {ck_cmp follower} 1240 560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 520 0 0 {name=R5 w=1e-06 l=2.631e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1500 490 0 1 {name=l53 lab=vcc}
C {devices/lab_pin.sym} 1500 550 0 1 {name=l54 lab=bc}
T {0.45 V drop, follower Vce} 1540 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 780 0 0 {name=C2 model=cap_cmim w=1.15e-05 l=1.15e-05 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 750 0 1 {name=l55 lab=vcc}
C {devices/lab_pin.sym} 0 810 0 1 {name=l56 lab=bc}
T {holds bc over edges} 40 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 780 0 0 {name=Md l=1u w=60u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 750 0 1 {name=l57 lab=ck_cmp_p}
C {devices/lab_pin.sym} 280 780 0 0 {name=l58 lab=ib}
C {devices/lab_pin.sym} 320 810 0 1 {name=l59 lab=sd}
C {devices/lab_pin.sym} 320 780 0 1 {name=l60 lab=gnd}
T {0.3 mA, drives core clock} 340 820 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 780 0 0 {name=Rd w=3e-06 l=5.511e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 750 0 1 {name=l61 lab=sd}
C {devices/lab_pin.sym} 600 810 0 1 {name=l62 lab=gnd}
T {degeneration, ratio of Rref} 640 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 780 0 0 {name=Me l=1u w=60u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 750 0 1 {name=l63 lab=ck_cmp_n}
C {devices/lab_pin.sym} 880 780 0 0 {name=l64 lab=ib}
C {devices/lab_pin.sym} 920 810 0 1 {name=l65 lab=se}
C {devices/lab_pin.sym} 920 780 0 1 {name=l66 lab=gnd}
T {0.3 mA, drives core clock} 940 820 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 780 0 0 {name=Re w=3e-06 l=5.511e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 750 0 1 {name=l67 lab=se}
C {devices/lab_pin.sym} 1200 810 0 1 {name=l68 lab=gnd}
T {degeneration, ratio of Rref} 1240 820 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1500 780 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1520 750 0 1 {name=l69 lab=f_n}
C {devices/lab_pin.sym} 1480 780 0 0 {name=l70 lab=ck_cmp_p}
C {devices/lab_pin.sym} 1520 810 0 1 {name=l71 lab=ef}
C {devices/lab_pin.sym} 1520 780 0 1 {name=l72 lab=gnd}
T {replica of ck_ff stage} 1540 820 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 1040 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 1010 0 1 {name=l73 lab=f_p}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l74 lab=ck_cmp_n}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l75 lab=ef}
C {devices/lab_pin.sym} 20 1040 0 1 {name=l76 lab=gnd}
T {replica of ck_ff stage} 40 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 1040 0 0 {name=R6 w=1e-06 l=3.598e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 1010 0 1 {name=l77 lab=fcm}
C {devices/lab_pin.sym} 300 1070 0 1 {name=l78 lab=f_n}
T {as flip-flop R1} 340 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 1040 0 0 {name=R7 w=1e-06 l=3.598e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 1010 0 1 {name=l79 lab=fcm}
C {devices/lab_pin.sym} 600 1070 0 1 {name=l80 lab=f_p}
T {as flip-flop R2} 640 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 1040 0 0 {name=R8 w=1e-06 l=3.598e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 1010 0 1 {name=l81 lab=vcc}
C {devices/lab_pin.sym} 900 1070 0 1 {name=l82 lab=fcm}
T {as flip-flop R3} 940 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1040 0 0 {name=Mf l=1u w=60u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1010 0 1 {name=l83 lab=ef}
C {devices/lab_pin.sym} 1180 1040 0 0 {name=l84 lab=ib}
C {devices/lab_pin.sym} 1220 1070 0 1 {name=l85 lab=sf}
C {devices/lab_pin.sym} 1220 1040 0 1 {name=l86 lab=gnd}
T {0.3 mA, as ck_ff stage} 1240 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 1040 0 0 {name=Rf w=3e-06 l=5.511e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1500 1010 0 1 {name=l87 lab=sf}
C {devices/lab_pin.sym} 1500 1070 0 1 {name=l88 lab=gnd}
T {degeneration, ratio of Rref} 1540 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 1300 0 0 {name=Q9 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l89 lab=gc}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l90 lab=f_p}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l91 lab=g_p}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l92 lab=gnd}
T {replica of ck_ff follower} 40 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 1300 0 0 {name=Q10 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 320 1270 0 1 {name=l93 lab=gc}
C {devices/lab_pin.sym} 280 1300 0 0 {name=l94 lab=f_n}
C {devices/lab_pin.sym} 320 1330 0 1 {name=l95 lab=g_n}
C {devices/lab_pin.sym} 320 1300 0 1 {name=l96 lab=gnd}
T {replica of ck_ff follower} 340 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 1300 0 0 {name=R9 w=1e-06 l=1.664e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 1270 0 1 {name=l97 lab=vcc}
C {devices/lab_pin.sym} 600 1330 0 1 {name=l98 lab=gc}
T {as flip-flop R4} 640 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1300 0 0 {name=Mg l=1u w=30u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 1270 0 1 {name=l99 lab=g_p}
C {devices/lab_pin.sym} 880 1300 0 0 {name=l100 lab=ib}
C {devices/lab_pin.sym} 920 1330 0 1 {name=l101 lab=sg}
C {devices/lab_pin.sym} 920 1300 0 1 {name=l102 lab=gnd}
T {0.15 mA, as ck_ff follower} 940 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 1300 0 0 {name=Rg w=1.5e-06 l=5.522e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 1270 0 1 {name=l103 lab=sg}
C {devices/lab_pin.sym} 1200 1330 0 1 {name=l104 lab=gnd}
T {degeneration, ratio of Rref} 1240 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1300 0 0 {name=Mh l=1u w=30u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 1270 0 1 {name=l105 lab=g_n}
C {devices/lab_pin.sym} 1480 1300 0 0 {name=l106 lab=ib}
C {devices/lab_pin.sym} 1520 1330 0 1 {name=l107 lab=sh}
C {devices/lab_pin.sym} 1520 1300 0 1 {name=l108 lab=gnd}
T {0.15 mA, as ck_ff follower} 1540 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1560 0 0 {name=Rh w=1.5e-06 l=5.522e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 1530 0 1 {name=l109 lab=sh}
C {devices/lab_pin.sym} 0 1590 0 1 {name=l110 lab=gnd}
T {degeneration, ratio of Rref} 40 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 1560 0 0 {name=Q11 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 320 1530 0 1 {name=l111 lab=s_n}
C {devices/lab_pin.sym} 280 1560 0 0 {name=l112 lab=g_p}
C {devices/lab_pin.sym} 320 1590 0 1 {name=l113 lab=es}
C {devices/lab_pin.sym} 320 1560 0 1 {name=l114 lab=gnd}
T {replica of slave clock} 340 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 1560 0 0 {name=Q12 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 620 1530 0 1 {name=l115 lab=s_p}
C {devices/lab_pin.sym} 580 1560 0 0 {name=l116 lab=g_n}
C {devices/lab_pin.sym} 620 1590 0 1 {name=l117 lab=es}
C {devices/lab_pin.sym} 620 1560 0 1 {name=l118 lab=gnd}
T {replica of slave clock} 640 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 1560 0 0 {name=R10 w=1e-06 l=2.051e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 1530 0 1 {name=l119 lab=scm}
C {devices/lab_pin.sym} 900 1590 0 1 {name=l120 lab=s_n}
T {as slave load} 940 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 1560 0 0 {name=R11 w=1e-06 l=2.051e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 1530 0 1 {name=l121 lab=scm}
C {devices/lab_pin.sym} 1200 1590 0 1 {name=l122 lab=s_p}
T {as slave load} 1240 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 1560 0 0 {name=R12 w=1e-06 l=2.051e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1500 1530 0 1 {name=l123 lab=vcc}
C {devices/lab_pin.sym} 1500 1590 0 1 {name=l124 lab=scm}
T {as slave shift} 1540 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1820 0 0 {name=Mi l=1u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1790 0 1 {name=l125 lab=es}
C {devices/lab_pin.sym} -20 1820 0 0 {name=l126 lab=ib}
C {devices/lab_pin.sym} 20 1850 0 1 {name=l127 lab=si}
C {devices/lab_pin.sym} 20 1820 0 1 {name=l128 lab=gnd}
T {0.5 mA, as slave tail} 40 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 1820 0 0 {name=Ri w=5e-06 l=5.507e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 1790 0 1 {name=l129 lab=si}
C {devices/lab_pin.sym} 300 1850 0 1 {name=l130 lab=gnd}
T {degeneration, ratio of Rref} 340 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 1820 0 0 {name=Q13 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 620 1790 0 1 {name=l131 lab=ck_rz_n}
C {devices/lab_pin.sym} 580 1820 0 0 {name=l132 lab=s_p}
C {devices/lab_pin.sym} 620 1850 0 1 {name=l133 lab=er}
C {devices/lab_pin.sym} 620 1820 0 1 {name=l134 lab=gnd}
T {ck_rz stage, setup margin} 640 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 900 1820 0 0 {name=Q14 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 920 1790 0 1 {name=l135 lab=ck_rz_p}
C {devices/lab_pin.sym} 880 1820 0 0 {name=l136 lab=s_n}
C {devices/lab_pin.sym} 920 1850 0 1 {name=l137 lab=er}
C {devices/lab_pin.sym} 920 1820 0 1 {name=l138 lab=gnd}
T {ck_rz stage, setup margin} 940 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 1820 0 0 {name=R13 w=1e-06 l=3.598e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 1790 0 1 {name=l139 lab=vcc}
C {devices/lab_pin.sym} 1200 1850 0 1 {name=l140 lab=ck_rz_n}
T {0.6 V dump swing} 1240 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 1820 0 0 {name=R14 w=1e-06 l=3.598e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1500 1790 0 1 {name=l141 lab=vcc}
C {devices/lab_pin.sym} 1500 1850 0 1 {name=l142 lab=ck_rz_p}
T {0.6 V dump swing} 1540 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2080 0 0 {name=Mj l=1u w=120u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2050 0 1 {name=l143 lab=er}
C {devices/lab_pin.sym} -20 2080 0 0 {name=l144 lab=ib}
C {devices/lab_pin.sym} 20 2110 0 1 {name=l145 lab=sj}
C {devices/lab_pin.sym} 20 2080 0 1 {name=l146 lab=gnd}
T {0.6 mA output tail} 40 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 2080 0 0 {name=Rj w=6e-06 l=5.506e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 2050 0 1 {name=l147 lab=sj}
C {devices/lab_pin.sym} 300 2110 0 1 {name=l148 lab=gnd}
T {degeneration, ratio of Rref} 340 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 2080 0 0 {name=Mref l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 2050 0 1 {name=l149 lab=ib}
C {devices/lab_pin.sym} 580 2080 0 0 {name=l150 lab=ib}
C {devices/lab_pin.sym} 620 2110 0 1 {name=l151 lab=sref}
C {devices/lab_pin.sym} 620 2080 0 1 {name=l152 lab=gnd}
T {100 uA reference} 640 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 2080 0 0 {name=Rref w=1e-06 l=5.533e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 2050 0 1 {name=l153 lab=sref}
C {devices/lab_pin.sym} 900 2110 0 1 {name=l154 lab=gnd}
T {0.15 V degeneration} 940 2120 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 2080 0 0 {name=C3 m=1 value=3f}
C {devices/lab_pin.sym} 1200 2050 0 1 {name=l155 lab=a_p}
C {devices/lab_pin.sym} 1200 2110 0 1 {name=l156 lab=gnd}
T {wire load est.} 1240 2120 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 2080 0 0 {name=C4 m=1 value=3f}
C {devices/lab_pin.sym} 1500 2050 0 1 {name=l157 lab=a_n}
C {devices/lab_pin.sym} 1500 2110 0 1 {name=l158 lab=gnd}
T {wire load est.} 1540 2120 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 2340 0 0 {name=C5 m=1 value=3f}
C {devices/lab_pin.sym} 0 2310 0 1 {name=l159 lab=g_p}
C {devices/lab_pin.sym} 0 2370 0 1 {name=l160 lab=gnd}
T {wire load est.} 40 2380 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 2340 0 0 {name=C6 m=1 value=3f}
C {devices/lab_pin.sym} 300 2310 0 1 {name=l161 lab=g_n}
C {devices/lab_pin.sym} 300 2370 0 1 {name=l162 lab=gnd}
T {wire load est.} 340 2380 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 2340 0 0 {name=C7 m=1 value=3f}
C {devices/lab_pin.sym} 600 2310 0 1 {name=l163 lab=s_p}
C {devices/lab_pin.sym} 600 2370 0 1 {name=l164 lab=gnd}
T {wire load est.} 640 2380 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 2340 0 0 {name=C8 m=1 value=3f}
C {devices/lab_pin.sym} 900 2310 0 1 {name=l165 lab=s_n}
C {devices/lab_pin.sym} 900 2370 0 1 {name=l166 lab=gnd}
T {wire load est.} 940 2380 0 0 0.2 0.2 {}
