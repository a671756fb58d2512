Design notes
============

These notes keep the hand calculations that the testbenches are checked against, and every
design failure met on the way with its cause and fix.

Full scale
----------

Gm1 is differential, (i_p - i_n)/(v_p - v_n) = 2/(R_E + 2 re) = 1.0 mS. The DAC gives
+-0.8 mA in a 250 ps window every 500 ps clock, so its average is +-0.4 mA. The loop balances
Gm1 times the input against the average DAC current:

* full scale = 0.4 mA / 1.0 mS = 0.4 V differential peak;
* density = 0.5 + v_in / (2 FS), so +FS/2 (0.2 V) gives 0.75 and -FS/2 gives 0.25.

The ``loop_dc`` runs listed in the README check these two densities.

Loop coefficients
-----------------

The DAC pulse sits in the window [a Ts, b Ts] after the sampling edge. For NTF(z) = (1 - z^-1)^2
an impulse-invariant match gives k1 = 1/(b - a) and k2 = k1 (a + b)/2 + 1/(b - a), so the zero
time constant is k2/k1 Ts = ((a + b)/2 + 1) Ts, which is 1.5 Ts (750 ps) for the window
[Ts/4, 3Ts/4]. The zero is the sum of tau_z1 = 2 Rz1 C1 and tau_z2 = 2 Rz2 C2, and excess delay
in the gm stages adds to the sum that the loop needs.

Failures
--------

Each entry gives the cause and the fix. The figures come from the block testbenches named in
each entry, run on the schematic at the corner given.

Loop
~~~~

Loop latched at the first run
    The first whole-loop run at typ drove x1 to a rail and gave a density of 0. A high q_p pulls
    current from the core's x1_n pin, while raising vin_p raises x1_p, so the DAC fed back with
    the wrong sign. The core's DAC pins now cross over to x1 in ``spice/modulator.spice``.

Whole-macro operating point does not converge
    With the macro enabled at t = 0, gmin and source stepping failed in the bias core and the
    input pair, because npn13G2 self-heating gives Newton a NaN temperature at zero or runaway
    current. The whole-loop, power-down and wake testbenches now start from VCC = 0 and ramp the
    supply and the pin sources over 10 ns, so the first solution is trivial.

Transient stops in the comparator during start-up
    ``loop_dc`` with mismatch samples stopped with "timestep too small" in the comparator's clock
    pair while the bias lines were still rising. The pair runs 1.2 mA in an Nx=1 device, whose
    thermal resistance is 11.4 kK/W. At Nx=2 (6.1 kK/W) the same run goes through.

Comparator input too small
    With Gm2 at 0.25 mS the second integrator gave the comparator about 1 mV at the sampling
    instant (median of 70 clocks in a ``loop_dc`` run at typ), and the loop stayed saturated for
    40 to 50 ns after reset. Only the ratio of the loop's paths matters for a 1-bit quantizer, so
    Gm2 is now 0.8 mS (R_E2 of 8 um rppd), which scales x2 up about three times. The
    new x2 swing is a scaling estimate, not a measured figure, because the whole-loop runs that
    would show it stop in start-up. A scratch run at typ with the new R_E2 left saturation at
    92 ns instead of 104 ns.

Slow start of the DAC tails
    After the bias lines come up, the DAC's reference node takes about 60 ns to reach its level
    (0.9 V to 1.69 V from 50 ns to 108 ns at typ), so the DAC current reaches 0.78 mA only near
    110 ns. Counting from 82 ns gave a density of 0.781 instead of 0.75. In a ``loop_dc`` run at
    typ the DAC tails came within 2% of their final current at about 106 ns, so the loop
    testbenches now release the reset at 110 ns and count from 142 ns, 64 clocks later. The wake
    sequence leaves only 48 ns between core_en and the reset release, so this start-up time is
    still an open item of the DAC.

