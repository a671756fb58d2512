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

    One nominal typ ``loop_dc`` run was repeated with 20 ps and 50 ps limits on an earlier
    revision of this circuit. 10, 20 and 50 ps gave the same count (density
    0.7266) in 664, 494 and 463 s of CPU time, the 10 ps run with more runs sharing the machine.
    No 2 ps run of this circuit was made, so the limit stays at 10 ps until the study is repeated
    against 2 ps on the final circuit.

Start-up stops at fast_hot
    Every fast_hot whole-loop run stopped between 30 and 80 ns with "timestep too small", always
    within 10 ps of a rising clock edge. The device that ngspice names changes with any small
    change of the deck (bias core, integrator1 or integrator2 input pair), so it does not point
    at the cause. The same deck with a first-order integrator (maxord=1) ran to its end at
    272 ns, and an earlier 2 ps run passed 70 ns. One circuit cause found
    in the trace is x1 sagging during the start: the reset ties x1 to vcm1, so the CMFB sees no
    error, and the weak vcm1 was dragged down with x1 to VCC - 1.54 V by 56 ns while the tails
    and the DAC's common-mode current rose faster than the load replica. The input pair then ran
    with 0.1 to 0.4 V across it and its collector junction forward biased.

    We tried shorting x1_p to x1_n in reset, holding the ties to vcm1 only while core_en is low,
    and letting the CMFB regulate through the reset. The trims then start from off, and the CMFB
    slews their gates at about 6 mV/ns, so at typ x1's CM was still 470 mV under vcm1 at 90 ns and
    285 mV under it at 220 ns. The ties and the trims' hold at the replica level in reset are back.
    The lasting fix is a load replica that carries the DAC's share from I_Z.

Loop testbenches in the sequencer's order
    We moved core_en 40 ns after bias_en and the reset release to 71 ns, to count from 103 ns and
    save 15% of each run. With the reworked bias cell's I_Z line live from bias_en, the present DAC,
    whose tails have no switch of their own, drew its 0.8 mA from x1 before core_en, through the
    reset ties from vcm1, and pulled vcm1 0.1 V down; x1 then started 0.24 V under vcm1 at the
    release. The testbenches keep core_en with bias_en and the release at 110 ns until the DAC's
    tails are switched by core_en.

Wake runs stop in the clock stop
    The typ wake run at 3.6 V of the previous revision stopped at 299.7 ns, inside the 20 ns clock
    stop. With the clock held, the DAC window stays open and its full current integrates onto x1:
    x1_n rose to VCC - 0.39 V, past the ceiling that the x1 clamp should hold at VCC - 0.8 V, and x2
    went to its floor clamp on one side. integrator2's Qin_n1 then had its base 0.89 V above its
    collector. The trace shows integrator1's ceiling clamp chain near VCC (its follower node at
    VCC - 0.02 V), so the clamp never conducts; its replica current is too small to set the levels.
    The clamp bias must be fixed before npn_vce and wake_density can be read.

    In the whole run of commit 4e3edec the typ run at 3.6 V ends (1.91 V on integrator2's
    Qin_n1), and the slow_cold runs stop in the clock stop at 300.0 ns (3.6 V) and 302.2 ns
    (3.0 V). A copy of the 3.0 V run that saved every node from 298 ns shows the same state at the
    stop: x1_n at VCC - 0.46 V, x2_n at VCC - 0.01 V, x2_p 0.5 V under vcm2, and integrator2's
    Qin_n1 and Qin_n2 0.95 V forward on their base-collector junctions at 0.02 V of Vce. In the
    typ run at 3.6 V, 21 of the 90 npn exceed 1.5 V at their highest over the run: integrator2's
    input pair (1.83 and 1.91 V), the comparator's Q6 (1.89 V) and Q2 (1.503 V), the clock
    generator's Q3 and Q4 (1.80 V), integrator1's input pair (1.75 and 1.76 V) and low clamps
    (1.66 V), and the DAC's Q3, Q4 and Q6 (1.61 V). The probe gives each device's maximum, not
    when it occurs.

