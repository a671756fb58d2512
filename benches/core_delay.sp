DAHL core delay from ck_cmp through comparator, flip-flop and RZ DAC

.param vddd=1.2
.param vx2=0.9
.param overdrive=10m
* A 1 Tohm shunt on every node lets the operating point converge with npn13G2 self-heating on.
.options method=gear reltol=1e-4 rshunt=1e12

.include spice/core.spice

* SUPPLY
vsupply vcc 0 {vdd}
vcc_clk vcc vcc_clk 0
vcc_core vcc vcc_core 0

* CLOCK, 2 GHZ THROUGH 50 OHM
* Both pins start at the common mode, so every pair in the clock path is balanced at the operating
* point. Self-heating npn13G2 devices that are cut off hard at t = 0 stall the DC solution.
vclk_p clk_p_src 0 pwl(0 {vdd-0.5} 15p {vdd-0.25} 235p {vdd-0.25} 265p {vdd-0.75} 485p {vdd-0.75} 515p {vdd-0.25}) r=15p
vclk_n clk_n_src 0 pwl(0 {vdd-0.5} 15p {vdd-0.75} 235p {vdd-0.75} 265p {vdd-0.25} 485p {vdd-0.25} 515p {vdd-0.75}) r=15p
rclk_p clk_p_src clk_p 50
rclk_n clk_n_src clk_n 50

* X2, SIGN ALTERNATING EVERY CLOCK
* The step falls 150 ps after each clock edge, while the comparator is latched.
vx2_p x2_p_src 0 pulse({vdd-vx2-overdrive/2} {vdd-vx2+overdrive/2} 150p 30p 30p 470p 1n)
vx2_n x2_n_src 0 pulse({vdd-vx2+overdrive/2} {vdd-vx2-overdrive/2} 150p 30p 30p 470p 1n)
rx2_p x2_p_src x2_p 50
rx2_n x2_n_src x2_n 50

* BIAS LINES
* Bench sources at the lines' nominal 100 uA. With the bias cell in place the operating point of
* this testbench fails at some corners (design notes).
iib_clk vcc_clk ib_clk 100u
iib_cmp vcc_core ib_cmp 100u
iib_ff vcc_core ib_ff 100u
iiz_dac vcc_core iz_dac 100u
iib_buf vcc ib_buf 100u

* Each line starts from its reference's level. From zero, a 100 uA source into a reference that is
* still off sends the line far out of range at the first Newton step, and the operating point fails.
.nodeset v(ib_clk)=1.1 v(ib_cmp)=1.1 v(ib_ff)=1.1 v(iz_dac)=1.6 v(ib_buf)=1.2

* DEVICES UNDER TEST
xclock vcc_clk 0 clk_p clk_n ck_cmp_p ck_cmp_n ck_rz_p ck_rz_n ib_clk clock_generator
xcore vcc_core 0 x2_p x2_n ck_cmp_p ck_cmp_n ck_rz_p ck_rz_n x1_p x1_n q_p q_n ib_cmp ib_ff iz_dac core

* MACRO WIRE LOADS
* The estimates that the macro puts on the clock lines and on q between the blocks.
cwire_cmp_p ck_cmp_p 0 20f
cwire_cmp_n ck_cmp_n 0 20f
cwire_rz_p ck_rz_p 0 20f
cwire_rz_n ck_rz_n 0 20f
cwire_q_p q_p 0 15f
cwire_q_n q_n 0 15f

* FIRST INTEGRATOR REPLICA AT X1
* Loads of 2.4 kohm put x1 at VCC - 0.95 V with the DAC's 0.4 mA a side.
vprobe_p x1_p_load x1_p 0
vprobe_n x1_n_load x1_n 0
xrload_p vcc x1_p_load 0 rppd w=1e-6 l=8.86e-6 m=1 b=0
xrload_n vcc x1_n_load 0 rppd w=1e-6 l=8.86e-6 m=1 b=0
xrz1_p x1_p_load c1_p 0 rppd w=10e-6 l=1.17e-6 m=1 b=0
xrz1_n x1_n_load c1_n 0 rppd w=10e-6 l=1.17e-6 m=1 b=0
xc1 c1_p c1_n cap_cmim w=36.5e-6 l=36.5e-6 m=1
cx1_p x1_p_load 0 60f
cx1_n x1_n_load 0 60f

* OUTPUT BUFFER
xbuffer vcc 0 q_p q_n dout_p dout_n ib_buf output_buffer
cdout_p dout_p 0 200f
cdout_n dout_n 0 200f

.control
save v(ck_cmp_p) v(ck_cmp_n) v(xcore.d_p) v(xcore.d_n) i(vprobe_p) i(vprobe_n) i(vcc_clk) i(vcc_core)
tran 1p 6.6n
let vck = v(ck_cmp_p) - v(ck_cmp_n)
let vdata = v(xcore.d_p) - v(xcore.d_n)
let idac = i(vprobe_p) - i(vprobe_n)
let iabs = abs(idac)

* WORST OVER SIX CLOCKS, BOTH SIGNS AND BOTH EDGES
let delay_worst = 0
let margin_worst = 1
let window_sum = 0
let k = 6
while k <= 11
  let t_edge = k * 500p - 100p
  meas tran t_rise when vck=0 rise=1 td=$&t_edge
  meas tran t_fall when vck=0 fall=1 td=$&t_rise
  let t_mid = t_rise + 250p
  meas tran i_final find iabs at=$&t_mid
  let half = i_final / 2
  let tenth = i_final / 10
  meas tran t_open when iabs=$&half rise=1 td=$&t_rise
  meas tran t_start when iabs=$&tenth rise=1 td=$&t_rise
  meas tran t_close when iabs=$&half fall=1 td=$&t_fall
  let t_hold = t_rise + 450p
  meas tran v_final find vdata at=$&t_hold
  let settled = 0.9 * v_final
  meas tran t_data when vdata=$&settled cross=1 td=$&t_rise
  let delay_open = t_open - t_rise
  let delay_close = t_close - t_fall
  let margin = t_start - t_data
  let window_sum = window_sum + t_close - t_open
  echo "clock $&k: open $&delay_open close $&delay_close margin $&margin final $&i_final"
  if delay_open > delay_worst
    let delay_worst = delay_open
  end
  if delay_close > delay_worst
    let delay_worst = delay_close
  end
  if margin < margin_worst
    let margin_worst = margin
  end
  let k = k + 1
end

* SUPPLY CURRENT OVER FOUR CLOCKS
meas tran i_clock avg i(vcc_clk) from=4.5n to=6.5n
meas tran i_core avg i(vcc_core) from=4.5n to=6.5n

let delay_ps = delay_worst * 1e12
let margin_ps = margin_worst * 1e12
let window_ps = window_sum / 6 * 1e12
let clock_ma = i_clock * 1e3
let core_ma = i_core * 1e3
let supply_ma = clock_ma + core_ma
echo "delay_ps = $&delay_ps"
echo "margin_ps = $&margin_ps"
echo "window_ps = $&window_ps"
echo "core_ma = $&core_ma"
echo "clock_ma = $&clock_ma"
echo "supply_ma = $&supply_ma"
.endc

.end
