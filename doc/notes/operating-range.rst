PLL pins at the low ends of IREF and coil Q
===========================================

The datasheet's operating range is IREF 15 to 25 uA and coil Q 20 to 45. Over
it the macro oscillates and raises READY within 1 us at every corner, and the
PLL pins carry at least 100 mV. The two rows at the low ends, range_iref_pll and
range_coil_pll, are judged at ff_hot, where the pins swing least.

The conflict
------------

At IREF 25 % low the buffer's tail falls with the reference, and the smaller
tank switches the pair only in part. At the other end, IREF 25 % high with a
coil of Q 45 at ss_cold, the driven gate swings about 1.4 V about its bias
while the tail drives the load resistors far down, so each change that adds
drive at the low end adds oxide stress at the high end (row buffer_oxide, at
most 1.98 V). With the release 0.1 buffer the pins read 80.2 mV (IREF 15 uA)
and 89.2 mV (Q 20) on top at ff_hot, extracted, in the CI runs before the
change below.

Attempts 1 to 5 (doc/attempts/buffer-pll-1.rst to -5.rst) traded coupling,
pair width, tail current, a neutralising capacitor and current sources beside
the loads against the stress, and none met both rows; their best figures were
105.5 mV at 2.28 V and 104.3 mV at 1.99 V.

The fix
-------

Attempt 6 (doc/attempts/buffer-pll-6.rst) removes the conflict at its cause.
The gates had been biased from LR, at three quarters of VDD, although the pair
needs only its V_GS and the tail mirror's headroom below them. At 0.62 VDD the
driven gate's peak is 0.13 VDD lower against the same drain, which pays for a
stronger pair:

- The gate bias VB comes from the buffer's own dividers. A 2 Mohm divider
  holds 0.62 VDD in power-down, and a 5.8 kohm and 9.5 kohm divider switched in
  by EN sets the same level with 3.6 kohm behind it, so EN does not step the
  gates and the gate charge the pair takes at EN returns within tens of
  nanoseconds.
- 4.2 pF coupling and a 450 um pair, without the neutralising capacitor.
- A 2 pF capacitor CX from OUTN to the reference gate GN makes the quiet side
  swing against the driven one, which lifts the weak pin (OUTP). GN is biased
  through 200 ohm, so this loop keeps its gain at the carrier and loses it
  below about 200 MHz (doc/notes/buffer-cross-coupling.rst).
- A 580 ohm resistor from the tail to VSS, switched by EN, adds V(tail)/R to
  the mirror's tail. The tail node sits highest at ff_hot and lowest at
  ss_cold, so it adds most where the tail mirror gives least.
- The loads went from 243 to 158 ohm. With the PLL's 50 ohm in parallel the
  swing falls by only a few percent, and the drains sit higher at ss_cold.

With the new buffer the least PLL swing at IREF 15 uA moved from ff_hot to
ss_cold, where the tail mirror works in triode (tail node near 0.2 V) and the
pins split unequally, so the range rows are judged at ss_cold and ff_hot. At tt
the same points read 121.1 mV and READY at 271 ns with IREF 15 uA, and 155.7 mV
and 291 ns with Q 20 (top, one run each), between the other two corners. The
bias level trades the two ends at ss_cold directly: at 0.60 VDD the oscillator
circuit gave 100.5 mV with IREF 15 uA and buffer_oxide 1.88 V, at 0.62 VDD
107.3 mV and 1.91 V.

Two steps on the way failed and are kept here. Taking the bias from VTHN
(0.6 VDD, no current) left the gate charge taken at EN to return through the
pin's 10 kohm source, and the carrier drifted 182 ppm at ss_cold after READY,
where the buffer's loading follows the bias. A divider from LR switched by EN
had no drift, but the gates then start at LR when EN rises, and the first
highest-code periods put 1.98 V on the pair.

Both low ends at once
---------------------

The rows take one low end at a time. With IREF 15 uA and a coil of Q 20
together the lowest codes barely oscillate at ff_hot, and READY does not rise
within 1 us: the tank reaches 108 mV at ACODE 0 with the release 0.1 buffer,
and 134, 170 and 192 mV at ACODE 0, 1 and 2 with this one, each ending in
TIMEOUT (top, ff_hot, one run each). The lowest code is sized for a start-up
margin of 1.8 at ff_hot with the typical reference and coil, and a 25 %
smaller tail against a 50 % larger coil loss leaves a margin near 1, so the
tank settles below the comparator's trip. From ACODE 3 the macro wakes: in
371 ns with 108.2 mV at the pins, at ACODE 4 in 331 ns with 110.9 mV and at
ACODE 5 in 311 ns with 114.5 mV. At tt and ss_cold ACODE 0 wakes at that
point, in 311 ns with 112.6 and 104.9 mV. The datasheet states this as a
condition on ACODE.
