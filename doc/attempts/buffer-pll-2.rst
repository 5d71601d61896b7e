Attempt 2 on the PLL pins at the low ends: CN put back in part, gate clamp
===========================================================================

Rows: range_iref_pll and range_coil_pll, against buffer_oxide (see attempt 1).

Tried: attempt 1's buffer with CN of 0.6, 0.9 and 1.2 pF, trading drive for a
smaller swing on the driven gate; and an anti-parallel diode clamp from the
driven gate to LR.

Reached (osc, extracted core, bias and detector; PLL figure at ff_hot with IREF
15 uA, stress at ss_cold with Q 45 and IREF 25 % high): 109, 105.5 and
103.5 mV with the pair at 2.19, 2.10 and 2.03 V. With the clamp the stress
stayed at 2.32 V, because the coupling capacitor's current at the carrier is
far more than a small clamp can take, and a large one loads the tank.

Dropped: no CN value met both rows.
