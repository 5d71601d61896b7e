Trim step too coarse
====================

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
