# DAHL

DAHL is a second-order, 1-bit, continuous-time gm-C delta-sigma modulator in IHP SG13G2, an
analog macro for an IF receiver. It samples at 2 GHz and converts a 31.25 MHz band at an
oversampling ratio of 32. The first integrator is an npn13G2 pair with emitter degeneration and
on-chip common-mode feedback, the second a plainer degenerated pair. A latched bipolar comparator
drives an ECL master-slave flip-flop, which switches a return-to-zero differential current DAC.
Excess loop delay is compensated by a resistor in series with each integrating capacitor. A PTAT
bias cell holds gm steady over temperature, and a small SystemVerilog sequencer powers the macro
down between bursts and wakes it in a bounded time.

```
             +-------------+      +-------------+      +------------+     +-----------+
 vin_p/n --->| integrator1 |--x1->| integrator2 |--x2->| comparator |---->| flip-flop |--+--> output_buffer --> dout_p/n
             |  Gm1, C1+Rz1|      |  Gm2, C2+Rz2|      +------------+     +-----------+  |
             +-------------+      +-------------+            ^ ck_cmp          ^ ck_ff   |
                    ^                                        |                 |        |
                    |  +-0.8 mA in the RZ window      +-----------------+      |        |
                    +---------------------------------|       dac       |<-----+--------+
                                                      +-----------------+  ck_rz
 clk_p/n ---> clock_generator ---> ck_cmp, ck_rz
 seq_clk, rst_n, enable ---> sequencer (1.2 V) ---> level_shifter ---> bias, tails, reset
```

## Results

Figures from one whole `signoff run signoff/dahl.toml` of this revision's circuits (commit
4e3edec, which differs from this one only in its documents and in the texts of the pending
list), run by `.ci/run` on a clean clone on 2026-12-21, on the schematic (no block is drawn yet),
at the corner named. Where a row has several runs, the figure of each run is read from that run's
measurement log in `build/signoff/dahl/spec/`. No figure comes from the loop model, which is not
built yet. Open items and their reasons are in `signoff/pending`.

| Row | Limit | Figure | Source | Status |
|---|---|---|---|---|
| main_sine | >= 40 dB at typ | 62.3 dB | schematic | met |
| npn_vce | <= 1.5 V at 3.6 V | failing: 1.91 V on integrator2's Qin_n1 in the typ run; the fast_hot run stops at 268.5 ns in the overload and the slow_cold run at 300.0 ns in the clock stop | schematic | pending |
| wake_density | 0.72 to 0.78 | no value: the typ and fast_hot runs stop at 267.3 and 268.5 ns in the overload, the slow_cold run at 302.2 ns in the clock stop, each after the counted window | schematic | pending |
| density_half_fs | 0.72 to 0.78, 4 samples a corner | typ 0.742 to 0.758, slow_cold 0.711 to 0.770 (sample 3 under 0.72), fast_hot samples stop at 46.0 to 79.5 ns in the start | schematic | pending |
| main_dc_negative | 0.22 to 0.28 | 0.242 to 0.246 | schematic | met |
| power | <= 60 mW at typ | 42.1 mW | schematic | met |
| int1_psrr | >= 40 dB | typ 41.2 dB, slow_cold 38.1 dB, fast_hot stops at 52.5 ns in the start; the 400-clock reading moves by about 4 dB with the ripple's phase (design notes), so typ is 1.2 dB above the limit, inside that scatter | schematic | pending |
| int1_dc_gain | >= 40 dB | 47.6 to 50.6 dB | schematic | met |
| cmfb_phase_margin | >= 45 deg | 53.3 to 58.3 deg | schematic | met |
| bias_phase_margin | >= 45 deg | 57.0 to 62.4 deg, with vcm1 and vcm2 loaded as in the running macro | schematic | met |
| bias_startup | <= 60 ns | 42.9 to 51.0 ns | schematic | met |
| powerdown_current | <= 5 uA at fast_hot | 2.01 uA | schematic | met |
| core_delay | <= 125 ps, extracted, counted from the ck_cmp crossing at the core's pins | 83.1 to 108.3 ps (schematic, window running, the macro's wire estimates on the clock lines) | schematic | met on the schematic; extraction pending with the drawn core |
| density_duty_limit (project) | 0.72 to 0.78 at 49.5% duty | typ 0.758, slow_cold 0.758, fast_hot stops at 262.0 ns at a clock edge, 240 clocks into the count | schematic | pending |
| model_sndr, model_density_match | 46 dB, 0.02 | no model yet | model | pending |
| sequencer rows | 0 failures, 0 unknown, no violations, slack >= 0 | no bench or flow yet | logic | pending |

