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

RESULTS_TABLE

## Commands

The main job runs the whole transistor loop at the typical corner with a DC input at half of full
scale, and prints the bitstream density and the power:

    make loop

The tests build everything from source and run the project's own tests (measurements, sequencer):

    make test

CI (`.ci/run`) installs what it uses, runs `make test`, and then `signoff run` on each
configuration in `signoff/`.

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machines. Only a last
line of `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` has failures, each of
them listed in `signoff/pending` with its figure and reason. The locked limits are in
`signoff/dahl.limits.toml`, an unchanged copy of the specification's limits, and the project's
configuration is `signoff/dahl.toml`.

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
