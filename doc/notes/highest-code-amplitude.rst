Tank amplitude at the highest code
==================================

Above the lowest code the oscillator is current-limited, so the amplitude grows
with the tail current and with the coil's parallel resistance. With the first
tail range (I_LSB = 265 uA, 4.75 to 1) the highest code gave 1.37 to 1.48 V on
the specification's coil, and 1.70 V with a coil of Q 45. There M1's gate to
drain reached 2.02 V and the detector's peak follower 2.53 V.

The highest code is now bounded by the tail range rather than by M1's
saturation. The binary legs are 6, 12, 24 and 48 diode fingers (I_LSB about
120 uA) on a base of 72, so the highest code draws about 3.0 mA against
1.35 mA at the lowest. The amplitude compresses strongly as the tail grows, so
even 2.5 mA gave 1.1 to 1.3 V with a coil of Q 45 (osc, schematic, IREF 10 uA,
Q 45). The bound was set by the oxide rows at the highest code with a coil of
Q 45, IREF 25 % high and 0.1 ohm of loop wiring, every corner.

Figures on the extracted blocks (osc):

- Specification's coil and IREF: 823 to 940 mV at the highest code.
- Q 45, IREF 25 % high: 1.40 to 1.50 V. M1 reads at most 1.76 V, the buffer's
  input 1.84 V, the detector's peak follower 1.67 V (all against 1.98 V) and
  the bank switches 2.98 V (against 5 V), with no terminal below -0.24 V.

The amplitude ratio, a stretch row, falls to about 2.1. We keep the oxide rows
ahead of it.
