Trim step too coarse
====================

This note is about an earlier bank; its figures are that bank's. The bank was
rebuilt later (row G2 of doc/design_review.rst) with larger units and a smaller
fixed capacitor, and steps more coarsely, as the last section says.

After the LR-side MIMs were enlarged to six times the LG-side ones, the bank's
small-signal search at typical ran from 463 to 563 MHz over its 64 codes, an
average step of 0.32 % of the carrier against the plan's 0.3 %. Half a step is
the worst trim residual, so frequency_centre would have kept only 0.04 % of
margin at an unlucky code.

Cause: the on-state capacitance of a unit grew with the LR-side MIM, while the
bank's span had been sized with the earlier 3.7 to 1 ratio.

Fix: every unit's MIMs were scaled to 0.93 of their area and the fixed MIM CF
re-centred (4.0 pF). At typical the bank now spans about -16 % to +18 % of the
tank capacitance in steps of 0.28 % of the carrier (startup's search, .ac, at
tt). The small-signal search chooses codes 9, 26 and 48 at ss_cold, tt and
ff_hot, and the freq bench 7, 24 and 46.

The present bank
----------------

The README's pin table gives the present step. It is read from the freq bench's own
carriers: freq ends on the better of the code its search finds and that code's
neighbour across 500 MHz, and keeps both transients (trim_N.dat in its run folder).
The step is their carriers' difference over the trimmed one, each carrier read with
freq::carrier from benches/freq.tcl. In the CI run of d4ed017 (drawn blocks
extracted, kit pads on LG and LR, 27 C, 1.8 V) these are codes 28 and 29 at tt
(500.4038 and 498.4710 MHz), 42 and 43 at ff_hot, 17 and 18 at ss_cold, and 7 and 8
at ss_cold with an 11 nH coil. The small-signal resonances of that run span 579.3
to 451.0 MHz over the 64 codes at tt, 0.40 % a code on average. freq prints the
trimmed code and carrier but not the step.
