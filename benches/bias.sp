bias cell start-up and loop stability
.param vddd=1.2

* LINE LOAD
* Replica of the consumer's reference: degenerated hv-nmos diode to gnd.
.subckt line_load in gnd
xm1 in in source gnd sg13_hv_nmos w=10u l=1u ng=1 m=1
xr1 source gnd gnd rppd w=1e-6 l=7.4e-6 m=1 b=0
.ends

* SUPPLIES
* The run starts powered and enabled, powers down at 100 ns, is enabled again at 300 ns, loses VCC
* at 500 ns and ramps it up again from 600 ns to 620 ns with the enables held high.
vcc vcc 0 dc {vdd} ac 0 pwl(0 {vdd} 500n {vdd} 520n 0 600n 0 620n {vdd})
vdd vddd 0 {vddd}

* ENABLES
vbias_en bias_src 0 dc {vddd} pwl(0 {vddd} 100n {vddd} 100.1n 0 300n 0 300.1n {vddd})
vcore_en core_src 0 dc {vddd} pwl(0 {vddd} 100n {vddd} 100.1n 0 300n 0 300.1n {vddd})
rbias_en bias_src bias_in 50
rcore_en core_src core_in 50
xshift_bias vcc vddd 0 bias_in en_bias en_bias_b level_shifter
xshift_core vcc vddd 0 core_in en_core en_core_b level_shifter

* BIAS CELL
xbias vcc 0 en_bias en_bias_b en_core en_core_b vcm1 vcm2 ib_int1 ib_int2 ib_cmp ib_ff ib_clk ib_buf iz_dac bias

* CM REFERENCE LOADS
* What the macro hangs on vcm1 and vcm2 while it converts: integrator1's CMFB reference pair, whose
* tails copy its line at 1/8 (about 12.5 uA each), its reset switches, held open, and the 20 fF
* wire estimate on each line. integrator2 does not use vcm2 yet. integrator1's low clamp level
* shift (over 100 kohm into its replica) is left out.
vx1 vcc x1 0.95
xreset1_p x1 vcc vcm1 vcc sg13_hv_pmos w=4u l=0.45u ng=1 m=1
xreset1_n x1 vcc vcm1 vcc sg13_hv_pmos w=4u l=0.45u ng=1 m=1
xcmfb1 x1 vcm1 cmfb_tail1 0 sg13_hv_nmos w=2u l=4u ng=1 m=1
xcmfb2 x1 vcm1 cmfb_tail2 0 sg13_hv_nmos w=2u l=4u ng=1 m=1
xmtail1 cmfb_tail1 load1 tail_source1 0 sg13_hv_nmos w=1.25u l=1u ng=1 m=1
xmtail2 cmfb_tail2 load1 tail_source2 0 sg13_hv_nmos w=1.25u l=1u ng=1 m=1
xrtail1 tail_source1 0 0 rppd w=1e-6 l=59.2e-6 m=1 b=0
xrtail2 tail_source2 0 0 rppd w=1e-6 l=59.2e-6 m=1 b=0
cwire_vcm1 vcm1 0 20f
cwire_vcm2 vcm2 0 20f

* LINE LOADS
* Zero-volt sources read the line currents.
vsense1 ib_int1 load1 0
vsense2 ib_int2 load2 0
vsense3 ib_cmp load3 0
vsense4 ib_ff load4 0
vsense5 ib_clk load5 0
vsense6 ib_buf load6 0
vsense7 iz_dac load7 0
xload1 load1 0 line_load
xload2 load2 0 line_load
xload3 load3 0 line_load
xload4 load4 0 line_load
xload5 load5 0 line_load
xload6 load6 0 line_load
xload7 load7 0 line_load

* LOOP PROBE
* The loop is opened in ac at the amplifier output x, which is forced through 1 F. The loop gain is
* the ratio of the forcing currents with the mirror gate vgz live and with vgz held at ac ground,
* less one. Both capacitors are set to 1 aF for the transient so that they do not hold the nodes.
vforce force 0 dc 0 ac 1
cforce force xbias.x 1
chold xbias.vgz hold 1
vhold hold 0 0

