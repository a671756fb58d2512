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

Figures on the schematic (no block is drawn yet), at the corner named. No figure comes from the
loop model, which is not built yet. Open items and their reasons are in `signoff/pending`. The
Run column names where each figure comes from:

- **rev**: this revision's circuits, after the ck_rz change in the clock generator and R14 in the
  bias cell, in the testbench runs of 2026-12-21 that the design notes name (`signoff sim`, one
  testbench at one corner);
- **ck_rz**: the same runs with the ck_rz change alone; R14 carries no DC current, so it leaves
  these DC figures as they were;
- **5d2c27d**: the whole `signoff run signoff/dahl.toml` of commit 5d2c27d, run by `.ci/run` on a
  clean clone on 2026-12-21, whose bias cell held each CM reference with 1 pF to VCC in place of
  R14. These rows have not been read on this revision yet.

| Row | Limit | Figure | Run | Status |
|---|---|---|---|---|
| main_sine | >= 40 dB at typ | 61.3 dB | 5d2c27d | met |
| npn_vce | <= 1.5 V at 3.6 V | failing: with the clock stopped at 3.6 V and the reset held, the DAC's data and dump devices exceed 1.5 V; every wake run stops, at 299 to 305 ns at typ and slow_cold and at 121.5 ns at fast_hot, so no run gives the figure | 5d2c27d | pending |
| wake_density | 0.72 to 0.78 | not measured: the typ and slow_cold wake runs stop after the counted window, the fast_hot run before it | 5d2c27d | pending |
| density_half_fs | 0.72 to 0.78, 4 samples a corner | typ 0.758 to 0.766, slow_cold 0.727 to 0.770, fast_hot samples stop at 45 to 83 ns | 5d2c27d | pending |
| main_dc_negative | 0.22 to 0.28 | typ 0.246, slow_cold 0.246 (ck_rz); fast_hot 0.242 (rev) | ck_rz, rev | met |
| power | <= 60 mW at typ | 42.1 mW | ck_rz | met |
| int1_psrr | >= 40 dB | typ 41.2 dB, slow_cold 38.1 dB, fast_hot stops during the start; the 400-clock reading moves by about 4 dB with the ripple's phase, so typ sits 1.2 dB above the limit, inside that scatter | rev | pending |
| int1_dc_gain | >= 40 dB | 47.6 to 50.6 dB | rev | met |
| cmfb_phase_margin | >= 45 deg | 53.3 to 58.3 deg | rev | met |
| bias_phase_margin | >= 45 deg | 57.0 to 62.4 deg, with vcm1 and vcm2 loaded as in the running macro | rev | met |
| bias_startup | <= 60 ns | 42.9 to 51.0 ns | rev | met |
| powerdown_current | <= 5 uA at fast_hot | 2.01 uA | rev | met |
| core_delay | <= 125 ps, extracted, counted from the ck_cmp crossing at the core's pins | 83.1 to 108.3 ps (schematic, window running, the macro's wire estimates on the clock lines) | rev | met on the schematic; extraction pending with the drawn core |
| density_duty_limit (project) | 0.72 to 0.78 at 49.5% duty | typ 0.762, slow_cold 0.762 (5d2c27d); fast_hot stops at 262.0 ns, 240 clocks into the count (rev) | 5d2c27d, rev | pending |
| model_sndr, model_density_match | 46 dB, 0.02 | no model yet | model | pending |
| sequencer rows | 0 failures, 0 unknown, no violations, slack >= 0 | no bench or flow yet | logic | pending |

The runs that give no figure stop with "timestep too small". In the run of 5d2c27d these were
every fast_hot loop_dc run at +FS/2 and the fast_hot psrr run during the start, the fast_hot wake
run in reset, and the typ and slow_cold wake runs in the clock stop. The fast_hot stops in reset
fall in the start-up state that the design notes trace (x1 and vcm1 dragged low in reset, the
DAC's dump devices and integrator1's pair saturated). On this revision the fast_hot 49.5% duty
run passes the start and stops at a clock edge (design notes). These rows stay open until each
stop is traced to its circuit cause; they are not counted as met.

The whole-loop testbenches run with a 10 ps step limit (see the design notes). In the clean-clone
run of commit d708f94, before the ck_rz and bias changes, the typ loop_sine deck took 1087 s of
CPU time for 1312 clocks (0.83 s a clock), and the nominal typ loop_dc deck 594 s for 544 clocks
(1.09 s a clock). The 29 whole-loop runs added up to 13,908 s, with six fast_hot runs and every
wake run stopped early, and that `.ci/run` took 1962 s (33 minutes) on 8 cores and ended in
SIGNOFF OPEN. The run of 5d2c27d took 3297 s on 8 cores with the machine shared by other runs.
With every run finishing, a 2-core machine would need over two hours for the whole-loop runs
alone, so CPU time per run must still come down before CI fits a 2-core machine.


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
temperature ranges allow beyond the three locked ones. Figures from the runs of 2026-12-21 on the
schematic, of this revision's circuits.

| Corner | MOS, passives, npn | VCC, temperature | int1_ac | bias | pd | core_delay |
|---|---|---|---|---|---|---|
| ss_cold_high | ss, wcs, wcs | 3.6 V, -40 C | operating point fails | 43.6 ns, 57.6 deg | 2.36 uA | 103.2 ps |
| ff_hot_low | ff, bcs, bcs | 3.0 V, 85 C | 47.1 dB, 53.5 deg | 50.7 ns, 61.4 deg | 1.45 uA | 85.6 ps |
| ff_cold_low | ff, bcs, bcs | 3.0 V, -40 C | operating point fails | 42.4 ns, 54.6 deg | 1.85 uA | 90.8 ps |
| passives_slow | tt, wcs, bcs | 3.3 V, 27 C | 50.9 dB, 56.1 deg | 49.5 ns, 59.6 deg | 1.77 uA | 103.5 ps |
| passives_fast | tt, bcs, wcs | 3.3 V, 27 C | 46.3 dB, 55.6 deg | 44.6 ns, 59.0 deg | 1.76 uA | 89.5 ps |

The failures are in `signoff/pending`. The `int1_ac` operating point fails at both cold crossings,
so neither the gain nor the CMFB margin is known there. `core_delay` feeds the core from bench
currents, so its column comes from the same testbench as the locked rows and does not use the
bias cell. Its clock lines carry the macro's wire estimates.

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
