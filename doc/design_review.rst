Design review
=============

The plan was reviewed before design work, and a second set of cases was worked through the plan
and the specification later. Each finding below was folded into the design. The last column
names the testbench, test or run in this project that covers it, or says why it is still open.
Open items are also listed in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Gm1 taken per side, so full scale came out at 0.2 V and +FS/2 overloaded the loop
     - blocks density, wake and SNDR rows
     - Gm1 is differential, 2/(R_E + 2 re) = 1 mS, with R_E + 2 re near 2 kohm
     - ``loop_dc`` rows density_half_fs and main_dc_negative; full-scale hand calculation in
       ``doc/design_notes.rst``
   * - 2
     - A shared-emitter dump pair splits the DAC current by npn area mismatch (density sigma 0.035)
     - blocks density_half_fs
     - DAC built as two half cells, each a data pair and one dump device on its own tail
     - ``loop_dc`` with 4 mismatch samples at every corner (density_half_fs)
   * - 3
     - Input pair and bias core offsets exceed the offset budget with one device a side
     - blocks density_half_fs
     - Four or more separate instances a side in the int1 pair and the bias core, degenerated
       split tails
     - ``loop_dc`` with mismatch samples (density_half_fs)
   * - 4
     - Self-heating of a single-instance pair caps the first integrator's DC gain near 23 to 39 dB
     - blocks int1_dc_gain
     - Pair current spread over several instances, DAC dump devices on their own tails
     - ``int1_ac`` (int1_dc_gain) at every corner
   * - 5
     - Flip-flop clock pair saturates at 3.0 V, -40 C
     - blocks core_delay
     - ck_ff high near VCC - 1.15 V through an emitter follower
     - ``core_delay`` at slow_cold; ``wake`` (npn_vce)
   * - 6
     - Delay budget left out the wait for ck_ff and counted from the wrong edge
     - costs margin
     - Delay counted from ck_cmp at the core's pins, ck_ff from a replica delay
     - ``core_delay`` at every corner (extracted once the core is drawn)
   * - 7
     - Excess-loop-delay rule had the wrong sign, ideal SQNR near 55 dB rather than 60 dB
     - costs margin on the stretch row
     - Zero time constants sum to 1.5 Ts plus the excess delay
     - pending: the loop model (model_sndr) is not built yet
   * - 8
     - RZ window width follows the clock edge rate when the dump swing is off-centre
     - costs margin
     - Dump levels centred on the data-high level through matched followers
     - ``loop_dc`` at every corner
   * - 9
     - x1 leaves its band in power-down, wake, overload and with a stopped clock (Vce up to 2.2 V)
     - blocks npn_vce
     - Emitters held at their bases in power-down, reset to the CM references from bias_en on,
       clamps on x1 and x2
     - ``wake`` at 3.6 V at every corner (npn_vce)
   * - 10
     - A 64-clock density errs by up to 0.021 even in an ideal loop
     - blocks wake_density
     - Static density error held to 0.007 at every corner
     - ``wake`` (wake_density); the model's window-phase sweep is pending with the model
   * - 11
     - Enable only sampled, so a stopped seq_clk leaves the macro on
     - breaks the power-down limit
     - Enable low clears the sequencer asynchronously, release is synchronous
     - ``tests/test_sequencer.py`` (clock stopped one edge after enable falls); seq_tb is pending
   * - 12
     - Level shifters undefined while vddd is missing
     - breaks the power-down limit
     - Each shifter holds power-down without vddd
     - ``pd`` with vddd absent and then present
   * - 13
     - A plain 800-clock DFT cannot resolve 40 dB of supply rejection
     - blocks int1_psrr
     - Hann window over 64 + 400 clocks
     - ``psrr``; ``tests/test_measure.py`` (0.5 mV tone within 20%, floor under 0.15 mV)
   * - 14
     - CI time does not close at a realistic simulation speed
     - risks a time-out
     - loop_sine 1024 clocks, psrr 464, wake about 630; 4 mismatch samples a corner
     - CI time and seconds per clock recorded in the README from each full run
   * - 15
     - The density row with samples ran at typ only
     - blocks the specification's every-corner rule
     - density_half_fs lists all three corners
     - ``loop_dc`` (density_half_fs)

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - core_delay held the RZ window open, so it missed the wait for ck_rz (about 140 ps at typ
       in the operating loop)
     - blocks core_delay
     - The bench runs with the window; ck_rz is made from a replica of the core's delay path
     - ``core_delay`` (schematic until the core is drawn)
   * - 2
     - seq_clk keeps running in power-down, and 30 fF switched at 125 MHz and 1.32 V already
       draws 5 uA
     - breaks the power-down limit
     - seq_clk is gated with enable ahead of the sequencer's registers
     - pending: the routed sequencer's vddd current needs the flow, which is not built yet
   * - 3
     - Input-pair headroom used half the real input swing, so 1.5 FS overload passed 1.5 V
     - blocks npn_vce
     - Input CM moved to VCC - 1.0 V, x1 clamped at or below VCC - 0.75 V
     - ``wake`` at 3.6 V with 50 clocks of 1.5 FS (npn_vce)
   * - 4
     - Full scale follows the clock's duty cycle, which the pins left open (45% duty moves
       density to 0.778)
     - blocks density rows for some users
     - The clock port is specified at 50 +- 0.5% duty at the differential crossing
     - ``loop_dc`` at 49.5% duty (project row density_duty_limit)

