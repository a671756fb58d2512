* DAHL whole loop, 50 mV of 10 MHz ripple on VCC

.param vddd=1.2
.param clock_duty=0.5
.param ripple=0.05 clock_stop=1 clock_start=2
.param full_scale=0.4
.include spice/modulator.spice
.include spice/core.spice
.include benches/macro.inc

* INPUT
* Half of full scale from a quiet reference, so only the supply carries the tone.
binput_p vin_p_src 0 v = ({vdd} - 1.0 + 0.25 * {full_scale}) * v(ramp)
binput_n vin_n_src 0 v = ({vdd} - 1.0 - 0.25 * {full_scale}) * v(ramp)

* CONTROLS
vbias_en bias_en 0 pwl(0 0 1n 0 11n {vddd})
vcore_en core_en 0 pwl(0 0 1n 0 11n {vddd})
vreset int_reset 0 pwl(0 0 1n 0 11n {vddd} 50n {vddd} 50.1n 0)

.control
tran 2p 334n 0 2p
let clk = v(clk_p) - v(clk_n)
let dout = v(dout_p) - v(dout_n)
set wr_singlescale
set wr_vecnames
wrdata bits.txt clk dout
.endc
.end
