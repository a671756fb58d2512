Block interfaces
================

DAHL is built from the leaf cells below, drawn in xschem (``xschem/CELL.sch`` with its
``CELL.sym``). The port order is that of the symbol. Two SPICE levels sit above them:
``spice/core.spice`` (comparator, flip-flop and DAC) and ``spice/modulator.spice`` (the whole
analog macro, subcircuit ``dahl``).

Levels are given from VCC because every signal stack hangs from the analog supply and the tails
take up the rest of it.

Bias distribution
-----------------

The bias cell sources one 100 uA line into each consumer. The consumer sinks it into its own
degenerated hv-nmos reference and mirrors its tails from that device, so every block can be
run on its own bench from the same line. The lines carry no current until ``en_core`` is high,
so every tail in the macro starts together. ``iz_dac`` carries I_Z, which is flat over
temperature, and all other lines carry the PTAT current.

CM references ``vcm1`` and ``vcm2`` come from the bias cell as low-impedance levels that follow
VCC. They are valid from ``en_bias`` on and carry no divider current in power-down.

Control levels
--------------

The sequencer runs at 1.2 V. Each of its outputs passes through a ``level_shifter`` that gives
both polarities at VCC level with no static current, and that holds ``out`` low and ``out_b``
high when vddd is absent.

============  ==============================  =========================================
Signal        Source                          Meaning when high
============  ==============================  =========================================
en_bias       level_shifter from bias_en      bias core, start-up and CM references on
en_core       level_shifter from core_en      bias lines to every tail on
rst           level_shifter from int_reset    integrators reset (see below)
============  ==============================  =========================================

Each signal also has its complement (``en_bias_b``, ``en_core_b``, ``rst_b``).

In reset, integrator1 ties x1_p and x1_n to vcm1 and holds its CMFB trims at the gate level of
its load replica. Integrator2 shorts x2_p to x2_n and diode-connects its loads, so its CM is set
by its own tail current and draws nothing from vcm2. x2 sits near vcm2 only because the loads are
sized for it, since the CM loop on x2 is not built yet.

Cells
-----

===============  ==========================================================================
Cell             Ports, in symbol order
===============  ==========================================================================
bias             vcc gnd en_bias en_bias_b en_core en_core_b vcm1 vcm2 ib_int1 ib_int2
                 ib_cmp ib_ff ib_clk ib_buf iz_dac
level_shifter    vcc vddd gnd in out out_b
integrator1      vcc gnd vin_p vin_n x1_p x1_n vcm1 ib rst rst_b en_core en_core_b
integrator2      vcc gnd x1_p x1_n x2_p x2_n vcm2 ib rst rst_b
clock_generator  vcc gnd clk_p clk_n ck_cmp_p ck_cmp_n ck_rz_p ck_rz_n ib
comparator       vcc gnd x2_p x2_n ck_cmp_p ck_cmp_n c_p c_n ib
flipflop         vcc gnd c_p c_n ck_cmp_p ck_cmp_n d_p d_n q_p q_n ib
dac              vcc gnd d_p d_n ck_rz_p ck_rz_n x1_p x1_n iz
output_buffer    vcc gnd in_p in_n out_p out_n ib
===============  ==========================================================================

The core subcircuit is ``core vcc gnd x2_p x2_n ck_cmp_p ck_cmp_n ck_rz_p ck_rz_n x1_p x1_n
q_p q_n ib_cmp ib_ff iz_dac``. The DAC's collectors are the core's ``x1_p`` and ``x1_n``. When
x2_p is above x2_n at the sampling edge, q_p goes high and the DAC pulls its 0.8 mA from the
core's ``x1_n`` pin in the next window. Raising vin_p raises x1_p and x2_p, so the modulator
connects the core's ``x1_n`` pin to the first integrator's ``x1_p`` and the reverse. ``q_p``
and ``q_n`` drive the output buffer.

The clock generator makes ck_rz from a replica of the comparator and flip-flop stages, so the
DAC window opens after the data has settled and tracks it over corners. The replica chain takes
its input from the receiver's collectors, a Vbe above ck_cmp, so that ck_cmp can sit low enough
for the comparator's track-side device while every stage below it keeps its Vce under 1.45 V.
ck_rz comes from the collectors of the clock generator's last pair, 2 kohm at 0.3 mA, which
drive the macro's ck_rz wire to the core. Each clock pin draws 0.1 mA of level-shift current.

Nominal levels
--------------

=====================  ==================================  ======================================
Net                    Level at VCC                        Note
=====================  ==================================  ======================================
vin_p, vin_n           CM VCC - 1.0 V                      0.4 V differential peak at full scale
x1_p, x1_n             CM VCC - 0.95 V (vcm1)              clamped at or below VCC - 0.75 V
x2_p, x2_n             CM VCC - 0.9 V                      set by integrator2's loads
clk_p, clk_n           CM VCC - 0.5 V                      0.5 V peak-to-peak a side
ck_cmp high            VCC - 1.46 V (-40 C) to 1.53 V      swing 0.37 to 0.46 V
ck_rz                  VCC / VCC - 0.6 V                   2 kohm collector loads
DAC data               VCC - 1.1 V / VCC - 1.4 V
DAC dump               VCC - 0.8 V / VCC - 1.4 V           centred on the data-high level
dout_p, dout_n         VCC / VCC - 0.3 V                   CML into 200 fF
=====================  ==================================  ======================================