The runs that give no figure stop with "timestep too small": the four fast_hot loop_dc samples and
the fast_hot psrr run during the start, in the start-up state that the design notes trace (x1 and
vcm1 sagging in reset); the fast_hot 49.5% duty run at a clock edge in the count; the typ and
fast_hot wake runs in the 1.5 FS overload, with x2_p within 0.03 to 0.08 V of VCC; and the
slow_cold wake runs in the clock stop. These rows stay open until each stop is mended; they are not
counted as met.

The whole-loop testbenches run with a 10 ps step limit (see the design notes). In that run the
typ loop_sine deck took 1328 s of CPU time for 1312 clocks (1.01 s a clock), and the nominal typ
loop_dc deck 512 s for 544 clocks (0.94 s a clock). The 29 whole-loop runs added up to 16,009 s
(loop_dc 8273 s for 19 runs, wake 4982 s for 6, psrr 1425 s for 3, loop_sine 1328 s), with 11
of them stopped early, and `.ci/run` took 2300 s (38 minutes) on 8 cores with nothing else
running, and ended in SIGNOFF OPEN. With every run finishing, a 2-core machine would need over two
hours for the whole-loop runs alone, so CPU time per run must still come down before CI fits a
2-core machine. A later clean-clone `.ci/run`, after the thermal start in `int1_ac`, gave the same
figures and took 3452 s (58 minutes) on 8 cores with nothing else running; its loop_sine took
2029 s of CPU time for the same 1312 clocks, so that machine ran about 1.5 times slower.


## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| vin_p, vin_n | in | CM VCC - 1.0 V, full scale 0.4 V differential peak | signal, each pin from a 50 ohm source |
| clk_p, clk_n | in | CM VCC - 0.5 V, 0.5 V peak-to-peak a side, duty 50 +- 0.5% at the differential crossing | 2 GHz sampling clock, 50 ohm source; each pin draws 0.1 mA |
| dout_p, dout_n | out | CML, VCC to VCC - 0.3 V | bitstream into 200 fF |
| seq_clk | in | 1.2 V CMOS | 125 MHz sequencer clock |
| rst_n | in | 1.2 V CMOS | asynchronous reset, synchronous release |
| enable | in | 1.2 V CMOS, from a register on seq_clk | burst request; low forces power-down at once |
| ready | out | 1.2 V CMOS | bitstream valid |
| vcc, vddd, gnd | supply | 3.0 to 3.6 V, 1.08 to 1.32 V, 0 V | analog, logic, ground |

Full scale is set by the RZ window, which is half of one clock period, so the clock's duty cycle
enters it directly. A 0.5% duty error moves full scale by 1%, which the density budget carries.

The sequencer steps the macro up on enable: bias_en at the first seq_clk edge, core_en 8 cycles
later, int_reset released at 14 and ready at 24. Enable low or rst_n low returns it to power-down
without a clock edge. seq_clk is gated with enable ahead of the state registers, so only the
reset synchroniser and the clock gate see the clock in power-down.


## Commands

The main job runs the whole transistor loop at the typical corner with a DC input at half of full
scale, and prints the bitstream density and the power:

    make loop

The tests build everything from source and run the project's own tests (measurements, sequencer):

    make test

