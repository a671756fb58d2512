* DAHL power-down current, logic supply absent and then present

.param vddd=1.2
.param full_scale=0.4

* SUPPLIES
* VCC ramps up from zero into power-down, because an operating point with every tail off does
* not converge with npn13G2 self-heating on. vddd follows at 100 ns.
vsupply vcc 0 pwl(0 0 1n 0 11n {vdd})
vlogic vddd 0 pwl(0 0 100n 0 101n {vddd})

* CLOCK AND INPUT
* Both follow VCC up, as the receiver's own supply would bring them, and the clock keeps running
* in power-down, as it may in the receiver.
vclock clock_wave 0 pulse(-1 1 1n 30p 30p 220p 500p)
bclock_p clock_p_src 0 v = (v(vcc) - 0.5 + 0.25 * v(clock_wave)) * v(vcc) / {vdd}
bclock_n clock_n_src 0 v = (v(vcc) - 0.5 - 0.25 * v(clock_wave)) * v(vcc) / {vdd}
rclock_p clock_p_src clk_p 50
rclock_n clock_n_src clk_n 50
binput vin_src 0 v = (v(vcc) - 1.0) * v(vcc) / {vdd}
rinput_p vin_src vin_p 50
rinput_n vin_src vin_n 50

* CONTROLS
* The sequencer holds power-down: int_reset follows vddd, the enables stay low.
vbias_en bias_en 0 0
vcore_en core_en 0 0
rreset vddd int_reset 1k

xdut vcc vddd 0 vin_p vin_n clk_p clk_n dout_p dout_n bias_en core_en int_reset dahl
cload_p dout_p 0 200f
cload_n dout_n 0 200f

.include spice/modulator.spice
.include spice/core.spice
.save i(vsupply) i(vlogic)

.control
tran 50p 200n 0 50p
let drawn = -i(vsupply) - i(vlogic)
meas tran absent avg drawn from=60n to=100n
meas tran present avg drawn from=160n to=200n
let absent_ua = absent * 1e6
let present_ua = present * 1e6
echo "ipd_absent_ua = $&absent_ua"
echo "ipd_present_ua = $&present_ua"
.endc
.end
