=========================
mysardrive loop-gain probe
=========================

1 Probe
=======

The ``loop`` bench breaks the differential and the common-mode loop between
the core's outputs and everything outside it (feedback network, sense pins,
array). Each side of the break holds a series source and a shunt current
source on the same node x, with the series source's positive terminal on x.

.. code-block:: spice

    vprobep  xp  outp  dc 0  ac {vinj}
    iinjp    0   xp    dc 0  ac {iinj}

Run V has vinj = 1 and iinj = 0, run I has vinj = 0 and iinj = 1. The n side
gets the opposite sign in a differential run and the same sign in a
common-mode one. Every injection must have unit magnitude, because the
formula below is not scale-free. In each run the node voltage V is v(x) and
the probe current I is i(vprobe), which ngspice counts from x through the
source. ``measure/loop.py`` takes the half difference (differential) or the
half sum (common mode) of the two sides' V and I.

2 Return ratio
==============

After Tian, Visvanathan, Hantgan and Kundert, "Striving for Small-Signal
Stability" (IEEE Circuits and Devices Magazine, 2001), in the form used by
the usual SPICE loop-gain probe, with _v for run V and _i for run I:

.. code-block:: text

    D = 2 (I_v V_i - V_v I_i) + V_v + I_i
    T = D / (1 - D)

Let the rest of the circuit, seen from the node at the source's negative
terminal and from x, have the admittance matrix [[a, b], [c, d]] for
currents flowing into it. Run V gives V_v = (a + c)/S and
I_v = (bc - ad)/S, and run I gives V_i = 1/S and I_i = (a + b)/S, with
S = a + b + c + d, so D = (b + c)/S and T = (b + c)/(a + d). When the break
cuts every loop, that is the return ratio of the controlled source, whatever
the impedance on either side, and it is positive at low frequency for
negative feedback. Phase margin is then 180 deg plus the phase of T where
|T| = 1.

Note that 1 - D cancels where the loop gain is high. ngspice writes nine
digits by default, which leaves about 1e-9 |T| of relative error, so a bench
whose loop gain exceeds 100 dB in the sweep should set numdgt=12.

A loop of the right sign has T near the positive real axis at the lowest
frequency. A wrong-sign loop sits near 180 deg there and must fail instead
of reading as a large margin, so the sweep must start below the dominant
pole.