Wake runs stop in the overload
    In the same run the typ and fast_hot wake runs stop at 267.3 and 268.5 ns, 12 to 14 ns into
    the 50 clocks at 1.5 FS and after the counted window. Copies of both runs that saved every
    node from 264 ns show x1 at 0.50 and 0.61 V differential, x2_p at VCC - 0.03 V (typ) and
    VCC - 0.08 V (fast_hot, 3.6 V) and x2_n 0.46 and 0.38 V under vcm2, with integrator2's Qin_p1
    and Qin_p2 0.65 and 0.63 V and the comparator's Q1 0.76 and 0.83 V forward on their
    base-collector junctions. integrator2's ceiling clamps are diodes from x2 down to clamp_node,
    which its pmos follower holds at VCC - 0.19 V at typ and VCC - 0.01 V in the slow_cold stop,
    so there they could conduct only with x2 above VCC. At fast_hot clamp_node sits at
    VCC - 0.67 V, and x2_p still reaches VCC - 0.08 V, 0.59 V above it. The clamp level must sit
    about a Vbe under the ceiling that x2 may reach, at every corner, before npn_vce and
    wake_density can be read; this is not built yet.

Flip-flop data later than the window
    In ``core_delay`` the DAC window first opened 10 ps before the data had settled, and ck_ff
    came 19 ps after ck_cmp, before the comparator had resolved. A two-stage replica now makes
    ck_ff about 30 ps after ck_cmp, and ck_rz passes a replica slave stage and a margin stage.

Clock and flip-flop levels at -40 C
    A ``core_delay`` copy that prints every node's level and every npn's Vce, with PTAT bench
    currents in place of the bias lines, gave ck_cmp high at VCC - 1.29 V (slow_cold), 1.32 V
    (typ) and 1.33 V (fast_hot), and steady-state Vce up to 1.55 V at -40 C in the stages whose
    bases take ck_cmp (clock generator Q15/Q16, flip-flop Q1/Q2), and up to 1.46 V in the f
    stages at typ and fast_hot. Lowering ck_cmp pushes every stage below it down, and with ck_rz
    held at VCC the chain of five pairs and a follower had no room left: the u and output stages
    rose to 1.6 V. With ck_rz moved 0.5 V below VCC instead, the present DAC's one-phase window
    no longer opened as designed (``core_delay`` read 300 ps).

    The clock generator's ck_rz chain now takes its first pair's bases from the receiver's
    collectors (a_p, a_n), a Vbe above ck_cmp, so the chain keeps its old levels and ck_rz its
    levels at VCC, while a longer common resistor puts ck_cmp high at VCC - 1.46 V (slow_cold),
    1.53 V (fast_hot). The ck_cmp followers' collector node is lower and the receiver's swing
    smaller, for the followers' Vce. In the flip-flop the ck_ff followers are removed, so the
    clock pairs hang one Vbe higher and keep about 1 V of tail at 3.0 V, and its replica stages
    are lowered for their Vce. Every clock, comparator and flip-flop device is then at 1.45 V or
    less in steady state at all three corners, the comparator's track-side device has 0.54 V at
    -40 C, and ``core_delay`` reads 86.5, 98.7 and 75.0 ps at typ, slow_cold and fast_hot with
    6.8, 10.5 and 3.9 ps of window margin (16 ps before at slow_cold). ck_rz opens 62 to 85 ps
    after ck_cmp, 3 ps earlier than before. The present DAC's half-cell devices read 1.52 V at
    -40 C in the same run. The comparator's tail keeps 0.53 V at 3.0 V, -40 C at the clock
    crossing and 0.65 V between crossings.

Both-phase DAC window, first attempt
    A DAC with a CML driver on both phases of ck_rz setting the dump bases, a data buffer that
    shares the driver's load node, two instances per switch and tails switched by their
    cascodes from en_core was built and run on its own testbench (constant ones, clock generator
    and bias cell in place). The window read 234.8 ps at slow_cold, 251.1 ps at typ and 255.2 ps
    at fast_hot against 250 ps within 1%, the tails took 25.5 to 27.5 ns after core_en to come
    within 2%, the DAC drew about 4 mA instead of 0.8 mA, and ``core_delay`` read 125.6 ps at
    slow_cold. The spread comes from the data node dipping by about 0.1 V as the half-cell
    emitters fall at the opening, by an amount that changes with corner. Two smaller faults were
    found on the way: the kit's hv nmos at L = 2 um passes about 0.07 uA per um of width out of
    its gate, which moved a tail mirror's ratio by 1.6 times, and cascode gates switched from the
    I_Z line took charge from the reference and delayed the tails by 60 ns. The DAC is not
    changed yet.

