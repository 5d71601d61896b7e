Supply current read low after wake-up
=====================================

The first supply run at typical read 7.0 mA at the highest code, although the
core tail alone carried 4.4 mA and the buffer pair 5.8 mA.

Cause: the bench's PLL input was AC-coupled through 10 nF. Before wake-up each
coupling capacitor charges to VDD through the idle load resistor, and afterwards
it discharges into the buffer through the PLL's 50 ohm with a time constant of
about 2.5 us. For the whole of a 1 us run part of the buffer current came from
those capacitors instead of from VDD. The buffer outputs' DC, and through it the
carrier frequency, drifted over the same time.

Fix: the coupling capacitor of the PLL input model is 100 pF (3.2 ohm at the
carrier, 25 ns time constant). This is a bench fault; the circuit did not change.
