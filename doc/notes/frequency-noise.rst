Frequency-noise estimate and the mirror's gate
==============================================

The noise bench estimates the thermal frequency noise at 100 kHz offset and the
highest code as the power sum of two parts:

- the tank's noise at the carrier, from a .noise at the carrier across the coil
  with the core linearised at its bias point, through the tank formula (S_f =
  F k T R f0^2 / V0^2 with V0 the rms amplitude, from the cryogenic single-chip
  ESR detector paper in J. Magn. Reson. 2014, section 2), with the coil at 27 C
  and the tank loop's wiring at the die's temperature;
- the bias chain's noise at 100 kHz, as the tail current's noise density times
  the carrier's sensitivity to tail current.

The sensitivity comes from two transients with IREF 2.5 % below and above its
value, and the tail-current step from a copy of the bias mirror in the same deck
with its tail held at the core's mean source voltage. The same copy gives the
tail's noise at 100 kHz, and meas/post_noise.tcl splits it into flicker (every
source named 1overf) and thermal (the rest). fn_hz is the row's thermal figure,
and fn_flicker_hz is printed beside it for the datasheet.

Cause
-----

The old estimate read 0.100 Hz/rtHz at tt and 0.120 at ff_hot. It used the tank
formula with the peak amplitude, where the cited form holds with the rms one, so
it was a factor of 2 low in power. It took the coil at the die's temperature,
although the coil is off the die. It also left out the bias chain, which is the
larger part wherever the oscillator is current-limited, because the carrier
moves with the tail current.

Nearly all of the tail's noise comes from the diode XMD (2 um by 0.5 um at
20 uA), copied about 150 times into the tail. At tt the tail carries 0.381 nA/rtHz
of thermal and 3.71 nA/rtHz of flicker noise at 100 kHz, and XMD gives 99 % of
the thermal power.

The sensitivity is taken at the mirror's gate because that is where the diode's
noise enters: its channel noise is a current into the IREF node, so it moves the
core tail, the buffer tail and the detector's legs together, as an IREF step
does. Other ways of stepping the current give other figures at tt, on the design
before the gate capacitor:

=========================================================  ==================
Step                                                       Sensitivity at tt
=========================================================  ==================
ACODE 13 to 15 (also adds the new legs' capacitance at S)  about 1.9 kHz/uA [1]
80 uA drawn from S by a bench source (core tail alone)     0.91 kHz/uA
IREF 2.5 % either way, referred to the tail step           0.49 kHz/uA
=========================================================  ==================

[1] From the carriers at the two codes (501.298 and 500.870 MHz), not rerun here.
The current drawn from S was a netlist run of the noise deck at tt.

The IREF figure moves a lot between the corners (0.043 kHz/uA at ss_cold,
1.25 kHz/uA at ff_hot), which suggests that the core and buffer paths partly cancel.

The mirror's gate, which is also the IREF pin, carried the carrier: 124 mV peak
to peak against ground at ss_cold, most of it the die's VSS bounce, and 38, 38
and 40 mV against the die's VSS at tt, ss_cold and ff_hot (osc deck at the
highest code, extracted, before the fix, run with ngspice directly). The
highest code's amplitude sat about 11 % below its value with the gate decoupled
(985 against 1114 mV at ss_cold, 938 against 1045 mV at tt).

Fix
---

A 2 by 2 array of 30 um MIM units (7.3 pF) now sits between the mirror's gate and
VSS, above the mirror rows in layout/cinola_bias.tcl (block area 23,310 to
37,141 um2). Against the die's VSS the gate then swings 16.1, 15.7 and 18.0 mV
peak to peak at tt, ss_cold and ff_hot, which the new row gate_ripple holds
under 25 mV at ff_hot. The pin itself still follows the die's VSS bounce. The capacitor does not filter at
100 kHz, so the noise row is still missed at ff_hot.

=======  ======  =====  =======  =====  =====  ===========
Corner   fn_hz   fn_hz  Flicker  Tank   Bias   df/dI
         before  after  after    part   part   (kHz/uA)
=======  ======  =====  =======  =====  =====  ===========
tt       0.234   0.213  1.66     0.127  0.171  0.447
ss_cold  0.128   0.117  0.342    0.113  0.029  0.084
ff_hot   0.561   0.494  3.58     0.153  0.469  1.097
=======  ======  =====  =======  =====  =====  ===========

All figures are Hz/rtHz from the noise bench (`signoff sim signoff/cinola.toml
noise --corner C`) on the extracted core, bias mirror and detector. They are
estimates, because ngspice has no periodic noise analysis.

The capacitor costs the wake-up only after a supply ramp, when the 20 uA
reference must charge it before the enable edge (about 0.43 us at ss_cold): ramp
at ss_cold still reads READY at 271 ns and 2.1 % of settling error. From power-down
the gate is already charged, because IREF flows while PD is high. With the gate
held the highest code's amplitude rises by about 11 %, which costs margin on the
stress rows (core_oxide 1.905 V at ff_hot, buffer_oxide 1.913 V at ss_cold, both
against 1.98 V).

Open
----

Filtering at 100 kHz needs R C^2 large: with the 10 pF that the supply ramp can
charge in time, the resistor must be above about 15 Mohm to take the diode's gate
noise to a third, and its own noise makes a smaller one worse than none
(doc/attempts/frequency-noise-2.rst). A larger diode does not help the thermal
part, which is set by the diode's g_m at 20 uA and the mirror ratio, although it
would cut its flicker noise and the mismatch that XMD, a single 1 um2 device,
puts on every current. The route that met the row in a netlist run is a 10 Mohm
res_high_po with a bypass switch that holds the gate on the diode until a delayed
copy of EN opens it (doc/attempts/frequency-noise-4.rst, 0.240 Hz/rtHz at ff_hot). It is not drawn.
