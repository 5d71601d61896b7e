Attempt 4 on the frequency-noise floor: 10 Mohm with a bypass at wake-up
========================================================================

Row: frequency_noise (stretch, at most 0.3 Hz/rtHz, an estimate), missed at
ff_hot with 0.494 after attempt 1.

Tried: attempt 3's 10 Mohm res_high_po_0p35 and 7.3 pF on the gate, with an
nfet_01v8_lvt (2 um by 0.15 um) across the resistor. Its gate is pulled to VDD by
a pfet_01v8 while EN is low and falls through a 1 Mohm res_high_po_0p35 and an
nfet_01v8 switch on EN into a 17 um MIM, so the bypass holds the gate on the diode
through power-down, the supply ramp and the first few hundred ns after the enable
edge, where the legs' drains kick the gate. It was run as a hand-edited copy of
the extracted bias netlist in the noise, top and ramp decks (ngspice directly,
not drawn, no LVS).

Reached:

- noise at ff_hot: 0.240 Hz/rtHz (tank 0.149, bias chain 0.188), flicker
  0.277 Hz/rtHz;
- top at ss_cold: READY 271 ns after release, 1.2 % settling error, 150 mV on
  the PLL pins, carrier drift 28 ppm (9.4 ppm without the filter);
- ramp at ss_cold: READY at 271 ns, 3.2 % settling error, drift 35 ppm.

The drift shows the gate still settling through 10 Mohm after the bypass opens.
Not adopted in this release: the resistor alone is about 16,000 um2, the pfet
needs its own n-well in a block drawn from nfet rows, and the wake-up delay, the
drift and the stress rows at ff_hot and tt were not run. Best figure:
0.240 Hz/rtHz at ff_hot, on a netlist that is not drawn.