.options method=gear reltol=1e-4 rshunt=1e12
.control
* OPERATING POINT
* A failed operating point falls back to a transient one without an error, so the core is checked
* for a live, balanced state before any figure is trusted.
op
let op_ok = (v(xbias.a) gt 0.4) * (abs(v(xbias.a) - v(xbias.b)) lt 2m) * (i(vsense1) gt 40u)
set op_flag = "$&op_ok"
echo "op_ok = $op_flag"

* LOOP GAIN
alter chold capacitance = 1e-18
ac dec 20 1k 1g
let drive_live = i(vforce)
alter chold capacitance = 1
ac dec 20 1k 1g
let drive_held = i(vforce)
let loop_gain = ac1.drive_live/drive_held - 1
let loop_db = db(loop_gain)
let loop_phase = 180/pi*cph(loop_gain)
meas ac unity_hz when loop_db=0 fall=1
meas ac phase_unity find loop_phase at=unity_hz
meas ac dc_gain_db find loop_db at=1k
let margin = 180 + phase_unity
let unity_mhz = unity_hz*1e-6
echo "unity_mhz = $&unity_mhz"
set pm_text = "$&margin"
alter cforce capacitance = 1e-18
alter chold capacitance = 1e-18

* SUPPLY RIPPLE
* I_Z is read with 1 V of ac on VCC and scaled to 50 mV of ripple at 10 MHz.
alter vforce acmag = 0
alter vcc acmag = 1
ac lin 1 10meg 10meg
let iz_ripple_pct = 100 * 0.05 * mag(i(vsense7)) / op1.vsense7#branch
echo "iz_ripple_pct = $&iz_ripple_pct"

* START-UP
save i(vsense1) i(vsense2) i(vsense3) i(vsense4) i(vsense5) i(vsense6) i(vsense7) i(vcc) v(vcm1) v(vcm2) v(vcc)
tran 0.1n 900n

* SETTLING
let ramp_worst = 0
let enable_worst = 0
foreach line vsense1 vsense2 vsense3 vsense4 vsense5 vsense6 vsense7
  let current = i($line)
  meas tran final_enable avg current from=460n to=500n
  meas tran final_ramp avg current from=860n to=900n
  let error_ramp = abs(current/final_ramp - 1)
  let error_enable = abs(current/final_enable - 1)
  meas tran last_enable when error_enable=0.02 cross=last from=300n to=500n
  meas tran last_ramp when error_ramp=0.02 cross=last from=620n to=900n
  if last_ramp - 620n > ramp_worst
    let ramp_worst = last_ramp - 620n
  end
  if last_enable - 300n > enable_worst
    let enable_worst = last_enable - 300n
  end
end
let settle = ramp_worst
if enable_worst > settle
  let settle = enable_worst
end
let settle_ns_value = settle*1e9
let ramp_ns = ramp_worst*1e9
let enable_ns = enable_worst*1e9
echo "settle_ramp_ns = $&ramp_ns"
echo "settle_enable_ns = $&enable_ns"

* LEVELS
meas tran ib_line avg i(vsense1) from=860n to=900n
meas tran iz_line avg i(vsense7) from=860n to=900n
meas tran vcc_level avg v(vcc) from=860n to=900n
meas tran vcm1_level avg v(vcm1) from=860n to=900n
meas tran vcm2_level avg v(vcm2) from=860n to=900n
meas tran icc avg i(vcc) from=860n to=900n
meas tran icc_off avg i(vcc) from=250n to=295n
let ib_ua = ib_line*1e6
let iz_ua = iz_line*1e6
let vcm1_drop = vcc_level - vcm1_level
let vcm2_drop = vcc_level - vcm2_level
let icc_ma = -icc*1e3
let ipd_na = -icc_off*1e9
echo "ib_ua = $&ib_ua"
echo "iz_ua = $&iz_ua"
echo "vcm1_drop_v = $&vcm1_drop"
echo "vcm2_drop_v = $&vcm2_drop"
echo "icc_ma = $&icc_ma"
echo "ipd_na = $&ipd_na"

set settle_text = "$&settle_ns_value"
if $op_flag = 0
  set pm_text = "-1"
  set settle_text = "1e6"
end
echo "pm_deg = $pm_text"
echo "settle_ns = $settle_text"
.endc
.end
