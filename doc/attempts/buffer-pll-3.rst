Attempt 3 on the PLL pins at the low ends: more tail, quieter reference gate
=============================================================================

Rows: range_iref_pll and range_coil_pll, against buffer_oxide (see attempt 1).

Tried: CN 1.2 pF, coupling 2.9 pF and pair 300 um as in release 0.1, the tail
at 8.7 mA, and the reference gate's capacitor from 2 to 8 pF.

Reached: the pair at 1.98 V at ss_cold (osc), with no margin, and 98.4 mV at
ff_hot with IREF 15 uA on osc, about 91 mV on top.

Dropped. The buffer stays as in release 0.1 (CN 1.2 pF, 2.9 pF coupling, 300 um
pair, 7.6 mA tail, input bias 10 kohm); its figures in the CI runs are 80.2 mV
(IREF 15 uA) and 89.25 mV (Q 20) on top at ff_hot, and 1.84 V on the pair.