CI (`.ci/run`) installs what it uses, runs `make test`, and then `signoff run` on each
configuration in `signoff/`.

Two longer runs stay outside CI and keep every log in `build/`, failures too:

    make crossed     # each block's shortest testbench at the crossed corners
    make mismatch    # loop_dc at half of full scale, 30 fixed seeds at typ

## Crossed corners

`make crossed` runs `int1_ac`, `bias`, `pd` and `core_delay` once at corners that the supply and
temperature ranges allow beyond the three locked ones. Figures from one `make crossed` of
2026-12-21 on the schematic, of this revision's circuits and testbenches (20 runs, 14.6 minutes
of wall time one after another).

| Corner | MOS, passives, npn | VCC, temperature | int1_ac | bias | pd | core_delay |
|---|---|---|---|---|---|---|
| ss_cold_high | ss, wcs, wcs | 3.6 V, -40 C | 50.4 dB, 58.3 deg | 43.6 ns, 57.6 deg | 2.36 uA | 103.2 ps |
| ff_hot_low | ff, bcs, bcs | 3.0 V, 85 C | 47.1 dB, 53.5 deg | 50.7 ns, 61.4 deg | 1.45 uA | 85.6 ps |
| ff_cold_low | ff, bcs, bcs | 3.0 V, -40 C | 53.1 dB, 57.1 deg | 42.4 ns, 54.6 deg | 1.85 uA | 90.8 ps |
| passives_slow | tt, wcs, bcs | 3.3 V, 27 C | 50.9 dB, 56.1 deg | 49.5 ns, 59.6 deg | 1.77 uA | 103.5 ps |
| passives_fast | tt, bcs, wcs | 3.3 V, 27 C | 46.3 dB, 55.6 deg | 44.6 ns, 59.0 deg | 1.76 uA | 89.5 ps |

Every block meets its rows at every crossing. `int1_ac` finds its operating point at the two cold
crossings because it starts each npn's thermal node at ambient; without that start the solver ran
away thermally there (design notes, "Operating point of int1_ac at the cold crossings").
`core_delay` feeds the core from bench currents, so its column comes from the same testbench as
the locked rows and does not use the bias cell. Its clock lines carry the macro's wire estimates.
The crossings run each block's shortest testbench only; no whole-loop or wake run is made there.

## Mismatch

`make mismatch` ran `loop_dc` at half of full scale at typ with 30 fixed seeds on 2026-12-20, on
the schematic as of commit d61a570, before the ck_rz and bias changes; it has not been rerun
since. 29 runs ended and sample 24 stopped at 89.8 ns with "timestep too small" in integrator1's
input pair.

| Figure | Value |
|---|---|
| density, 29 samples | 0.727 to 0.785, mean 0.7505 |
| density sigma | 0.0154, against the 0.005 budget |
| outside 0.72 to 0.78 | sample 27 (0.785) and sample 30 (0.781) |
| CPU time | 15,501 s for the 30 runs |

Samples 1 to 4 repeat the seeds of the signed-off run and read the same densities. The spread is
three times the budget. It is listed in `signoff/pending`, and its sources are not split yet.

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machines. Only a last
line of `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` has failures, each of
them listed in `signoff/pending` with its figure and reason. The locked limits are in
`signoff/dahl.limits.toml`, an unchanged copy of the specification's limits, and the project's
configuration is `signoff/dahl.toml`. `signoff/core.limits.toml` holds the locked limits of the
drawn core; no configuration includes it until the core is drawn.

## Layout of the project

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells, one schematic and symbol each |
| `spice/` | `core.spice` (comparator, flip-flop, DAC) and `modulator.spice` (the analog macro) |
| `benches/` | one ngspice testbench for each locked bench name |
| `rtl/` | the sequencer |
| `measure/` | density, SNDR, PSRR, Vce and worst-of measurements read from the testbenches |
| `tests/` | tests of the measurements and of the sequencer |
| `doc/` | block interfaces, design notes and the design review |
