Buffer pins swing unequally
===========================

At typical and the lowest code the buffer gave 149 mV at OUTN but 127 mV at
OUTP (Fourier of the pin voltages, osc circuit), and 108 mV at the PLL's 50 ohm
behind OUTP, close to the 100 mV of the function row. The whole-circuit top
bench read 107 to 111 mV over the three corners.

Cause: the pair is driven from one side. Its tail node follows the driven gate
with about 0.15 V at the carrier, and that swing pushes carrier current into the
tail's junction and wiring capacitance (about 1 pF with the mirror drains behind
the triode enable switches). That current is missing from the quiet side's
output.

A mirror at four times the current density, with a quarter of the drain area,
gained only 1 mV. What fixed it is a 1.2 pF MIM from the driven gate to the
tail (CN), which supplies the tail's capacitive current from the input instead
of from the quiet device. In the same run the weaker pin rose from 108 mV to
127 mV and the other stayed at 134 mV. The driven gate's peak gate-source
voltage at the highest code fell from 2.01 V to 1.51 V at ss_cold, because the
tail now follows the gate more closely.

CN left the buffer when its gates moved to 0.62 VDD and the pair grew to
450 um (doc/notes/operating-range.rst). Without it OUTP again read less than
OUTN, 91 against 113 mV at ff_hot with IREF 15 uA on the oscillator circuit.
A 2 pF capacitor from OUTN to the quiet gate (CX) now does the same job from
the other side: the quiet gate swings against the driven one, so the quiet
device's current moves as much as the driven one's. With it the two pins read
116 and 130 mV there (top, extracted core, bias and detector: 116.4 mV on the
weaker pin), and the loop it closes is kept from ringing below the carrier
(doc/notes/buffer-cross-coupling.rst).
