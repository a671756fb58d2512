* DAHL wake from power-down through the sequencer, overload and a stopped clock

.param vddd=1.2
.param full_scale=0.4
* Enable rises 0.5 ns after a seq_clk edge, as from a baseband register
.param wake=20.5n
.param clock_duty=0.5
.param ripple=0 clock_stop=285.25n clock_start=305.25n
.include spice/modulator.spice
.include spice/core.spice
.include benches/macro.inc
.include build/wake_vce.spice

* INPUT
* Half of full scale through the wake window, then 1.5 FS for 50 clocks from 255 ns.
vinput_p vin_p_src 0 pwl(0 {vdd - 1.0 + 0.25 * full_scale} 255n {vdd - 1.0 + 0.25 * full_scale}
+ 255.1n {vdd - 1.0 + 0.75 * full_scale} 280n {vdd - 1.0 + 0.75 * full_scale}
+ 280.1n {vdd - 1.0 + 0.25 * full_scale})
vinput_n vin_n_src 0 pwl(0 {vdd - 1.0 - 0.25 * full_scale} 255n {vdd - 1.0 - 0.25 * full_scale}
+ 255.1n {vdd - 1.0 - 0.75 * full_scale} 280n {vdd - 1.0 - 0.75 * full_scale}
+ 280.1n {vdd - 1.0 - 0.25 * full_scale})

* SEQUENCER
vseq_clk seq_clk 0 pulse(0 {vddd} 4n 100p 100p 3.9n 8n)
vrst_n rst_n 0 pwl(0 0 2n 0 2.1n {vddd})
venable enable 0 pwl(0 0 {wake} 0 {wake + 100p} {vddd})
aseq_in [seq_clk rst_n enable] [seq_clk_d rst_n_d enable_d] logic_in
aseq [seq_clk_d rst_n_d enable_d] [bias_en_d core_en_d int_reset_d ready_d] sequencer
aseq_out [bias_en_d core_en_d int_reset_d ready_d] [bias_en core_en int_reset ready] logic_out
rready ready 0 1meg
.model logic_in adc_bridge in_low={0.4 * vddd} in_high={0.6 * vddd} rise_delay=20p fall_delay=20p
.model logic_out dac_bridge out_low=0 out_high={vddd} t_rise=80p t_fall=80p
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"]

.control
tran 5p 315n 0 5p
let clk = v(clk_p) - v(clk_n)
let dout = v(dout_p) - v(dout_n)
set wr_singlescale
set wr_vecnames
wrdata bits.txt clk dout
.endc
.end
