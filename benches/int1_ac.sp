int1_ac: first integrator gain, CMFB loop and supply rejection
.param vddd=1.2
.options method=gear reltol=1e-4

* SUPPLY
Vsupply vcc 0 DC {vdd} AC 0
Vsense1 vcc vcc_int1 0
Vsense2 vcc vcc_int2 0
Vlogic vddd 0 DC {vddd}

* BIAS
* The bias cell supplies the PTAT lines and the CM references, enabled through its level shifters.
Xshift_bias vcc vddd 0 vddd en_bias en_bias_b level_shifter
Xshift_core vcc vddd 0 vddd en_core en_core_b level_shifter
Xshift_reset vcc vddd 0 0 rst rst_b level_shifter
Xbias vcc 0 en_bias en_bias_b en_core en_core_b vcm1 vcm2 ib1 ib2 ib_cmp ib_ff ib_clk ib_buf iz_dac bias
XMload_cmp ib_cmp ib_cmp load_cmp 0 sg13_hv_nmos w=10u l=1u ng=1 m=1
XRload_cmp load_cmp 0 0 rppd w=1e-6 l=7.4e-6 m=1 b=0
XMload_ff ib_ff ib_ff load_ff 0 sg13_hv_nmos w=10u l=1u ng=1 m=1
XRload_ff load_ff 0 0 rppd w=1e-6 l=7.4e-6 m=1 b=0
XMload_clk ib_clk ib_clk load_clk 0 sg13_hv_nmos w=10u l=1u ng=1 m=1
XRload_clk load_clk 0 0 rppd w=1e-6 l=7.4e-6 m=1 b=0
XMload_buf ib_buf ib_buf load_buf 0 sg13_hv_nmos w=10u l=1u ng=1 m=1
XRload_buf load_buf 0 0 rppd w=1e-6 l=7.4e-6 m=1 b=0

* INPUTS
* One CM source at VCC - 1.0 V and one differential source, split in halves. Vin_d is 0 in the
* operating point and the AC runs; its ramps drive the 1.5 FS overload in the closing transient.
Vin_cm in_cm 0 DC {vdd-1.0}
Vin_d in_d 0 DC 0 AC 1 PWL(0 0 20n 0 100n 0.6 300n 0.6 380n -0.6 580n -0.6)
Ein_p in_p_source in_cm in_d 0 0.5
Ein_n in_n_source in_cm in_d 0 -0.5
Rin_p in_p_source vin_p 50
Rin_n in_n_source vin_n 50

* FIRST AND SECOND INTEGRATORS
Xint1 vcc_int1 0 vin_p vin_n x1_p x1_n vcm1 ib1 rst rst_b en_core en_core_b integrator1
Xint2 vcc_int2 0 x1_p x1_n x2_p x2_n vcm2 ib2 rst rst_b integrator2
Cpreamp_p x2_p 0 10f
Cpreamp_n x2_n 0 10f

* DAC OUTPUT REPLICA
* Two dump devices with the window closed, 0.4 mA each from I_Z. Their bases sit at vcm2, within
* 0.1 V of the DAC's dump-high level.
XMdac_ref iz_dac iz_dac dac_ref_source 0 sg13_hv_nmos w=12u l=1.5u ng=1 m=1
XRdac_ref dac_ref_source 0 0 rppd w=1u l=18.9u m=1 b=0
XQdac_p x1_p vcm2 dac_emitter_p 0 npn13G2 Nx=1
XQdac_n x1_n vcm2 dac_emitter_n 0 npn13G2 Nx=1
XMdac_p dac_emitter_p iz_dac dac_source_p 0 sg13_hv_nmos w=48u l=1.5u ng=4 m=1
XMdac_n dac_emitter_n iz_dac dac_source_n 0 sg13_hv_nmos w=48u l=1.5u ng=4 m=1
XRdac_p dac_source_p 0 0 rppd w=2u l=7.58u m=1 b=0
XRdac_n dac_source_n 0 0 rppd w=2u l=7.58u m=1 b=0

