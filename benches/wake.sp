* DAHL wake from power-down through the sequencer, overload and a stopped clock

.param vddd=1.2
.param full_scale=0.4
* Enable rises 0.5 ns after a seq_clk edge, as from a baseband register
.param wake=20.5n
.param clock_stop=285.25n clock_start=305.25n
.include spice/modulator.spice
.include spice/core.spice
.include build/wake_vce.spice

* SUPPLIES
* VCC ramps up from zero into power-down, because an operating point with every tail off does
* not converge with npn13G2 self-heating on.
vsupply vcc 0 pwl(0 0 1n 0 11n {vdd})
vlogic vddd 0 {vddd}

* CLOCK
* Clock and input follow VCC up. The gate holds both clock pins at their high and low levels
* while the clock is stopped, and its edges fall in the middle of a high phase.
vclock clock_wave 0 pwl(0 0 15p 1 235p 1 265p -1 485p -1 515p 1) r=15p
vgate clock_gate 0 pwl(0 1 {clock_stop} 1 {clock_stop + 30p} 0 {clock_start} 0 {clock_start + 30p} 1)
bclock_p clock_p_src 0 v = (v(vcc) - 0.5 + 0.25 * (v(clock_wave) * v(clock_gate) + 1 - v(clock_gate))) * v(vcc) / {vdd}
bclock_n clock_n_src 0 v = (v(vcc) - 0.5 - 0.25 * (v(clock_wave) * v(clock_gate) + 1 - v(clock_gate))) * v(vcc) / {vdd}
rclock_p clock_p_src clk_p 50
rclock_n clock_n_src clk_n 50

* INPUT
* Half of full scale through the wake window, then 1.5 FS for 50 clocks from 255 ns.
vinput vin_fs 0 pwl(0 0.5 255n 0.5 255.1n 1.5 280n 1.5 280.1n 0.5)
binput_p vin_p_src 0 v = (v(vcc) - 1.0 + 0.5 * {full_scale} * v(vin_fs)) * v(vcc) / {vdd}
binput_n vin_n_src 0 v = (v(vcc) - 1.0 - 0.5 * {full_scale} * v(vin_fs)) * v(vcc) / {vdd}
rinput_p vin_p_src vin_p 50
rinput_n vin_n_src vin_n 50

* SEQUENCER
vseq_clk seq_clk 0 pulse(0 {vddd} 4n 100p 100p 3.9n 8n)
vrst_n rst_n 0 pwl(0 0 2n 0 2.1n {vddd})
venable enable 0 pwl(0 0 {wake} 0 {wake + 100p} {vddd})
aseq_in [seq_clk rst_n enable] [seq_clk_d rst_n_d enable_d] logic_in
aseq [seq_clk_d rst_n_d enable_d] [bias_en_d core_en_d int_reset_d ready_d] sequencer
aseq_out [bias_en_d core_en_d int_reset_d ready_d] [bias_en core_en int_reset ready] logic_out
rready ready 0 1meg
* One threshold, so that no unknown reaches the RTL: Icarus would count 0 to X and X to 1 on
* one seq_clk rise as two edges and run the sequencer at twice its speed.
.model logic_in adc_bridge in_low={0.5 * vddd} in_high={0.5 * vddd} rise_delay=20p fall_delay=20p
.model logic_out dac_bridge out_low=0 out_high={vddd} t_rise=80p t_fall=80p
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"]

* MACRO
xdut vcc vddd 0 vin_p vin_n clk_p clk_n dout_p dout_n bias_en core_en int_reset dahl
cload_p dout_p 0 200f
cload_n dout_n 0 200f
.save v(clk_p) v(clk_n) v(dout_p) v(dout_n) v(vddd) v(bias_en) v(core_en) v(int_reset)

.control
tran 10p 315n 0 10p
let clk = v(clk_p) - v(clk_n)
let dout = v(dout_p) - v(dout_n)
set wr_singlescale
set wr_vecnames
wrdata bits.txt clk dout

* SEQUENCE TIMES
let bias_en_level = v(bias_en) - 0.5 * v(vddd)
let core_en_level = v(core_en) - 0.5 * v(vddd)
let reset_level = v(int_reset) - 0.5 * v(vddd)
meas tran bias_en_s when bias_en_level=0 rise=1
meas tran core_en_s when core_en_level=0 rise=1
meas tran release_s when reset_level=0 fall=1
let bias_en_ns = bias_en_s * 1e9
let core_en_ns = core_en_s * 1e9
let release_ns = release_s * 1e9
echo "bias_en_ns = $&bias_en_ns"
echo "core_en_ns = $&core_en_ns"
echo "release_ns = $&release_ns"
rusage time
.endc
.end
