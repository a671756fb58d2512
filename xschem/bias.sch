v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=collector}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=vb}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=emitter}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=gnd}
T {4 instances: offset sigma} 60 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 420 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l5 lab=collector}
C {devices/lab_pin.sym} 400 0 0 0 {name=l6 lab=vb}
C {devices/lab_pin.sym} 440 30 0 1 {name=l7 lab=emitter}
C {devices/lab_pin.sym} 440 0 0 1 {name=l8 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 840 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 860 -30 0 1 {name=l9 lab=collector}
C {devices/lab_pin.sym} 820 0 0 0 {name=l10 lab=vb}
C {devices/lab_pin.sym} 860 30 0 1 {name=l11 lab=emitter}
C {devices/lab_pin.sym} 860 0 0 1 {name=l12 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1260 0 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1280 -30 0 1 {name=l13 lab=collector}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l14 lab=vb}
C {devices/lab_pin.sym} 1280 30 0 1 {name=l15 lab=emitter}
C {devices/lab_pin.sym} 1280 0 0 1 {name=l16 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1680 0 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=4}
C {devices/lab_pin.sym} 1700 -30 0 1 {name=l17 lab=collector_8}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l18 lab=vb}
C {devices/lab_pin.sym} 1700 30 0 1 {name=l19 lab=emitter_8}
C {devices/lab_pin.sym} 1700 0 0 1 {name=l20 lab=gnd}
T {8 x Nx=4: ratio 8, offset sigma} 1740 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2100 0 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=4}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l21 lab=collector_8}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l22 lab=vb}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l23 lab=emitter_8}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l24 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2520 0 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=4}
C {devices/lab_pin.sym} 2540 -30 0 1 {name=l25 lab=collector_8}
C {devices/lab_pin.sym} 2500 0 0 0 {name=l26 lab=vb}
C {devices/lab_pin.sym} 2540 30 0 1 {name=l27 lab=emitter_8}
C {devices/lab_pin.sym} 2540 0 0 1 {name=l28 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2940 0 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=4}
C {devices/lab_pin.sym} 2960 -30 0 1 {name=l29 lab=collector_8}
C {devices/lab_pin.sym} 2920 0 0 0 {name=l30 lab=vb}
C {devices/lab_pin.sym} 2960 30 0 1 {name=l31 lab=emitter_8}
C {devices/lab_pin.sym} 2960 0 0 1 {name=l32 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 0 320 0 0 {name=Q9 model=npn13G2 spiceprefix=X Nx=4}
C {devices/lab_pin.sym} 20 290 0 1 {name=l33 lab=collector_8}
C {devices/lab_pin.sym} -20 320 0 0 {name=l34 lab=vb}
C {devices/lab_pin.sym} 20 350 0 1 {name=l35 lab=emitter_8}
C {devices/lab_pin.sym} 20 320 0 1 {name=l36 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 420 320 0 0 {name=Q10 model=npn13G2 spiceprefix=X Nx=4}
C {devices/lab_pin.sym} 440 290 0 1 {name=l37 lab=collector_8}
C {devices/lab_pin.sym} 400 320 0 0 {name=l38 lab=vb}
C {devices/lab_pin.sym} 440 350 0 1 {name=l39 lab=emitter_8}
C {devices/lab_pin.sym} 440 320 0 1 {name=l40 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 840 320 0 0 {name=Q11 model=npn13G2 spiceprefix=X Nx=4}
C {devices/lab_pin.sym} 860 290 0 1 {name=l41 lab=collector_8}
C {devices/lab_pin.sym} 820 320 0 0 {name=l42 lab=vb}
C {devices/lab_pin.sym} 860 350 0 1 {name=l43 lab=emitter_8}
C {devices/lab_pin.sym} 860 320 0 1 {name=l44 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1260 320 0 0 {name=Q12 model=npn13G2 spiceprefix=X Nx=4}
C {devices/lab_pin.sym} 1280 290 0 1 {name=l45 lab=collector_8}
C {devices/lab_pin.sym} 1240 320 0 0 {name=l46 lab=vb}
C {devices/lab_pin.sym} 1280 350 0 1 {name=l47 lab=emitter_8}
C {devices/lab_pin.sym} 1280 320 0 1 {name=l48 lab=gnd}
C {sg13g2_pr/rppd.sym} 1680 320 0 0 {name=R1 w=2e-6 l=20.42e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1680 290 0 1 {name=l49 lab=emitter_8}
C {devices/lab_pin.sym} 1680 350 0 1 {name=l50 lab=emitter}
T {Delta-Vbe: 20 uA a leg} 1740 260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 320 0 0 {name=R2 w=1e-6 l=22.23e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2100 290 0 1 {name=l51 lab=emitter}
C {devices/lab_pin.sym} 2100 350 0 1 {name=l52 lab=gnd}
T {emitter near 0.62 V} 2160 260 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2520 320 0 0 {name=Q17 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2540 290 0 1 {name=l53 lab=vgp}
C {devices/lab_pin.sym} 2500 320 0 0 {name=l54 lab=vcb}
C {devices/lab_pin.sym} 2540 350 0 1 {name=l55 lab=collector}
C {devices/lab_pin.sym} 2540 320 0 1 {name=l56 lab=gnd}
T {cascode: no saturation} 2580 260 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2940 320 0 0 {name=Q18 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2960 290 0 1 {name=l57 lab=x}
C {devices/lab_pin.sym} 2920 320 0 0 {name=l58 lab=vcb}
C {devices/lab_pin.sym} 2960 350 0 1 {name=l59 lab=collector_8}
C {devices/lab_pin.sym} 2960 320 0 1 {name=l60 lab=gnd}
T {cascode: no saturation} 3000 260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 640 0 0 {name=R15 w=1e-6 l=43.19e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 610 0 1 {name=l61 lab=vcb}
C {devices/lab_pin.sym} 0 670 0 1 {name=l62 lab=vb}
T {equal to R5: one Vbe above vb} 60 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 640 0 0 {name=M41 l=1u w=3.17u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 610 0 1 {name=l63 lab=vcc}
C {devices/lab_pin.sym} 400 640 0 0 {name=l64 lab=vgl}
C {devices/lab_pin.sym} 440 670 0 1 {name=l65 lab=tap_950}
C {devices/lab_pin.sym} 440 640 0 1 {name=l66 lab=vcc}
T {I_Z / 5} 480 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 640 0 0 {name=M42 l=1u w=8.19u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 610 0 1 {name=l67 lab=m42_s}
C {devices/lab_pin.sym} 820 640 0 0 {name=l68 lab=x}
C {devices/lab_pin.sym} 860 670 0 1 {name=l69 lab=tap_950}
C {devices/lab_pin.sym} 860 640 0 1 {name=l70 lab=vcc}
T {I_Z / 5} 900 580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 640 0 0 {name=R18 w=1e-6 l=153.58e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1260 610 0 1 {name=l71 lab=vcc}
C {devices/lab_pin.sym} 1260 670 0 1 {name=l72 lab=m42_s}
T {5 x R16} 1320 580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 640 0 0 {name=R3 w=1e-6 l=13.19e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1680 610 0 1 {name=l73 lab=tap_950}
C {devices/lab_pin.sym} 1680 670 0 1 {name=l74 lab=tap_900}
T {tap for vcm2} 1740 580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 640 0 0 {name=R4 w=1e-6 l=157.81e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2100 610 0 1 {name=l75 lab=tap_900}
C {devices/lab_pin.sym} 2100 670 0 1 {name=l76 lab=gnd}
T {flat 0.95 V} 2160 580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2520 640 0 0 {name=R5 w=1e-6 l=43.19e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2520 610 0 1 {name=l77 lab=vb}
C {devices/lab_pin.sym} 2520 670 0 1 {name=l78 lab=emitter}
T {Vbe/R: flat sum with PTAT} 2580 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2940 640 0 0 {name=M1 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2960 610 0 1 {name=l79 lab=vcc}
C {devices/lab_pin.sym} 2920 640 0 0 {name=l80 lab=vgp}
C {devices/lab_pin.sym} 2960 670 0 1 {name=l81 lab=vgp}
C {devices/lab_pin.sym} 2960 640 0 1 {name=l82 lab=vcc}
T {unit 20 uA} 3000 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 960 0 0 {name=M2 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 930 0 1 {name=l83 lab=vcc}
C {devices/lab_pin.sym} -20 960 0 0 {name=l84 lab=vgp}
C {devices/lab_pin.sym} 20 990 0 1 {name=l85 lab=x}
C {devices/lab_pin.sym} 20 960 0 1 {name=l86 lab=vcc}
T {unit 20 uA} 60 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 960 0 0 {name=M3 l=1u w=10u ng=1 m=3 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 930 0 1 {name=l87 lab=m3_s}
C {devices/lab_pin.sym} 400 960 0 0 {name=l88 lab=x}
C {devices/lab_pin.sym} 440 990 0 1 {name=l89 lab=vcb}
C {devices/lab_pin.sym} 440 960 0 1 {name=l90 lab=vcc}
T {amplifier} 480 900 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 960 0 0 {name=R16 w=1e-6 l=30.50e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 840 930 0 1 {name=l91 lab=vcc}
C {devices/lab_pin.sym} 840 990 0 1 {name=l92 lab=m3_s}
T {degeneration: loop gain} 900 900 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 960 0 0 {name=C1 model=cap_cmim w=55e-6 l=55e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1260 930 0 1 {name=l93 lab=vcc}
C {devices/lab_pin.sym} 1260 990 0 1 {name=l94 lab=x}
T {dominant pole at x} 1320 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 960 0 0 {name=M4 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 930 0 1 {name=l95 lab=dead}
C {devices/lab_pin.sym} 1660 960 0 0 {name=l96 lab=reference}
C {devices/lab_pin.sym} 1700 990 0 1 {name=l97 lab=gnd}
C {devices/lab_pin.sym} 1700 960 0 1 {name=l98 lab=gnd}
T {senses the core current} 1740 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 960 0 0 {name=M5 l=20u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 930 0 1 {name=l99 lab=vcc}
C {devices/lab_pin.sym} 2080 960 0 0 {name=l100 lab=en_bias_b}
C {devices/lab_pin.sym} 2120 990 0 1 {name=l101 lab=dead}
C {devices/lab_pin.sym} 2120 960 0 1 {name=l102 lab=vcc}
T {weak: about 1 uA} 2160 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2520 960 0 0 {name=M6 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2540 930 0 1 {name=l103 lab=x}
C {devices/lab_pin.sym} 2500 960 0 0 {name=l104 lab=dead}
C {devices/lab_pin.sym} 2540 990 0 1 {name=l105 lab=gnd}
C {devices/lab_pin.sym} 2540 960 0 1 {name=l106 lab=gnd}
T {pulls x low while the core is dead} 2580 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2940 960 0 0 {name=M40 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2960 930 0 1 {name=l107 lab=vcc}
C {devices/lab_pin.sym} 2920 960 0 0 {name=l108 lab=dead}
C {devices/lab_pin.sym} 2960 990 0 1 {name=l109 lab=vb}
C {devices/lab_pin.sym} 2960 960 0 1 {name=l110 lab=gnd}
T {lifts vb at 3.0 V, -40 C} 3000 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1280 0 0 {name=M7 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1250 0 1 {name=l111 lab=dead}
C {devices/lab_pin.sym} -20 1280 0 0 {name=l112 lab=en_bias_b}
C {devices/lab_pin.sym} 20 1310 0 1 {name=l113 lab=gnd}
C {devices/lab_pin.sym} 20 1280 0 1 {name=l114 lab=gnd}
T {start-up off in power-down} 60 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1280 0 0 {name=M8 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 1250 0 1 {name=l115 lab=vcc}
C {devices/lab_pin.sym} 400 1280 0 0 {name=l116 lab=en_bias}
C {devices/lab_pin.sym} 440 1310 0 1 {name=l117 lab=vgp}
C {devices/lab_pin.sym} 440 1280 0 1 {name=l118 lab=vcc}
T {power-down} 480 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1280 0 0 {name=M9 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 1250 0 1 {name=l119 lab=vcc}
C {devices/lab_pin.sym} 820 1280 0 0 {name=l120 lab=en_bias}
C {devices/lab_pin.sym} 860 1310 0 1 {name=l121 lab=x}
C {devices/lab_pin.sym} 860 1280 0 1 {name=l122 lab=vcc}
T {power-down} 900 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1280 0 0 {name=M10 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 1250 0 1 {name=l123 lab=vb}
C {devices/lab_pin.sym} 1240 1280 0 0 {name=l124 lab=en_bias_b}
C {devices/lab_pin.sym} 1280 1310 0 1 {name=l125 lab=gnd}
C {devices/lab_pin.sym} 1280 1280 0 1 {name=l126 lab=gnd}
T {power-down} 1320 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1280 0 0 {name=M11 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 1250 0 1 {name=l127 lab=reference}
C {devices/lab_pin.sym} 1660 1280 0 0 {name=l128 lab=en_bias_b}
C {devices/lab_pin.sym} 1700 1310 0 1 {name=l129 lab=gnd}
C {devices/lab_pin.sym} 1700 1280 0 1 {name=l130 lab=gnd}
T {power-down} 1740 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1280 0 0 {name=M12 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 1250 0 1 {name=l131 lab=vcc}
C {devices/lab_pin.sym} 2080 1280 0 0 {name=l132 lab=en_bias}
C {devices/lab_pin.sym} 2120 1310 0 1 {name=l133 lab=vgl}
C {devices/lab_pin.sym} 2120 1280 0 1 {name=l134 lab=vcc}
T {power-down} 2160 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2520 1280 0 0 {name=M13 l=1u w=10u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2540 1250 0 1 {name=l135 lab=vcc}
C {devices/lab_pin.sym} 2500 1280 0 0 {name=l136 lab=vgp}
C {devices/lab_pin.sym} 2540 1310 0 1 {name=l137 lab=reference}
C {devices/lab_pin.sym} 2540 1280 0 1 {name=l138 lab=vcc}
T {40 uA} 2580 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2940 1280 0 0 {name=M14 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2960 1250 0 1 {name=l139 lab=reference}
C {devices/lab_pin.sym} 2920 1280 0 0 {name=l140 lab=reference}
C {devices/lab_pin.sym} 2960 1310 0 1 {name=l141 lab=reference_s}
C {devices/lab_pin.sym} 2960 1280 0 1 {name=l142 lab=gnd}
T {40 uA} 3000 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1600 0 0 {name=R6 w=1e-6 l=18.96e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 1570 0 1 {name=l143 lab=reference_s}
C {devices/lab_pin.sym} 0 1630 0 1 {name=l144 lab=gnd}
T {0.2 V degeneration} 60 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1600 0 0 {name=M15 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 1570 0 1 {name=l145 lab=vgl}
C {devices/lab_pin.sym} 400 1600 0 0 {name=l146 lab=reference}
C {devices/lab_pin.sym} 440 1630 0 1 {name=l147 lab=vgl_s}
C {devices/lab_pin.sym} 440 1600 0 1 {name=l148 lab=gnd}
T {40 uA} 480 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 1600 0 0 {name=R7 w=1e-6 l=18.96e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 840 1570 0 1 {name=l149 lab=vgl_s}
C {devices/lab_pin.sym} 840 1630 0 1 {name=l150 lab=gnd}
T {0.2 V degeneration} 900 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1600 0 0 {name=M16 l=1u w=10u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 1570 0 1 {name=l151 lab=vcc}
C {devices/lab_pin.sym} 1240 1600 0 0 {name=l152 lab=vgl}
C {devices/lab_pin.sym} 1280 1630 0 1 {name=l153 lab=vgl}
C {devices/lab_pin.sym} 1280 1600 0 1 {name=l154 lab=vcc}
T {line gates kept off the loop} 1320 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1600 0 0 {name=M17 l=3.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 1570 0 1 {name=l155 lab=vcc}
C {devices/lab_pin.sym} 1660 1600 0 0 {name=l156 lab=vcasc}
C {devices/lab_pin.sym} 1700 1630 0 1 {name=l157 lab=vcasc}
C {devices/lab_pin.sym} 1700 1600 0 1 {name=l158 lab=vcc}
T {0.7 V on the line sources} 1740 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1600 0 0 {name=M18 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 1570 0 1 {name=l159 lab=vcasc}
C {devices/lab_pin.sym} 2080 1600 0 0 {name=l160 lab=en_core}
C {devices/lab_pin.sym} 2120 1630 0 1 {name=l161 lab=vcasc_sw}
C {devices/lab_pin.sym} 2120 1600 0 1 {name=l162 lab=gnd}
T {lines on with en_core} 2160 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2520 1600 0 0 {name=M19 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2540 1570 0 1 {name=l163 lab=vcasc_sw}
C {devices/lab_pin.sym} 2500 1600 0 0 {name=l164 lab=reference}
C {devices/lab_pin.sym} 2540 1630 0 1 {name=l165 lab=vcasc_s}
C {devices/lab_pin.sym} 2540 1600 0 1 {name=l166 lab=gnd}
T {20 uA} 2580 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2940 1600 0 0 {name=R8 w=1e-6 l=38.19e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2940 1570 0 1 {name=l167 lab=vcasc_s}
C {devices/lab_pin.sym} 2940 1630 0 1 {name=l168 lab=gnd}
T {0.2 V degeneration} 3000 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1920 0 0 {name=M20 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1890 0 1 {name=l169 lab=vcc}
C {devices/lab_pin.sym} -20 1920 0 0 {name=l170 lab=en_core}
C {devices/lab_pin.sym} 20 1950 0 1 {name=l171 lab=vcasc}
C {devices/lab_pin.sym} 20 1920 0 1 {name=l172 lab=vcc}
T {lines off} 60 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1920 0 0 {name=M21 l=1u w=10u ng=1 m=5 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 1890 0 1 {name=l173 lab=vcc}
C {devices/lab_pin.sym} 400 1920 0 0 {name=l174 lab=vgl}
C {devices/lab_pin.sym} 440 1950 0 1 {name=l175 lab=ib_int1_s}
C {devices/lab_pin.sym} 440 1920 0 1 {name=l176 lab=vcc}
T {100 uA} 480 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1920 0 0 {name=M22 l=0.5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 1890 0 1 {name=l177 lab=ib_int1_s}
C {devices/lab_pin.sym} 820 1920 0 0 {name=l178 lab=vcasc}
C {devices/lab_pin.sym} 860 1950 0 1 {name=l179 lab=ib_int1}
C {devices/lab_pin.sym} 860 1920 0 1 {name=l180 lab=vcc}
T {cascode: VCC ripple} 900 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1920 0 0 {name=M23 l=1u w=10u ng=1 m=5 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 1890 0 1 {name=l181 lab=vcc}
C {devices/lab_pin.sym} 1240 1920 0 0 {name=l182 lab=vgl}
C {devices/lab_pin.sym} 1280 1950 0 1 {name=l183 lab=ib_int2_s}
C {devices/lab_pin.sym} 1280 1920 0 1 {name=l184 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1920 0 0 {name=M24 l=0.5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 1890 0 1 {name=l185 lab=ib_int2_s}
C {devices/lab_pin.sym} 1660 1920 0 0 {name=l186 lab=vcasc}
C {devices/lab_pin.sym} 1700 1950 0 1 {name=l187 lab=ib_int2}
C {devices/lab_pin.sym} 1700 1920 0 1 {name=l188 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1920 0 0 {name=M25 l=1u w=10u ng=1 m=5 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 1890 0 1 {name=l189 lab=vcc}
C {devices/lab_pin.sym} 2080 1920 0 0 {name=l190 lab=vgl}
C {devices/lab_pin.sym} 2120 1950 0 1 {name=l191 lab=ib_cmp_s}
C {devices/lab_pin.sym} 2120 1920 0 1 {name=l192 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 2520 1920 0 0 {name=M26 l=0.5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2540 1890 0 1 {name=l193 lab=ib_cmp_s}
C {devices/lab_pin.sym} 2500 1920 0 0 {name=l194 lab=vcasc}
C {devices/lab_pin.sym} 2540 1950 0 1 {name=l195 lab=ib_cmp}
C {devices/lab_pin.sym} 2540 1920 0 1 {name=l196 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 2940 1920 0 0 {name=M27 l=1u w=10u ng=1 m=5 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2960 1890 0 1 {name=l197 lab=vcc}
C {devices/lab_pin.sym} 2920 1920 0 0 {name=l198 lab=vgl}
C {devices/lab_pin.sym} 2960 1950 0 1 {name=l199 lab=ib_ff_s}
C {devices/lab_pin.sym} 2960 1920 0 1 {name=l200 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2240 0 0 {name=M28 l=0.5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2210 0 1 {name=l201 lab=ib_ff_s}
C {devices/lab_pin.sym} -20 2240 0 0 {name=l202 lab=vcasc}
C {devices/lab_pin.sym} 20 2270 0 1 {name=l203 lab=ib_ff}
C {devices/lab_pin.sym} 20 2240 0 1 {name=l204 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 2240 0 0 {name=M29 l=1u w=10u ng=1 m=5 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 2210 0 1 {name=l205 lab=vcc}
C {devices/lab_pin.sym} 400 2240 0 0 {name=l206 lab=vgl}
C {devices/lab_pin.sym} 440 2270 0 1 {name=l207 lab=ib_clk_s}
C {devices/lab_pin.sym} 440 2240 0 1 {name=l208 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 2240 0 0 {name=M30 l=0.5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 2210 0 1 {name=l209 lab=ib_clk_s}
C {devices/lab_pin.sym} 820 2240 0 0 {name=l210 lab=vcasc}
C {devices/lab_pin.sym} 860 2270 0 1 {name=l211 lab=ib_clk}
C {devices/lab_pin.sym} 860 2240 0 1 {name=l212 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 2240 0 0 {name=M31 l=1u w=10u ng=1 m=5 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 2210 0 1 {name=l213 lab=vcc}
C {devices/lab_pin.sym} 1240 2240 0 0 {name=l214 lab=vgl}
C {devices/lab_pin.sym} 1280 2270 0 1 {name=l215 lab=ib_buf_s}
C {devices/lab_pin.sym} 1280 2240 0 1 {name=l216 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 2240 0 0 {name=M32 l=0.5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 2210 0 1 {name=l217 lab=ib_buf_s}
C {devices/lab_pin.sym} 1660 2240 0 0 {name=l218 lab=vcasc}
C {devices/lab_pin.sym} 1700 2270 0 1 {name=l219 lab=ib_buf}
C {devices/lab_pin.sym} 1700 2240 0 1 {name=l220 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 2240 0 0 {name=M33 l=1u w=7.45u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 2210 0 1 {name=l221 lab=vcc}
C {devices/lab_pin.sym} 2080 2240 0 0 {name=l222 lab=vgl}
C {devices/lab_pin.sym} 2120 2270 0 1 {name=l223 lab=iz_s}
C {devices/lab_pin.sym} 2120 2240 0 1 {name=l224 lab=vcc}
T {PTAT part of I_Z} 2160 2180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2520 2240 0 0 {name=M34 l=1u w=12.8u ng=1 m=3 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2540 2210 0 1 {name=l225 lab=m34_s}
C {devices/lab_pin.sym} 2500 2240 0 0 {name=l226 lab=x}
C {devices/lab_pin.sym} 2540 2270 0 1 {name=l227 lab=iz_s}
C {devices/lab_pin.sym} 2540 2240 0 1 {name=l228 lab=vcc}
T {Vbe/R part, copy of M3} 2580 2180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2940 2240 0 0 {name=R17 w=1e-6 l=30.50e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2940 2210 0 1 {name=l229 lab=vcc}
C {devices/lab_pin.sym} 2940 2270 0 1 {name=l230 lab=m34_s}
T {as R16} 3000 2180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2560 0 0 {name=M35 l=0.5u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2530 0 1 {name=l231 lab=iz_s}
C {devices/lab_pin.sym} -20 2560 0 0 {name=l232 lab=vcasc}
C {devices/lab_pin.sym} 20 2590 0 1 {name=l233 lab=iz_dac}
C {devices/lab_pin.sym} 20 2560 0 1 {name=l234 lab=vcc}
T {wide: headroom for R17} 60 2500 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 420 2560 0 0 {name=Q13 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 440 2530 0 1 {name=l235 lab=vcm1_c}
C {devices/lab_pin.sym} 400 2560 0 0 {name=l236 lab=tap_950}
C {devices/lab_pin.sym} 440 2590 0 1 {name=l237 lab=vcm1_e}
C {devices/lab_pin.sym} 440 2560 0 1 {name=l238 lab=gnd}
T {tap minus Vbe} 480 2500 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 2560 0 0 {name=R9 w=1e-6 l=15.12e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 840 2530 0 1 {name=l239 lab=vcm1_e}
C {devices/lab_pin.sym} 840 2590 0 1 {name=l240 lab=gnd}
T {equal to the drop resistor} 900 2500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 2560 0 0 {name=M36 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 2530 0 1 {name=l241 lab=vcm1_b}
C {devices/lab_pin.sym} 1240 2560 0 0 {name=l242 lab=vcb}
C {devices/lab_pin.sym} 1280 2590 0 1 {name=l243 lab=vcm1_c}
C {devices/lab_pin.sym} 1280 2560 0 1 {name=l244 lab=gnd}
T {cascode: Vce under 1.5 V} 1320 2500 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 2560 0 0 {name=R10 w=1e-6 l=15.12e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1680 2530 0 1 {name=l245 lab=vcc}
C {devices/lab_pin.sym} 1680 2590 0 1 {name=l246 lab=vcm1_b}
T {drop: VCC minus tap plus Vbe} 1740 2500 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2100 2560 0 0 {name=Q14 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2120 2530 0 1 {name=l247 lab=vcc}
C {devices/lab_pin.sym} 2080 2560 0 0 {name=l248 lab=vcm1_b}
C {devices/lab_pin.sym} 2120 2590 0 1 {name=l249 lab=vcm1}
C {devices/lab_pin.sym} 2120 2560 0 1 {name=l250 lab=gnd}
T {follower cancels the Vbe} 2160 2500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2520 2560 0 0 {name=M37 l=2u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2540 2530 0 1 {name=l251 lab=vcm1}
C {devices/lab_pin.sym} 2500 2560 0 0 {name=l252 lab=reference}
C {devices/lab_pin.sym} 2540 2590 0 1 {name=l253 lab=vcm1_s}
C {devices/lab_pin.sym} 2540 2560 0 1 {name=l254 lab=gnd}
T {50 uA follower bias} 2580 2500 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2940 2560 0 0 {name=R11 w=1e-6 l=15.12e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2940 2530 0 1 {name=l255 lab=vcm1_s}
C {devices/lab_pin.sym} 2940 2590 0 1 {name=l256 lab=gnd}
T {0.2 V degeneration} 3000 2500 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 2880 0 0 {name=Q15 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 2850 0 1 {name=l257 lab=vcm2_c}
C {devices/lab_pin.sym} -20 2880 0 0 {name=l258 lab=tap_900}
C {devices/lab_pin.sym} 20 2910 0 1 {name=l259 lab=vcm2_e}
C {devices/lab_pin.sym} 20 2880 0 1 {name=l260 lab=gnd}
T {tap minus Vbe} 60 2820 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 2880 0 0 {name=R12 w=1e-6 l=15.12e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 420 2850 0 1 {name=l261 lab=vcm2_e}
C {devices/lab_pin.sym} 420 2910 0 1 {name=l262 lab=gnd}
T {equal to the drop resistor} 480 2820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 2880 0 0 {name=M38 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 2850 0 1 {name=l263 lab=vcm2_b}
C {devices/lab_pin.sym} 820 2880 0 0 {name=l264 lab=vcb}
C {devices/lab_pin.sym} 860 2910 0 1 {name=l265 lab=vcm2_c}
C {devices/lab_pin.sym} 860 2880 0 1 {name=l266 lab=gnd}
T {cascode: Vce under 1.5 V} 900 2820 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 2880 0 0 {name=R13 w=1e-6 l=15.12e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1260 2850 0 1 {name=l267 lab=vcc}
C {devices/lab_pin.sym} 1260 2910 0 1 {name=l268 lab=vcm2_b}
T {drop: VCC minus tap plus Vbe} 1320 2820 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1680 2880 0 0 {name=Q16 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1700 2850 0 1 {name=l269 lab=vcc}
C {devices/lab_pin.sym} 1660 2880 0 0 {name=l270 lab=vcm2_b}
C {devices/lab_pin.sym} 1700 2910 0 1 {name=l271 lab=vcm2}
C {devices/lab_pin.sym} 1700 2880 0 1 {name=l272 lab=gnd}
T {follower cancels the Vbe} 1740 2820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 2880 0 0 {name=M39 l=2u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 2850 0 1 {name=l273 lab=vcm2}
C {devices/lab_pin.sym} 2080 2880 0 0 {name=l274 lab=reference}
C {devices/lab_pin.sym} 2120 2910 0 1 {name=l275 lab=vcm2_s}
C {devices/lab_pin.sym} 2120 2880 0 1 {name=l276 lab=gnd}
T {50 uA follower bias} 2160 2820 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2520 2880 0 0 {name=R14 w=1e-6 l=15.12e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2520 2850 0 1 {name=l277 lab=vcm2_s}
C {devices/lab_pin.sym} 2520 2910 0 1 {name=l278 lab=gnd}
T {0.2 V degeneration} 2580 2820 0 0 0.2 0.2 {}
C {devices/capa.sym} 2940 2880 0 0 {name=C2 m=1 value=5f}
C {devices/lab_pin.sym} 2940 2850 0 1 {name=l279 lab=x}
C {devices/lab_pin.sym} 2940 2910 0 1 {name=l280 lab=gnd}
T {wire load est.} 3000 2820 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 3200 0 0 {name=C3 m=1 value=5f}
C {devices/lab_pin.sym} 0 3170 0 1 {name=l281 lab=vb}
C {devices/lab_pin.sym} 0 3230 0 1 {name=l282 lab=gnd}
T {wire load est.} 60 3140 0 0 0.2 0.2 {}
C {devices/capa.sym} 420 3200 0 0 {name=C4 m=1 value=5f}
C {devices/lab_pin.sym} 420 3170 0 1 {name=l283 lab=vgp}
C {devices/lab_pin.sym} 420 3230 0 1 {name=l284 lab=gnd}
T {wire load est.} 480 3140 0 0 0.2 0.2 {}
C {devices/capa.sym} 840 3200 0 0 {name=C5 m=1 value=5f}
C {devices/lab_pin.sym} 840 3170 0 1 {name=l285 lab=vgl}
C {devices/lab_pin.sym} 840 3230 0 1 {name=l286 lab=gnd}
T {wire load est.} 900 3140 0 0 0.2 0.2 {}
C {devices/capa.sym} 1260 3200 0 0 {name=C6 m=1 value=5f}
C {devices/lab_pin.sym} 1260 3170 0 1 {name=l287 lab=vcasc}
C {devices/lab_pin.sym} 1260 3230 0 1 {name=l288 lab=gnd}
T {wire load est.} 1320 3140 0 0 0.2 0.2 {}
C {devices/capa.sym} 1680 3200 0 0 {name=C7 m=1 value=5f}
C {devices/lab_pin.sym} 1680 3170 0 1 {name=l289 lab=vcm1}
C {devices/lab_pin.sym} 1680 3230 0 1 {name=l290 lab=gnd}
T {wire load est.} 1740 3140 0 0 0.2 0.2 {}
C {devices/capa.sym} 2100 3200 0 0 {name=C8 m=1 value=5f}
C {devices/lab_pin.sym} 2100 3170 0 1 {name=l291 lab=vcm2}
C {devices/lab_pin.sym} 2100 3230 0 1 {name=l292 lab=gnd}
T {wire load est.} 2160 3140 0 0 0.2 0.2 {}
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