Second integrator's CM loop, first attempt
    A CM loop on x2 was built like integrator1's, with trims beside a replica-biased load, the
    trims tied to the diode-connected loads in reset. Its loop gain crossed at 23.6 to 25.5 MHz
    with 58 to 60 deg of margin. At the reset release the switches' charge moved the load and
    trim gates by 20 to 60 mV, x2's CM fell onto the floor clamps within 8 ns and needed about
    40 ns to return (0.50 V of error at typ, 0.66 V at slow_cold), and integrator1's DC gain fell
    from 48.9 to 43.9 dB with the new loads. A CM loop left running in reset had only 2.2 MHz of
    unity gain against the diode-connected loads. integrator2 keeps its self-biased loads for now.

First integrator's I_Z replica, first attempt
    A replica sink split between one tail's copy on ib and 3.6 times I_Z on a new bias line
    (iz_int1), a kick that pulls the load gates down until a 1/32 load copy carries 95% of the
    scaled sink, eight Nx=1 pair instances a side and resistors of four times the area were built
    and run on an integrator1 start-up testbench in the sequencer's order. At typ x1's CM came
    within 0.2 mV of vcm1 at the count start (10 to 35 mV over four seeds), but it was 228 mV low
    at slow_cold and 197 mV high at fast_hot, with 14.5 uA in the clamps at slow_cold. The trims
    start far from their final current, where their gm is low, and their gate carries about 3 pF,
    so the CM loop recovers slowly from large errors. The input-referred offset over six seeds at
    typ read 1.9 mV sigma against 2.4 mV; two seeds failed their operating point in the bias core.
    The integrator is not changed yet.

Current that x1 lacks in reset
    A start-up testbench with the bias cell, both integrators, the reset released at 110 ns and
    two dump devices drawing 0.4 mA each from I_Z in place of the DAC (no clock, nominal) shows
    where the current goes. The ties to vcm1 carry only 27 to 37 uA a side, all that vcm1 can
    source, and the low clamps carry the rest: 871 uA a side at 60 ns at fast_hot and 696 uA at
    80 ns at slow_cold. Their level follows vcm1, so x1 and vcm1 fall together, vcm1 to
    VCC - 1.39 V (fast_hot) and VCC - 1.31 V (slow_cold) at 100 ns. The loads' bias arrives late:
    at slow_cold the replica carries 393 of its final 508 uA at 109 ns, and its gate node, about
    19 pF by its slew, settles near 140 ns. After the release the trims must carry 1.19 (fast_hot)
    to 1.48 (slow_cold) times the replica's ratio, against the 1.25 that the reset hold gives.

    Four changes inside integrator1 were tried on that testbench, none within 20 mV of vcm1 at
    the release. Without the ties to vcm1 and the CMFB's hold, x1 sat on its low clamps, 0.33 to
    0.39 V under vcm1 at the release. In ``loop_dc`` that version read 0.750 at slow_cold (also at
    49.5% duty) and 0.758 at fast_hot with 49.5% duty, while the fast_hot run at 50% duty stopped
    at 52.5 ns in the clock generator. Three times the CMFB tail current in reset reached only
    10 mV/ns, because the CMFB's input devices limit the pull-down. A wide degenerated pair beside
    the CMFB in reset slewed at 28 mV/ns but overshot by 0.43 V at fast_hot, and with its own
    mirror it still missed by 0.21 to 0.26 V; switching its 200 uA tail at the release pulled the
    ib line down for 10 to 20 ns. The settled start needs the load bias settled before the
    release and a reset hold level that follows the DAC's I_Z share, which is an I_Z leg in the
    load replica and another I_Z output of the bias cell. integrator1 is unchanged.

DAC that sources its own common-mode current, first attempt
    The DAC got a cascoded pmos source per side, mirrored from its own I_Z reference through a
    200 uA leg, so its net CM current on x1 fell from about 0.4 mA to 2 to 3 uA a side, with its
    full-scale current unchanged within 25 pA. Each source added 6 to 8 pA/rtHz at 10 MHz, about
    the DAC's own noise (1.6% more input-referred noise at typ), and lowered the DAC's output
    resistance from over 100 Mohm to about 1 to 9 Mohm a side. integrator1's loads then had to be
    scaled to the tails alone (a scratch copy; with the loads unchanged x1 rose onto its high
    clamps). On the start-up testbench x1's CM at 142 ns was +175, +295 and -47 mV from vcm1 at
    typ, fast_hot and slow_cold (-183, +323 and -299 mV before), because integrator1's tails still
    come up before its load bias and drag vcm1 to VCC - 1.0 to 1.25 V in reset, and the CM loop
    overshoots by 0.2 to 0.3 V after the release. ``int1_ac`` read 49.6 to 53.6 dB and 46.2 to
    48.4 deg. ``loop_dc`` at slow_cold read 0.746 and ran to its end, while fast_hot at 50% duty
    still stopped at 50.5 ns with x1 0.49 V under the input and the tails at 464 uA against 12 uA
    in the loads. The DAC is not changed. The next step is a load bias that leads the tails.

