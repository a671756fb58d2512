v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=col_n}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=in_p}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=tail}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=gnd}
T {1 mA, near peak fT} 60 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 420 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l5 lab=col_p}
C {devices/lab_pin.sym} 400 0 0 0 {name=l6 lab=in_n}
C {devices/lab_pin.sym} 440 30 0 1 {name=l7 lab=tail}
C {devices/lab_pin.sym} 440 0 0 1 {name=l8 lab=gnd}
T {1 mA, near peak fT} 480 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 840 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 860 -30 0 1 {name=l9 lab=out_n}
C {devices/lab_pin.sym} 820 0 0 0 {name=l10 lab=base_cascode}
C {devices/lab_pin.sym} 860 30 0 1 {name=l11 lab=col_n}
C {devices/lab_pin.sym} 860 0 0 1 {name=l12 lab=gnd}
T {cascode: Vce at most 1.5 V} 900 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1260 0 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1280 -30 0 1 {name=l13 lab=out_p}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l14 lab=base_cascode}
C {devices/lab_pin.sym} 1280 30 0 1 {name=l15 lab=col_p}
C {devices/lab_pin.sym} 1280 0 0 1 {name=l16 lab=gnd}
T {cascode: Vce at most 1.5 V} 1320 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 0 0 0 {name=R1 w=2e-6 l=2.05e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1680 -30 0 1 {name=l17 lab=vcc}
C {devices/lab_pin.sym} 1680 30 0 1 {name=l18 lab=out_n}
T {300 ohm: 0.3 V swing} 1740 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 320 0 0 {name=R2 w=2e-6 l=2.05e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 290 0 1 {name=l19 lab=vcc}
C {devices/lab_pin.sym} 0 350 0 1 {name=l20 lab=out_p}
T {300 ohm: 0.3 V swing} 60 260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 320 0 0 {name=R3 w=1e-6 l=12.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 420 290 0 1 {name=l21 lab=vcc}
C {devices/lab_pin.sym} 420 350 0 1 {name=l22 lab=base_cascode}
T {3.5 kohm: 0.35 V below VCC} 480 260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 320 0 0 {name=C1 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 290 0 1 {name=l23 lab=vcc}
C {devices/lab_pin.sym} 840 350 0 1 {name=l24 lab=base_cascode}
T {cascode base decoupling} 900 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 320 0 0 {name=M1 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 290 0 1 {name=l25 lab=ib}
C {devices/lab_pin.sym} 1240 320 0 0 {name=l26 lab=ib}
C {devices/lab_pin.sym} 1280 350 0 1 {name=l27 lab=source_ref}
C {devices/lab_pin.sym} 1280 320 0 1 {name=l28 lab=gnd}
T {reference for the ib line} 1320 260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 320 0 0 {name=R4 w=1e-6 l=7.4e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1680 290 0 1 {name=l29 lab=source_ref}
C {devices/lab_pin.sym} 1680 350 0 1 {name=l30 lab=gnd}
T {0.2 V degeneration} 1740 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 640 0 0 {name=M2 l=1u w=10u ng=1 m=10 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 610 0 1 {name=l31 lab=tail}
C {devices/lab_pin.sym} -20 640 0 0 {name=l32 lab=ib}
C {devices/lab_pin.sym} 20 670 0 1 {name=l33 lab=source_tail}
C {devices/lab_pin.sym} 20 640 0 1 {name=l34 lab=gnd}
T {1:10 tail} 60 580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 640 0 0 {name=R5 w=10e-6 l=7.4e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 420 610 0 1 {name=l35 lab=source_tail}
C {devices/lab_pin.sym} 420 670 0 1 {name=l36 lab=gnd}
T {0.2 V degeneration} 480 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 640 0 0 {name=M3 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 610 0 1 {name=l37 lab=base_cascode}
C {devices/lab_pin.sym} 820 640 0 0 {name=l38 lab=ib}
C {devices/lab_pin.sym} 860 670 0 1 {name=l39 lab=source_cascode}
C {devices/lab_pin.sym} 860 640 0 1 {name=l40 lab=gnd}
T {cascode bias, 1:1} 900 580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 640 0 0 {name=R6 w=1e-6 l=7.4e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1260 610 0 1 {name=l41 lab=source_cascode}
C {devices/lab_pin.sym} 1260 670 0 1 {name=l42 lab=gnd}
T {0.2 V degeneration} 1320 580 0 0 0.2 0.2 {}
C {devices/capa.sym} 1680 640 0 0 {name=C2 m=1 value=10f}
C {devices/lab_pin.sym} 1680 610 0 1 {name=l43 lab=out_p}
C {devices/lab_pin.sym} 1680 670 0 1 {name=l44 lab=gnd}
T {wire load est.} 1740 580 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 960 0 0 {name=C3 m=1 value=10f}
C {devices/lab_pin.sym} 0 930 0 1 {name=l45 lab=out_n}
C {devices/lab_pin.sym} 0 990 0 1 {name=l46 lab=gnd}
T {wire load est.} 60 900 0 0 0.2 0.2 {}
C {devices/capa.sym} 420 960 0 0 {name=C4 m=1 value=5f}
C {devices/lab_pin.sym} 420 930 0 1 {name=l47 lab=tail}
C {devices/lab_pin.sym} 420 990 0 1 {name=l48 lab=gnd}
T {wire load est.} 480 900 0 0 0.2 0.2 {}
C {devices/iopin.sym} 0 1280 0 0 {name=p1 lab=vcc}
C {devices/iopin.sym} 200 1280 0 0 {name=p2 lab=gnd}
C {devices/ipin.sym} 400 1280 0 0 {name=p3 lab=in_p}
C {devices/ipin.sym} 600 1280 0 0 {name=p4 lab=in_n}
C {devices/opin.sym} 800 1280 0 0 {name=p5 lab=out_p}
C {devices/opin.sym} 1000 1280 0 0 {name=p6 lab=out_n}
C {devices/ipin.sym} 1200 1280 0 0 {name=p7 lab=ib}
