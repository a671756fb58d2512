* DAHL whole loop, -6 dBFS sine

.param vddd=1.2
.param clock_duty=0.5
.param ripple=0 clock_stop=1 clock_start=2
.param full_scale=0.4
.param amplitude_fs=0.5
* Bin 5 of a 1024-clock record, so the tone is coherent with the window
.param tone_hz={5 * 2e9 / 1024}
.include spice/modulator.spice
.include spice/core.spice
.include benches/macro.inc

* INPUT
binput_p vin_p_src 0 v = ({vdd} - 1.0 + 0.5 * {full_scale * amplitude_fs} * sin(2 * pi * {tone_hz} * time)) * v(ramp)
binput_n vin_n_src 0 v = ({vdd} - 1.0 - 0.5 * {full_scale * amplitude_fs} * sin(2 * pi * {tone_hz} * time)) * v(ramp)

.control
tran 10p 656n 0 10p
let clk = v(clk_p) - v(clk_n)
let dout = v(dout_p) - v(dout_n)
set wr_singlescale
set wr_vecnames
wrdata bits.txt clk dout
rusage time
.endc
.end