Load bias boosted ahead of the tails, first attempt
    integrator1 got a start-up boost on load_bias: a sink on en_core, switched through a pmos
    while a 1/16 copy of one load carries less than 0.8 of its share from an ib mirror, with a
    small rst-gated device to start the comparison before ib comes up. On the start-up testbench
    the loads then carried 224, 483 and 149 uA at 50 ns against tails of 138, 398 and 35 uA (typ,
    fast_hot, slow_cold; 0, 5 and 0 uA before), and ``int1_ac`` was unchanged. vcm1 was still
    dragged to VCC - 1.27 to 1.37 V between 60 and 100 ns, because the loads and trims held at
    the replica's ratio stay just under the tails plus the DAC's share. ``loop_dc`` at fast_hot
    still stopped at 51.5 ns (51.0 ns at 49.5% duty), now with x1 at VCC - 0.32 to 0.37 V near
    its high clamp and the boost still drawing 576 uA, and ``pd`` rose from 2.01 to 2.18 uA.
    integrator1 is not changed; a load bias that leads the tails helps only together with a
    reset hold that follows the DAC's share.

Three start-up changes together, first attempt
    The DAC's own CM sources, integrator1's loads scaled to the tails and the load-bias boost
    above were tried together on a branch. With the replica's sink scaled with the loads, the
    loads ran at 0.9 of a tail and the trims held at the replica level added 0.23, so x1 ended
    272 mV (typ) and 339 mV (fast_hot) above vcm1 at 142 ns on the start-up testbench with the
    real DAC, its clock held in dump. With the sink at 4/5 of a tail, the boost's copy at 1/16 of
    the scaled load and its start device at 2.5 uA, x1's CM was 110, 55 and 152 mV under vcm1 at
    142 ns (typ, fast_hot, slow_cold) and within 10 mV at 240 ns, and the boost drew under 20 nA
    in operation. The rest comes from the DAC's pmos sources, which lag its tails because the
    200 uA leg must first pull their gates (some 3 pF) through a threshold: at slow_cold they
    were 55 uA a side short at 100 ns, and vcm1, which can source about 30 uA, was dragged to
    VCC - 1.19 to 1.31 V and sprang back by 0.3 to 0.39 V at the release.

    ``loop_dc`` (vin_fs 0.5, nominal) ran to its end at slow_cold (0.750 at 50% and 49.5% duty)
    and typ (0.754 and 0.758), and ``int1_ac`` read 48.5 to 53.5 dB and 49.6 to 50.5 deg, ``pd``
    2.01 uA at fast_hot. At fast_hot both duties stopped at 47.51 ns with "timestep too small"
    named in the bias core's Q1. A trace of that deck to the stop found no node outside its range:
    the bias core's nodes moved by 2 mV or less over the last 0.5 ns and x1's CM was 46 mV under
    vcm1. The stop falls on a rising edge of the input clock, with the clock generator's input
    stage moving at 13 V/ns and the comparator's el node falling 87 mV in the last 3.3 ps step,
    so it points at the clock edge into the comparator. The macro is not changed yet; the next
    steps are a DAC source mirror whose gates settle before its tails conduct, and the cause of
    that stop.

Fast_hot stop at a clock edge, traced
    A trace of the fast_hot ``loop_dc`` deck of the three start-up changes (the clock generator,
    comparator and flip-flop are those of the macro) up to its stop at 47.51 ns showed no node
    leaving its range before the step collapsed to its floor. Only in the failed iterations after
    it did resistors in every block report voltages over their model's range, so the device that
    ngspice names is only the first that it checks. The stop always falls 6 to 11 ps after a rising
    clock edge's midpoint, as the latch's tail turns on, and the edge before it had node voltages
    within a few mV of the failing one. Every small change moved it: a 10 fF cap on the
    comparator's el node (to 50.51 ns), a clock delayed by 3 ps (50.51 ns), 50 ps clock edges
    (51.01 ns). No self-heating, a pulse clock source and lower flip-flop levels left it at
    47.51 ns, while ideal 10 fF caps on el stopped it in a scratch run that ended at 272 ns. The
    cause is not found.

    The trace did show two level faults at 85 C. The flip-flop's master clock device Q9 falls to
    0.11 V of Vce with its base-collector junction forward by up to 0.67 V every half period,
    because its collector takes the comparator's low output level while f sits near 2.85 V. The
    comparator's track-side clock device Q6 falls to 0.29 V with 0.54 V forward, because ck_cmp
    high (about 2.41 V) sits above its collector. Lowering f by 0.35 V (flip-flop R3 at 21.5 um)
    or, in a diagnostic run, the comparator's clock bases by 0.35 V took them out of saturation
    but did not cure the stop. ck_cmp cannot simply move down, because the -40 C Vce limits above
    block it.

