Attempt 6 on the PLL pins at the low ends: lower gate bias, cross-coupled pair
==============================================================================

Rows: range_iref_pll and range_coil_pll, against buffer_oxide (see attempt 1).

Cause taken up: the stress is the driven gate's peak against its drain's
lowest point, and the gate sat at LR, three quarters of VDD, for no reason of
its own. The pair needs only its V_GS and the tail mirror's headroom below the
gate. The weak pin at the low end is OUTP, the drain of the quiet device,
because the tail node follows the driven gate and its capacitance takes part
of the signal current.

Tried, one change at a time on the oscillator circuit (osc and a scratch deck
with the same fixture, extracted core, bias and detector, the buffer netlist
changed by hand), then as cells/cinola_buf.sch:

- Gates at 0.6 VDD from an ideal source: 1.80 to 1.65 V at ss_cold, no gain at
  ff_hot (77 mV on OUTP).
- Attempt 1's input network (4.2 pF, 450 um, no CN) at 0.6 VDD: 91 mV, 2.03 V.
- 181 ohm loads: 88 mV, 1.88 V.
- A 600 ohm resistor from the tail to VSS: 97 to 100 mV, and the pins further
  apart (OUTN 121 to 126 mV).
- A 2 pF capacitor from OUTN to the quiet gate (CX): 103 mV on its own, and
  with the tail resistor and 181 ohm loads 119 mV at 1.92 V. With the reference
  gate's bias resistor at 12.8 kohm this loop rang at a few MHz for 300 ns
  with the tank dead and both pins terminated; at 1.9 kohm it settled.
- The gate bias taken from VTHN (0.6 VDD, no current drawn): the pair takes
  gate charge at EN that returns only through VTHN's 10 kohm source, and the
  carrier drifted 182 ppm at ss_cold after READY (top), against 50.
- A divider from LR switched by EN: no drift, but the gates start at LR when EN
  rises and the first highest-code periods put 1.98 V on the pair.
- The gates at 0.6 VDD from dividers of the buffer's own: 117.3 mV at ff_hot
  with IREF 15 uA and 146.4 mV with Q 20 (top), 1.88 V; but 103.1 mV at
  ss_cold with IREF 15 uA (top), where the tail mirror works in triode and the
  pins split 103 and 146 mV, and the cross-coupling rang at 90 MHz with OUTN
  unterminated (doc/notes/buffer-cross-coupling.rst).

Kept: the gates at 0.62 VDD from a 2 Mohm divider that holds them in
power-down and a 5.8 kohm and 9.5 kohm divider switched in by EN, 4.2 pF
coupling, 450 um pair, CX 2 pF with 200 ohm to the reference gate, 8 pF on the
bias node, a 580 ohm tail resistor switched by EN and 158 ohm loads.

Reached (one `signoff sim` each, extracted core, bias and detector): on the
oscillator circuit 112 mV at ff_hot with IREF 15 uA, 137.5 mV with Q 20 and
107 mV at ss_cold with IREF 15 uA; buffer_oxide 1.91 V at ss_cold (osc).
Both rows are met; the CI run's figures are in the README.
