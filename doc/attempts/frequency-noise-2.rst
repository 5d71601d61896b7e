Attempt 2 on the frequency-noise floor: an RC filter of 1 Mohm
==============================================================

Row: frequency_noise (stretch, at most 0.3 Hz/rtHz, an estimate), missed at
ff_hot with 0.494 after attempt 1.

Tried: the mirror's gate split from the diode by a res_high_po_0p35 of 1 Mohm
(l = 1094 um, about 3,100 squares), with the 7.3 pF array of attempt 1 on the gate
side, so that the corner lies near 16 kHz. It was run as a copy of the extracted
bias netlist with the resistor added by hand and the gates moved to the new net
(noise bench deck at ff_hot, ngspice directly, not drawn).

Reached: 0.578 Hz/rtHz at ff_hot, worse than without the filter. The diode's
noise is filtered, and its flicker with it (0.56 Hz/rtHz against 3.6), but above
its corner the resistor puts sqrt(4kT/R)/(omega C) on the gate, 1.3 times what the
diode alone did (0.563 nA/rtHz in the tail against 0.428). The resistor only
gains where R C^2 is large enough: for a third of the diode's gate noise at
ff_hot with 10 pF it must exceed about 15 Mohm.

Dropped. Best figure: 0.578 Hz/rtHz at ff_hot.
