Attempt 1 on the frequency-noise floor: a capacitor on the mirror's gate
=========================================================================

Row: frequency_noise (stretch, at most 0.3 Hz/rtHz at 100 kHz offset and the
highest code, an estimate). Before this attempt the full estimate read 0.234 at
tt, 0.128 at ss_cold and 0.561 at ff_hot (noise, extracted core, bias and
detector), with 0.535 of the ff_hot figure from the bias chain: 0.428 nA/rtHz of
thermal noise in the tail, nearly all of it the diode XMD, times 1.25 kHz/uA.

Tried: a 2 by 2 array of 30 um cap_mim_m3_1 units (7.3 pF) from the mirror's
gate (IREF) to VSS, drawn in layout/cinola_bias.tcl.

Reached: 0.213 at tt, 0.117 at ss_cold and 0.494 at ff_hot (noise, extracted,
after `make merged`). The capacitor is far too small to filter at 100 kHz (with
the diode's 1/g_m its pole lies near 3 MHz), so the tail noise is unchanged at
0.428 nA/rtHz. The figure moves only because the carrier no longer rides on the
gate: the highest code's amplitude rises from 861 to 947 mV at ff_hot and the
sensitivity falls from 1.25 to 1.10 kHz/uA.

Kept, because it holds the carrier off the gate (row gate_ripple). Best figure
at ff_hot: 0.494 Hz/rtHz, missed.
