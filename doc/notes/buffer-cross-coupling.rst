Buffer cross-coupling rang with OUTN unterminated
=================================================

The buffer's capacitor CX (2 pF from OUTN to the reference gate GN) makes the
quiet side of the pair swing against the driven one, which lifts the weaker
pin at the low ends of the operating range. It also closes a positive feedback
loop: GN, MN, the shared tail, MP, OUTN and back through CX.

With GN biased through 1.9 kohm, the loop kept its gain from a few MHz up to
the carrier. With both PLL pins terminated in 50 ohm the loop gain stayed under
0.6, but with OUTN left unterminated (its 0.5 pF pad only) it was 1.08 at about
90 MHz at tt, and the pair oscillated there with the coil open: 0.97 V
peak-to-peak at the pins 50 ns after a kick, and 0.35 V at ss_cold with IREF
25 % high. A buffer-only deck with the loop broken at CX gave the gain, a
closed-loop transient the oscillation.

Fix: GN is biased through 200 ohm (res_high_po_5p73), so CX, CGN and RGN form a
high pass near 200 MHz. At the carrier the coupling is almost unchanged, below
it the loop gain falls away. VB, which now takes GN's carrier current, has
8 pF instead of 2 pF. The PLL figure at ff_hot with IREF 15 uA moved by about
2 mV (oscillator circuit).

The bench ring (row buffer_ring) kicks OUTN with 0.2 pC while the coil is open
and EN is high, with OUTN terminated and left open, and takes the
differential ring 200 to 300 ns after the kick against the first 100 ns, so a
whole period of any mode above 10 MHz falls in each window. The fixed buffer
reads 0.07 to 0.08 % over the three corners; the buffer with 1.9 kohm and 2 pF
on VB read 99 % at tt, still oscillating (one run each, schematic buffer with
the extracted core, bias and detector).
