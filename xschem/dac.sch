v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vcc}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=gnd}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=d_p}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=d_n}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=ck_rz_p}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=ck_rz_n}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=x1_p}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=x1_n}
C {devices/ipin.sym} -400 320 0 0 {name=p9 lab=iz}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=zc}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ck_rz_n}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=dump}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=gnd}
T {matches data followers} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=R1 w=1e-06 l=1.277e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 -30 0 1 {name=l5 lab=vcc}
C {devices/lab_pin.sym} 300 30 0 1 {name=l6 lab=zc}
T {0.2 V drop, follower Vce} 340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=M1 l=2u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l7 lab=dump}
C {devices/lab_pin.sym} 580 0 0 0 {name=l8 lab=nx}
C {devices/lab_pin.sym} 620 30 0 1 {name=l9 lab=s1}
C {devices/lab_pin.sym} 620 0 0 1 {name=l10 lab=gnd}
T {0.5 mA, as data followers} 640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=R2 w=5e-06 l=9.357e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 -30 0 1 {name=l11 lab=s1}
C {devices/lab_pin.sym} 900 30 0 1 {name=l12 lab=gnd}
T {degeneration, ratio of R3} 940 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l13 lab=x1_n}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 lab=d_p}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l15 lab=ea}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l16 lab=gnd}
T {data, half A} 1240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1500 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l17 lab=x1_p}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l18 lab=d_n}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l19 lab=ea}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l20 lab=gnd}
T {data, half A} 1540 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 260 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 230 0 1 {name=l21 lab=x1_p}
C {devices/lab_pin.sym} -20 260 0 0 {name=l22 lab=dump}
C {devices/lab_pin.sym} 20 290 0 1 {name=l23 lab=ea}
C {devices/lab_pin.sym} 20 260 0 1 {name=l24 lab=gnd}
T {dump to x1_p} 40 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 260 0 0 {name=M2 l=0.5u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 230 0 1 {name=l25 lab=ea}
C {devices/lab_pin.sym} 280 260 0 0 {name=l26 lab=iz}
C {devices/lab_pin.sym} 320 290 0 1 {name=l27 lab=ta}
C {devices/lab_pin.sym} 320 260 0 1 {name=l28 lab=gnd}
T {cascode, supply rejection} 340 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 260 0 0 {name=M3 l=2u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 230 0 1 {name=l29 lab=ta}
C {devices/lab_pin.sym} 580 260 0 0 {name=l30 lab=nx}
C {devices/lab_pin.sym} 620 290 0 1 {name=l31 lab=sa}
C {devices/lab_pin.sym} 620 260 0 1 {name=l32 lab=gnd}
T {0.4 mA, large area: matching} 640 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 260 0 0 {name=R4 w=4e-06 l=9.36e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 230 0 1 {name=l33 lab=sa}
C {devices/lab_pin.sym} 900 290 0 1 {name=l34 lab=gnd}
T {0.25 V degeneration} 940 300 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 260 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l35 lab=x1_n}
C {devices/lab_pin.sym} 1180 260 0 0 {name=l36 lab=d_p}
C {devices/lab_pin.sym} 1220 290 0 1 {name=l37 lab=eb}
C {devices/lab_pin.sym} 1220 260 0 1 {name=l38 lab=gnd}
T {data, half B} 1240 300 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1500 260 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1520 230 0 1 {name=l39 lab=x1_p}
C {devices/lab_pin.sym} 1480 260 0 0 {name=l40 lab=d_n}
C {devices/lab_pin.sym} 1520 290 0 1 {name=l41 lab=eb}
C {devices/lab_pin.sym} 1520 260 0 1 {name=l42 lab=gnd}
T {data, half B} 1540 300 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 520 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 490 0 1 {name=l43 lab=x1_n}
C {devices/lab_pin.sym} -20 520 0 0 {name=l44 lab=dump}
C {devices/lab_pin.sym} 20 550 0 1 {name=l45 lab=eb}
C {devices/lab_pin.sym} 20 520 0 1 {name=l46 lab=gnd}
T {dump to x1_n} 40 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 520 0 0 {name=M4 l=0.5u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 490 0 1 {name=l47 lab=eb}
C {devices/lab_pin.sym} 280 520 0 0 {name=l48 lab=iz}
C {devices/lab_pin.sym} 320 550 0 1 {name=l49 lab=tb}
C {devices/lab_pin.sym} 320 520 0 1 {name=l50 lab=gnd}
T {cascode, supply rejection} 340 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 520 0 0 {name=M5 l=2u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 490 0 1 {name=l51 lab=tb}
C {devices/lab_pin.sym} 580 520 0 0 {name=l52 lab=nx}
C {devices/lab_pin.sym} 620 550 0 1 {name=l53 lab=sb}
C {devices/lab_pin.sym} 620 520 0 1 {name=l54 lab=gnd}
T {0.4 mA, large area: matching} 640 560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 520 0 0 {name=R5 w=4e-06 l=9.36e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 490 0 1 {name=l55 lab=sb}
C {devices/lab_pin.sym} 900 550 0 1 {name=l56 lab=gnd}
T {0.25 V degeneration} 940 560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 520 0 0 {name=R6 w=1e-06 l=1.134e-05 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 490 0 1 {name=l57 lab=iz}
C {devices/lab_pin.sym} 1200 550 0 1 {name=l58 lab=nx}
T {0.3 V, sets tail Vds} 1240 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 520 0 0 {name=M6 l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 490 0 1 {name=l59 lab=nw}
C {devices/lab_pin.sym} 1480 520 0 0 {name=l60 lab=nx}
C {devices/lab_pin.sym} 1520 550 0 1 {name=l61 lab=sr}
C {devices/lab_pin.sym} 1520 520 0 1 {name=l62 lab=gnd}
T {100 uA reference} 1540 560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 780 0 0 {name=R3 w=1e-06 l=9.402e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 750 0 1 {name=l63 lab=sr}
C {devices/lab_pin.sym} 0 810 0 1 {name=l64 lab=gnd}
T {0.25 V degeneration} 40 820 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 780 0 0 {name=C2 model=cap_cmim w=1.83e-05 l=1.83e-05 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 750 0 1 {name=l65 lab=nx}
C {devices/lab_pin.sym} 300 810 0 1 {name=l66 lab=gnd}
T {holds tail gates at edges} 340 820 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 780 0 0 {name=C3 model=cap_cmim w=1.83e-05 l=1.83e-05 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 750 0 1 {name=l67 lab=iz}
C {devices/lab_pin.sym} 600 810 0 1 {name=l68 lab=gnd}
T {holds cascode gates} 640 820 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 780 0 0 {name=C1 m=1 value=5f}
C {devices/lab_pin.sym} 900 750 0 1 {name=l69 lab=dump}
C {devices/lab_pin.sym} 900 810 0 1 {name=l70 lab=gnd}
T {wire load est.} 940 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 780 0 0 {name=M7 l=0.5u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 750 0 1 {name=l71 lab=nx}
C {devices/lab_pin.sym} 1180 780 0 0 {name=l72 lab=iz}
C {devices/lab_pin.sym} 1220 810 0 1 {name=l73 lab=nw}
C {devices/lab_pin.sym} 1220 780 0 1 {name=l74 lab=gnd}
T {as M2 at 1/4, tail Vds match} 1240 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 780 0 0 {name=M8 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 750 0 1 {name=l75 lab=iz}
C {devices/lab_pin.sym} 1480 780 0 0 {name=l76 lab=iz}
C {devices/lab_pin.sym} 1520 810 0 1 {name=l77 lab=nx}
C {devices/lab_pin.sym} 1520 780 0 1 {name=l78 lab=gnd}
T {start-up path, off in use} 1540 820 0 0 0.2 0.2 {}
