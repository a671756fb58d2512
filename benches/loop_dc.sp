* DAHL whole loop, DC input

.param vin_fs=0.5
.param vddd=1.2
.param clock_duty=0.5
.param ripple=0 clock_stop=1 clock_start=2
.param full_scale=0.4
.include spice/modulator.spice
.include spice/core.spice
.include benches/macro.inc

* INPUT
* The input steps from its CM level during reset, so every run starts from one operating point.
vinput_p vin_p_src 0 pwl(0 {vdd - 1.0} 0.5n {vdd - 1.0} 1.5n {vdd - 1.0 + 0.5 * full_scale * vin_fs})
vinput_n vin_n_src 0 pwl(0 {vdd - 1.0} 0.5n {vdd - 1.0} 1.5n {vdd - 1.0 - 0.5 * full_scale * vin_fs})

* CONTROLS
* The integrators are held in reset for the first 2 ns, so the loop starts from its CM levels.
vbias_en bias_en 0 {vddd}
vcore_en core_en 0 {vddd}
vreset int_reset 0 pwl(0 {vddd} 2n {vddd} 2.1n 0)

.control
tran 5p 162n 0 5p
let clk = v(clk_p) - v(clk_n)
let dout = v(dout_p) - v(dout_n)
set wr_singlescale
set wr_vecnames
wrdata bits.txt clk dout
let drawn = -v(vcc) * i(vsupply) - v(vddd) * i(vlogic)
meas tran power_w avg drawn from=33n to=161n
let power = power_w * 1e3
echo "power_mw = $&power"
.endc
.end
