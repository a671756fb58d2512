* Supplies, clock and loads around the DAHL macro, shared by the whole-loop testbenches.
* Expects .param ripple, clock_duty, clock_stop and clock_start from the deck, and input sources
* vin_p_src and vin_n_src that follow the ramp node.

* SUPPLIES
* VCC ramps up from zero over the first 11 ns, because the DC solution of the whole macro does
* not converge with npn13G2 self-heating on. Sources at the pins follow the same ramp.
vramp ramp 0 pwl(0 0 1n 0 11n 1)
vsupply vcc vcc_ripple pwl(0 0 1n 0 11n {vdd})
vripple vcc_ripple 0 sin(0 {ripple} 10meg)
vlogic vddd 0 pwl(0 0 1n 0 11n {vddd})

* CLOCK
* The gate holds both pins at their high and low levels while the clock is stopped, and its
* edges fall in the middle of a high phase, so no clock pulse is cut short.
vclock clock_wave 0 pwl(0 0 15p 1 {clock_duty * 500p - 15p} 1 {clock_duty * 500p + 15p} -1
+ 485p -1 515p 1) r=15p
vgate clock_gate 0 pwl(0 1 {clock_stop} 1 {clock_stop + 30p} 0 {clock_start} 0 {clock_start + 30p} 1)
bclock_p clock_p_src 0 v = ({vdd - 0.5} + 0.25 * (v(clock_wave) * v(clock_gate) + 1 - v(clock_gate))) * v(ramp)
bclock_n clock_n_src 0 v = ({vdd - 0.5} - 0.25 * (v(clock_wave) * v(clock_gate) + 1 - v(clock_gate))) * v(ramp)
rclock_p clock_p_src clk_p 50
rclock_n clock_n_src clk_n 50

* INPUT SOURCE IMPEDANCE
rinput_p vin_p_src vin_p 50
rinput_n vin_n_src vin_n 50

* CONTROLS
* Bias and core enabled as the supply comes up. The reset is released at 110 ns, after the DAC
* tails come within 2% of their final current at typ (106 ns), and counting starts 64 clocks later.
vbias_en bias_en 0 pwl(0 0 1n 0 11n {vddd})
vcore_en core_en 0 pwl(0 0 1n 0 11n {vddd})
vreset int_reset 0 pwl(0 0 1n 0 11n {vddd} 110n {vddd} 110.1n 0)

* MACRO
xdut vcc vddd 0 vin_p vin_n clk_p clk_n dout_p dout_n bias_en core_en int_reset dahl

* OUTPUT LOAD
cload_p dout_p 0 200f
cload_n dout_n 0 200f

.save v(clk_p) v(clk_n) v(dout_p) v(dout_n) v(vcc) v(vddd) i(vsupply) i(vlogic)
