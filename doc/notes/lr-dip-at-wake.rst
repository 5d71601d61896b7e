LR dip at wake-up
=================

The first scratch run of the core woke the tail from its enable edge with only the
power-down divider on LR. LR fell from 1.2 V to 0.40 V and was still at 0.41 V
100 ns later, and S went below ground. This is finding R9 as predicted.

Cause: at wake-up M1's bias charge, (C1 + C2) times the fall of S from its
floating level to its running level, is drawn out of C_LR through C1 and C2.
The 0.9 Mohm divider cannot refill it.

Fix, in two steps:

- A stiff leg switched by EN, first 860 ohm to VDD and 1.72 kohm to VSS with
  their switches (573 ohm Thevenin, 0.7 mA). With C_LR at 50 pF the dip shrank to
  0.37 V but LR still sat 140 mV low after 100 ns.
- The series value of C1 and C2 was cut from 7.2 pF to 2.5 pF and the rest of
  the tank capacitance moved into a fixed MIM across the coil (CF). g_m,min
  depends only on the whole tank capacitance and on C1/(C1 + C2), so this costs
  nothing in start-up, and C1 + C2 fell from 36 pF to 10 pF. C_LR went down to
  30 pF, which shortens the recovery at the cost of more LR ripple.

Later VCM moved to 3/4 VDD (doc/notes/highest-code-amplitude.rst) with a stiff leg
of 667 ohm and 1.96 kohm (500 ohm Thevenin), and C_LR went to 25 pF after the
first whole-circuit run read 10.3 mV at ff_hot.

The whole-circuit top bench prints the result as lr_dev_mv (row lr_recovery).