x2 collapses while the tails start
    Most whole-loop runs stopped with "timestep too small" in the comparator between 44 and 80 ns,
    and every wake run stopped in the comparator or integrator2 between 72 and 80 ns. In
    ``loop_dc`` at slow_cold (sample 1) x2 sat at VCC - 1.61 V at 58 ns, 0.7 V below its CM level,
    while ck_cmp was still near VCC - 1.3 V with little swing, so the comparator's track-side
    clock device was deep in saturation. The second integrator set its output CM only through
    its loads' gate node, which sees x2 through two 180 kohm sense resistors and carries 1.1 pF
    of gate, a 100 ns time constant, and its reset tied x2 to vcm2, which cannot hold the loads'
    current. In reset the loads are now diode-connected by two switches from the gate node to
    x2, and the reset only shorts x2_p to x2_n. In a ``loop_dc`` run at typ x2's CM stayed at
    VCC - 0.89 V through the reset (vcm2 is VCC - 0.90 V), and the typ runs of ``loop_dc`` and
    ``wake`` now end. x2 still has no CM loop of its own referenced to vcm2.

First integrator's CM far below vcm1 when counting starts
    In the same ``loop_dc`` run at typ, x1's CM sat at VCC - 1.67 V through the reset and at
    VCC - 1.44 to 1.47 V through the whole count (vcm1 is VCC - 0.96 V), so the low clamps held
    x1. A start-up transient of the ``int1_ac`` circuit showed three causes. The loads' gate
    node (two 1280u/2u devices, some 20 pF by our estimate) was pulled from VCC by a 45 uA
    replica leg and settled after about 200 ns. The CMFB drove the trim gates from VCC with
    12.5 uA tails, about 5 mV/ns, while the trims sit 1.5 V below VCC. The reset ties x1 to vcm1,
    and the current that x1 lacked dragged vcm1 down by 0.5 V, so the CMFB saw no error until
    the release.

    The load replica is now a full copy of one load at 0.75 mA, the trims are held at the
    replica's gate level during the reset (the ratio of loads to trims then gives the nominal
    current at typ), the CMFB tails run at 25 uA, and the Miller capacitors are doubled.
    ``int1_ac`` gives 53 to 58 deg of CM margin (76 deg before) and the same DC gain. In that
    transient at typ, x1's CM comes within 40 mV of vcm1 at 200 ns after a release at 110 ns.
    x1 still sits low during the reset while the replica settles, and at slow_cold and fast_hot
    the trims must move 0.1 to 0.35 V after the release, because the loads follow the PTAT
    lines while the DAC's current follows I_Z. A replica leg fed partly from I_Z would remove
    that term; an extra I_Z output of the bias cell cost 1.7 deg of the bias loop's margin and
    1.5 ns of its settling at typ, so it waits for the bias cell's revision.

Step limit of the whole-loop testbenches
    The whole-loop runs used a 2 ps step limit. One nominal ``loop_dc`` run at typ was repeated
    with 5 ps and 10 ps while eight other runs shared the machine. 2 ps and 10 ps gave the same
    bitstream count (density 0.7305), and 5 ps one bit less (0.7266). 5 ps took 1369 s and 10 ps
    1273 s of CPU time; the 2 ps deck printed no CPU time, and the process list showed about
    2000 s. The step is set by the circuit's own edges above 5 ps, so the whole-loop testbenches
    now use 10 ps. A tolerance of 1e-3 instead of 1e-4 stopped the 10 ps run at 67 ns with
    "timestep too small" in the input pair, so the tolerance stays.

    The whole sign-off run at 10 ps then showed that the larger step costs robustness. Every
    fast_hot ``loop_dc`` run stopped between 45 and 55 ns with "timestep too small" in the bias
    core's Q1, the clock generator or integrator1. Repeated to 70 ns, the nominal fast_hot run
    (vin_fs -0.5) stopped at 50.5 ns with 5 ps and 10 ps, also with the earlier integrator1, and
    ran through with 2 ps. A trace of that deck to the stop shows the bias core's nodes steady
    at their levels while the bias lines are still rising, so Q1 is only where Newton failed;
    the node that leaves its range has not been found yet. The wake runs at every corner also
    stopped, between 265 and 300 ns, in an integrator's input pair. Their bitstreams read all
    ones from 256 ns, so each stop falls inside the 1.5 FS overload with the loop saturated,
    before the clock stop; the node that leaves its range has not been found. We have not rerun
    them at 2 ps with the present integrator1. A 2 ps limit would take about 1.5 times the CPU
    time, some 105 minutes of the 120 that CI has on 8 cores, so the 10 ps limit stays and these
    stops are open items to trace to their circuit cause.

