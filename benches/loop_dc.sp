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
binput_p vin_p_src 0 v = ({vdd} - 1.0 + 0.5 * {full_scale * vin_fs}) * v(ramp)
binput_n vin_n_src 0 v = ({vdd} - 1.0 - 0.5 * {full_scale * vin_fs}) * v(ramp)

.control
tran 10p 272n 0 10p
let clk = v(clk_p) - v(clk_n)
let dout = v(dout_p) - v(dout_n)
set wr_singlescale
set wr_vecnames
wrdata bits.txt clk dout
let drawn = -v(vcc) * i(vsupply) - v(vddd) * i(vlogic)
meas tran power_w avg drawn from=142n to=270n
let power = power_w * 1e3
echo "power_mw = $&power"
rusage time
.endc
.end