ck_rz into the macro's wire load
    ``core_delay`` drove the core straight from the clock generator, so ck_cmp and ck_rz carried
    none of the macro's wire estimates. With 20 fF on each clock line, as in the macro, and the
    output buffer on q, it read 128.0, 149.2 and 115.2 ps at typ, slow_cold and fast_hot. ck_rz is
    the collector node of the last pair (Q13, Q14) on R13 and R14, 4 kohm at 0.15 mA. With the
    wire, the core's own 5 fF and the DAC follower's base on it, each edge became an RC ramp with
    a time constant near 100 ps, and the window closed later than it opened: 264 ps long at
    slow_cold with 30 ps clock edges and 299 ps with a 2 GHz sine clock. In the macro at
    slow_cold, ``loop_dc`` at -FS/2 read 0.250 with 30 ps edges and 0.273 with the sine clock.

    R13 and R14 are now 2 kohm at 0.3 mA, which keeps the 0.6 V swing and halves the time
    constant. ``core_delay`` reads 94.5, 108.3 and 83.1 ps, the window is 253.4, 255.9 and
    252.0 ps long, and the data has settled 8.1, 12.9 and 5.2 ps before the window current
    reaches 10%. With the sine clock the slow_cold window is 261 ps. ``loop_dc`` read 0.754 at
    +FS/2 and 0.246 at -FS/2 at typ and at slow_cold (0.750 and 0.250 at slow_cold before, one
    bit of 256 apart), and 0.254 at slow_cold, -FS/2 with the sine clock. The clock generator
    draws 0.15 mA more, and the typ loop drew 42.1 mW. At 2.5 times the first current (1.6 kohm) the
    data margin fell to 2.3 ps at fast_hot, and at 3 times (1.35 kohm) to 0.7 ps, with the
    operating point failing at typ, so the output stage stays at twice its first current.

    That operating point failure came back at ff_cold_low with the present sizes. From zero, the
    first Newton step drives each bench-fed line, whose reference is still off, far out of range,
    and the solution turns to NaN. Each line now starts from a .nodeset at its reference's level,
    and the figures at the corners that converged before are unchanged to the last digit.

    The bias cell was also tried as the source of the lines in ``core_delay``. With it, the
    operating point failed at typ and fast_hot after small changes to the clock generator. A start
    from a supply ramp avoids the operating point, but the DAC's current takes about 70 ns to
    settle (0.76 mA at 72 ns at slow_cold from a 10 ns ramp, with bench sources), and with the bias
    cell each corner took about six minutes of CPU time. From such a start with the bias cell, the
    fast_hot run stopped with "timestep too small" about 10 ps after a rising clock edge with step
    limits of 3, 5 and 10 ps, as the loop runs do, and ran through with 1 and 2 ps (117.65 and
    117.72 ps). The lines stay bench sources.

Fast_hot stops moved by the ck_rz and bias changes
    With the ck_rz change, ``loop_dc`` at fast_hot, -FS/2 runs to its end for the first time
    (0.242), while the 49.5% duty run at fast_hot, which had read 0.758, stops. With the ck_rz
    change alone it stopped at 53.0 ns in reset, with x1 at VCC - 1.42 V and vcm1 at VCC - 1.31 V,
    the DAC's dump devices Q4 and Q7 0.65 V forward on their base-collector junctions and
    integrator1's Qin_p 0.52 V, the start-up state traced above. With the 1 pF caps on vcm1 and
    vcm2 alone it stopped at 51.5 ns, and the deck with neither change ran to its end again. With
    the present circuit (ck_rz change and R14) it passes the start and stops at 262.0 ns, 10 ps
    after a rising clock edge and 240 clocks into the count. There x1 and x2 sit within 60 mV of
    their references, so no node is out of range, and the flip-flop's Q14, Q7 and Q2 and the clock
    generator's Q8 are 0.30 to 0.36 V forward as the edge passes, the clock device saturation at
    85 C listed in the pending list. Neither change is undone for it. The row stays open until the
    start-up state and the clock devices' levels at 85 C are mended.

    In the whole run of commit 4e3edec the four fast_hot samples of ``loop_dc`` stop in reset at
    47.0, 46.0, 79.5 and 52.0 ns, and ``psrr`` at fast_hot at 52.5 ns. Copies of these five runs
    that saved every node from 40 ns show the same start-up state at each stop: x1 and vcm1 sag
    together, vcm1 at VCC - 1.16 to VCC - 1.41 V and x1 0.05 to 0.10 V under it, with the DAC's
    dump devices Q4 and Q7 0.47 to 0.74 V and integrator1's Qin_p 0.32 to 0.60 V forward on their
    base-collector junctions, and in the two earliest stops also the flip-flop's Q9, 0.43 and
    0.54 V.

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

