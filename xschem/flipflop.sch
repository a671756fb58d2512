v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vcc}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=gnd}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=c_p}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=c_n}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=ck_cmp_p}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=ck_cmp_n}
C {devices/opin.sym} -400 240 0 0 {name=p7 lab=q_p}
C {devices/opin.sym} -400 280 0 0 {name=p8 lab=q_n}
C {devices/ipin.sym} -400 320 0 0 {name=p9 lab=ib}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=f_n}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ck_cmp_p}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=ef}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=gnd}
T {replica of comparator latch} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l5 lab=f_p}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=ck_cmp_n}
C {devices/lab_pin.sym} 320 30 0 1 {name=l7 lab=ef}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 lab=gnd}
T {replica of comparator latch} 340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=R1 w=1e-06 l=3.598e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 -30 0 1 {name=l9 lab=fcm}
C {devices/lab_pin.sym} 600 30 0 1 {name=l10 lab=f_n}
T {0.3 V swing at 0.3 mA} 640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=R2 w=1e-06 l=3.598e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 -30 0 1 {name=l11 lab=fcm}
C {devices/lab_pin.sym} 900 30 0 1 {name=l12 lab=f_p}
T {0.3 V swing at 0.3 mA} 940 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=R3 w=1e-06 l=3.598e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 -30 0 1 {name=l13 lab=vcc}
C {devices/lab_pin.sym} 1200 30 0 1 {name=l14 lab=fcm}
T {0.3 V shift, ck_ff high} 1240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 0 0 0 {name=Ma l=1u w=60u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l15 lab=ef}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l16 lab=ib}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l17 lab=sa}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l18 lab=gnd}
T {0.3 mA replica tail} 1540 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 260 0 0 {name=Ra w=3e-06 l=5.511e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 230 0 1 {name=l19 lab=sa}
C {devices/lab_pin.sym} 0 290 0 1 {name=l20 lab=gnd}
T {degeneration, ratio of Rref} 40 300 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 260 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 320 230 0 1 {name=l21 lab=gc}
C {devices/lab_pin.sym} 280 260 0 0 {name=l22 lab=f_p}
C {devices/lab_pin.sym} 320 290 0 1 {name=l23 lab=ckf_p}
C {devices/lab_pin.sym} 320 260 0 1 {name=l24 lab=gnd}
T {ck_ff follower} 340 300 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 260 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 620 230 0 1 {name=l25 lab=gc}
C {devices/lab_pin.sym} 580 260 0 0 {name=l26 lab=f_n}
C {devices/lab_pin.sym} 620 290 0 1 {name=l27 lab=ckf_n}
C {devices/lab_pin.sym} 620 260 0 1 {name=l28 lab=gnd}
T {ck_ff follower} 640 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 260 0 0 {name=R4 w=1e-06 l=1.664e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 230 0 1 {name=l29 lab=vcc}
C {devices/lab_pin.sym} 900 290 0 1 {name=l30 lab=gc}
T {0.15 V drop, follower Vce} 940 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 260 0 0 {name=Mb l=1u w=30u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l31 lab=ckf_p}
C {devices/lab_pin.sym} 1180 260 0 0 {name=l32 lab=ib}
C {devices/lab_pin.sym} 1220 290 0 1 {name=l33 lab=sb}
C {devices/lab_pin.sym} 1220 260 0 1 {name=l34 lab=gnd}
T {0.15 mA follower} 1240 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 260 0 0 {name=Rb w=1.5e-06 l=5.522e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1500 230 0 1 {name=l35 lab=sb}
C {devices/lab_pin.sym} 1500 290 0 1 {name=l36 lab=gnd}
T {degeneration, ratio of Rref} 1540 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 520 0 0 {name=Mc l=1u w=30u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 490 0 1 {name=l37 lab=ckf_n}
C {devices/lab_pin.sym} -20 520 0 0 {name=l38 lab=ib}
C {devices/lab_pin.sym} 20 550 0 1 {name=l39 lab=sc}
C {devices/lab_pin.sym} 20 520 0 1 {name=l40 lab=gnd}
T {0.15 mA follower} 40 560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 520 0 0 {name=Rc w=1.5e-06 l=5.522e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 490 0 1 {name=l41 lab=sc}
C {devices/lab_pin.sym} 300 550 0 1 {name=l42 lab=gnd}
T {degeneration, ratio of Rref} 340 560 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 520 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 620 490 0 1 {name=l43 lab=m_n}
C {devices/lab_pin.sym} 580 520 0 0 {name=l44 lab=c_p}
C {devices/lab_pin.sym} 620 550 0 1 {name=l45 lab=emd}
C {devices/lab_pin.sym} 620 520 0 1 {name=l46 lab=gnd}
T {master data} 640 560 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 900 520 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 920 490 0 1 {name=l47 lab=m_p}
C {devices/lab_pin.sym} 880 520 0 0 {name=l48 lab=c_n}
C {devices/lab_pin.sym} 920 550 0 1 {name=l49 lab=emd}
C {devices/lab_pin.sym} 920 520 0 1 {name=l50 lab=gnd}
T {master data} 940 560 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 520 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1220 490 0 1 {name=l51 lab=m_n}
C {devices/lab_pin.sym} 1180 520 0 0 {name=l52 lab=m_p}
C {devices/lab_pin.sym} 1220 550 0 1 {name=l53 lab=emh}
C {devices/lab_pin.sym} 1220 520 0 1 {name=l54 lab=gnd}
T {master hold} 1240 560 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1500 520 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1520 490 0 1 {name=l55 lab=m_p}
C {devices/lab_pin.sym} 1480 520 0 0 {name=l56 lab=m_n}
C {devices/lab_pin.sym} 1520 550 0 1 {name=l57 lab=emh}
C {devices/lab_pin.sym} 1520 520 0 1 {name=l58 lab=gnd}
T {master hold} 1540 560 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 780 0 0 {name=Q9 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 750 0 1 {name=l59 lab=emd}
C {devices/lab_pin.sym} -20 780 0 0 {name=l60 lab=ckf_n}
C {devices/lab_pin.sym} 20 810 0 1 {name=l61 lab=emt}
C {devices/lab_pin.sym} 20 780 0 1 {name=l62 lab=gnd}
T {master clock} 40 820 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 780 0 0 {name=Q10 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 320 750 0 1 {name=l63 lab=emh}
C {devices/lab_pin.sym} 280 780 0 0 {name=l64 lab=ckf_p}
C {devices/lab_pin.sym} 320 810 0 1 {name=l65 lab=emt}
C {devices/lab_pin.sym} 320 780 0 1 {name=l66 lab=gnd}
T {master clock} 340 820 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 780 0 0 {name=R5 w=1e-06 l=2.051e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 750 0 1 {name=l67 lab=mcm}
C {devices/lab_pin.sym} 600 810 0 1 {name=l68 lab=m_n}
T {0.3 V swing at 0.5 mA} 640 820 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 780 0 0 {name=R6 w=1e-06 l=2.051e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 750 0 1 {name=l69 lab=mcm}
C {devices/lab_pin.sym} 900 810 0 1 {name=l70 lab=m_p}
T {0.3 V swing at 0.5 mA} 940 820 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 780 0 0 {name=R7 w=1e-06 l=2.051e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 750 0 1 {name=l71 lab=vcc}
C {devices/lab_pin.sym} 1200 810 0 1 {name=l72 lab=mcm}
T {0.3 V shift, slave Vbc} 1240 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 780 0 0 {name=Md l=1u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 750 0 1 {name=l73 lab=emt}
C {devices/lab_pin.sym} 1480 780 0 0 {name=l74 lab=ib}
C {devices/lab_pin.sym} 1520 810 0 1 {name=l75 lab=sd}
C {devices/lab_pin.sym} 1520 780 0 1 {name=l76 lab=gnd}
T {0.5 mA master tail} 1540 820 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1040 0 0 {name=Rd w=5e-06 l=5.507e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 1010 0 1 {name=l77 lab=sd}
C {devices/lab_pin.sym} 0 1070 0 1 {name=l78 lab=gnd}
T {degeneration, ratio of Rref} 40 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 1040 0 0 {name=Q11 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 320 1010 0 1 {name=l79 lab=s_n}
C {devices/lab_pin.sym} 280 1040 0 0 {name=l80 lab=m_p}
C {devices/lab_pin.sym} 320 1070 0 1 {name=l81 lab=esd}
C {devices/lab_pin.sym} 320 1040 0 1 {name=l82 lab=gnd}
T {slave data} 340 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 1040 0 0 {name=Q12 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 620 1010 0 1 {name=l83 lab=s_p}
C {devices/lab_pin.sym} 580 1040 0 0 {name=l84 lab=m_n}
C {devices/lab_pin.sym} 620 1070 0 1 {name=l85 lab=esd}
C {devices/lab_pin.sym} 620 1040 0 1 {name=l86 lab=gnd}
T {slave data} 640 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 900 1040 0 0 {name=Q13 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 920 1010 0 1 {name=l87 lab=s_n}
C {devices/lab_pin.sym} 880 1040 0 0 {name=l88 lab=s_p}
C {devices/lab_pin.sym} 920 1070 0 1 {name=l89 lab=esh}
C {devices/lab_pin.sym} 920 1040 0 1 {name=l90 lab=gnd}
T {slave hold} 940 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 1040 0 0 {name=Q14 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1220 1010 0 1 {name=l91 lab=s_p}
C {devices/lab_pin.sym} 1180 1040 0 0 {name=l92 lab=s_n}
C {devices/lab_pin.sym} 1220 1070 0 1 {name=l93 lab=esh}
C {devices/lab_pin.sym} 1220 1040 0 1 {name=l94 lab=gnd}
T {slave hold} 1240 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1500 1040 0 0 {name=Q15 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1520 1010 0 1 {name=l95 lab=esd}
C {devices/lab_pin.sym} 1480 1040 0 0 {name=l96 lab=ckf_p}
C {devices/lab_pin.sym} 1520 1070 0 1 {name=l97 lab=est}
C {devices/lab_pin.sym} 1520 1040 0 1 {name=l98 lab=gnd}
T {slave clock} 1540 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 1300 0 0 {name=Q16 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l99 lab=esh}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l100 lab=ckf_n}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l101 lab=est}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l102 lab=gnd}
T {slave clock} 40 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 1300 0 0 {name=R8 w=1e-06 l=2.051e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 1270 0 1 {name=l103 lab=scm}
C {devices/lab_pin.sym} 300 1330 0 1 {name=l104 lab=s_n}
T {0.3 V swing at 0.5 mA} 340 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 1300 0 0 {name=R9 w=1e-06 l=2.051e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 1270 0 1 {name=l105 lab=scm}
C {devices/lab_pin.sym} 600 1330 0 1 {name=l106 lab=s_p}
T {0.3 V swing at 0.5 mA} 640 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 1300 0 0 {name=R10 w=1e-06 l=2.051e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 1270 0 1 {name=l107 lab=vcc}
C {devices/lab_pin.sym} 900 1330 0 1 {name=l108 lab=scm}
T {0.3 V shift, DAC data level} 940 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1300 0 0 {name=Me l=1u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1270 0 1 {name=l109 lab=est}
C {devices/lab_pin.sym} 1180 1300 0 0 {name=l110 lab=ib}
C {devices/lab_pin.sym} 1220 1330 0 1 {name=l111 lab=se}
C {devices/lab_pin.sym} 1220 1300 0 1 {name=l112 lab=gnd}
T {0.5 mA slave tail} 1240 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 1300 0 0 {name=Re w=5e-06 l=5.507e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1500 1270 0 1 {name=l113 lab=se}
C {devices/lab_pin.sym} 1500 1330 0 1 {name=l114 lab=gnd}
T {degeneration, ratio of Rref} 1540 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 1560 0 0 {name=Q17 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l115 lab=oc}
C {devices/lab_pin.sym} -20 1560 0 0 {name=l116 lab=s_p}
C {devices/lab_pin.sym} 20 1590 0 1 {name=l117 lab=q_p}
C {devices/lab_pin.sym} 20 1560 0 1 {name=l118 lab=gnd}
T {matches dump follower} 40 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 1560 0 0 {name=Q18 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 320 1530 0 1 {name=l119 lab=oc}
C {devices/lab_pin.sym} 280 1560 0 0 {name=l120 lab=s_n}
C {devices/lab_pin.sym} 320 1590 0 1 {name=l121 lab=q_n}
C {devices/lab_pin.sym} 320 1560 0 1 {name=l122 lab=gnd}
T {matches dump follower} 340 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 1560 0 0 {name=R11 w=1e-06 l=1.664e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 1530 0 1 {name=l123 lab=vcc}
C {devices/lab_pin.sym} 600 1590 0 1 {name=l124 lab=oc}
T {0.2 V drop, follower Vce} 640 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1560 0 0 {name=Mf l=1u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 1530 0 1 {name=l125 lab=q_p}
C {devices/lab_pin.sym} 880 1560 0 0 {name=l126 lab=ib}
C {devices/lab_pin.sym} 920 1590 0 1 {name=l127 lab=sf}
C {devices/lab_pin.sym} 920 1560 0 1 {name=l128 lab=gnd}
T {0.2 mA, as dump follower} 940 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 1560 0 0 {name=Rf w=2e-06 l=5.516e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 1530 0 1 {name=l129 lab=sf}
C {devices/lab_pin.sym} 1200 1590 0 1 {name=l130 lab=gnd}
T {degeneration, ratio of Rref} 1240 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1560 0 0 {name=Mg l=1u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 1530 0 1 {name=l131 lab=q_n}
C {devices/lab_pin.sym} 1480 1560 0 0 {name=l132 lab=ib}
C {devices/lab_pin.sym} 1520 1590 0 1 {name=l133 lab=sg}
C {devices/lab_pin.sym} 1520 1560 0 1 {name=l134 lab=gnd}
T {0.2 mA, as dump follower} 1540 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1820 0 0 {name=Rg w=2e-06 l=5.516e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 1790 0 1 {name=l135 lab=sg}
C {devices/lab_pin.sym} 0 1850 0 1 {name=l136 lab=gnd}
T {degeneration, ratio of Rref} 40 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1820 0 0 {name=Mref l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 1790 0 1 {name=l137 lab=ib}
C {devices/lab_pin.sym} 280 1820 0 0 {name=l138 lab=ib}
C {devices/lab_pin.sym} 320 1850 0 1 {name=l139 lab=sref}
C {devices/lab_pin.sym} 320 1820 0 1 {name=l140 lab=gnd}
T {100 uA reference} 340 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 1820 0 0 {name=Rref w=1e-06 l=5.533e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 1790 0 1 {name=l141 lab=sref}
C {devices/lab_pin.sym} 600 1850 0 1 {name=l142 lab=gnd}
T {0.15 V degeneration} 640 1860 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 1820 0 0 {name=C1 m=1 value=3f}
C {devices/lab_pin.sym} 900 1790 0 1 {name=l143 lab=ckf_p}
C {devices/lab_pin.sym} 900 1850 0 1 {name=l144 lab=gnd}
T {wire load est.} 940 1860 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 1820 0 0 {name=C2 m=1 value=3f}
C {devices/lab_pin.sym} 1200 1790 0 1 {name=l145 lab=ckf_n}
C {devices/lab_pin.sym} 1200 1850 0 1 {name=l146 lab=gnd}
T {wire load est.} 1240 1860 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 1820 0 0 {name=C3 m=1 value=3f}
C {devices/lab_pin.sym} 1500 1790 0 1 {name=l147 lab=m_p}
C {devices/lab_pin.sym} 1500 1850 0 1 {name=l148 lab=gnd}
T {wire load est.} 1540 1860 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 2080 0 0 {name=C4 m=1 value=3f}
C {devices/lab_pin.sym} 0 2050 0 1 {name=l149 lab=m_n}
C {devices/lab_pin.sym} 0 2110 0 1 {name=l150 lab=gnd}
T {wire load est.} 40 2120 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 2080 0 0 {name=C5 m=1 value=3f}
C {devices/lab_pin.sym} 300 2050 0 1 {name=l151 lab=s_p}
C {devices/lab_pin.sym} 300 2110 0 1 {name=l152 lab=gnd}
T {wire load est.} 340 2120 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 2080 0 0 {name=C6 m=1 value=3f}
C {devices/lab_pin.sym} 600 2050 0 1 {name=l153 lab=s_n}
C {devices/lab_pin.sym} 600 2110 0 1 {name=l154 lab=gnd}
T {wire load est.} 640 2120 0 0 0.2 0.2 {}
