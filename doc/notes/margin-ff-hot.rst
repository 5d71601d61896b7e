Start-up margin at ff_hot
=========================

With the first tail (I_LSB = 190 uA, lowest code 0.76 mA), M1 of 400 um and
C1/(C1 + C2) = 0.35, startup read a margin of 1.82 at typical but 1.40 at
ff_hot, below the row's 1.5 and far below the 1.8 design target.

Cause: at 125 C M1's g_m per ampere falls, the ff_hot trim code turns most of
the bank on so its switch loss is largest there, and the mirror gives a little
less than its nominal current.

Fix: C1/(C1 + C2) = 0.45 (g_m,min down by 9 %), M1 500 um (more g_m per
ampere in weak inversion) and I_LSB = 240 uA gave 1.80. The buffer's
neutralising capacitor added load across the coil and took it to 1.70, so
I_LSB went to 260 uA (1.79) and then, by widening the tail fingers to 2.04 um
against the diode's 2 um, to 265 uA (1.81). The finer trim bank that came after
(doc/notes/trim-step.rst) moved the ff_hot code from 52 to 48, so less of the
bank is switched in, and the margin at ff_hot is now 1.84 (startup, schematic,
CI run).

This is the minimum-power point: the lowest code is the least current, in steps
of the mirror, that meets 1.8 at the worst corner.

The loop and gate wiring estimates then took this point to 1.50, and the lowest
code was sized again with them in place (doc/notes/tank-loop-wiring.rst).