Bias loop margin with the macro's loads on vcm1 and vcm2
    The ``bias`` testbench held 3 pF on vcm1 and 2 pF on vcm2 and tied x1 and x2 to them through
    reset switches that en_bias kept on. In the macro with the reset released, vcm1 carries only
    integrator1's CMFB reference pair, its open reset switches and 20 fF of wire, and vcm2 only
    its wire. Both are follower outputs pulled up from vgz (M43, M45), so their nodes enter the
    loop at vgz. With the testbench loading them as the macro does, the margin read 44.7, 45.8
    and 44.6 deg at typ, slow_cold and fast_hot.

    The first repair held each reference with 1 pF of MIM to VCC inside the cell. The margin rose
    to 47.8, 48.2 and 48.5 deg and saturated near 48 deg from 0.75 pF up, which leaves 42 deg at
    ss_cold_high, and in the whole loop ``psrr`` read 39.5 dB at typ against 43.7 dB without the
    caps (both with the ck_rz change). The caps were set aside for the repair below. A larger C1
    at x (8 to 10 um a side) gave 49 to 59 deg but slowed the settling to 58 to 67 ns, so
    bias_startup would have failed at typ.

    The cell now has a 20 kohm rppd (R14) in series with C1, which puts a zero near 100 MHz, twice
    the crossover. The margin is 59.3, 62.4 and 57.0 deg with 17 to 21 dB of gain margin, the lines
    settle in 47.0, 51.0 and 42.9 ns, and I_Z moves by 0.36% at typ for 50 mV of 10 MHz on VCC, as
    before. At the crossed corners the margin is 54.6 to 61.4 deg and the settling 42.4 to 50.7 ns
    (42.0 deg and 80.4 ns at ss_cold_high before). ``int1_ac`` reads 47.6 to 50.6 dB and 53.3 to
    58.3 deg at the locked corners and ``pd`` 2.01 uA at fast_hot, as before. In the whole loop
    ``psrr`` reads 41.2 dB at typ and 38.1 dB at slow_cold (43.7 and 40.5 dB with the ck_rz change
    alone). With the ripple's phase moved by 90 deg, the slow_cold reading is 36.6 dB with the ck_rz
    change alone and 37.4 dB with R14, so the 400-clock reading scatters by about 4 dB with the
    ripple's phase, more than R14 moves it. Without ripple the deck read under 0.07 mV at 10 MHz at
    typ in the two revisions run that way, so the scatter is not a noise floor.

