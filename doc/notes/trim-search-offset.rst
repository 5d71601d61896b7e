Small-signal trim search
========================

The block benches other than freq take their corner's trim code from a
small-signal search (benches/trim_ac.ctl): .ac runs of the loaded core with the
coil, bisecting on the bank code for the resonance nearest 500 MHz at 27 C and
1.8 V. The freq bench searches on the large-signal carrier instead.

At first the two searches disagreed by four codes at typical (30 against 26):
the carrier at the lowest code sits 1.2 % below the small-signal resonance,
because M1's capacitances average differently over a large swing. The
small-signal search now divides the resonance by 1.012 before comparing it with
500 MHz, and the two searches agree within three codes at every corner (freq
against osc, schematic runs).

The whole-circuit benches run the same search with PD high, so the tail is off
during it; their codes agree with the others within three codes as well.
