v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vcc}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=gnd}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=vin_p}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=vin_n}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=x1_p}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=x1_n}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=vcm1}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=ib}
C {devices/ipin.sym} -400 320 0 0 {name=p9 lab=rst}
C {devices/ipin.sym} -400 360 0 0 {name=p10 lab=rst_b}
C {devices/ipin.sym} -400 400 0 0 {name=p11 lab=en_core}
C {devices/ipin.sym} -400 440 0 0 {name=p12 lab=en_core_b}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=Mreference l=1.5u w=28u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=ib}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ib}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=reference_source}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=gnd}
T {1/5 of a tail} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 0 0 0 {name=Rreference w=1e-6 l=15.15e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=reference_source}
C {devices/lab_pin.sym} 320 30 0 0 {name=l6 lab=gnd}
T {0.4 V degeneration} 380 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 0 0 0 {name=Mreference_off l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 -30 0 1 {name=l7 lab=ib}
C {devices/lab_pin.sym} 620 0 0 0 {name=l8 lab=en_core_b}
C {devices/lab_pin.sym} 660 30 0 1 {name=l9 lab=gnd}
C {devices/lab_pin.sym} 660 0 0 1 {name=l10 lab=gnd}
T {holds tails off} 700 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 0 0 0 {name=Mtail_p l=1.5u w=140u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l11 lab=emitter_p}
C {devices/lab_pin.sym} 940 0 0 0 {name=l12 lab=ib}
C {devices/lab_pin.sym} 980 30 0 1 {name=l13 lab=tail_source_p}
C {devices/lab_pin.sym} 980 0 0 1 {name=l14 lab=gnd}
T {210 um2: offset} 1020 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 0 0 0 {name=Rtail_p w=2e-6 l=6.06e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1280 -30 0 0 {name=l15 lab=tail_source_p}
C {devices/lab_pin.sym} 1280 30 0 0 {name=l16 lab=gnd}
T {0.4 V degeneration} 1340 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=Mtail_n l=1.5u w=140u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l17 lab=emitter_n}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l18 lab=ib}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l19 lab=tail_source_n}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l20 lab=gnd}
T {210 um2: offset} 1660 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1920 0 0 0 {name=Rtail_n w=2e-6 l=6.06e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1920 -30 0 0 {name=l21 lab=tail_source_n}
C {devices/lab_pin.sym} 1920 30 0 0 {name=l22 lab=gnd}
T {0.4 V degeneration} 1980 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2240 0 0 0 {name=Qin_p1 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 2260 -30 0 1 {name=l23 lab=x1_n}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l24 lab=vin_p}
C {devices/lab_pin.sym} 2260 30 0 1 {name=l25 lab=emitter_p}
C {devices/lab_pin.sym} 2260 0 0 1 {name=l26 lab=gnd}
T {4 of Nx=2: offset, heating} 2300 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 280 0 0 {name=Qin_p2 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 20 250 0 1 {name=l27 lab=x1_n}
C {devices/lab_pin.sym} -20 280 0 0 {name=l28 lab=vin_p}
C {devices/lab_pin.sym} 20 310 0 1 {name=l29 lab=emitter_p}
C {devices/lab_pin.sym} 20 280 0 1 {name=l30 lab=gnd}
T {4 of Nx=2: offset, heating} 60 260 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 320 280 0 0 {name=Qin_p3 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 340 250 0 1 {name=l31 lab=x1_n}
C {devices/lab_pin.sym} 300 280 0 0 {name=l32 lab=vin_p}
C {devices/lab_pin.sym} 340 310 0 1 {name=l33 lab=emitter_p}
C {devices/lab_pin.sym} 340 280 0 1 {name=l34 lab=gnd}
T {4 of Nx=2: offset, heating} 380 260 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 640 280 0 0 {name=Qin_p4 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 660 250 0 1 {name=l35 lab=x1_n}
C {devices/lab_pin.sym} 620 280 0 0 {name=l36 lab=vin_p}
C {devices/lab_pin.sym} 660 310 0 1 {name=l37 lab=emitter_p}
C {devices/lab_pin.sym} 660 280 0 1 {name=l38 lab=gnd}
T {4 of Nx=2: offset, heating} 700 260 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 960 280 0 0 {name=Qin_n1 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 980 250 0 1 {name=l39 lab=x1_p}
C {devices/lab_pin.sym} 940 280 0 0 {name=l40 lab=vin_n}
C {devices/lab_pin.sym} 980 310 0 1 {name=l41 lab=emitter_n}
C {devices/lab_pin.sym} 980 280 0 1 {name=l42 lab=gnd}
T {4 of Nx=2: offset, heating} 1020 260 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1280 280 0 0 {name=Qin_n2 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 1300 250 0 1 {name=l43 lab=x1_p}
C {devices/lab_pin.sym} 1260 280 0 0 {name=l44 lab=vin_n}
C {devices/lab_pin.sym} 1300 310 0 1 {name=l45 lab=emitter_n}
C {devices/lab_pin.sym} 1300 280 0 1 {name=l46 lab=gnd}
T {4 of Nx=2: offset, heating} 1340 260 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1600 280 0 0 {name=Qin_n3 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 1620 250 0 1 {name=l47 lab=x1_p}
C {devices/lab_pin.sym} 1580 280 0 0 {name=l48 lab=vin_n}
C {devices/lab_pin.sym} 1620 310 0 1 {name=l49 lab=emitter_n}
C {devices/lab_pin.sym} 1620 280 0 1 {name=l50 lab=gnd}
T {4 of Nx=2: offset, heating} 1660 260 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1920 280 0 0 {name=Qin_n4 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 1940 250 0 1 {name=l51 lab=x1_p}
C {devices/lab_pin.sym} 1900 280 0 0 {name=l52 lab=vin_n}
C {devices/lab_pin.sym} 1940 310 0 1 {name=l53 lab=emitter_n}
C {devices/lab_pin.sym} 1940 280 0 1 {name=l54 lab=gnd}
T {4 of Nx=2: offset, heating} 1980 260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2240 280 0 0 {name=Remitter w=2e-6 l=14e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2240 250 0 0 {name=l55 lab=emitter_p}
C {devices/lab_pin.sym} 2240 310 0 0 {name=l56 lab=emitter_n}
T {Gm1 of 1 mS} 2300 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 560 0 0 {name=Mpower_down_p l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 590 0 1 {name=l57 lab=emitter_p}
C {devices/lab_pin.sym} -20 560 0 0 {name=l58 lab=en_core}
C {devices/lab_pin.sym} 20 530 0 1 {name=l59 lab=vin_p}
C {devices/lab_pin.sym} 20 560 0 1 {name=l60 lab=vcc}
T {emitter held at base} 60 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 560 0 0 {name=Mpower_down_n l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 340 590 0 1 {name=l61 lab=emitter_n}
C {devices/lab_pin.sym} 300 560 0 0 {name=l62 lab=en_core}
C {devices/lab_pin.sym} 340 530 0 1 {name=l63 lab=vin_n}
C {devices/lab_pin.sym} 340 560 0 1 {name=l64 lab=vcc}
T {emitter held at base} 380 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 560 0 0 {name=Mload_p l=2u w=1280u ng=64 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 660 590 0 1 {name=l65 lab=x1_p}
C {devices/lab_pin.sym} 620 560 0 0 {name=l66 lab=load_bias}
C {devices/lab_pin.sym} 660 530 0 1 {name=l67 lab=load_source_p}
C {devices/lab_pin.sym} 660 560 0 1 {name=l68 lab=vcc}
T {0.72 mA, rout 400k} 700 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 560 0 0 {name=Rload_p w=4e-6 l=5.68e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 960 530 0 0 {name=l69 lab=vcc}
C {devices/lab_pin.sym} 960 590 0 0 {name=l70 lab=load_source_p}
T {0.27 V degeneration} 1020 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 560 0 0 {name=Mtrim_p l=2u w=320u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 590 0 1 {name=l71 lab=x1_p}
C {devices/lab_pin.sym} 1260 560 0 0 {name=l72 lab=cmfb_out}
C {devices/lab_pin.sym} 1300 530 0 1 {name=l73 lab=trim_source_p}
C {devices/lab_pin.sym} 1300 560 0 1 {name=l74 lab=vcc}
T {CMFB share, 0.18 mA} 1340 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 560 0 0 {name=Rtrim_p w=2e-6 l=11.36e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1600 530 0 0 {name=l75 lab=vcc}
C {devices/lab_pin.sym} 1600 590 0 0 {name=l76 lab=trim_source_p}
T {0.27 V degeneration} 1660 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 560 0 0 {name=Mload_n l=2u w=1280u ng=64 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1940 590 0 1 {name=l77 lab=x1_n}
C {devices/lab_pin.sym} 1900 560 0 0 {name=l78 lab=load_bias}
C {devices/lab_pin.sym} 1940 530 0 1 {name=l79 lab=load_source_n}
C {devices/lab_pin.sym} 1940 560 0 1 {name=l80 lab=vcc}
T {0.72 mA, rout 400k} 1980 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2240 560 0 0 {name=Rload_n w=4e-6 l=5.68e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2240 530 0 0 {name=l81 lab=vcc}
C {devices/lab_pin.sym} 2240 590 0 0 {name=l82 lab=load_source_n}
T {0.27 V degeneration} 2300 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 840 0 0 {name=Mtrim_n l=2u w=320u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 1 {name=l83 lab=x1_n}
C {devices/lab_pin.sym} -20 840 0 0 {name=l84 lab=cmfb_out}
C {devices/lab_pin.sym} 20 810 0 1 {name=l85 lab=trim_source_n}
C {devices/lab_pin.sym} 20 840 0 1 {name=l86 lab=vcc}
T {CMFB share, 0.18 mA} 60 820 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 840 0 0 {name=Rtrim_n w=2e-6 l=11.36e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 320 810 0 0 {name=l87 lab=vcc}
C {devices/lab_pin.sym} 320 870 0 0 {name=l88 lab=trim_source_n}
T {0.27 V degeneration} 380 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 840 0 0 {name=Mload_bias l=2u w=1280u ng=64 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 660 870 0 1 {name=l89 lab=load_bias}
C {devices/lab_pin.sym} 620 840 0 0 {name=l90 lab=load_bias}
C {devices/lab_pin.sym} 660 810 0 1 {name=l91 lab=load_bias_source}
C {devices/lab_pin.sym} 660 840 0 1 {name=l92 lab=vcc}
T {copy of a load: gates settle fast} 700 820 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 840 0 0 {name=Rload_bias w=4e-6 l=5.68e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 960 810 0 0 {name=l93 lab=vcc}
C {devices/lab_pin.sym} 960 870 0 0 {name=l94 lab=load_bias_source}
T {as load degeneration} 1020 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 840 0 0 {name=Mload_bias_sink l=1.5u w=210.8u ng=15 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 810 0 1 {name=l95 lab=load_bias}
C {devices/lab_pin.sym} 1260 840 0 0 {name=l96 lab=ib}
C {devices/lab_pin.sym} 1300 870 0 1 {name=l97 lab=load_bias_sink}
C {devices/lab_pin.sym} 1300 840 0 1 {name=l98 lab=gnd}
T {0.78 mA: a load's share at the tie} 1340 820 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 840 0 0 {name=Rload_bias_sink w=2e-6 l=4.02e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1600 810 0 0 {name=l99 lab=load_bias_sink}
C {devices/lab_pin.sym} 1600 870 0 0 {name=l100 lab=gnd}
T {0.4 V degeneration} 1660 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 840 0 0 {name=Mload_off l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1940 870 0 1 {name=l101 lab=load_bias}
C {devices/lab_pin.sym} 1900 840 0 0 {name=l102 lab=en_core}
C {devices/lab_pin.sym} 1940 810 0 1 {name=l103 lab=vcc}
C {devices/lab_pin.sym} 1940 840 0 1 {name=l104 lab=vcc}
T {loads off in power-down} 1980 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 840 0 0 {name=Mcmfb_tail1 l=1.5u w=7u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2260 810 0 1 {name=l105 lab=cmfb_tail1}
C {devices/lab_pin.sym} 2220 840 0 0 {name=l106 lab=ib}
C {devices/lab_pin.sym} 2260 870 0 1 {name=l107 lab=cmfb_tail_source1}
C {devices/lab_pin.sym} 2260 840 0 1 {name=l108 lab=gnd}
T {25 uA: slews the trim gates} 2300 820 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1120 0 0 {name=Rcmfb_tail1 w=1e-6 l=60.6e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 1090 0 0 {name=l109 lab=cmfb_tail_source1}
C {devices/lab_pin.sym} 0 1150 0 0 {name=l110 lab=gnd}
T {0.4 V degeneration} 60 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 1120 0 0 {name=Mcmfb_sense1 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 340 1090 0 1 {name=l111 lab=cmfb_mirror}
C {devices/lab_pin.sym} 300 1120 0 0 {name=l112 lab=x1_p}
C {devices/lab_pin.sym} 340 1150 0 1 {name=l113 lab=cmfb_tail1}
C {devices/lab_pin.sym} 340 1120 0 1 {name=l114 lab=gnd}
T {low gm: CM loop 15 MHz} 380 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 1120 0 0 {name=Mcmfb_reference1 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 1090 0 1 {name=l115 lab=cmfb_out}
C {devices/lab_pin.sym} 620 1120 0 0 {name=l116 lab=vcm1}
C {devices/lab_pin.sym} 660 1150 0 1 {name=l117 lab=cmfb_tail1}
C {devices/lab_pin.sym} 660 1120 0 1 {name=l118 lab=gnd}
T {matches sense device} 700 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 1120 0 0 {name=Mcmfb_tail2 l=1.5u w=7u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 1090 0 1 {name=l119 lab=cmfb_tail2}
C {devices/lab_pin.sym} 940 1120 0 0 {name=l120 lab=ib}
C {devices/lab_pin.sym} 980 1150 0 1 {name=l121 lab=cmfb_tail_source2}
C {devices/lab_pin.sym} 980 1120 0 1 {name=l122 lab=gnd}
T {25 uA} 1020 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 1120 0 0 {name=Rcmfb_tail2 w=1e-6 l=60.6e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1280 1090 0 0 {name=l123 lab=cmfb_tail_source2}
C {devices/lab_pin.sym} 1280 1150 0 0 {name=l124 lab=gnd}
T {0.4 V degeneration} 1340 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1120 0 0 {name=Mcmfb_sense2 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1090 0 1 {name=l125 lab=cmfb_mirror}
C {devices/lab_pin.sym} 1580 1120 0 0 {name=l126 lab=x1_n}
C {devices/lab_pin.sym} 1620 1150 0 1 {name=l127 lab=cmfb_tail2}
C {devices/lab_pin.sym} 1620 1120 0 1 {name=l128 lab=gnd}
T {low gm: CM loop 15 MHz} 1660 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 1120 0 0 {name=Mcmfb_reference2 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1940 1090 0 1 {name=l129 lab=cmfb_out}
C {devices/lab_pin.sym} 1900 1120 0 0 {name=l130 lab=vcm1}
C {devices/lab_pin.sym} 1940 1150 0 1 {name=l131 lab=cmfb_tail2}
C {devices/lab_pin.sym} 1940 1120 0 1 {name=l132 lab=gnd}
T {matches sense device} 1980 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 1120 0 0 {name=Mcmfb_mirror l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2260 1150 0 1 {name=l133 lab=cmfb_mirror}
C {devices/lab_pin.sym} 2220 1120 0 0 {name=l134 lab=cmfb_mirror}
C {devices/lab_pin.sym} 2260 1090 0 1 {name=l135 lab=vcc}
C {devices/lab_pin.sym} 2260 1120 0 1 {name=l136 lab=vcc}
T {25 uA mirror} 2300 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1400 0 0 {name=Mcmfb_out l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l137 lab=cmfb_out}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l138 lab=cmfb_mirror}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l139 lab=vcc}
C {devices/lab_pin.sym} 20 1400 0 1 {name=l140 lab=vcc}
T {25 uA mirror} 60 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 1400 0 0 {name=Rcompensation w=1e-6 l=7.58e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 320 1370 0 0 {name=l141 lab=cmfb_out}
C {devices/lab_pin.sym} 320 1430 0 0 {name=l142 lab=cmfb_zero}
T {nulling resistor} 380 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 1400 0 0 {name=Ccompensation_p model=cap_cmim w=30e-6 l=15e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 640 1370 0 0 {name=l143 lab=cmfb_zero}
C {devices/lab_pin.sym} 640 1430 0 0 {name=l144 lab=x1_p}
T {Miller, CM loop} 700 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 1400 0 0 {name=Ccompensation_n model=cap_cmim w=30e-6 l=15e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 960 1370 0 0 {name=l145 lab=cmfb_zero}
C {devices/lab_pin.sym} 960 1430 0 0 {name=l146 lab=x1_n}
T {Miller, CM loop} 1020 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 1400 0 0 {name=Mcmfb_off l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 1430 0 1 {name=l147 lab=cmfb_out}
C {devices/lab_pin.sym} 1260 1400 0 0 {name=l148 lab=en_core}
C {devices/lab_pin.sym} 1300 1370 0 1 {name=l149 lab=vcc}
C {devices/lab_pin.sym} 1300 1400 0 1 {name=l150 lab=vcc}
T {trims off in power-down} 1340 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1600 1400 0 0 {name=Rzero_p w=2e-6 l=9.6e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1600 1370 0 0 {name=l151 lab=x1_p}
C {devices/lab_pin.sym} 1600 1430 0 0 {name=l152 lab=cap_p}
T {Rz1: tau_z1 = 150 ps} 1660 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1920 1400 0 0 {name=Rzero_n w=2e-6 l=9.6e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1920 1370 0 0 {name=l153 lab=x1_n}
C {devices/lab_pin.sym} 1920 1430 0 0 {name=l154 lab=cap_n}
T {Rz1: tau_z1 = 150 ps} 1980 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2240 1400 0 0 {name=Cintegrator model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2240 1370 0 0 {name=l155 lab=cap_p}
C {devices/lab_pin.sym} 2240 1430 0 0 {name=l156 lab=cap_n}
T {C1 = 2 pF} 2300 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 1680 0 0 {name=Mreset_across_p l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 660 1710 0 1 {name=l165 lab=x1_p}
C {devices/lab_pin.sym} 620 1680 0 0 {name=l166 lab=rst_b}
C {devices/lab_pin.sym} 660 1650 0 1 {name=l167 lab=x1_n}
C {devices/lab_pin.sym} 660 1680 0 1 {name=l168 lab=vcc}
T {small: equalizes in reset} 700 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 1680 0 0 {name=Mreset_across_n l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 1650 0 1 {name=l169 lab=x1_p}
C {devices/lab_pin.sym} 940 1680 0 0 {name=l170 lab=rst}
C {devices/lab_pin.sym} 980 1710 0 1 {name=l171 lab=x1_n}
C {devices/lab_pin.sym} 980 1680 0 1 {name=l172 lab=gnd}
T {small: equalizes in reset} 1020 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1280 1680 0 0 {name=Qtop model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1300 1650 0 1 {name=l173 lab=vcc}
C {devices/lab_pin.sym} 1260 1680 0 0 {name=l174 lab=vcc}
C {devices/lab_pin.sym} 1300 1710 0 1 {name=l175 lab=clamp_level}
C {devices/lab_pin.sym} 1300 1680 0 1 {name=l176 lab=gnd}
T {high clamp tracks pair Vbe} 1340 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1600 1680 0 0 {name=Qreplica model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1620 1650 0 1 {name=l177 lab=clamp_level}
C {devices/lab_pin.sym} 1580 1680 0 0 {name=l178 lab=clamp_level}
C {devices/lab_pin.sym} 1620 1710 0 1 {name=l179 lab=clamp_replica}
C {devices/lab_pin.sym} 1620 1680 0 1 {name=l180 lab=gnd}
T {Vbe down to follower} 1660 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 1680 0 0 {name=Mreplica l=0.5u w=300u ng=15 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1940 1710 0 1 {name=l181 lab=clamp_gate}
C {devices/lab_pin.sym} 1900 1680 0 0 {name=l182 lab=clamp_gate}
C {devices/lab_pin.sym} 1940 1650 0 1 {name=l183 lab=clamp_replica}
C {devices/lab_pin.sym} 1940 1680 0 1 {name=l184 lab=vcc}
T {1/8 of follower} 1980 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 1680 0 0 {name=Mclamp_sink l=1.5u w=1.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2260 1650 0 1 {name=l185 lab=clamp_gate}
C {devices/lab_pin.sym} 2220 1680 0 0 {name=l186 lab=ib}
C {devices/lab_pin.sym} 2260 1710 0 1 {name=l187 lab=clamp_sink_source}
C {devices/lab_pin.sym} 2260 1680 0 1 {name=l188 lab=gnd}
T {5 uA replica leg} 2300 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 1960 0 0 {name=Rclamp_sink w=1e-6 l=53.55e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 1930 0 0 {name=l189 lab=clamp_sink_source}
C {devices/lab_pin.sym} 0 1990 0 0 {name=l190 lab=gnd}
T {0.4 V degeneration} 60 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 1960 0 0 {name=Mfollower l=0.5u w=2400u ng=120 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 340 1990 0 1 {name=l191 lab=gnd}
C {devices/lab_pin.sym} 300 1960 0 0 {name=l192 lab=clamp_gate}
C {devices/lab_pin.sym} 340 1930 0 1 {name=l193 lab=clamp_node}
C {devices/lab_pin.sym} 340 1960 0 1 {name=l194 lab=vcc}
T {wide: stiff at full clamp current} 380 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 640 1960 0 0 {name=Rfollower w=1e-6 l=23.43e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 640 1930 0 0 {name=l195 lab=vcc}
C {devices/lab_pin.sym} 640 1990 0 0 {name=l196 lab=clamp_node}
T {40 uA follower bias} 700 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 960 1960 0 0 {name=Qclamp_p1 model=npn13G2 spiceprefix=X Nx=8}
C {devices/lab_pin.sym} 980 1930 0 1 {name=l197 lab=x1_p}
C {devices/lab_pin.sym} 940 1960 0 0 {name=l198 lab=x1_p}
C {devices/lab_pin.sym} 980 1990 0 1 {name=l199 lab=clamp_node}
C {devices/lab_pin.sym} 980 1960 0 1 {name=l200 lab=gnd}
T {stiff: overload Vce} 1020 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1280 1960 0 0 {name=Qclamp_p2 model=npn13G2 spiceprefix=X Nx=8}
C {devices/lab_pin.sym} 1300 1930 0 1 {name=l201 lab=x1_p}
C {devices/lab_pin.sym} 1260 1960 0 0 {name=l202 lab=x1_p}
C {devices/lab_pin.sym} 1300 1990 0 1 {name=l203 lab=clamp_node}
C {devices/lab_pin.sym} 1300 1960 0 1 {name=l204 lab=gnd}
T {stiff: overload Vce} 1340 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1600 1960 0 0 {name=Qclamp_n1 model=npn13G2 spiceprefix=X Nx=8}
C {devices/lab_pin.sym} 1620 1930 0 1 {name=l205 lab=x1_n}
C {devices/lab_pin.sym} 1580 1960 0 0 {name=l206 lab=x1_n}
C {devices/lab_pin.sym} 1620 1990 0 1 {name=l207 lab=clamp_node}
C {devices/lab_pin.sym} 1620 1960 0 1 {name=l208 lab=gnd}
T {stiff: overload Vce} 1660 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1920 1960 0 0 {name=Qclamp_n2 model=npn13G2 spiceprefix=X Nx=8}
C {devices/lab_pin.sym} 1940 1930 0 1 {name=l209 lab=x1_n}
C {devices/lab_pin.sym} 1900 1960 0 0 {name=l210 lab=x1_n}
C {devices/lab_pin.sym} 1940 1990 0 1 {name=l211 lab=clamp_node}
C {devices/lab_pin.sym} 1940 1960 0 1 {name=l212 lab=gnd}
T {stiff: overload Vce} 1980 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 1960 0 0 {name=Mclamp_off l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2260 1990 0 1 {name=l213 lab=clamp_gate}
C {devices/lab_pin.sym} 2220 1960 0 0 {name=l214 lab=en_core}
C {devices/lab_pin.sym} 2260 1930 0 1 {name=l215 lab=vcc}
C {devices/lab_pin.sym} 2260 1960 0 1 {name=l216 lab=vcc}
T {clamps off in power-down} 2300 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 2240 0 0 {name=Rclamp_low_feed w=1e-6 l=150.6e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 2210 0 0 {name=l217 lab=vcc}
C {devices/lab_pin.sym} 0 2270 0 0 {name=l218 lab=clamp_low_level}
T {about 2 uA into replica} 60 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 320 2240 0 0 {name=Qclamp_low_replica model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 340 2210 0 1 {name=l219 lab=clamp_low_level}
C {devices/lab_pin.sym} 300 2240 0 0 {name=l220 lab=clamp_low_level}
C {devices/lab_pin.sym} 340 2270 0 1 {name=l221 lab=clamp_low_shift}
C {devices/lab_pin.sym} 340 2240 0 1 {name=l222 lab=gnd}
T {cancels clamp Vbe} 380 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 640 2240 0 0 {name=Rclamp_low_shift w=1e-6 l=83.67e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 640 2210 0 0 {name=l223 lab=vcm1}
C {devices/lab_pin.sym} 640 2270 0 0 {name=l224 lab=clamp_low_shift}
T {0.25 V below CM level} 700 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 2240 0 0 {name=Mclamp_low_sink l=1.5u w=1.12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 2210 0 1 {name=l225 lab=clamp_low_shift}
C {devices/lab_pin.sym} 940 2240 0 0 {name=l226 lab=ib}
C {devices/lab_pin.sym} 980 2270 0 1 {name=l227 lab=clamp_low_source}
C {devices/lab_pin.sym} 980 2240 0 1 {name=l228 lab=gnd}
T {4 uA} 1020 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1280 2240 0 0 {name=Rclamp_low_source w=1e-6 l=66.93e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1280 2210 0 0 {name=l229 lab=clamp_low_source}
C {devices/lab_pin.sym} 1280 2270 0 0 {name=l230 lab=gnd}
T {0.4 V degeneration} 1340 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1600 2240 0 0 {name=Qclamp_low_p model=npn13G2 spiceprefix=X Nx=4}
C {devices/lab_pin.sym} 1620 2210 0 1 {name=l231 lab=vcc}
C {devices/lab_pin.sym} 1580 2240 0 0 {name=l232 lab=clamp_low_level}
C {devices/lab_pin.sym} 1620 2270 0 1 {name=l233 lab=x1_p}
C {devices/lab_pin.sym} 1620 2240 0 1 {name=l234 lab=gnd}
T {stiff: int2 Vce} 1660 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1920 2240 0 0 {name=Qclamp_low_n model=npn13G2 spiceprefix=X Nx=4}
C {devices/lab_pin.sym} 1940 2210 0 1 {name=l235 lab=vcc}
C {devices/lab_pin.sym} 1900 2240 0 0 {name=l236 lab=clamp_low_level}
C {devices/lab_pin.sym} 1940 2270 0 1 {name=l237 lab=x1_n}
C {devices/lab_pin.sym} 1940 2240 0 1 {name=l238 lab=gnd}
T {stiff: int2 Vce} 1980 2220 0 0 0.2 0.2 {}
C {devices/capa.sym} 2240 2240 0 0 {name=Cwire_p m=1 value=40f}
C {devices/lab_pin.sym} 2240 2210 0 0 {name=l239 lab=x1_p}
C {devices/lab_pin.sym} 2240 2270 0 0 {name=l240 lab=gnd}
T {wire load est.} 2300 2220 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 2520 0 0 {name=Cwire_n m=1 value=40f}
C {devices/lab_pin.sym} 0 2490 0 0 {name=l241 lab=x1_n}
C {devices/lab_pin.sym} 0 2550 0 0 {name=l242 lab=gnd}
T {wire load est.} 60 2500 0 0 0.2 0.2 {}
C {devices/capa.sym} 320 2520 0 0 {name=Cwire_emitter_p m=1 value=15f}
C {devices/lab_pin.sym} 320 2490 0 0 {name=l243 lab=emitter_p}
C {devices/lab_pin.sym} 320 2550 0 0 {name=l244 lab=gnd}
T {wire load est.} 380 2500 0 0 0.2 0.2 {}
C {devices/capa.sym} 640 2520 0 0 {name=Cwire_emitter_n m=1 value=15f}
C {devices/lab_pin.sym} 640 2490 0 0 {name=l245 lab=emitter_n}
C {devices/lab_pin.sym} 640 2550 0 0 {name=l246 lab=gnd}
T {wire load est.} 700 2500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 2520 0 0 {name=Mcmfb_tie l=0.45u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1940 2550 0 1 {name=l257 lab=cmfb_out}
C {devices/lab_pin.sym} 1900 2520 0 0 {name=l258 lab=rst_b}
C {devices/lab_pin.sym} 1940 2490 0 1 {name=l259 lab=load_bias}
C {devices/lab_pin.sym} 1940 2520 0 1 {name=l260 lab=vcc}
T {trims held at the replica level in reset} 1980 2500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 2520 0 0 {name=Mreset_p l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2260 2550 0 1 {name=l261 lab=x1_p}
C {devices/lab_pin.sym} 2220 2520 0 0 {name=l262 lab=rst_b}
C {devices/lab_pin.sym} 2260 2490 0 1 {name=l263 lab=vcm1}
C {devices/lab_pin.sym} 2260 2520 0 1 {name=l264 lab=vcc}
T {small: settles in reset} 2300 2500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2800 0 0 {name=Mreset_n l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2830 0 1 {name=l265 lab=x1_n}
C {devices/lab_pin.sym} -20 2800 0 0 {name=l266 lab=rst_b}
C {devices/lab_pin.sym} 20 2770 0 1 {name=l267 lab=vcm1}
C {devices/lab_pin.sym} 20 2800 0 1 {name=l268 lab=vcc}
T {small: settles in reset} 60 2780 0 0 0.2 0.2 {}
