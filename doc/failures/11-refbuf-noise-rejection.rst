=====================================================
Reference buffer: span noise and supply rejection
=====================================================

1 Seen
======

The first cut gave 133 to 157 uV rms of span noise from 1 kHz to 100 MHz
against 100 uV, and 43.3 dB of rejection from VDD at the worst of 30 seeds
at tt against 50 dB (``signoff run signoff/refbuf.toml`` in the design
runs). With matched halves the rejection is 56 dB at 1 kHz and 46 dB at
1 MHz, so it is low before mismatch.

2 Cause
=======

About 60 uV of the noise lies below 10 kHz and 120 uV below 1 MHz. It is
flicker noise that reaches the targets through the outer loop, from the
replica's small devices and from the folded cascode, and the thermal noise
of the 8 kohm span network within the outer loop's 0.27 MHz. The local
loops themselves give about 65 uV, most of it white up to 100 MHz.

The common mode of the pins follows VDD/2 through the CMFB up to about
8 MHz. The local loops' offsets move with it, and differently on VREFP,
which also feeds the dummy of the span network, and on VREFN. The replica
cancels this only where the outer loop has gain, below about 0.27 MHz, so
the main pins keep it at 1 MHz.

3 Attempts
==========

The table gives the attempts at tt on the cells as changed, each from a
noise or AC run of the design runs, attempt 6 from ``signoff sim`` of the
psrr, noise, DC, loop and start-up benches at tt and a full ``signoff run``
of the configuration.

=== ====================================================== ==================
No. Change                                                 Result
=== ====================================================== ==================
1   VREF buffer devices at 16 times their area             145 to 144 uV
2   folded cascode pair and sinks at 4 times their area    144 to 133 uV,
    (kept)                                                 kept
3   replica devices at 4 times their area (diagnosis only, 133 to 134 uV
    it no longer matches the main loops)
4   a dummy span network on VREFN as on VREFP, to make the 45.8 to 43.3 dB
    two pins' loads follow the common mode alike           at 1 MHz, worse
5   common-mode loop slowed (15 pF from each target to     45.8 to 50.1 dB
    VSS, CMFB pair 10 um by 2 um)                          at 1 MHz
6   as 5, with the differential target capacitor a         44.99 dB at the
    quarter                                                worst of 30 seeds,
                                                           136 uV; centre
                                                           44.7 mV and
                                                           headroom -74 mV
                                                           at ss_hot, not
                                                           kept
=== ====================================================== ==================

4 Next
======

The noise needs a replica of lower flicker or a slower outer loop with a
faster start-up path, and a span network of lower resistance. The
rejection needs the common-mode loop slowed below the outer loop's
crossover, so that the pins do not follow VDD/2 at 1 MHz, which the
centre row's 10 mV then has to allow, or an outer loop with gain at 1 MHz.
Both rows stay in ``signoff/pending`` with their figures.
