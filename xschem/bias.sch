v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=a}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=a}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=gnd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=gnd}
T {unit side of the 1:8} 60 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 420 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l5 lab=a}
C {devices/lab_pin.sym} 400 0 0 0 {name=l6 lab=a}
C {devices/lab_pin.sym} 440 30 0 1 {name=l7 lab=gnd}
C {devices/lab_pin.sym} 440 0 0 1 {name=l8 lab=gnd}
T {unit side of the 1:8} 480 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 840 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=4}
C {devices/lab_pin.sym} 860 -30 0 1 {name=l9 lab=c8}
C {devices/lab_pin.sym} 820 0 0 0 {name=l10 lab=c8}
C {devices/lab_pin.sym} 860 30 0 1 {name=l11 lab=gnd}
C {devices/lab_pin.sym} 860 0 0 1 {name=l12 lab=gnd}
T {8x side, 4 x Nx=4} 900 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1260 0 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=4}
C {devices/lab_pin.sym} 1280 -30 0 1 {name=l13 lab=c8}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l14 lab=c8}
C {devices/lab_pin.sym} 1280 30 0 1 {name=l15 lab=gnd}
C {devices/lab_pin.sym} 1280 0 0 1 {name=l16 lab=gnd}
T {8x side, 4 x Nx=4} 1320 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1680 0 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=4}
C {devices/lab_pin.sym} 1700 -30 0 1 {name=l17 lab=c8}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l18 lab=c8}
C {devices/lab_pin.sym} 1700 30 0 1 {name=l19 lab=gnd}
C {devices/lab_pin.sym} 1700 0 0 1 {name=l20 lab=gnd}
T {8x side, 4 x Nx=4} 1740 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2100 0 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=4}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l21 lab=c8}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l22 lab=c8}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l23 lab=gnd}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l24 lab=gnd}
T {8x side, 4 x Nx=4} 2160 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2520 0 0 0 {name=R1 w=1e-6 l=20.4e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2520 -30 0 1 {name=l25 lab=b}
C {devices/lab_pin.sym} 2520 30 0 1 {name=l26 lab=c8}
T {Delta-Vbe: 10 uA PTAT} 2580 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2940 0 0 0 {name=R2 w=1e-6 l=92e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2940 -30 0 1 {name=l27 lab=a}
C {devices/lab_pin.sym} 2940 30 0 1 {name=l28 lab=gnd}
T {Vbe/R: flat branch} 3000 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 320 0 0 {name=R3 w=1e-6 l=92e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 290 0 1 {name=l29 lab=b}
C {devices/lab_pin.sym} 0 350 0 1 {name=l30 lab=gnd}
T {Vbe/R: flat branch} 60 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 320 0 0 {name=M1 l=1u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 290 0 1 {name=l31 lab=s1a}
C {devices/lab_pin.sym} 400 320 0 0 {name=l32 lab=vgz}
C {devices/lab_pin.sym} 440 350 0 1 {name=l33 lab=a}
C {devices/lab_pin.sym} 440 320 0 1 {name=l34 lab=vcc}
T {core branch, 40 uA} 480 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 320 0 0 {name=M2 l=1u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 290 0 1 {name=l35 lab=s2a}
C {devices/lab_pin.sym} 820 320 0 0 {name=l36 lab=vgz}
C {devices/lab_pin.sym} 860 350 0 1 {name=l37 lab=b}
C {devices/lab_pin.sym} 860 320 0 1 {name=l38 lab=vcc}
T {core branch, 40 uA} 900 260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 320 0 0 {name=R6 w=1e-6 l=40e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1260 290 0 1 {name=l39 lab=vcc}
C {devices/lab_pin.sym} 1260 350 0 1 {name=l40 lab=s1a}
T {0.4 V degeneration} 1320 260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 320 0 0 {name=R7 w=1e-6 l=40e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1680 290 0 1 {name=l41 lab=vcc}
C {devices/lab_pin.sym} 1680 350 0 1 {name=l42 lab=s2a}
T {0.4 V degeneration} 1740 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 320 0 0 {name=M5 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 290 0 1 {name=l43 lab=vcc}
C {devices/lab_pin.sym} 2080 320 0 0 {name=l44 lab=en_bias_b}
C {devices/lab_pin.sym} 2120 350 0 1 {name=l45 lab=s5a}
C {devices/lab_pin.sym} 2120 320 0 1 {name=l46 lab=vcc}
T {tail switch} 2160 260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2520 320 0 0 {name=R9 w=1e-6 l=95e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2520 290 0 1 {name=l47 lab=s5a}
C {devices/lab_pin.sym} 2520 350 0 1 {name=l48 lab=s}
T {tail near 37 uA, any state} 2580 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2940 320 0 0 {name=M3 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2960 290 0 1 {name=l49 lab=s}
C {devices/lab_pin.sym} 2920 320 0 0 {name=l50 lab=a}
C {devices/lab_pin.sym} 2960 350 0 1 {name=l51 lab=n1}
C {devices/lab_pin.sym} 2960 320 0 1 {name=l52 lab=vcc}
T {input pair, long for gain} 3000 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 640 0 0 {name=M4 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 610 0 1 {name=l53 lab=s}
C {devices/lab_pin.sym} -20 640 0 0 {name=l54 lab=b}
C {devices/lab_pin.sym} 20 670 0 1 {name=l55 lab=x}
C {devices/lab_pin.sym} 20 640 0 1 {name=l56 lab=vcc}
T {input pair, long for gain} 60 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 640 0 0 {name=M6 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 610 0 1 {name=l57 lab=n1}
C {devices/lab_pin.sym} 400 640 0 0 {name=l58 lab=n1}
C {devices/lab_pin.sym} 440 670 0 1 {name=l59 lab=gnd}
C {devices/lab_pin.sym} 440 640 0 1 {name=l60 lab=gnd}
T {mirror load} 480 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 640 0 0 {name=M7 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 610 0 1 {name=l61 lab=x}
C {devices/lab_pin.sym} 820 640 0 0 {name=l62 lab=n1}
C {devices/lab_pin.sym} 860 670 0 1 {name=l63 lab=gnd}
C {devices/lab_pin.sym} 860 640 0 1 {name=l64 lab=gnd}
T {mirror load} 900 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 640 0 0 {name=M8 l=1u w=10.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 610 0 1 {name=l65 lab=vgz}
C {devices/lab_pin.sym} 1240 640 0 0 {name=l66 lab=x}
C {devices/lab_pin.sym} 1280 670 0 1 {name=l67 lab=gnd}
C {devices/lab_pin.sym} 1280 640 0 1 {name=l68 lab=gnd}
T {x sits at n1: no offset} 1320 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 640 0 0 {name=M9 l=1u w=5u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 610 0 1 {name=l69 lab=s9a}
C {devices/lab_pin.sym} 1660 640 0 0 {name=l70 lab=vgz}
C {devices/lab_pin.sym} 1700 670 0 1 {name=l71 lab=vgz}
C {devices/lab_pin.sym} 1700 640 0 1 {name=l72 lab=vcc}
T {two units: fast vgz} 1740 580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 640 0 0 {name=R8 w=1e-6 l=40e-6 model=rppd body=gnd spiceprefix=X b=0 m=2}
C {devices/lab_pin.sym} 2100 610 0 1 {name=l73 lab=vcc}
C {devices/lab_pin.sym} 2100 670 0 1 {name=l74 lab=s9a}
T {degeneration, as R6} 2160 580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2520 640 0 0 {name=C1 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2520 610 0 1 {name=l75 lab=xz}
C {devices/lab_pin.sym} 2520 670 0 1 {name=l76 lab=gnd}
T {dominant pole, 75 fF, with R14} 2580 580 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2940 640 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=10}
C {devices/lab_pin.sym} 2960 610 0 1 {name=l77 lab=q7c}
C {devices/lab_pin.sym} 2920 640 0 0 {name=l78 lab=a}
C {devices/lab_pin.sym} 2960 670 0 1 {name=l79 lab=gnd}
C {devices/lab_pin.sym} 2960 640 0 1 {name=l80 lab=gnd}
T {PTAT copy, Nx=10: low Rth} 3000 580 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 960 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=10}
C {devices/lab_pin.sym} 20 930 0 1 {name=l81 lab=q7c}
C {devices/lab_pin.sym} -20 960 0 0 {name=l82 lab=a}
C {devices/lab_pin.sym} 20 990 0 1 {name=l83 lab=gnd}
C {devices/lab_pin.sym} 20 960 0 1 {name=l84 lab=gnd}
T {PTAT copy, Nx=10: low Rth} 60 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 960 0 0 {name=M10 l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 930 0 1 {name=l85 lab=vgl}
C {devices/lab_pin.sym} 400 960 0 0 {name=l86 lab=vcg}
C {devices/lab_pin.sym} 440 990 0 1 {name=l87 lab=q7c}
C {devices/lab_pin.sym} 440 960 0 1 {name=l88 lab=gnd}
T {cascode: Vce near 0.8 V} 480 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 960 0 0 {name=M46 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 930 0 1 {name=l89 lab=vcc}
C {devices/lab_pin.sym} 820 960 0 0 {name=l90 lab=vgz}
C {devices/lab_pin.sym} 860 990 0 1 {name=l91 lab=vcg}
C {devices/lab_pin.sym} 860 960 0 1 {name=l92 lab=vcc}
T {about 12 uA} 900 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 960 0 0 {name=M47 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 930 0 1 {name=l93 lab=vcg}
C {devices/lab_pin.sym} 1240 960 0 0 {name=l94 lab=vcg}
C {devices/lab_pin.sym} 1280 990 0 1 {name=l95 lab=vcg_m}
C {devices/lab_pin.sym} 1280 960 0 1 {name=l96 lab=gnd}
T {two Vgs: cascode gate} 1320 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 960 0 0 {name=M48 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 930 0 1 {name=l97 lab=vcg_m}
C {devices/lab_pin.sym} 1660 960 0 0 {name=l98 lab=vcg_m}
C {devices/lab_pin.sym} 1700 990 0 1 {name=l99 lab=gnd}
C {devices/lab_pin.sym} 1700 960 0 1 {name=l100 lab=gnd}
T {two Vgs: cascode gate} 1740 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 960 0 0 {name=M11 l=0.5u w=10u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 930 0 1 {name=l101 lab=vcc}
C {devices/lab_pin.sym} 2080 960 0 0 {name=l102 lab=vgl}
C {devices/lab_pin.sym} 2120 990 0 1 {name=l103 lab=vgl}
C {devices/lab_pin.sym} 2120 960 0 1 {name=l104 lab=vcc}
T {100 uA line reference} 2160 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2520 960 0 0 {name=M12 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2540 930 0 1 {name=l105 lab=vcc}
C {devices/lab_pin.sym} 2500 960 0 0 {name=l106 lab=vgl}
C {devices/lab_pin.sym} 2540 990 0 1 {name=l107 lab=alive}
C {devices/lab_pin.sym} 2540 960 0 1 {name=l108 lab=vcc}
T {start-up sense, 2 uA} 2580 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2940 960 0 0 {name=M13 l=50u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2960 930 0 1 {name=l109 lab=alive}
C {devices/lab_pin.sym} 2920 960 0 0 {name=l110 lab=en_bias}
C {devices/lab_pin.sym} 2960 990 0 1 {name=l111 lab=gnd}
C {devices/lab_pin.sym} 2960 960 0 1 {name=l112 lab=gnd}
T {weak pull-down} 3000 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1280 0 0 {name=M14 l=2u w=0.7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1250 0 1 {name=l113 lab=vcc}
C {devices/lab_pin.sym} -20 1280 0 0 {name=l114 lab=alive}
C {devices/lab_pin.sym} 20 1310 0 1 {name=l115 lab=x}
C {devices/lab_pin.sym} 20 1280 0 1 {name=l116 lab=vcc}
T {weak: limits overshoot} 60 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1280 0 0 {name=M15 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 1250 0 1 {name=l117 lab=vcc}
C {devices/lab_pin.sym} 400 1280 0 0 {name=l118 lab=en_bias}
C {devices/lab_pin.sym} 440 1310 0 1 {name=l119 lab=vgz}
C {devices/lab_pin.sym} 440 1280 0 1 {name=l120 lab=vcc}
T {off in power-down} 480 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1280 0 0 {name=M16 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 1250 0 1 {name=l121 lab=vcc}
C {devices/lab_pin.sym} 820 1280 0 0 {name=l122 lab=en_bias}
C {devices/lab_pin.sym} 860 1310 0 1 {name=l123 lab=vgl}
C {devices/lab_pin.sym} 860 1280 0 1 {name=l124 lab=vcc}
T {off in power-down} 900 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1280 0 0 {name=M17 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 1250 0 1 {name=l125 lab=vcc}
C {devices/lab_pin.sym} 1240 1280 0 0 {name=l126 lab=en_bias}
C {devices/lab_pin.sym} 1280 1310 0 1 {name=l127 lab=alive}
C {devices/lab_pin.sym} 1280 1280 0 1 {name=l128 lab=vcc}
T {off in power-down} 1320 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1280 0 0 {name=M18 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 1250 0 1 {name=l129 lab=x}
C {devices/lab_pin.sym} 1660 1280 0 0 {name=l130 lab=en_bias_b}
C {devices/lab_pin.sym} 1700 1310 0 1 {name=l131 lab=gnd}
C {devices/lab_pin.sym} 1700 1280 0 1 {name=l132 lab=gnd}
T {off in power-down} 1740 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1280 0 0 {name=M19 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 1250 0 1 {name=l133 lab=nr}
C {devices/lab_pin.sym} 2080 1280 0 0 {name=l134 lab=en_bias_b}
C {devices/lab_pin.sym} 2120 1310 0 1 {name=l135 lab=gnd}
C {devices/lab_pin.sym} 2120 1280 0 1 {name=l136 lab=gnd}
T {off in power-down} 2160 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2520 1280 0 0 {name=M20 l=1u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2540 1250 0 1 {name=l137 lab=s20a}
C {devices/lab_pin.sym} 2500 1280 0 0 {name=l138 lab=vgz}
C {devices/lab_pin.sym} 2540 1310 0 1 {name=l139 lab=nr}
C {devices/lab_pin.sym} 2540 1280 0 1 {name=l140 lab=vcc}
T {unit copy for nmos side} 2580 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2940 1280 0 0 {name=R10 w=1e-6 l=40e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2940 1250 0 1 {name=l141 lab=vcc}
C {devices/lab_pin.sym} 2940 1310 0 1 {name=l142 lab=s20a}
T {degeneration, as R6} 3000 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1600 0 0 {name=M21 l=4u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l143 lab=nr}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l144 lab=nr}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l145 lab=gnd}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l146 lab=gnd}
T {wide: low Vov reference} 60 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1600 0 0 {name=M22 l=3.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 1570 0 1 {name=l147 lab=vcc}
C {devices/lab_pin.sym} 400 1600 0 0 {name=l148 lab=vcasc}
C {devices/lab_pin.sym} 440 1630 0 1 {name=l149 lab=vcasc}
C {devices/lab_pin.sym} 440 1600 0 1 {name=l150 lab=vcc}
T {long: cascode gate drop} 480 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1600 0 0 {name=M23 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 1570 0 1 {name=l151 lab=vcasc}
C {devices/lab_pin.sym} 820 1600 0 0 {name=l152 lab=en_core}
C {devices/lab_pin.sym} 860 1630 0 1 {name=l153 lab=vcasc_sw}
C {devices/lab_pin.sym} 860 1600 0 1 {name=l154 lab=gnd}
T {lines on with en_core} 900 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1600 0 0 {name=M24 l=4u w=32u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 1570 0 1 {name=l155 lab=vcasc_sw}
C {devices/lab_pin.sym} 1240 1600 0 0 {name=l156 lab=nr}
C {devices/lab_pin.sym} 1280 1630 0 1 {name=l157 lab=gnd}
C {devices/lab_pin.sym} 1280 1600 0 1 {name=l158 lab=gnd}
T {cascode bias, 32 uA} 1320 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1600 0 0 {name=M25 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 1570 0 1 {name=l159 lab=vcc}
C {devices/lab_pin.sym} 1660 1600 0 0 {name=l160 lab=en_core}
C {devices/lab_pin.sym} 1700 1630 0 1 {name=l161 lab=vcasc}
C {devices/lab_pin.sym} 1700 1600 0 1 {name=l162 lab=vcc}
T {lines off} 1740 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1600 0 0 {name=M26 l=0.5u w=10u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 1570 0 1 {name=l163 lab=vcc}
C {devices/lab_pin.sym} 2080 1600 0 0 {name=l164 lab=vgl}
C {devices/lab_pin.sym} 2120 1630 0 1 {name=l165 lab=s1}
C {devices/lab_pin.sym} 2120 1600 0 1 {name=l166 lab=vcc}
T {100 uA PTAT line} 2160 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2520 1600 0 0 {name=M27 l=0.5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2540 1570 0 1 {name=l167 lab=s1}
C {devices/lab_pin.sym} 2500 1600 0 0 {name=l168 lab=vcasc}
C {devices/lab_pin.sym} 2540 1630 0 1 {name=l169 lab=ib_int1}
C {devices/lab_pin.sym} 2540 1600 0 1 {name=l170 lab=vcc}
T {cascode: VCC ripple} 2580 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2940 1600 0 0 {name=M28 l=0.5u w=10u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2960 1570 0 1 {name=l171 lab=vcc}
C {devices/lab_pin.sym} 2920 1600 0 0 {name=l172 lab=vgl}
C {devices/lab_pin.sym} 2960 1630 0 1 {name=l173 lab=s2}
C {devices/lab_pin.sym} 2960 1600 0 1 {name=l174 lab=vcc}
T {100 uA PTAT line} 3000 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1920 0 0 {name=M29 l=0.5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1890 0 1 {name=l175 lab=s2}
C {devices/lab_pin.sym} -20 1920 0 0 {name=l176 lab=vcasc}
C {devices/lab_pin.sym} 20 1950 0 1 {name=l177 lab=ib_int2}
C {devices/lab_pin.sym} 20 1920 0 1 {name=l178 lab=vcc}
T {cascode: VCC ripple} 60 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1920 0 0 {name=M30 l=0.5u w=10u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 1890 0 1 {name=l179 lab=vcc}
C {devices/lab_pin.sym} 400 1920 0 0 {name=l180 lab=vgl}
C {devices/lab_pin.sym} 440 1950 0 1 {name=l181 lab=s3}
C {devices/lab_pin.sym} 440 1920 0 1 {name=l182 lab=vcc}
T {100 uA PTAT line} 480 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1920 0 0 {name=M31 l=0.5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 1890 0 1 {name=l183 lab=s3}
C {devices/lab_pin.sym} 820 1920 0 0 {name=l184 lab=vcasc}
C {devices/lab_pin.sym} 860 1950 0 1 {name=l185 lab=ib_cmp}
C {devices/lab_pin.sym} 860 1920 0 1 {name=l186 lab=vcc}
T {cascode: VCC ripple} 900 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1920 0 0 {name=M32 l=0.5u w=10u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 1890 0 1 {name=l187 lab=vcc}
C {devices/lab_pin.sym} 1240 1920 0 0 {name=l188 lab=vgl}
C {devices/lab_pin.sym} 1280 1950 0 1 {name=l189 lab=s4}
C {devices/lab_pin.sym} 1280 1920 0 1 {name=l190 lab=vcc}
T {100 uA PTAT line} 1320 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1920 0 0 {name=M33 l=0.5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 1890 0 1 {name=l191 lab=s4}
C {devices/lab_pin.sym} 1660 1920 0 0 {name=l192 lab=vcasc}
C {devices/lab_pin.sym} 1700 1950 0 1 {name=l193 lab=ib_ff}
C {devices/lab_pin.sym} 1700 1920 0 1 {name=l194 lab=vcc}
T {cascode: VCC ripple} 1740 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1920 0 0 {name=M34 l=0.5u w=10u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 1890 0 1 {name=l195 lab=vcc}
C {devices/lab_pin.sym} 2080 1920 0 0 {name=l196 lab=vgl}
C {devices/lab_pin.sym} 2120 1950 0 1 {name=l197 lab=s5}
C {devices/lab_pin.sym} 2120 1920 0 1 {name=l198 lab=vcc}
T {100 uA PTAT line} 2160 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2520 1920 0 0 {name=M35 l=0.5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2540 1890 0 1 {name=l199 lab=s5}
C {devices/lab_pin.sym} 2500 1920 0 0 {name=l200 lab=vcasc}
C {devices/lab_pin.sym} 2540 1950 0 1 {name=l201 lab=ib_clk}
C {devices/lab_pin.sym} 2540 1920 0 1 {name=l202 lab=vcc}
T {cascode: VCC ripple} 2580 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2940 1920 0 0 {name=M36 l=0.5u w=10u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2960 1890 0 1 {name=l203 lab=vcc}
C {devices/lab_pin.sym} 2920 1920 0 0 {name=l204 lab=vgl}
C {devices/lab_pin.sym} 2960 1950 0 1 {name=l205 lab=s6}
C {devices/lab_pin.sym} 2960 1920 0 1 {name=l206 lab=vcc}
T {100 uA PTAT line} 3000 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2240 0 0 {name=M37 l=0.5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2210 0 1 {name=l207 lab=s6}
C {devices/lab_pin.sym} -20 2240 0 0 {name=l208 lab=vcasc}
C {devices/lab_pin.sym} 20 2270 0 1 {name=l209 lab=ib_buf}
C {devices/lab_pin.sym} 20 2240 0 1 {name=l210 lab=vcc}
T {cascode: VCC ripple} 60 2180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 2240 0 0 {name=M38 l=1u w=4.28u ng=1 m=3 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 2210 0 1 {name=l211 lab=s38a}
C {devices/lab_pin.sym} 400 2240 0 0 {name=l212 lab=vgz}
C {devices/lab_pin.sym} 440 2270 0 1 {name=l213 lab=sz}
C {devices/lab_pin.sym} 440 2240 0 1 {name=l214 lab=vcc}
T {I_Z: three units, trimmed} 480 2180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 2240 0 0 {name=R11 w=1e-6 l=40e-6 model=rppd body=gnd spiceprefix=X b=0 m=3}
C {devices/lab_pin.sym} 840 2210 0 1 {name=l215 lab=vcc}
C {devices/lab_pin.sym} 840 2270 0 1 {name=l216 lab=s38a}
T {degeneration, as R6} 900 2180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 2240 0 0 {name=M39 l=0.5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 2210 0 1 {name=l217 lab=sz}
C {devices/lab_pin.sym} 1240 2240 0 0 {name=l218 lab=vcasc}
C {devices/lab_pin.sym} 1280 2270 0 1 {name=l219 lab=iz_dac}
C {devices/lab_pin.sym} 1280 2240 0 1 {name=l220 lab=vcc}
T {I_Z cascode} 1320 2180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 2240 0 0 {name=R4 w=1e-6 l=218e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1680 2210 0 1 {name=l221 lab=vcc}
C {devices/lab_pin.sym} 1680 2270 0 1 {name=l222 lab=nrep}
T {0.9 V drop at 16 uA} 1740 2180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 2240 0 0 {name=M40 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 2210 0 1 {name=l223 lab=nrep}
C {devices/lab_pin.sym} 2080 2240 0 0 {name=l224 lab=g2}
C {devices/lab_pin.sym} 2120 2270 0 1 {name=l225 lab=g2}
C {devices/lab_pin.sym} 2120 2240 0 1 {name=l226 lab=nrep}
T {replica of follower Vsg} 2160 2180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2520 2240 0 0 {name=R5 w=1e-6 l=12.1e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2520 2210 0 1 {name=l227 lab=g2}
C {devices/lab_pin.sym} 2520 2270 0 1 {name=l228 lab=g1}
T {50 mV between taps} 2580 2180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2940 2240 0 0 {name=M41 l=4u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2960 2210 0 1 {name=l229 lab=g1}
C {devices/lab_pin.sym} 2920 2240 0 0 {name=l230 lab=nr}
C {devices/lab_pin.sym} 2960 2270 0 1 {name=l231 lab=gnd}
C {devices/lab_pin.sym} 2960 2240 0 1 {name=l232 lab=gnd}
T {replica chain sink} 3000 2180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2560 0 0 {name=M42 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2530 0 1 {name=l233 lab=vcm1}
C {devices/lab_pin.sym} -20 2560 0 0 {name=l234 lab=g1}
C {devices/lab_pin.sym} 20 2590 0 1 {name=l235 lab=gnd}
C {devices/lab_pin.sym} 20 2560 0 1 {name=l236 lab=vcm1}
T {follower, density of M40} 60 2500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 2560 0 0 {name=M43 l=1u w=5u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 2530 0 1 {name=l237 lab=s43a}
C {devices/lab_pin.sym} 400 2560 0 0 {name=l238 lab=vgz}
C {devices/lab_pin.sym} 440 2590 0 1 {name=l239 lab=vcm1}
C {devices/lab_pin.sym} 440 2560 0 1 {name=l240 lab=vcc}
T {follower pull-up, 80 uA} 480 2500 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 2560 0 0 {name=R12 w=1e-6 l=40e-6 model=rppd body=gnd spiceprefix=X b=0 m=2}
C {devices/lab_pin.sym} 840 2530 0 1 {name=l241 lab=vcc}
C {devices/lab_pin.sym} 840 2590 0 1 {name=l242 lab=s43a}
T {degeneration, as R6} 900 2500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 2560 0 0 {name=M44 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 2530 0 1 {name=l243 lab=vcm2}
C {devices/lab_pin.sym} 1240 2560 0 0 {name=l244 lab=g2}
C {devices/lab_pin.sym} 1280 2590 0 1 {name=l245 lab=gnd}
C {devices/lab_pin.sym} 1280 2560 0 1 {name=l246 lab=vcm2}
T {follower, density of M40} 1320 2500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 2560 0 0 {name=M45 l=1u w=5u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 2530 0 1 {name=l247 lab=s45a}
C {devices/lab_pin.sym} 1660 2560 0 0 {name=l248 lab=vgz}
C {devices/lab_pin.sym} 1700 2590 0 1 {name=l249 lab=vcm2}
C {devices/lab_pin.sym} 1700 2560 0 1 {name=l250 lab=vcc}
T {follower pull-up, 80 uA} 1740 2500 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 2560 0 0 {name=R13 w=1e-6 l=40e-6 model=rppd body=gnd spiceprefix=X b=0 m=2}
C {devices/lab_pin.sym} 2100 2530 0 1 {name=l251 lab=vcc}
C {devices/lab_pin.sym} 2100 2590 0 1 {name=l252 lab=s45a}
T {degeneration, as R6} 2160 2500 0 0 0.2 0.2 {}
C {devices/capa.sym} 2520 2560 0 0 {name=C2 m=1 value=5f}
C {devices/lab_pin.sym} 2520 2530 0 1 {name=l253 lab=x}
C {devices/lab_pin.sym} 2520 2590 0 1 {name=l254 lab=gnd}
T {wire load est.} 2580 2500 0 0 0.2 0.2 {}
C {devices/capa.sym} 2940 2560 0 0 {name=C3 m=1 value=5f}
C {devices/lab_pin.sym} 2940 2530 0 1 {name=l255 lab=vgz}
C {devices/lab_pin.sym} 2940 2590 0 1 {name=l256 lab=gnd}
T {wire load est.} 3000 2500 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 2880 0 0 {name=C4 m=1 value=5f}
C {devices/lab_pin.sym} 0 2850 0 1 {name=l257 lab=vgl}
C {devices/lab_pin.sym} 0 2910 0 1 {name=l258 lab=gnd}
T {wire load est.} 60 2820 0 0 0.2 0.2 {}
C {devices/capa.sym} 420 2880 0 0 {name=C5 m=1 value=5f}
C {devices/lab_pin.sym} 420 2850 0 1 {name=l259 lab=vcasc}
C {devices/lab_pin.sym} 420 2910 0 1 {name=l260 lab=gnd}
T {wire load est.} 480 2820 0 0 0.2 0.2 {}
C {devices/capa.sym} 840 2880 0 0 {name=C6 m=1 value=5f}
C {devices/lab_pin.sym} 840 2850 0 1 {name=l261 lab=vcm1}
C {devices/lab_pin.sym} 840 2910 0 1 {name=l262 lab=gnd}
T {wire load est.} 900 2820 0 0 0.2 0.2 {}
C {devices/capa.sym} 1260 2880 0 0 {name=C7 m=1 value=5f}
C {devices/lab_pin.sym} 1260 2850 0 1 {name=l263 lab=vcm2}
C {devices/lab_pin.sym} 1260 2910 0 1 {name=l264 lab=gnd}
T {wire load est.} 1320 2820 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 2880 0 0 {name=R14 w=1e-6 l=76.92e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1680 2850 0 1 {name=l330 lab=x}
C {devices/lab_pin.sym} 1680 2910 0 1 {name=l331 lab=xz}
T {20 kohm, zero near 100 MHz, twice the crossover} 1740 2820 0 0 0.2 0.2 {}
C {devices/iopin.sym} 0 3520 0 0 {name=p1 lab=vcc}
C {devices/iopin.sym} 200 3520 0 0 {name=p2 lab=gnd}
C {devices/ipin.sym} 400 3520 0 0 {name=p3 lab=en_bias}
C {devices/ipin.sym} 600 3520 0 0 {name=p4 lab=en_bias_b}
C {devices/ipin.sym} 800 3520 0 0 {name=p5 lab=en_core}
C {devices/ipin.sym} 1000 3520 0 0 {name=p6 lab=en_core_b}
C {devices/opin.sym} 1200 3520 0 0 {name=p7 lab=vcm1}
C {devices/opin.sym} 1400 3520 0 0 {name=p8 lab=vcm2}
C {devices/opin.sym} 0 3600 0 0 {name=p9 lab=ib_int1}
C {devices/opin.sym} 200 3600 0 0 {name=p10 lab=ib_int2}
C {devices/opin.sym} 400 3600 0 0 {name=p11 lab=ib_cmp}
C {devices/opin.sym} 600 3600 0 0 {name=p12 lab=ib_ff}
C {devices/opin.sym} 800 3600 0 0 {name=p13 lab=ib_clk}
C {devices/opin.sym} 1000 3600 0 0 {name=p14 lab=ib_buf}
C {devices/opin.sym} 1200 3600 0 0 {name=p15 lab=iz_dac}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3900 0 0 {name=MD1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 3870 0 1 {name=l300 lab=ib_int1}
C {devices/lab_pin.sym} -20 3900 0 0 {name=l301 lab=en_core_b}
C {devices/lab_pin.sym} 20 3900 0 1 {name=l302 lab=gnd}
C {devices/lab_pin.sym} 20 3930 0 1 {name=l303 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 3900 0 0 {name=MD2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 3870 0 1 {name=l304 lab=ib_int2}
C {devices/lab_pin.sym} 180 3900 0 0 {name=l305 lab=en_core_b}
C {devices/lab_pin.sym} 220 3900 0 1 {name=l306 lab=gnd}
C {devices/lab_pin.sym} 220 3930 0 1 {name=l307 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 3900 0 0 {name=MD3 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 3870 0 1 {name=l308 lab=ib_cmp}
C {devices/lab_pin.sym} 380 3900 0 0 {name=l309 lab=en_core_b}
C {devices/lab_pin.sym} 420 3900 0 1 {name=l310 lab=gnd}
C {devices/lab_pin.sym} 420 3930 0 1 {name=l311 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 3900 0 0 {name=MD4 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 3870 0 1 {name=l312 lab=ib_ff}
C {devices/lab_pin.sym} 580 3900 0 0 {name=l313 lab=en_core_b}
C {devices/lab_pin.sym} 620 3900 0 1 {name=l314 lab=gnd}
C {devices/lab_pin.sym} 620 3930 0 1 {name=l315 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 3900 0 0 {name=MD5 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 3870 0 1 {name=l316 lab=ib_clk}
C {devices/lab_pin.sym} 780 3900 0 0 {name=l317 lab=en_core_b}
C {devices/lab_pin.sym} 820 3900 0 1 {name=l318 lab=gnd}
C {devices/lab_pin.sym} 820 3930 0 1 {name=l319 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 3900 0 0 {name=MD6 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 3870 0 1 {name=l320 lab=ib_buf}
C {devices/lab_pin.sym} 980 3900 0 0 {name=l321 lab=en_core_b}
C {devices/lab_pin.sym} 1020 3900 0 1 {name=l322 lab=gnd}
C {devices/lab_pin.sym} 1020 3930 0 1 {name=l323 lab=gnd}
T {ib lines held low until en_core: floating lines let the consumers' tails leak about 4 uA at fast_hot} 0 3980 0 0 0.2 0.2 {}
