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
    110 ns. Counting from 82 ns gave a density of 0.781 instead of 0.75. The loop testbenches now
    count from 132 ns. The wake sequence leaves only 48 ns between core_en and the reset release,
    so this start-up time is an open item of the DAC.

Transient stops while the integrators are held in reset
    Holding int_reset until 100 ns, while the DAC tails were still starting, stopped every
    whole-loop run at typ near 52 ns with "timestep too small" in the input pair or the
    comparator. Releasing the reset at 50 ns lets the same runs finish. The wake testbench, which
    follows the sequencer (tails off until core_en, reset held to 140 ns), still stops between 72
    and 80 ns at every corner, so its rows stay open.

Comparator clock pair saturates while x2 sits low
    Most whole-loop runs that stop with "timestep too small" stop in the comparator between 44
    and 80 ns. In ``loop_dc`` at slow_cold (sample 1) x2 sat at VCC - 1.61 V at 58 ns, 0.7 V below
    its CM level, while ck_cmp was still near VCC - 1.3 V with little swing. The track-side clock
    device then had Vbe near 1.0 V and Vce of 20 mV, deep in saturation, and the run stopped
    there with or without self-heating in the comparator. The second integrator sets its output
    CM only by the Vsg of its pmos loads, and its floor clamps sit near VCC - 2 Vbe, so nothing
    holds x2 up during start-up. This is open: it needs a CM loop on x2 or floor clamps near
    VCC - 1.2 V.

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

Sequencer registers unknown after power-up
    The unit testbench held rst_n and enable low from time zero, so the asynchronous clear
    never saw an edge and every output stayed unknown. The inputs are now driven after time
    zero, as they settle at power-up. The RTL is unchanged.
