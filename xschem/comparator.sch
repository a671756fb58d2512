v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vcc}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=gnd}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=x2_p}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=x2_n}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=ck_cmp_p}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=ck_cmp_n}
C {devices/opin.sym} -400 240 0 0 {name=p7 lab=c_p}
C {devices/opin.sym} -400 280 0 0 {name=p8 lab=c_n}
C {devices/ipin.sym} -400 320 0 0 {name=p9 lab=ib}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=c_n}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=x2_p}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=ep}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=gnd}
T {preamp} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l5 lab=c_p}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=x2_n}
C {devices/lab_pin.sym} 320 30 0 1 {name=l7 lab=ep}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 lab=gnd}
T {preamp} 340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l9 lab=c_n}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=c_p}
C {devices/lab_pin.sym} 620 30 0 1 {name=l11 lab=el}
C {devices/lab_pin.sym} 620 0 0 1 {name=l12 lab=gnd}
T {latch} 640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 900 0 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l13 lab=c_p}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=c_n}
C {devices/lab_pin.sym} 920 30 0 1 {name=l15 lab=el}
C {devices/lab_pin.sym} 920 0 0 1 {name=l16 lab=gnd}
T {latch} 940 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 0 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l17 lab=el}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 lab=ck_cmp_p}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l19 lab=et}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l20 lab=gnd}
T {latch side, Nx=2 for Rth} 1240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1500 0 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l21 lab=ep}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 lab=ck_cmp_n}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l23 lab=et}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l24 lab=gnd}
T {track side, Nx=2 for Rth} 1540 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 260 0 0 {name=R1 w=2e-06 l=1.659e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 230 0 1 {name=l25 lab=ccm}
C {devices/lab_pin.sym} 0 290 0 1 {name=l26 lab=c_n}
T {0.3 V swing at 1.2 mA} 40 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 260 0 0 {name=R2 w=2e-06 l=1.659e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 230 0 1 {name=l27 lab=ccm}
C {devices/lab_pin.sym} 300 290 0 1 {name=l28 lab=c_p}
T {0.3 V swing at 1.2 mA} 340 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 260 0 0 {name=R3 w=2e-06 l=2.623e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 230 0 1 {name=l29 lab=vcc}
C {devices/lab_pin.sym} 600 290 0 1 {name=l30 lab=ccm}
T {0.45 V shift, preamp Vce} 640 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 260 0 0 {name=Mref l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 230 0 1 {name=l31 lab=ib}
C {devices/lab_pin.sym} 880 260 0 0 {name=l32 lab=ib}
C {devices/lab_pin.sym} 920 290 0 1 {name=l33 lab=sref}
C {devices/lab_pin.sym} 920 260 0 1 {name=l34 lab=gnd}
T {100 uA reference} 940 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 260 0 0 {name=Rref w=1e-06 l=5.533e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 230 0 1 {name=l35 lab=sref}
C {devices/lab_pin.sym} 1200 290 0 1 {name=l36 lab=gnd}
T {0.15 V degeneration} 1240 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 260 0 0 {name=Cref model=cap_cmim w=1.83e-05 l=1.83e-05 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 230 0 1 {name=l37 lab=ib}
C {devices/lab_pin.sym} 1500 290 0 1 {name=l38 lab=gnd}
T {holds tail gates at edges} 1540 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 520 0 0 {name=Mt l=1u w=240u ng=24 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 490 0 1 {name=l39 lab=et}
C {devices/lab_pin.sym} -20 520 0 0 {name=l40 lab=ib}
C {devices/lab_pin.sym} 20 550 0 1 {name=l41 lab=st}
C {devices/lab_pin.sym} 20 520 0 1 {name=l42 lab=gnd}
T {1.2 mA tail, 0.15 V degen} 40 560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 520 0 0 {name=Rt w=1.2e-05 l=5.503e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 490 0 1 {name=l43 lab=st}
C {devices/lab_pin.sym} 300 550 0 1 {name=l44 lab=gnd}
T {degeneration, ratio of Rref} 340 560 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 520 0 0 {name=C1 m=1 value=4f}
C {devices/lab_pin.sym} 600 490 0 1 {name=l45 lab=c_p}
C {devices/lab_pin.sym} 600 550 0 1 {name=l46 lab=gnd}
T {wire load est.} 640 560 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 520 0 0 {name=C2 m=1 value=4f}
C {devices/lab_pin.sym} 900 490 0 1 {name=l47 lab=c_n}
C {devices/lab_pin.sym} 900 550 0 1 {name=l48 lab=gnd}
T {wire load est.} 940 560 0 0 0.2 0.2 {}
