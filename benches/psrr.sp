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

.control
tran 10p 344n 0 10p
let clk = v(clk_p) - v(clk_n)
let dout = v(dout_p) - v(dout_n)
set wr_singlescale
set wr_vecnames
wrdata bits.txt clk dout
rusage time
.endc
.end
