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
C {devices/opin.sym} -400 240 0 0 {name=p7 lab=d_p}
C {devices/opin.sym} -400 280 0 0 {name=p8 lab=d_n}
C {devices/opin.sym} -400 320 0 0 {name=p9 lab=q_p}
C {devices/opin.sym} -400 360 0 0 {name=p10 lab=q_n}
C {devices/ipin.sym} -400 400 0 0 {name=p11 lab=ib}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=e_n}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ck_cmp_p}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=ee}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=gnd}
T {replica of comparator preamp} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l5 lab=e_p}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=ck_cmp_n}
C {devices/lab_pin.sym} 320 30 0 1 {name=l7 lab=ee}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 lab=gnd}
T {replica of comparator preamp} 340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=R13 w=1e-06 l=5.533e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 -30 0 1 {name=l9 lab=ecm}
C {devices/lab_pin.sym} 600 30 0 1 {name=l10 lab=e_n}
T {sets ck_ff delay} 640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=R14 w=1e-06 l=5.533e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 -30 0 1 {name=l11 lab=ecm}
C {devices/lab_pin.sym} 900 30 0 1 {name=l12 lab=e_p}
T {sets ck_ff delay} 940 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=R15 w=1e-06 l=25.5e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 -30 0 1 {name=l13 lab=vcc}
C {devices/lab_pin.sym} 1200 30 0 1 {name=l14 lab=ecm}
T {Q1 Q2 Vce at -40 C} 1240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 0 0 0 {name=Mj l=1u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l15 lab=ee}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l16 lab=ib}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l17 lab=sj}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l18 lab=gnd}
T {0.2 mA replica tail} 1540 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 260 0 0 {name=Rj w=2e-06 l=5.516e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 230 0 1 {name=l19 lab=sj}
C {devices/lab_pin.sym} 0 290 0 1 {name=l20 lab=gnd}
T {degeneration, ratio of Rref} 40 300 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 260 0 0 {name=Q21 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 320 230 0 1 {name=l21 lab=f_n}
C {devices/lab_pin.sym} 280 260 0 0 {name=l22 lab=e_p}
C {devices/lab_pin.sym} 320 290 0 1 {name=l23 lab=ef}
C {devices/lab_pin.sym} 320 260 0 1 {name=l24 lab=gnd}
T {replica of comparator latch} 340 300 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 260 0 0 {name=Q22 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 620 230 0 1 {name=l25 lab=f_p}
C {devices/lab_pin.sym} 580 260 0 0 {name=l26 lab=e_n}
C {devices/lab_pin.sym} 620 290 0 1 {name=l27 lab=ef}
C {devices/lab_pin.sym} 620 260 0 1 {name=l28 lab=gnd}
T {replica of comparator latch} 640 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 260 0 0 {name=R1 w=1e-06 l=3.69e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 230 0 1 {name=l29 lab=fcm}
C {devices/lab_pin.sym} 900 290 0 1 {name=l30 lab=f_n}
T {0.3 V swing, sets ck_ff delay} 940 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 260 0 0 {name=R2 w=1e-06 l=3.69e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 230 0 1 {name=l31 lab=fcm}
C {devices/lab_pin.sym} 1200 290 0 1 {name=l32 lab=f_p}
T {0.3 V swing, sets ck_ff delay} 1240 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 260 0 0 {name=R3 w=1e-06 l=14.7e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1500 230 0 1 {name=l33 lab=vcc}
C {devices/lab_pin.sym} 1500 290 0 1 {name=l34 lab=fcm}
T {f level for the clock pairs, saturates Q9 at 85 C} 1540 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 520 0 0 {name=Ma l=1u w=60u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 490 0 1 {name=l35 lab=ef}
C {devices/lab_pin.sym} -20 520 0 0 {name=l36 lab=ib}
C {devices/lab_pin.sym} 20 550 0 1 {name=l37 lab=sa}
C {devices/lab_pin.sym} 20 520 0 1 {name=l38 lab=gnd}
T {0.3 mA, drives both clock pairs} 40 560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 520 0 0 {name=Ra w=2e-06 l=3.677e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 490 0 1 {name=l39 lab=sa}
C {devices/lab_pin.sym} 300 550 0 1 {name=l40 lab=gnd}
T {degeneration, ratio of Rref} 340 560 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 900 780 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 920 750 0 1 {name=l63 lab=m_n}
C {devices/lab_pin.sym} 880 780 0 0 {name=l64 lab=c_p}
C {devices/lab_pin.sym} 920 810 0 1 {name=l65 lab=emd}
C {devices/lab_pin.sym} 920 780 0 1 {name=l66 lab=gnd}
T {master data} 940 820 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 780 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1220 750 0 1 {name=l67 lab=m_p}
C {devices/lab_pin.sym} 1180 780 0 0 {name=l68 lab=c_n}
C {devices/lab_pin.sym} 1220 810 0 1 {name=l69 lab=emd}
C {devices/lab_pin.sym} 1220 780 0 1 {name=l70 lab=gnd}
T {master data} 1240 820 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1500 780 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1520 750 0 1 {name=l71 lab=m_n}
C {devices/lab_pin.sym} 1480 780 0 0 {name=l72 lab=m_p}
C {devices/lab_pin.sym} 1520 810 0 1 {name=l73 lab=emh}
C {devices/lab_pin.sym} 1520 780 0 1 {name=l74 lab=gnd}
T {master hold} 1540 820 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 1040 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 1010 0 1 {name=l75 lab=m_p}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l76 lab=m_n}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l77 lab=emh}
C {devices/lab_pin.sym} 20 1040 0 1 {name=l78 lab=gnd}
T {master hold} 40 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 1040 0 0 {name=Q9 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 320 1010 0 1 {name=l79 lab=emd}
C {devices/lab_pin.sym} 280 1040 0 0 {name=l80 lab=f_n}
C {devices/lab_pin.sym} 320 1070 0 1 {name=l81 lab=emt}
C {devices/lab_pin.sym} 320 1040 0 1 {name=l82 lab=gnd}
T {master clock} 340 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 1040 0 0 {name=Q10 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 620 1010 0 1 {name=l83 lab=emh}
C {devices/lab_pin.sym} 580 1040 0 0 {name=l84 lab=f_p}
C {devices/lab_pin.sym} 620 1070 0 1 {name=l85 lab=emt}
C {devices/lab_pin.sym} 620 1040 0 1 {name=l86 lab=gnd}
T {master clock} 640 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 1040 0 0 {name=R5 w=1e-06 l=2.051e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 1010 0 1 {name=l87 lab=mcm}
C {devices/lab_pin.sym} 900 1070 0 1 {name=l88 lab=m_n}
T {0.3 V swing at 0.5 mA} 940 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 1040 0 0 {name=R6 w=1e-06 l=2.051e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 1010 0 1 {name=l89 lab=mcm}
C {devices/lab_pin.sym} 1200 1070 0 1 {name=l90 lab=m_p}
T {0.3 V swing at 0.5 mA} 1240 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 1040 0 0 {name=R7 w=1e-06 l=2.051e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1500 1010 0 1 {name=l91 lab=vcc}
C {devices/lab_pin.sym} 1500 1070 0 1 {name=l92 lab=mcm}
T {0.3 V shift, slave Vbc} 1540 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1300 0 0 {name=Md l=1u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l93 lab=emt}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l94 lab=ib}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l95 lab=sd}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l96 lab=gnd}
T {0.5 mA master tail} 40 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 1300 0 0 {name=Rd w=5e-06 l=5.507e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 1270 0 1 {name=l97 lab=sd}
C {devices/lab_pin.sym} 300 1330 0 1 {name=l98 lab=gnd}
T {degeneration, ratio of Rref} 340 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 1300 0 0 {name=Q11 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 620 1270 0 1 {name=l99 lab=s_n}
C {devices/lab_pin.sym} 580 1300 0 0 {name=l100 lab=m_p}
C {devices/lab_pin.sym} 620 1330 0 1 {name=l101 lab=esd}
C {devices/lab_pin.sym} 620 1300 0 1 {name=l102 lab=gnd}
T {slave data} 640 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 900 1300 0 0 {name=Q12 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 920 1270 0 1 {name=l103 lab=s_p}
C {devices/lab_pin.sym} 880 1300 0 0 {name=l104 lab=m_n}
C {devices/lab_pin.sym} 920 1330 0 1 {name=l105 lab=esd}
C {devices/lab_pin.sym} 920 1300 0 1 {name=l106 lab=gnd}
T {slave data} 940 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 1300 0 0 {name=Q13 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1220 1270 0 1 {name=l107 lab=s_n}
C {devices/lab_pin.sym} 1180 1300 0 0 {name=l108 lab=s_p}
C {devices/lab_pin.sym} 1220 1330 0 1 {name=l109 lab=esh}
C {devices/lab_pin.sym} 1220 1300 0 1 {name=l110 lab=gnd}
T {slave hold} 1240 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1500 1300 0 0 {name=Q14 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1520 1270 0 1 {name=l111 lab=s_p}
C {devices/lab_pin.sym} 1480 1300 0 0 {name=l112 lab=s_n}
C {devices/lab_pin.sym} 1520 1330 0 1 {name=l113 lab=esh}
C {devices/lab_pin.sym} 1520 1300 0 1 {name=l114 lab=gnd}
T {slave hold} 1540 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 1560 0 0 {name=Q15 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l115 lab=esd}
C {devices/lab_pin.sym} -20 1560 0 0 {name=l116 lab=f_p}
C {devices/lab_pin.sym} 20 1590 0 1 {name=l117 lab=est}
C {devices/lab_pin.sym} 20 1560 0 1 {name=l118 lab=gnd}
T {slave clock} 40 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 1560 0 0 {name=Q16 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 320 1530 0 1 {name=l119 lab=esh}
C {devices/lab_pin.sym} 280 1560 0 0 {name=l120 lab=f_n}
C {devices/lab_pin.sym} 320 1590 0 1 {name=l121 lab=est}
C {devices/lab_pin.sym} 320 1560 0 1 {name=l122 lab=gnd}
T {slave clock} 340 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 1560 0 0 {name=R8 w=1e-06 l=2.051e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 1530 0 1 {name=l123 lab=scm}
C {devices/lab_pin.sym} 600 1590 0 1 {name=l124 lab=s_n}
T {0.3 V swing at 0.5 mA} 640 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 1560 0 0 {name=R9 w=1e-06 l=2.051e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 1530 0 1 {name=l125 lab=scm}
C {devices/lab_pin.sym} 900 1590 0 1 {name=l126 lab=s_p}
T {0.3 V swing at 0.5 mA} 940 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 1560 0 0 {name=R10 w=1e-06 l=2.051e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 1530 0 1 {name=l127 lab=vcc}
C {devices/lab_pin.sym} 1200 1590 0 1 {name=l128 lab=scm}
T {0.3 V shift, DAC data level} 1240 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1560 0 0 {name=Me l=1u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 1530 0 1 {name=l129 lab=est}
C {devices/lab_pin.sym} 1480 1560 0 0 {name=l130 lab=ib}
C {devices/lab_pin.sym} 1520 1590 0 1 {name=l131 lab=se}
C {devices/lab_pin.sym} 1520 1560 0 1 {name=l132 lab=gnd}
T {0.5 mA slave tail} 1540 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1820 0 0 {name=Re w=5e-06 l=5.507e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 1790 0 1 {name=l133 lab=se}
C {devices/lab_pin.sym} 0 1850 0 1 {name=l134 lab=gnd}
T {degeneration, ratio of Rref} 40 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 1820 0 0 {name=Q17 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 320 1790 0 1 {name=l135 lab=oc}
C {devices/lab_pin.sym} 280 1820 0 0 {name=l136 lab=s_p}
C {devices/lab_pin.sym} 320 1850 0 1 {name=l137 lab=d_p}
C {devices/lab_pin.sym} 320 1820 0 1 {name=l138 lab=gnd}
T {matches dump follower} 340 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 1820 0 0 {name=Q18 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 620 1790 0 1 {name=l139 lab=oc}
C {devices/lab_pin.sym} 580 1820 0 0 {name=l140 lab=s_n}
C {devices/lab_pin.sym} 620 1850 0 1 {name=l141 lab=d_n}
C {devices/lab_pin.sym} 620 1820 0 1 {name=l142 lab=gnd}
T {matches dump follower} 640 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 1820 0 0 {name=R11 w=2e-06 l=1.273e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 1790 0 1 {name=l143 lab=vcc}
C {devices/lab_pin.sym} 900 1850 0 1 {name=l144 lab=oc}
T {0.2 V drop, follower Vce} 940 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1820 0 0 {name=Mf l=1u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1790 0 1 {name=l145 lab=d_p}
C {devices/lab_pin.sym} 1180 1820 0 0 {name=l146 lab=ib}
C {devices/lab_pin.sym} 1220 1850 0 1 {name=l147 lab=sf}
C {devices/lab_pin.sym} 1220 1820 0 1 {name=l148 lab=gnd}
T {0.5 mA, fast fall into DAC} 1240 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 1820 0 0 {name=Rf w=5e-06 l=5.507e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1500 1790 0 1 {name=l149 lab=sf}
C {devices/lab_pin.sym} 1500 1850 0 1 {name=l150 lab=gnd}
T {degeneration, ratio of Rref} 1540 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2080 0 0 {name=Mg l=1u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2050 0 1 {name=l151 lab=d_n}
C {devices/lab_pin.sym} -20 2080 0 0 {name=l152 lab=ib}
C {devices/lab_pin.sym} 20 2110 0 1 {name=l153 lab=sg}
C {devices/lab_pin.sym} 20 2080 0 1 {name=l154 lab=gnd}
T {0.5 mA, fast fall into DAC} 40 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 2080 0 0 {name=Rg w=5e-06 l=5.507e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 2050 0 1 {name=l155 lab=sg}
C {devices/lab_pin.sym} 300 2110 0 1 {name=l156 lab=gnd}
T {degeneration, ratio of Rref} 340 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 2080 0 0 {name=Q19 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 620 2050 0 1 {name=l157 lab=uc}
C {devices/lab_pin.sym} 580 2080 0 0 {name=l158 lab=s_p}
C {devices/lab_pin.sym} 620 2110 0 1 {name=l159 lab=q_p}
C {devices/lab_pin.sym} 620 2080 0 1 {name=l160 lab=gnd}
T {output buffer drive} 640 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 900 2080 0 0 {name=Q20 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 920 2050 0 1 {name=l161 lab=uc}
C {devices/lab_pin.sym} 880 2080 0 0 {name=l162 lab=s_n}
C {devices/lab_pin.sym} 920 2110 0 1 {name=l163 lab=q_n}
C {devices/lab_pin.sym} 920 2080 0 1 {name=l164 lab=gnd}
T {output buffer drive} 940 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 2080 0 0 {name=R12 w=1e-06 l=1.664e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 2050 0 1 {name=l165 lab=vcc}
C {devices/lab_pin.sym} 1200 2110 0 1 {name=l166 lab=uc}
T {0.2 V drop, follower Vce} 1240 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 2080 0 0 {name=Mh l=1u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 2050 0 1 {name=l167 lab=q_p}
C {devices/lab_pin.sym} 1480 2080 0 0 {name=l168 lab=ib}
C {devices/lab_pin.sym} 1520 2110 0 1 {name=l169 lab=sh}
C {devices/lab_pin.sym} 1520 2080 0 1 {name=l170 lab=gnd}
T {0.2 mA into 50 fF} 1540 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2340 0 0 {name=Rh w=2e-06 l=5.516e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 2310 0 1 {name=l171 lab=sh}
C {devices/lab_pin.sym} 0 2370 0 1 {name=l172 lab=gnd}
T {degeneration, ratio of Rref} 40 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 2340 0 0 {name=Mi l=1u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 2310 0 1 {name=l173 lab=q_n}
C {devices/lab_pin.sym} 280 2340 0 0 {name=l174 lab=ib}
C {devices/lab_pin.sym} 320 2370 0 1 {name=l175 lab=si}
C {devices/lab_pin.sym} 320 2340 0 1 {name=l176 lab=gnd}
T {0.2 mA into 50 fF} 340 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 2340 0 0 {name=Ri w=2e-06 l=5.516e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 2310 0 1 {name=l177 lab=si}
C {devices/lab_pin.sym} 600 2370 0 1 {name=l178 lab=gnd}
T {degeneration, ratio of Rref} 640 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 2340 0 0 {name=Mref l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 2310 0 1 {name=l179 lab=ib}
C {devices/lab_pin.sym} 880 2340 0 0 {name=l180 lab=ib}
C {devices/lab_pin.sym} 920 2370 0 1 {name=l181 lab=sref}
C {devices/lab_pin.sym} 920 2340 0 1 {name=l182 lab=gnd}
T {100 uA reference} 940 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 2340 0 0 {name=Rref w=1e-06 l=5.533e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 2310 0 1 {name=l183 lab=sref}
C {devices/lab_pin.sym} 1200 2370 0 1 {name=l184 lab=gnd}
T {0.15 V degeneration} 1240 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 2340 0 0 {name=Cref model=cap_cmim w=1.83e-05 l=1.83e-05 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 2310 0 1 {name=l185 lab=ib}
C {devices/lab_pin.sym} 1500 2370 0 1 {name=l186 lab=gnd}
T {holds tail gates at edges} 1540 2380 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 2600 0 0 {name=C1 m=1 value=3f}
C {devices/lab_pin.sym} 0 2570 0 1 {name=l187 lab=f_p}
C {devices/lab_pin.sym} 0 2630 0 1 {name=l188 lab=gnd}
T {wire load est.} 40 2640 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 2600 0 0 {name=C2 m=1 value=3f}
C {devices/lab_pin.sym} 300 2570 0 1 {name=l189 lab=f_n}
C {devices/lab_pin.sym} 300 2630 0 1 {name=l190 lab=gnd}
T {wire load est.} 340 2640 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 2600 0 0 {name=C3 m=1 value=3f}
C {devices/lab_pin.sym} 600 2570 0 1 {name=l191 lab=m_p}
C {devices/lab_pin.sym} 600 2630 0 1 {name=l192 lab=gnd}
T {wire load est.} 640 2640 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 2600 0 0 {name=C4 m=1 value=3f}
C {devices/lab_pin.sym} 900 2570 0 1 {name=l193 lab=m_n}
C {devices/lab_pin.sym} 900 2630 0 1 {name=l194 lab=gnd}
T {wire load est.} 940 2640 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 2600 0 0 {name=C5 m=1 value=3f}
C {devices/lab_pin.sym} 1200 2570 0 1 {name=l195 lab=s_p}
C {devices/lab_pin.sym} 1200 2630 0 1 {name=l196 lab=gnd}
T {wire load est.} 1240 2640 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 2600 0 0 {name=C6 m=1 value=3f}
C {devices/lab_pin.sym} 1500 2570 0 1 {name=l197 lab=s_n}
C {devices/lab_pin.sym} 1500 2630 0 1 {name=l198 lab=gnd}
T {wire load est.} 1540 2640 0 0 0.2 0.2 {}
