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

Sequencer registers unknown after power-up
    The unit testbench held rst_n and enable low from time zero, so the asynchronous clear
    never saw an edge and every output stayed unknown. The inputs are now driven after time
    zero, as they settle at power-up. The RTL is unchanged.