Reworked bias cell not adopted
    A reworked cell was built for findings 23 to 25: six Nx=1 npn diodes at node a against 48
    Nx=1 diodes in series with R1, a pmos amplifier pair whose tail copies the branch source, a
    degenerated nmos mirror with a scaled copy in the output stage so the amplifier has no
    systematic offset, the pair's wells on the tail node, a nulling resistor, and a start node
    held low in power-down that lets a follower lift x to the level of an output-stage replica
    until the PTAT line draws current. Every matched device is its own instance. On the
    ``bias`` testbench it settled in 37.5, 42.1 and 40.9 ns (typ, slow_cold, fast_hot) with 73,
    83 and 68 deg of margin, moved I_Z by 0.19% at typ for 50 mV of 10 MHz on VCC, and drew
    29 nA in power-down. I_Z sigma read 1.43% on 8 and 1.28% on 24 samples at typ, and 1.02% on
    40 seeds of the operating point alone, over the 1.2% budget. The PTAT lines spread 9.1%,
    because each line copies the unit side through ten Nx=6 instances with their own area draws.

    In ``int1_ac`` the DC solver does not find the operating point with this cell at fast_hot,
    ss_cold_high, ff_cold_low and passives_fast, and which corners fail changes with any small
    change of the testbench (a .nodeset on the cell's nodes, the input sources, solver and
    stepping options). Every run that converges at a corner lands on the same solution. With
    self-heating switched off in integrator1's npn devices, a diagnosis only, the cold corners
    converge, so Newton runs away thermally as it did with the Nx=1 copies of the first bias
    core. Two clean-clone runs of the whole sign-off lost int1_dc_gain and cmfb_phase_margin at
    typ and fast_hot this way, so the earlier cell stays in the macro. It converged in
    ``int1_ac`` at the three locked corners and failed at ss_cold_high and ff_cold_low, until the
    testbench started the npn thermal nodes at ambient ("Operating point of int1_ac at the cold
    crossings"). The reworked cell was not tried with that start.

    Further runs of ``int1_ac``'s operating point alone at all eight corners narrowed it without
    a cause. The bias cell with the testbench's loads converges everywhere. Without the DAC
    replica, or without integrator1, typ converges. With self-heating off in the two DAC replica
    devices, whose bases sit 49 mV above their collectors at typ, six corners converge, and with
    it off in the twelve clamp devices three fail. Nodesets on all 379 nodes taken from a
    start-up transient, a transient operating point with a supply ramp and source stepping in
    400 steps all failed at typ, so Newton fails near the solution itself. A DC sweep of VCC from
    zero in 10 mV steps with the input CM following VCC solved every point at typ, which shows a
    path but gives no operating point that the AC runs can use. On its own testbench a single
    npn13G2 of Nx=1 needs gmin stepping at 85 C, so the kit's self-heating model takes part.

Brokaw core replaced
    The first Brokaw-type core latched into saturation at start-up, needed nodesets to converge
    and took 148 ns to settle. It is replaced by a current-mode bandgap: an amplifier forces
    equal voltages on a 1:8 pair of npn diodes, each node with a resistor to ground. This
    version, which the macro still uses, feeds the amplifier's tail from VCC through a resistor.
    The PTAT line copies use Nx=5 or more, because Nx=1 copies ran away
    thermally during Newton steps. The seven entries that follow were met in the reworked cell
    described above.

Bias loop too slow with large devices (reworked cell)
    Sized for matching alone (branch sources 10u/2u, pair 80u/2u, M8 four times the mirror
    half), the loop had 1 deg of margin at 17 MHz, because the gates on vgz and the amplifier's
    own nodes put poles near 25 MHz. Only the matched sources stay at 5u/1u, with longer
    resistors for their matching. The tail, M9 and M52 are small, M8 is 12u/1u, and the pair is
    40u/2u. The margin is now 68 deg or more at every corner.

Nulling zero below the unity-gain frequency (reworked cell)
    C1 of 0.6 pF with a 31 kohm RZ gave 71 deg of margin at 12.5 MHz, but the zero sat below the
    crossover and left a slow doublet, and the lines took 144 ns to settle. A smaller C1 with the
    zero near 24 MHz flattened the loop gain above the zero, so the gain margin fell to about
    6 dB and the core rang at 65 MHz. RZ is now 7.8 kohm with C1 at 0.6 pF.

Start-up sensed on vgz locked in a resistor-only state (reworked cell)
    With the kick ended by a copy of the branch current, the core settled with both npn sides
    off, a = b = 0.28 V and 12 uA in each branch through R2 and R3. The kick now ends on the PTAT
    line (M12 on vgl), which carries no current in that state.

Kick into x overshot (reworked cell)
    A pmos from VCC into x drove x to 2.3 V before vgz moved, so the lines rose to 150% to 300%
    and the amplifier, whose mirror node then met its tail node, took 30 ns to recover. A kick
    from two diodes below VCC was too low at slow_cold. An nmos switch from an M8 replica pulled x
    down as well as up, and at slow_cold it held the core at about 71 uA of I_Z with alive under
    0.7 V.
    The follower M58 from an M8 replica lifts x to its level and never pulls it down.

x precharged in power-down drew current (reworked cell)
    With x held near 1.4 V in power-down, M4 conducted from x into the tail node and M3 fed the
    nmos mirror, for 3.2 uA with en_bias low. x is held at ground in power-down, and the kick
    lifts it once en_bias is high.

Start node followed the supply ramp (reworked cell)
    With a 0.3u/50u pull-down on alive, the 20 ns VCC ramp coupled alive up to 2 V, which ended
    the kick before the core ran and gave 65 to 90 ns of settling after the ramp. The pull-down
    is 0.6u/30u and the PTAT sense M12 is 4u/0.5u.

I_Z moved with the supply (reworked cell)
    I_Z moved by 0.15% for 50 mV at DC, because MZ1 to MZ3 had 0.31 V across them under the
    cascode. M39 is now 40u wide, and the DC figure is 0.03%. At 10 MHz most of the ripple came
    through the pair's wells (see above).

Overload operating points in int1_ac
    The overload figure came from two more operating points, with the inputs at VCC - 0.7 V and
    VCC - 1.3 V. Those DC solutions failed at corners where the balanced one converged, and a DC
    sweep of the differential input failed at its second point. ``int1_ac`` now ramps one
    differential source to +0.6 V and then -0.6 V in a transient from the balanced operating
    point, holds each level for 200 ns, and reads the worst Vce of both integrators' pairs over
    the last 100 ns of each hold (1.442, 1.445 and 1.460 V at typ, fast_hot and slow_cold).

Operating point of int1_ac at the cold crossings
    ``int1_ac``'s operating point failed at ss_cold_high (ss, 3.6 V, -40 C) and ff_cold_low (ff,
    3.0 V, -40 C). The log shows a NaN from the npn self-heating model's temperature limit at the
    first Newton step, then every node NaN, and gmin stepping, source stepping and the transient
    operating point all fail. At ss and -40 C it converges with VCC at 3.1, 3.3 and 3.5 V, and at
    3.6 V it converges at -10 C and fails at -30 C. A DC sweep of VCC from 3.5 to 3.6 V at
    ss_cold_high reaches 3.6 V in smooth steps (x1 at 2.6179 V, vcm1 at 2.6207 V), so the circuit
    has its operating point there and the solver's first guess runs away. Nodesets on the sweep's
    258 nodes gave that point too, and so did nodesets on the 39 npn thermal nodes alone, even when
    each was set to 0 (ambient), and nodesets on the 179 nodes that are neither thermal nor
    substrate nodes. The 40 substrate nodes alone, or the thermal nodes of one block alone, did not
    converge.

    At the operating point found at ss_cold_high and ff_cold_low no npn of the testbench has its
    base-collector junction forward by more than 0.06 V (the two DAC replica devices, 0.055 and
    0.058 V), and the largest Vce is 0.98 V (integrator1's low clamp), so no device is out of its
    range where the solver failed.

    ``int1_ac`` now starts every npn's thermal node at ambient with a .nodeset. With it the
    operating point converges at all eight corners. At typ, slow_cold and fast_hot every printed
    figure is as before, apart from supply_rejection_db, which reads 168 to 170 dB, a difference
    of two nearly equal sides (its last digit moved by 0.02 dB). A nodeset on a node that does not
    exist is only a warning in ngspice, so a test checks that the list names every npn of the
    bench and no other.

Power-down current over 5 uA at fast_hot
    After the clock generator and flip-flop level changes, ``pd`` read 5.04 uA at fast_hot in the
    clean-clone run (4.95 uA before). A copy of the testbench with a sense source in each block's
    supply gave 2.52 uA in the output buffer, 1.08 uA in the core, 0.83 uA in the clock
    generator, 0.42 uA in integrator1, 0.18 uA in integrator2 and 6 nA in the bias cell. The ib
    lines floated in power-down on the leakage of their off cascodes, and the consumers' tails
    leaked from that level. Each line is now held at ground by en_core_b at the bias cell's
    output (1u/0.5u), and ``pd`` reads 1.03 uA without vddd and 2.01 uA with it.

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
    The SNDR reading scaled the mean noise bin to the whole band, and shaped noise is lowest in
    the DC and signal bins that the mean leaves out, so a 1024-clock record read about 2.5 dB
    low. The reading now sums the in-band bins outside the DC and signal bins. For an ideal
    second-order loop at -6 dBFS (bin 5 of 1024, from clock 64), the 16384-clock record reads
    54.1 dB and the first 1024-clock record 56.7 dB. Twelve consecutive 1024-clock records of
    the same run read 51.6 to 58.9 dB, because a short record has only eight noise bins in band.
    The test that holds one short record to 0.5 dB of the long one therefore fails and is kept
    as an expected failure (tests/test_measure.py), listed in signoff/pending.

Sequencer registers unknown after power-up
    The unit testbench held rst_n and enable low from time zero, so the asynchronous clear
    never saw an edge and every output stayed unknown. The inputs are now driven after time
    zero, as they settle at power-up. The RTL is unchanged.
