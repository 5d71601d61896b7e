Carrier settling after wake-up
==============================

A 5 us run of the oscillator at tt read the carrier 0.11 % low at 0.3 us,
settling over about 1 us (drift run of benches/osc_fixture.spice at trim code
28, schematic). The node that moved it was the buffer's input gate GP. When EN
switches the buffer's tail on, the tail node falls about 0.35 V and pulls GP
down through the 1.2 pF neutralising capacitor, and GP then returned to LR
through 100 kohm with a time constant of 0.45 us. The pair's input capacitance
follows GP's level, and with it the tank.

Fix: GP and GN were first biased through 20 kohm, which settles in 90 ns at tt;
the same run then read the carrier within 4 ppm from 0.3 us to 5 us. At
ss_cold, where the resistors are higher and the pair's capacitance moves more
with GP, the top bench still read 139 ppm of drift after READY (top, extracted).
GP and GN now take 10 kohm: a 1.5 us oscillator run at ss_cold read 110 ppm
from 0.45 us to its end with 20 kohm and 6 ppm with 10 kohm (osc circuit,
extracted core, bias and detector).

The supply-ramp bench (benches/ramp.sp: VDD from zero over 500 ns with PD high,
PD released at 600 ns) found a second slow node. The bank's switch terminals
are biased through 250 kohm and follow the supply ramp with a lag of up to
1.9 us, and their junction capacitance moves the carrier. The drift after READY
read 225 ppm (ramp, schematic, tt). We tried, each in one run:

- bank bias of 50 kohm on both terminals: 62 ppm;
- C_LR split three to one between VDD and VSS, so that LR tracks 3/4 VDD during
  the ramp: 528 ppm, worse, because LR then starts the wake-up further from
  its running level;
- both together: 72 ppm.

The bank now uses 50 kohm on the LG-side terminal, whose swing costs tank loss,
and 10 kohm on the LR-side terminal, which barely swings. The carrier's drift
from READY + 100 ns to the end of the run is a project row (carrier_drift,
at most 50 ppm) on the top bench, and the freq bench takes the carrier at
400 to 600 ns after the enable edge.
