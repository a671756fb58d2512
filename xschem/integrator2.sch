v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vcc}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=gnd}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=x1_p}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=x1_n}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=x2_p}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=x2_n}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=vcm2}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=ib}
C {devices/ipin.sym} -400 320 0 0 {name=p9 lab=rst}
C {devices/ipin.sym} -400 360 0 0 {name=p10 lab=rst_b}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=Mreference l=1.5u w=28u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=ib}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ib}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=reference_source}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=gnd}
T {1/2 of a tail} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 0 0 0 {name=Rreference w=1e-6 l=15.15e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=reference_source}
C {devices/lab_pin.sym} 320 30 0 0 {name=l6 lab=gnd}
T {0.4 V degeneration} 380 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 0 0 0 {name=Mtail_p l=1.5u w=56u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 -30 0 1 {name=l7 lab=emitter_p}
C {devices/lab_pin.sym} 620 0 0 0 {name=l8 lab=ib}
C {devices/lab_pin.sym} 660 30 0 1 {name=l9 lab=tail_source_p}
C {devices/lab_pin.sym} 660 0 0 1 {name=l10 lab=gnd}
T {0.2 mA} 700 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 0 0 0 {name=Rtail_p w=1e-6 l=7.58e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 960 -30 0 0 {name=l11 lab=tail_source_p}
C {devices/lab_pin.sym} 960 30 0 0 {name=l12 lab=gnd}
T {0.4 V degeneration} 1020 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 0 0 0 {name=Mtail_n l=1.5u w=56u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 -30 0 1 {name=l13 lab=emitter_n}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l14 lab=ib}
C {devices/lab_pin.sym} 1300 30 0 1 {name=l15 lab=tail_source_n}
C {devices/lab_pin.sym} 1300 0 0 1 {name=l16 lab=gnd}
T {0.2 mA} 1340 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=Rtail_n w=1e-6 l=7.58e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1600 -30 0 0 {name=l17 lab=tail_source_n}
C {devices/lab_pin.sym} 1600 30 0 0 {name=l18 lab=gnd}
T {0.4 V degeneration} 1660 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1920 0 0 0 {name=Qin_p1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1940 -30 0 1 {name=l19 lab=x2_n}
C {devices/lab_pin.sym} 1900 0 0 0 {name=l20 lab=x1_p}
C {devices/lab_pin.sym} 1940 30 0 1 {name=l21 lab=emitter_p}
C {devices/lab_pin.sym} 1940 0 0 1 {name=l22 lab=gnd}
T {2 instances: heating} 1980 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2240 0 0 0 {name=Qin_p2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2260 -30 0 1 {name=l23 lab=x2_n}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l24 lab=x1_p}
C {devices/lab_pin.sym} 2260 30 0 1 {name=l25 lab=emitter_p}
C {devices/lab_pin.sym} 2260 0 0 1 {name=l26 lab=gnd}
T {2 instances: heating} 2300 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 280 0 0 {name=Qin_n1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 250 0 1 {name=l27 lab=x2_p}
C {devices/lab_pin.sym} -20 280 0 0 {name=l28 lab=x1_n}
C {devices/lab_pin.sym} 20 310 0 1 {name=l29 lab=emitter_n}
C {devices/lab_pin.sym} 20 280 0 1 {name=l30 lab=gnd}
T {2 instances: heating} 60 260 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 320 280 0 0 {name=Qin_n2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 340 250 0 1 {name=l31 lab=x2_p}
C {devices/lab_pin.sym} 300 280 0 0 {name=l32 lab=x1_n}
C {devices/lab_pin.sym} 340 310 0 1 {name=l33 lab=emitter_n}
C {devices/lab_pin.sym} 340 280 0 1 {name=l34 lab=gnd}
T {2 instances: heating} 380 260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 280 0 0 {name=Remitter w=1e-6 l=8e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 640 250 0 0 {name=l35 lab=emitter_p}
C {devices/lab_pin.sym} 640 310 0 0 {name=l36 lab=emitter_n}
T {Gm2 0.8 mS: 3x x2 swing} 700 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 280 0 0 {name=Mload_p l=1u w=200u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 310 0 1 {name=l37 lab=x2_p}
C {devices/lab_pin.sym} 940 280 0 0 {name=l38 lab=load_gate}
C {devices/lab_pin.sym} 980 250 0 1 {name=l39 lab=vcc}
C {devices/lab_pin.sym} 980 280 0 1 {name=l40 lab=vcc}
T {Vsg sets x2 CM} 1020 260 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1280 280 0 0 {name=Rsense_p w=1e-6 l=133.9e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1280 250 0 0 {name=l41 lab=x2_p}
C {devices/lab_pin.sym} 1280 310 0 0 {name=l42 lab=load_gate}
T {CM sense, 200k} 1340 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 280 0 0 {name=Mload_n l=1u w=200u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 310 0 1 {name=l43 lab=x2_n}
C {devices/lab_pin.sym} 1580 280 0 0 {name=l44 lab=load_gate}
C {devices/lab_pin.sym} 1620 250 0 1 {name=l45 lab=vcc}
C {devices/lab_pin.sym} 1620 280 0 1 {name=l46 lab=vcc}
T {Vsg sets x2 CM} 1660 260 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1920 280 0 0 {name=Rsense_n w=1e-6 l=133.9e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1920 250 0 0 {name=l47 lab=x2_n}
C {devices/lab_pin.sym} 1920 310 0 0 {name=l48 lab=load_gate}
T {CM sense, 200k} 1980 260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2240 280 0 0 {name=Rzero_p w=2e-6 l=5.08e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2240 250 0 0 {name=l49 lab=x2_p}
C {devices/lab_pin.sym} 2240 310 0 0 {name=l50 lab=cap_p}
T {Rz2: tau_z2 = 670 ps} 2300 260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 560 0 0 {name=Rzero_n w=2e-6 l=5.08e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 530 0 0 {name=l51 lab=x2_n}
C {devices/lab_pin.sym} 0 590 0 0 {name=l52 lab=cap_n}
T {Rz2: tau_z2 = 670 ps} 60 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 560 0 0 {name=Cintegrator model=cap_cmim w=18.3e-6 l=18.3e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 530 0 0 {name=l53 lab=cap_p}
C {devices/lab_pin.sym} 320 590 0 0 {name=l54 lab=cap_n}
T {C2 = 0.5 pF} 380 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 560 0 0 {name=Mdiode_p l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 660 590 0 1 {name=l55 lab=x2_p}
C {devices/lab_pin.sym} 620 560 0 0 {name=l56 lab=rst_b}
C {devices/lab_pin.sym} 660 530 0 1 {name=l57 lab=load_gate}
C {devices/lab_pin.sym} 660 560 0 1 {name=l58 lab=vcc}
T {diode loads in reset: 2 ns on 1.1 pF} 700 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 560 0 0 {name=Mdiode_n l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 590 0 1 {name=l59 lab=x2_n}
C {devices/lab_pin.sym} 940 560 0 0 {name=l60 lab=rst_b}
C {devices/lab_pin.sym} 980 530 0 1 {name=l61 lab=load_gate}
C {devices/lab_pin.sym} 980 560 0 1 {name=l62 lab=vcc}
T {diode loads in reset: 2 ns on 1.1 pF} 1020 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 560 0 0 {name=Mreset_across_p l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 590 0 1 {name=l63 lab=x2_p}
C {devices/lab_pin.sym} 1260 560 0 0 {name=l64 lab=rst_b}
C {devices/lab_pin.sym} 1300 530 0 1 {name=l65 lab=x2_n}
C {devices/lab_pin.sym} 1300 560 0 1 {name=l66 lab=vcc}
T {small: equalizes in reset} 1340 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 560 0 0 {name=Mreset_across_n l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 530 0 1 {name=l67 lab=x2_p}
C {devices/lab_pin.sym} 1580 560 0 0 {name=l68 lab=rst}
C {devices/lab_pin.sym} 1620 590 0 1 {name=l69 lab=x2_n}
C {devices/lab_pin.sym} 1620 560 0 1 {name=l70 lab=gnd}
T {small: equalizes in reset} 1660 540 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1920 560 0 0 {name=Qtop model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1940 530 0 1 {name=l71 lab=vcc}
C {devices/lab_pin.sym} 1900 560 0 0 {name=l72 lab=vcc}
C {devices/lab_pin.sym} 1940 590 0 1 {name=l73 lab=clamp_level}
C {devices/lab_pin.sym} 1940 560 0 1 {name=l74 lab=gnd}
T {high clamp tracks pair Vbe} 1980 540 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2240 560 0 0 {name=Qreplica model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2260 530 0 1 {name=l75 lab=clamp_level}
C {devices/lab_pin.sym} 2220 560 0 0 {name=l76 lab=clamp_level}
C {devices/lab_pin.sym} 2260 590 0 1 {name=l77 lab=clamp_replica}
C {devices/lab_pin.sym} 2260 560 0 1 {name=l78 lab=gnd}
T {Vbe down to follower} 2300 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 840 0 0 {name=Mreplica l=0.5u w=100u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 1 {name=l79 lab=clamp_gate}
C {devices/lab_pin.sym} -20 840 0 0 {name=l80 lab=clamp_gate}
C {devices/lab_pin.sym} 20 810 0 1 {name=l81 lab=clamp_replica}
C {devices/lab_pin.sym} 20 840 0 1 {name=l82 lab=vcc}
T {1/8 of follower} 60 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 840 0 0 {name=Mclamp_sink l=1.5u w=1.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 340 810 0 1 {name=l83 lab=clamp_gate}
C {devices/lab_pin.sym} 300 840 0 0 {name=l84 lab=ib}
C {devices/lab_pin.sym} 340 870 0 1 {name=l85 lab=clamp_sink_source}
C {devices/lab_pin.sym} 340 840 0 1 {name=l86 lab=gnd}
T {5 uA replica leg} 380 820 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 640 840 0 0 {name=Rclamp_sink w=1e-6 l=53.55e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 640 810 0 0 {name=l87 lab=clamp_sink_source}
C {devices/lab_pin.sym} 640 870 0 0 {name=l88 lab=gnd}
T {0.4 V degeneration} 700 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 840 0 0 {name=Mfollower l=0.5u w=800u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 870 0 1 {name=l89 lab=gnd}
C {devices/lab_pin.sym} 940 840 0 0 {name=l90 lab=clamp_gate}
C {devices/lab_pin.sym} 980 810 0 1 {name=l91 lab=clamp_node}
C {devices/lab_pin.sym} 980 840 0 1 {name=l92 lab=vcc}
T {wide: stiff at full clamp current} 1020 820 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1280 840 0 0 {name=Rfollower w=1e-6 l=23.43e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1280 810 0 0 {name=l93 lab=vcc}
C {devices/lab_pin.sym} 1280 870 0 0 {name=l94 lab=clamp_node}
T {40 uA follower bias} 1340 820 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1600 840 0 0 {name=Qclamp_p1 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 1620 810 0 1 {name=l95 lab=x2_p}
C {devices/lab_pin.sym} 1580 840 0 0 {name=l96 lab=x2_p}
C {devices/lab_pin.sym} 1620 870 0 1 {name=l97 lab=clamp_node}
C {devices/lab_pin.sym} 1620 840 0 1 {name=l98 lab=gnd}
T {stiff: overload Vce} 1660 820 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1920 840 0 0 {name=Qclamp_p2 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 1940 810 0 1 {name=l99 lab=x2_p}
C {devices/lab_pin.sym} 1900 840 0 0 {name=l100 lab=x2_p}
C {devices/lab_pin.sym} 1940 870 0 1 {name=l101 lab=clamp_node}
C {devices/lab_pin.sym} 1940 840 0 1 {name=l102 lab=gnd}
T {stiff: overload Vce} 1980 820 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2240 840 0 0 {name=Qclamp_n1 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 2260 810 0 1 {name=l103 lab=x2_n}
C {devices/lab_pin.sym} 2220 840 0 0 {name=l104 lab=x2_n}
C {devices/lab_pin.sym} 2260 870 0 1 {name=l105 lab=clamp_node}
C {devices/lab_pin.sym} 2260 840 0 1 {name=l106 lab=gnd}
T {stiff: overload Vce} 2300 820 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 1120 0 0 {name=Qclamp_n2 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 20 1090 0 1 {name=l107 lab=x2_n}
C {devices/lab_pin.sym} -20 1120 0 0 {name=l108 lab=x2_n}
C {devices/lab_pin.sym} 20 1150 0 1 {name=l109 lab=clamp_node}
C {devices/lab_pin.sym} 20 1120 0 1 {name=l110 lab=gnd}
T {stiff: overload Vce} 60 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 1120 0 0 {name=Mclamp_off l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 340 1150 0 1 {name=l111 lab=clamp_gate}
C {devices/lab_pin.sym} 300 1120 0 0 {name=l112 lab=rst_b}
C {devices/lab_pin.sym} 340 1090 0 1 {name=l113 lab=vcc}
C {devices/lab_pin.sym} 340 1120 0 1 {name=l114 lab=vcc}
T {clamps off in reset} 380 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 640 1120 0 0 {name=Qclamp_low_p model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 660 1090 0 1 {name=l115 lab=vcc}
C {devices/lab_pin.sym} 620 1120 0 0 {name=l116 lab=clamp_level}
C {devices/lab_pin.sym} 660 1150 0 1 {name=l117 lab=x2_p}
C {devices/lab_pin.sym} 660 1120 0 1 {name=l118 lab=gnd}
T {floor a Vbe under clamp level} 700 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 960 1120 0 0 {name=Qclamp_low_n model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 980 1090 0 1 {name=l119 lab=vcc}
C {devices/lab_pin.sym} 940 1120 0 0 {name=l120 lab=clamp_level}
C {devices/lab_pin.sym} 980 1150 0 1 {name=l121 lab=x2_n}
C {devices/lab_pin.sym} 980 1120 0 1 {name=l122 lab=gnd}
T {floor a Vbe under clamp level} 1020 1100 0 0 0.2 0.2 {}
C {devices/capa.sym} 1280 1120 0 0 {name=Cwire_p m=1 value=30f}
C {devices/lab_pin.sym} 1280 1090 0 0 {name=l123 lab=x2_p}
C {devices/lab_pin.sym} 1280 1150 0 0 {name=l124 lab=gnd}
T {wire load est.} 1340 1100 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 1120 0 0 {name=Cwire_n m=1 value=30f}
C {devices/lab_pin.sym} 1600 1090 0 0 {name=l125 lab=x2_n}
C {devices/lab_pin.sym} 1600 1150 0 0 {name=l126 lab=gnd}
T {wire load est.} 1660 1100 0 0 0.2 0.2 {}
