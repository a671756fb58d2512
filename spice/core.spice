* DAHL core: comparator, flip-flop and RZ DAC

.subckt core vcc gnd x2_p x2_n ck_cmp_p ck_cmp_n ck_rz_p ck_rz_n x1_p x1_n q_p q_n ib_cmp ib_ff iz_dac

* SIGNAL PATH
xcomparator vcc gnd x2_p x2_n ck_cmp_p ck_cmp_n c_p c_n ib_cmp comparator
xflipflop vcc gnd c_p c_n ck_cmp_p ck_cmp_n d_p d_n q_p q_n ib_ff flipflop
xdac vcc gnd d_p d_n ck_rz_p ck_rz_n x1_p x1_n iz_dac dac

* WIRE LOADS
* wire load est.
cwire_c_p c_p gnd 5f
cwire_c_n c_n gnd 5f
* wire load est.
cwire_d_p d_p gnd 10f
cwire_d_n d_n gnd 10f
* wire load est.
cwire_ck_cmp_p ck_cmp_p gnd 10f
cwire_ck_cmp_n ck_cmp_n gnd 10f
* wire load est.
cwire_ck_rz_p ck_rz_p gnd 5f
cwire_ck_rz_n ck_rz_n gnd 5f
* wire load est.
cwire_x1_p x1_p gnd 10f
cwire_x1_n x1_n gnd 10f

.ends core
