PLL pins at the low ends of IREF and coil Q
===========================================

The datasheet's operating range is IREF 15 to 25 uA and coil Q 20 to 45. Over
it the macro oscillates and raises READY within 1 us at every corner (top,
extracted: at most 311 ns). The carrier at the PLL pins does not reach 100 mV
at both low ends at ff_hot: 80.2 mV with IREF 15 uA and 89.2 mV with a coil of
Q 20 (top, extracted, CI run; 81.8 and 91.2 mV with the buffer's earlier 20 kohm
input bias). At
tt and ss_cold both read 105 mV or more. The rows range_iref_pll and
range_coil_pll stay open in signoff/pending.

At IREF 25 % low the buffer's tail falls with the reference and the smaller
tank switches the pair only in part. At the other end, IREF 25 % high with a
coil of Q 45 at ss_cold, the tail drives the load resistors far into triode,
the tail node falls to about 0.2 V and the driven gate swings 1.4 V, so every
change that adds drive at the low end adds oxide stress at the high end. The
supply row (at most 12 mA at tt) leaves about 1 mA for more tail.

Attempts (PLL figure at ff_hot with IREF 15 uA from the oscillator circuit,
which reads about 7 % above top; buffer_oxide at ss_cold with Q 45 and IREF
25 % high from osc, both extracted):

1. Neutralising capacitor CN removed, coupling 2.9 to 4.2 pF, pair 300 to
   450 um, tail 7.6 to 8.7 mA. top read 105.5 mV (IREF 15 uA) and 120.2 mV
   (Q 20) at ff_hot, supply 11.74 mA at tt, but buffer_oxide rose to 2.28 V.
   Dropped, because buffer_oxide was met before.
2. The same with CN of 0.6, 0.9 and 1.2 pF: 109, 105.5 and 103.5 mV, with
   buffer_oxide at 2.19, 2.10 and 2.03 V. An anti-parallel diode clamp from
   the gate to LR left the stress at 2.32 V, because the coupling capacitor's
   current at the carrier is far more than a small clamp can take.
3. CN 1.2 pF, coupling 2.9 pF, pair 300 um, tail 8.7 mA and the reference
   gate's capacitor from 2 to 8 pF: buffer_oxide 1.98 V, no margin, and
   98.4 mV, which is about 91 mV on top.

The buffer stays as in release 0.1 (CN 1.2 pF, 2.9 pF coupling, 300 um pair,
7.6 mA tail), with the input bias at 10 kohm for settling. A tail current
that does not follow IREF would remove the conflict, but it needs a reference
of its own and its start-up shown, so it is left for a later revision.
