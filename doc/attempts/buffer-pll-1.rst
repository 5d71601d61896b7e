Attempt 1 on the PLL pins at the low ends: more drive without CN
=================================================================

Rows: range_iref_pll and range_coil_pll (at least 100 mV at each PLL pin after
READY, ff_hot, with IREF 15 uA or a coil of Q 20). Against: buffer_oxide (at
most 1.98 V on the pair's 1.8 V devices, highest code, Q 45, IREF 25 % high).

Tried: the neutralising capacitor CN removed, the coupling capacitor from 2.9 to
4.2 pF, the pair from 300 to 450 um and the tail from 7.6 to 8.7 mA, so that
the smaller tank at the low ends switches the pair further.

Reached: top (extracted core, bias and detector) read 105.5 mV with IREF 15 uA
and 120.2 mV with Q 20 at ff_hot, and supply_current 11.74 mA at tt; but osc
read 2.28 V on the pair at ss_cold with IREF 25 % high, against 1.98 V.

Dropped, because buffer_oxide was met with the buffer as it was. Best figure on
the IREF end: 105.5 mV, at 2.28 V of stress.
