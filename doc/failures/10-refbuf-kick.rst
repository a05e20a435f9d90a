=====================================================
Reference buffer: decision error above a quarter LSB
=====================================================

1 Seen
======

The kick bench (``benches/refbuf/ref_kick.sp``) converts nine codes on
both array sides. The worst decision is the one 9 ns after the MSB is
returned and the next weight tried in the same edge, for code 511 or
265, where each pin takes about 1 pC. The table gives the attempts in
order, each from ``signoff sim signoff/refbuf.toml ref_kick --corner tt``
on the cells as changed.

=== ================================================ =========== ====================
No. Change                                           error_mv    Note
=== ================================================ =========== ====================
1   Cd 15 pF, inner resistors 1 um bars (16 kohm),   6.96        array switches
    outer loop on the replica                                    50 ps per weight
2   array switches sized for 0.2 ns per weight       4.77        bench only
3   Cd 10 pF, inner resistors 0.5 um bars            1.45
4   Cd 7.5 pF, as 3                                  1.08
5   Cd 10 pF, bars 20 % longer                       1.82        rings
6   Cd 7.5 pF, bars 12 % longer                      1.61        rings
7   Cd 7.5 pF, VREFN bars 100 um (adopted)           1.05
8   Cd 7.5 pF, VREFN bars 85 um and 70 um            2.96, 6.88  VREFN too slow
=== ================================================ =========== ====================

The adopted cells give 1.05 mV at tt, 9.08 mV at ss_hot, 2.22 mV at
ss_cold, 0.14 mV at ff_cold and 0.78 mV at ff_hot in the full sign-off run
of the configuration.

2 Cause
=======

A kick of about 200 mV differential must decay to 0.415 mV in 9 ns, a
factor of about 500, so the pin's pole pair needs a decay rate near 7e8
per second. The local loops reach about 4e8 to 5e8 per second at tt and
half of that at ss_hot, where the loops' gm and the output devices' speed
are least. A smaller Cd raises the decay rate faster than it raises the
kick, which is why 7.5 pF beats 15 pF. A larger inner-node resistor raises
the loop gain but lowers the inner pole, and the loop then rings (attempts
5 and 6).

3 Fix
=====

Not found within the current budget. The loops need about twice the decay
rate at ss_hot, that is more gm in the error amplifiers and a faster inner
node, while the idle current is already 0.94 mA against the 1.0 mA row.
The row stays in ``signoff/pending`` with its figures.