Flip-flop data later than the window
    In ``core_delay`` the DAC window first opened 10 ps before the data had settled, and ck_ff
    came 19 ps after ck_cmp, before the comparator had resolved. A two-stage replica now makes
    ck_ff about 30 ps after ck_cmp, and ck_rz passes a replica slave stage and a margin stage.

Integrators
~~~~~~~~~~~

Low output resistance of the first integrator's loads
    An hv pmos of 800u/2u at 0.9 mA gave only 246 kohm a side near VCC - 0.8 V. The loads are now
    1600u/2u with 0.27 V of degeneration (400 to 490 kohm at every corner).

CMFB margin
    The first Miller-compensated CM loop had 21 deg of margin in ``int1_ac``. A lower input gm
    and a 2 kohm nulling resistor give 76 deg, and only 20% of the load is driven by the CMFB.
    The start-up change to the load replica and the CMFB tails (see Loop) brought the margin to
    53 to 58 deg at 15 to 16 MHz.

Clamps that leak at 85 C
    Cross-coupled low-side clamps on x1 held overload Vce at 1.44 V but turned on 0.08 V below
    the x1 CM at 85 C, so fast_hot DC gain fell to 15 dB. The low clamps are now emitter
    followers per side at vcm1 - 0.25 V with a replica diode cancelling their Vbe.

Input pair operating point at slow_cold
    With eight Nx=1 input devices the first integrator's operating point never converged at
    -40 C. At Nx=2 each device has about half the thermal resistance, and every corner converges.

Bias and control
~~~~~~~~~~~~~~~~

Brokaw core replaced
    The first Brokaw-type core latched into saturation at start-up, needed nodesets to converge
    and took 148 ns to settle. It is replaced by a current-mode bandgap: an amplifier forces
    equal voltages on a 1:8 pair of npn diodes, each node with a resistor to ground. The
    amplifier's tail is fed by a resistor, so the amplifier is live from en_bias and the core has
    no zero-current state. The PTAT line copies use Nx=10 devices, because Nx=1 copies ran away
    thermally during Newton steps.

Level shifter current without vddd
    With vddd absent, a plain weak pull on each latch node left both nodes high, and the output
    inverters drew 66 uA. One node now has a weak pull-up that is always on and the other an
    nmos keeper gated by it.

Measurements
~~~~~~~~~~~~

Vce measure over 99 devices
    ngspice accepts at most 99 ``par()`` expressions in .meas cards, and the macro holds 103 npn.
    The probe now writes a behavioural source that follows each device's Vce and measures its
    node.

Wake testbench ran the sequencer at twice its speed
    The bridge into the sequencer had thresholds at 0.4 and 0.6 of vddd, so each seq_clk rise
    passed through an unknown, and Icarus counted 0 to X and X to 1 as two edges. The bridge now
    has one threshold at half of vddd, and the ``wake`` testbench prints the times of bias_en,
    core_en and the reset release. At typ they are 29.1, 93.1 and 141.1 ns, 64 and 48 ns apart
    as in the sequencer.

Short-record SNDR reading
    The SNDR reading scales the mean noise bin to the whole band. We ran an ideal second-order
    loop in Python at -6 dBFS (bins 5 and 7, four random starting states and phases each, 16384
    clocks) and read each run both whole and as sixteen 1024-clock records. Summing the in-band
    bins outside the DC and signal bins, the mean of the short readings lay within 1.3 dB of the
    whole-run reading, while the present reading lay 1.2 to 3.3 dB under it. A single 1024-clock
    record, however, read up to 2.8 dB away from its own run's 16384-clock figure in either
    direction with the summed noise, so a test that holds one short record to 0.5 dB of the long
    one fails for some starting states. The reading is left as it is, which errs low, until the
    test is settled.

Sequencer registers unknown after power-up
    The unit testbench held rst_n and enable low from time zero, so the asynchronous clear
    never saw an edge and every output stayed unknown. The inputs are now driven after time
    zero, as they settle at power-up. The RTL is unchanged.
