Attempt 3 on the frequency-noise floor: an RC filter of 10 Mohm
===============================================================

Row: frequency_noise (stretch, at most 0.3 Hz/rtHz, an estimate), missed at
ff_hot with 0.494 after attempt 1.

Tried: as attempt 2 with a res_high_po_0p35 of 10 Mohm (l = 10,940 um, about
31,000 squares, some 16,000 um2 as a serpentine) between the diode and the
mirror's gate, and the 7.3 pF array on the gate side. It was run as a hand-edited
copy of the extracted bias netlist (noise bench deck at ff_hot, ngspice directly,
not drawn).

Reached: 0.222 Hz/rtHz at ff_hot (0.119 from the tank, 0.188 from the bias chain
with 0.181 nA/rtHz of thermal noise in the tail), and 0.276 Hz/rtHz of flicker.

Not usable as it stands, because the gate now settles with R C, about 100 us.
After the supply ramp of the ramp bench the gate starts from 0 V, and by the
enable edge (about 640 ns) it has reached well under 1 % of its level, so the
tail is off and the wake-up ends in TIMEOUT. Every enable edge also kicks the
gate through the legs' drain overlap (about 0.26 pC), which would then take as
long to decay. This was worked out from the time constant and was not simulated.

Dropped in this form. Best noise figure: 0.222 Hz/rtHz at ff_hot, with no
wake-up.