* TEST CURRENTS AND LOOP BREAK
* Cbreak is raised to 1 F to hold the CMFB output at its operating level, so the CM loop gain
* follows from the CM impedance at x1 with the loop open and closed. Vbreak carries that level.
Itest_p 0 x1_p DC 0 AC 0
Itest_n 0 x1_n DC 0 AC 0
Vbreak break_level 0 DC 0
Cbreak xint1.cmfb_out break_level 1e-18

* THERMAL START
* Each npn's self-heating node starts the operating point search at ambient. From the solver's own
* first guess the search runs away thermally at -40 C with VCC at 3.6 V (ss) and 3.0 V (ff), and
* every node turns to NaN, although a DC sweep of VCC reaches the same point smoothly. A nodeset
* only steers the first Newton steps; the solution found is the one the sweep gives.
.nodeset v(xbias.xq1.t)=0 v(xbias.xq2.t)=0 v(xbias.xq3.t)=0 v(xbias.xq4.t)=0
.nodeset v(xbias.xq5.t)=0 v(xbias.xq6.t)=0 v(xbias.xq7.t)=0 v(xbias.xq8.t)=0
.nodeset v(xint1.xqin_p1.t)=0 v(xint1.xqin_p2.t)=0 v(xint1.xqin_p3.t)=0 v(xint1.xqin_p4.t)=0
.nodeset v(xint1.xqin_n1.t)=0 v(xint1.xqin_n2.t)=0 v(xint1.xqin_n3.t)=0 v(xint1.xqin_n4.t)=0
.nodeset v(xint1.xqclamp_p1.t)=0 v(xint1.xqclamp_p2.t)=0 v(xint1.xqclamp_n1.t)=0
.nodeset v(xint1.xqclamp_n2.t)=0 v(xint1.xqclamp_low_p.t)=0 v(xint1.xqclamp_low_n.t)=0
.nodeset v(xint1.xqclamp_low_replica.t)=0 v(xint1.xqreplica.t)=0 v(xint1.xqtop.t)=0
.nodeset v(xint2.xqin_p1.t)=0 v(xint2.xqin_p2.t)=0 v(xint2.xqin_n1.t)=0 v(xint2.xqin_n2.t)=0
.nodeset v(xint2.xqclamp_p1.t)=0 v(xint2.xqclamp_p2.t)=0 v(xint2.xqclamp_n1.t)=0
.nodeset v(xint2.xqclamp_n2.t)=0 v(xint2.xqclamp_low_p.t)=0 v(xint2.xqclamp_low_n.t)=0
.nodeset v(xint2.xqreplica.t)=0 v(xint2.xqtop.t)=0
.nodeset v(xqdac_p.t)=0 v(xqdac_n.t)=0

.control
set noaskquit

* OPERATING POINT
op
let break_level = v(xint1.cmfb_out)
set break_level = $&break_level
let x1_cm_from_vcc_v = v(vcc) - (v(x1_p) + v(x1_n))/2
let x2_cm_from_vcc_v = v(vcc) - (v(x2_p) + v(x2_n))/2
let int1_supply_ma = 1000*i(vsense1)
let int2_supply_ma = 1000*i(vsense2)
let vce_p = v(x1_n) - v(xint1.emitter_p)
let vce_n = v(x1_p) - v(xint1.emitter_n)
let vce_pair_v = (vce_p + vce_n + abs(vce_p - vce_n))/2
echo "x1_cm_from_vcc_v = $&x1_cm_from_vcc_v"
echo "x2_cm_from_vcc_v = $&x2_cm_from_vcc_v"
echo "int1_supply_ma = $&int1_supply_ma"
echo "int2_supply_ma = $&int2_supply_ma"
echo "vce_pair_v = $&vce_pair_v"

* SIGNAL GAIN
ac dec 10 0.1 1G
let gain = mag((v(x1_p) - v(x1_n))/(v(vin_p) - v(vin_n)))
meas ac gain_dc find gain at=1
meas ac gain_10meg find gain at=10e6
set gain_dc = $&gain_dc
set gain_10meg = $&gain_10meg
let dc_gain_db = 20*log10(gain_dc)
echo "dc_gain_db = $&dc_gain_db"

