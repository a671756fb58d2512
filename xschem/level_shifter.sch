v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vddd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=in_b}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vddd}
T {input inverter, vddd side} 60 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input inverter, half of M1} 480 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l5 lab=in_b}
C {devices/lab_pin.sym} 400 0 0 0 {name=l6 lab=in}
C {devices/lab_pin.sym} 440 30 0 1 {name=l7 lab=gnd}
C {devices/lab_pin.sym} 440 0 0 1 {name=l8 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 0 0 0 {name=M3 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 -30 0 1 {name=l9 lab=set_b}
C {devices/lab_pin.sym} 820 0 0 0 {name=l10 lab=in}
C {devices/lab_pin.sym} 860 30 0 1 {name=l11 lab=gnd}
C {devices/lab_pin.sym} 860 0 0 1 {name=l12 lab=gnd}
T {wide: 1.08 V gate drive} 900 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 0 0 0 {name=M4 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 -30 0 1 {name=l13 lab=set}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l14 lab=in_b}
C {devices/lab_pin.sym} 1280 30 0 1 {name=l15 lab=gnd}
C {devices/lab_pin.sym} 1280 0 0 1 {name=l16 lab=gnd}
T {wide: 1.08 V gate drive} 1320 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 320 0 0 {name=M5 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 290 0 1 {name=l17 lab=vcc}
C {devices/lab_pin.sym} -20 320 0 0 {name=l18 lab=set}
C {devices/lab_pin.sym} 20 350 0 1 {name=l19 lab=set_b}
C {devices/lab_pin.sym} 20 320 0 1 {name=l20 lab=vcc}
T {weak latch, loses to M3} 60 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 320 0 0 {name=M6 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 290 0 1 {name=l21 lab=vcc}
C {devices/lab_pin.sym} 400 320 0 0 {name=l22 lab=set_b}
C {devices/lab_pin.sym} 440 350 0 1 {name=l23 lab=set}
C {devices/lab_pin.sym} 440 320 0 1 {name=l24 lab=vcc}
T {weak latch, loses to M4} 480 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 320 0 0 {name=M7 l=20u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 290 0 1 {name=l25 lab=vcc}
C {devices/lab_pin.sym} 820 320 0 0 {name=l26 lab=gnd}
C {devices/lab_pin.sym} 860 350 0 1 {name=l27 lab=set_b}
C {devices/lab_pin.sym} 860 320 0 1 {name=l28 lab=vcc}
T {pull high without vddd} 900 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 320 0 0 {name=M8 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 290 0 1 {name=l29 lab=set}
C {devices/lab_pin.sym} 1240 320 0 0 {name=l30 lab=set_b}
C {devices/lab_pin.sym} 1280 350 0 1 {name=l31 lab=gnd}
C {devices/lab_pin.sym} 1280 320 0 1 {name=l32 lab=gnd}
T {keeper, beats M6 near VCC} 1320 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 640 0 0 {name=M9 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 610 0 1 {name=l33 lab=vcc}
C {devices/lab_pin.sym} -20 640 0 0 {name=l34 lab=set_b}
C {devices/lab_pin.sym} 20 670 0 1 {name=l35 lab=out}
C {devices/lab_pin.sym} 20 640 0 1 {name=l36 lab=vcc}
T {50 fF load} 60 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 640 0 0 {name=M10 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {half of M9, 50 fF load} 480 580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 440 610 0 1 {name=l37 lab=out}
C {devices/lab_pin.sym} 400 640 0 0 {name=l38 lab=set_b}
C {devices/lab_pin.sym} 440 670 0 1 {name=l39 lab=gnd}
C {devices/lab_pin.sym} 440 640 0 1 {name=l40 lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 640 0 0 {name=M11 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 610 0 1 {name=l41 lab=vcc}
C {devices/lab_pin.sym} 820 640 0 0 {name=l42 lab=set}
C {devices/lab_pin.sym} 860 670 0 1 {name=l43 lab=out_b}
C {devices/lab_pin.sym} 860 640 0 1 {name=l44 lab=vcc}
T {50 fF load} 900 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 640 0 0 {name=M12 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {half of M11, 50 fF load} 1320 580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1280 610 0 1 {name=l45 lab=out_b}
C {devices/lab_pin.sym} 1240 640 0 0 {name=l46 lab=set}
C {devices/lab_pin.sym} 1280 670 0 1 {name=l47 lab=gnd}
C {devices/lab_pin.sym} 1280 640 0 1 {name=l48 lab=gnd}
C {devices/iopin.sym} 0 1280 0 0 {name=p1 lab=vcc}
C {devices/iopin.sym} 200 1280 0 0 {name=p2 lab=vddd}
C {devices/iopin.sym} 400 1280 0 0 {name=p3 lab=gnd}
C {devices/ipin.sym} 600 1280 0 0 {name=p4 lab=in}
C {devices/opin.sym} 800 1280 0 0 {name=p5 lab=out}
C {devices/opin.sym} 1000 1280 0 0 {name=p6 lab=out_b}