Review of the first circuit
---------------------------

The findings are numbered as in that review. Where a fix is not built yet, the row says so and the
item is in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - x2's CM falls to the floor clamps while the tails start, and the comparator's track-side
       clock device saturates (typ run stopped at 60.5 ns)
     - blocks every loop and wake row away from typ
     - Loads diode-connected by switches in reset, reset shorts x2_p to x2_n only. The CM loop on x2
       referenced to vcm2 is not built yet
     - ``loop_dc``, ``loop_sine``, ``psrr`` and ``wake`` run to their end; pending: x2_cm_loop
   * - 17
     - Loop testbenches released the reset before the bias lines and DAC tails settled
     - blocks the loop rows at slow_cold
     - Release at 110 ns, after the DAC tails are within 2% at typ, and counting 64 clocks later
     - ``loop_dc``, ``loop_sine`` and ``psrr`` at every corner
   * - 18
     - The wake testbench's bridge ran the sequencer at twice its speed
     - blocks wake_density and npn_vce
     - One threshold in the bridge; the testbench prints the sequence times
     - ``wake`` (bias_en, core_en and release at 29.1, 93.1 and 141.1 ns at typ)
   * - 19
     - ck_cmp's high level sits too close to x2 at slow_cold
     - blocks the loop rows at slow_cold
     - ck_cmp high at VCC - 1.46 V (slow_cold) to 1.53 V (fast_hot), the ck_rz chain fed from the
       receiver's collectors; track-side device 0.54 V at -40 C (design notes)
     - ``core_delay`` and ``wake`` at slow_cold
   * - 20
     - Undefined states before core_en in integrator2, the clock generator, the comparator and the
       DAC
     - blocks npn_vce
     - pending: en_core in integrator2 and defined clock outputs are not built yet
     - ``wake`` (npn_vce)
   * - 21
     - x1 rests on its low clamps when counting starts
     - blocks density_half_fs
     - Full-size load replica, trims held at the replica level in reset, CMFB tails 25 uA. A CMFB
       left free in reset was tried and slewed for over 150 ns (design notes). Pending: a replica
       that carries the DAC's share from I_Z
     - ``loop_dc`` with 4 samples at every corner; pending: int1_start_up, dac_start_up
   * - 22
     - Full scale is 8.7% high from a one-phase RZ window
     - blocks wake_density
     - pending: the window switched by both phases of ck_rz is not built yet
     - ``loop_dc`` and ``wake``
   * - 23
     - Mismatch is three times its budget
     - blocks density_half_fs
     - pending: the reworked bias cell (I_Z sigma 1.28% on 24 ``bias`` samples at typ) is not
       adopted because its operating point failed in ``int1_ac`` (design notes; not tried since
       ``int1_ac`` starts the npn thermal nodes at ambient); DAC switches and
       integrator1 resistors are not resized yet. ``make mismatch``: density sigma 0.0154 over 30
       seeds at typ (density_spread)
     - ``loop_dc`` with 4 samples at every corner
   * - 24
     - Supply ripple moves full scale through the bias amplifier's resistor tail
     - blocks int1_psrr
     - pending: the mirrored pmos tail is built in the reworked bias cell, which is not adopted
       (design notes); the cell in use moves I_Z by 0.36% at typ for 50 mV at 10 MHz (``bias``
       iz_ripple_pct)
     - ``psrr`` at every corner
   * - 25
     - Bias start-up is slow and rings
     - blocks bias_startup
     - the cell in use, with 20 kohm in series with C1, settles in 42.9 to 51.0 ns with 57.0 to
       62.4 deg; the reworked cell (37.5 to 42.1 ns) is not adopted (design notes)
     - ``bias`` at every corner
   * - 26
     - Clock generator Vce over 1.5 V at 3.6 V
     - blocks npn_vce
     - Clock and flip-flop levels replanned, every device at 1.45 V or less in steady state at all
       three corners on a core testbench; the wake run at 3.6 V is not rerun yet
     - ``wake`` at 3.6 V (npn_vce)
   * - 27
     - Power-down current has no margin
     - risks powerdown_current
     - ib lines held at ground by en_core_b at the bias cell's output: ``pd`` 2.01 uA at fast_hot
       (5.04 uA before). Pending: the reset shifter's switched pull-up and per-block currents in
       ``pd`` (pd_per_block)
     - ``pd`` at fast_hot
   * - 28
     - The SNDR reading is 2.5 dB low
     - costs margin on main_sine
     - The reading sums the in-band bins outside the DC and signal bins. The 0.5 dB short-record
       test fails (2.6 dB) and is an expected failure, pending as sndr_short_record
     - ``tests/test_measure.py``
   * - 29
     - The schematics are grids of devices joined by labels
     - costs review and debug time
     - pending: no cell in use is redrawn yet
     - read at the next review
   * - 30
     - CI does not fit a 2-core machine
     - blocks landing on a 2-core machine
     - 10 ps step limit from a study (design notes), counting 64 clocks after the release. The
       sequencer's order with a release at 71 ns waits for the DAC's switched tails (design notes)
     - CPU seconds recorded in the README from the CI run
   * - 31
     - The revised density budget did not add up
     - blocks density_half_fs
     - pending with finding 23
     - ``loop_dc`` with 4 samples at every corner
   * - 32
     - integrator1 Vce at 1.5 FS
     - blocks npn_vce
     - Input CM VCC - 1.0 V and the x1 ceiling clamp were built with the first circuit
     - ``wake`` at 3.6 V (npn_vce)
   * - 33
     - A clock under x2's floor clamp starves the comparator's tail
     - blocks npn_vce
     - ck_cmp high at VCC - 1.46 V at slow_cold leaves the comparator's tail 0.53 V at 3.0 V at
       the clock crossing and 0.65 V between crossings (design notes)
     - ``core_delay`` and ``wake`` at slow_cold
   * - 34
     - Wake cycles 0 to 8 load the references
     - risks the reset release and wake_density
     - integrator2's reset no longer draws from vcm2. Loads off before core_en and the DAC reference
       precharge are not built yet
     - ``wake`` at every corner
   * - 35
     - The CI budget was not backed by its measures
     - blocks landing on a 2-core machine
     - Every whole-loop deck prints its CPU time
     - CPU seconds recorded in the README from the CI run

Cases found in the running macro
--------------------------------

These cases came from runs of the whole macro rather than from a review of the plan.

.. list-table::
   :header-rows: 1
   :widths: 34 12 30 24

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - ck_rz carries the macro's 20 fF wire estimate, so the RZ window opens late and core_delay
       reads 149 ps at slow_cold
     - blocks core_delay
     - R13/R14 at 2 kohm and 0.3 mA, half the time constant at the same swing
     - ``core_delay`` with the macro's wire estimates at every corner
   * - With the reset released vcm1 and vcm2 carry only tens of fF, and the bias loop has 44.7 deg
       of margin at typ
     - blocks bias_phase_margin
     - 20 kohm in series with the bias loop's C1, a zero near 100 MHz (caps on the references
       cost supply rejection)
     - ``bias`` with the macro's loads on vcm1 and vcm2
   * - integrator2's ceiling clamp level sits at VCC - 0.19 V at typ, so x2_p reaches VCC - 0.03 V
       in the 1.5 FS overload and the typ and fast_hot wake runs stop there
     - blocks npn_vce, wake_density
     - pending: the clamp level about a Vbe under x2's ceiling at every corner (design notes)
     - ``wake`` at every corner