* OUTPUT RESISTANCE AND GM1
alter @vin_d[acmag] = 0
alter @itest_p[acmag] = 1
alter @itest_n[acmag] = 1
alter @itest_n[acphase] = 180
ac lin 1 1 1
let r_side = mag(v(x1_p) - v(x1_n))/2
let r_side_kohm = r_side/1000
let gm1_ms = 1000*$gain_dc/r_side
echo "r_side_kohm = $&r_side_kohm"
echo "gm1_ms = $&gm1_ms"

* CMFB LOOP
alter @itest_n[acphase] = 0
ac dec 10 10k 3G
alter @vbreak[dc] = $break_level
alter cbreak 1
ac dec 10 10k 3G
let loop = ac4.v(x1_p)/ac3.v(x1_p) - 1
let loop_mag = mag(loop)
let loop_phase = 180*cph(loop)/pi
meas ac cmfb_dc find loop_mag at=10e3
meas ac cmfb_unity when loop_mag=1 fall=1
meas ac cmfb_phase find loop_phase when loop_mag=1 fall=1
let cmfb_gain_db = 20*log10(cmfb_dc)
let cmfb_unity_mhz = cmfb_unity/1e6
let cmfb_pm_deg = 180 + cmfb_phase
echo "cmfb_gain_db = $&cmfb_gain_db"
echo "cmfb_unity_mhz = $&cmfb_unity_mhz"
echo "cmfb_pm_deg = $&cmfb_pm_deg"

* SUPPLY RIPPLE AT 10 MHZ
alter cbreak 1e-18
alter @itest_p[acmag] = 0
alter @itest_n[acmag] = 0
alter @vsupply[acmag] = 1
ac lin 1 10e6 10e6
let ripple = mag(v(x1_p) - v(x1_n))
let supply_rejection_db = 20*log10($gain_10meg/(ripple + 1e-15))
echo "supply_rejection_db = $&supply_rejection_db"

* OVERLOAD AT 1.5 FS, BOTH SIGNS
* A transient from the operating point ramps the differential input to +0.6 V and then to -0.6 V
* (the 1.5 FS overload, inputs at VCC - 0.7 V and VCC - 1.3 V), each held 200 ns. The worst Vce of
* the two integrators' pairs over the last 100 ns of each hold is kept.
alter @vsupply[acmag] = 0
save x1_p x1_n x2_p x2_n xint1.emitter_p xint1.emitter_n xint2.emitter_p xint2.emitter_n
tran 0.1n 580n
let vce_1 = v(x1_n) - v(xint1.emitter_p)
let vce_2 = v(x1_p) - v(xint1.emitter_n)
let vce_3 = v(x2_n) - v(xint2.emitter_p)
let vce_4 = v(x2_p) - v(xint2.emitter_n)
meas tran vce_1_rise max vce_1 from=200n to=300n
meas tran vce_2_rise max vce_2 from=200n to=300n
meas tran vce_3_rise max vce_3 from=200n to=300n
meas tran vce_4_rise max vce_4 from=200n to=300n
meas tran vce_1_fall max vce_1 from=480n to=580n
meas tran vce_2_fall max vce_2 from=480n to=580n
meas tran vce_3_fall max vce_3 from=480n to=580n
meas tran vce_4_fall max vce_4 from=480n to=580n
let vce_list = vector(8)
let vce_list[0] = vce_1_rise
let vce_list[1] = vce_2_rise
let vce_list[2] = vce_3_rise
let vce_list[3] = vce_4_rise
let vce_list[4] = vce_1_fall
let vce_list[5] = vce_2_fall
let vce_list[6] = vce_3_fall
let vce_list[7] = vce_4_fall
let vce_overload_v = vecmax(vce_list)
echo "vce_overload_v = $&vce_overload_v"
.endc
.end
