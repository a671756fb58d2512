* DAHL analog macro

.subckt dahl vcc vddd gnd vin_p vin_n clk_p clk_n dout_p dout_n bias_en core_en int_reset

* CONTROL LEVELS
xshift_bias vcc vddd gnd bias_en en_bias en_bias_b level_shifter
xshift_core vcc vddd gnd core_en en_core en_core_b level_shifter
xshift_reset vcc vddd gnd int_reset rst rst_b level_shifter

* BIAS
xbias vcc gnd en_bias en_bias_b en_core en_core_b vcm1 vcm2 ib_int1 ib_int2 ib_cmp ib_ff
+ ib_clk ib_buf iz_dac bias

* LOOP FILTER
xint1 vcc gnd vin_p vin_n x1_p x1_n vcm1 ib_int1 rst rst_b en_core en_core_b integrator1
xint2 vcc gnd x1_p x1_n x2_p x2_n vcm2 ib_int2 rst rst_b integrator2

* CLOCKS AND CORE
xclock vcc gnd clk_p clk_n ck_cmp_p ck_cmp_n ck_rz_p ck_rz_n ib_clk clock_generator
* The DAC's outputs cross over to x1, because a high q_p pulls from the core's x1_n pin and the
* loop needs that current taken from x1_p.
xcore vcc gnd x2_p x2_n ck_cmp_p ck_cmp_n ck_rz_p ck_rz_n x1_n x1_p q_p q_n ib_cmp ib_ff
+ iz_dac core
xbuffer vcc gnd q_p q_n dout_p dout_n ib_buf output_buffer

* WIRE LOADS
* Estimates for routing across the macro, until it is drawn.
cwire_x1_p x1_p gnd 30f
cwire_x1_n x1_n gnd 30f
cwire_x2_p x2_p gnd 15f
cwire_x2_n x2_n gnd 15f
cwire_cmp_p ck_cmp_p gnd 20f
cwire_cmp_n ck_cmp_n gnd 20f
cwire_rz_p ck_rz_p gnd 20f
cwire_rz_n ck_rz_n gnd 20f
cwire_q_p q_p gnd 15f
cwire_q_n q_n gnd 15f
cwire_vcm1 vcm1 gnd 20f
cwire_vcm2 vcm2 gnd 20f

.ends dahl
