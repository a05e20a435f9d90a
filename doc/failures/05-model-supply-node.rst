==============================================
Model latched in slow mode at the slow corners
==============================================

1 Seen
======

In a five-corner run of the ``model`` bench, the fitted model's own loop
run failed at ss_hot and ss_cold with a return ratio of -186 dB at 1 Hz in
slow mode. Its operating point had the outputs at 0.27 V and 2.73 V and the
summing nodes 1.2 V apart. The supply-coupling fit at those corners had
given a low-frequency coupling of 447 V/V, where tt gave 2.2e-4.

2 Cause
=======

Each supply reaches the coupling terms through a 1 Hz high-pass, whose node
was held by a conductance of 2 pi 1 Hz times 1 pF, 6.3 pS. The
configuration puts a 1 pS shunt on every node (``rshunt``), so at DC the
high-pass node sat 14 % below its supply and a DC part of the supply
reached the input. With the unit coupling of the fit's model run this was a
0.4 V input offset, which latched the model in slow mode at those corners.
The fit then divided the transistors' coupling by a near-null response.

3 Fix
=====

The high-pass nodes now sit on 1 mS with a capacitance scaled to keep the
1 Hz corner. The operating point of the same run then has both outputs at
1.500 V, and the coupling fit at ss_cold gives 2.07e-4 in both modes. The
coupling fit now fails when it misses its input by more than 3 dB or 20
degrees, as the loop fit does at 2 dB or 15 degrees, so a response like the
one above stops the bench instead of reaching the card.
