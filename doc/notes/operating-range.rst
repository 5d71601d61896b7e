PLL pins at the low ends of IREF and coil Q
===========================================

The datasheet's operating range is IREF 15 to 25 uA and coil Q 20 to 45. Over
it the macro oscillates and raises READY within 1 us at every corner (top,
extracted: at most 311 ns). The carrier at the PLL pins does not reach 100 mV
at both low ends at ff_hot: 80.2 mV with IREF 15 uA and 89.2 mV with a coil of
Q 20 (top, extracted, CI run; 81.8 and 91.2 mV with the buffer's earlier 20 kohm
input bias). At tt and ss_cold both read 105 mV or more. The rows range_iref_pll
and range_coil_pll stay open in signoff/pending, out of reach, each naming the
five attempts' records in doc/attempts/ (buffer-pll-1.rst to buffer-pll-5.rst).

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

After the whole specification was built, two more attempts took up the other
side of the conflict: at ss_cold with IREF 25 % high the outputs sit at 0.25 to
0.73 V (osc circuit, highest code), because each load resistor carries half the
tail at DC, and the driven gate's peak against that low drain is the stress.
Current sources beside the load resistors carry part of the DC, so the outputs
stay up, while the resistors still set the swing. Both attempts ran the
oscillator circuit (benches/osc.sp's fixture with extracted core, bias and
detector) with the buffer's netlist changed by hand and not kept, one
`signoff sim` each: the PLL figure at the lowest code at ff_hot, and the pair's
worst gate-to-drain or gate-to-source voltage at the highest code at ss_cold
with a coil of Q 45, IREF 25 % high and 0.1 ohm of loop wiring. The unchanged
buffer reads 78.6 mV and 1.80 V there.

4. Ideal current sources of half each side's DC, with the input network of
   attempt 1 (no CN, 4.2 pF coupling, 450 um pair): 96.1 mV with IREF 15 uA
   and 115.1 mV with Q 20, and 1.88 V. With 1 mA more tail (following IREF),
   107.6 mV and 1.95 V; with the sources at 70 % of the DC the pair read
   1.76 V, and at 80 % the PLL figure was 109.5 mV.
5. The same with PMOS mirrors in place of the ideal sources (100:1 from a
   reference that follows IREF, 1 mA more tail): L 0.5 um at 50 % of the DC,
   104.3 mV and 1.99 V; at 70 %, 97.9 mV and 1.84 V; L 0.15 um at 60 and 75 %,
   98.7 to 100.4 mV and 1.91 to 1.99 V. At ff_hot the outputs then sit within
   about 0.3 V of VDD, the PMOS sources leave saturation and shunt the load
   resistors, so each step that lifts the outputs at ss_cold takes swing at
   ff_hot.

The buffer stays as in release 0.1 (CN 1.2 pF, 2.9 pF coupling, 300 um pair,
7.6 mA tail), with the input bias at 10 kohm for settling. The DC drop that
collapses the outputs is the tail times the load at ss_cold with IREF 25 %
high, and the swing that the low ends lack is the tail at ff_hot with IREF
25 % low, so a tail that does not follow IREF would remove the conflict, but
it needs a reference of its own and its start-up shown. A reference of the
form (VDD - VGS)/R would grow by roughly 40 % from tt to ff_hot (an estimate
from the corners' supply and thresholds, not run), which would take the
outputs down at ff_hot instead; this is left for a later revision.
