Detector range and its input
============================

The detector read 200 mV to 1.1 V while the highest code made up to 1.48 V, and
there the peak follower saw 2.13 to 2.31 V of gate oxide stress. At the LG
trough its gate falls to VTHN - A while its source holds the last peak and its
drain sits at VDD. Its input coupling also settled in 1.7 us, so a wake-up
straight after power-on read from a gate still far from its bias.

The design now has a capacitive divider ahead of the followers (C1, ten 12 um
units, from LG to GATE, and CD, three units, from GATE to LR, so the divider
closes across the coil and not through a supply), VTHN at 0.6 VDD, and a
transmission gate that holds GATE at VTHN in power-down. DETP - DETN reads the
tank amplitude times 0.66, a scale fitted on settled readings
(doc/notes/detector-settled-reading.rst).

Attempts, in order (det, schematic, tt unless named):

1. Divider of 0.49 with VTHN at 0.9 V. The reading's offset from the replica
   does not scale with the divider, so the error at the bottom of the range
   doubled: 42 % at 173 mV and 9 % at 346 mV of tank amplitude. Dropped.
2. Divider of 0.75 with VTHN at 0.6 VDD, which keeps the follower inside
   1.98 V both at the trough (gate to drain, VDD - VTHN + kA) and at the peak
   (headroom at 1.62 V). The error was 15 to 27 % at 173 mV over the corners
   and at most 7.3 % above 300 mV.
3. Replica and threshold followers widened from 22 to 44 um, which brings the
   reading's intercept to zero, and the reading's scale taken as the fitted
   0.68 in place of the capacitor ratio (fitted then on readings taken before
   the detector had settled). The error is at most 2.4 % from
   200 mV to 1.1 V at the three corners, and 6.8 % after 16 mismatch samples.
   The trip point over the samples spread from 102 to 193 mV, so the
   comparator's input pair went from 2 um by 0.3 um to 8 um by 0.5 um, which
   gives 128 to 171 mV.

Three faults were met on the way:

- Holding GATE while a large swing is on it pumps its DC level (-114 mV with
  a PMOS switch alone, +80 mV with a transmission gate), and it then relaxes
  over 0.4 us. In the macro the tank is quiet while the hold is on, so the det
  bench now keeps it quiet too, as at a wake-up.
- Held on CMPEN, the gate loaded the tank for the first 40 ns of a wake-up and
  took the start-up margin at ff_hot from 1.81 to 1.21 (startup, schematic).
  The hold now follows EN, so it is open whenever the core runs.
- With DETP clamped while CMPEN was low, a highest-code wake-up that reached
  full amplitude within those 40 ns put 2.10 V on the follower's gate oxide
  (osc, extracted, Q 45 and IREF 25 % high). The clamp, the follower's drain
  switch, the bleed and the replica and threshold currents now follow EN, so
  the hold node tracks the tank from the enable edge and the stress stays at
  1.67 V or less.

The hold-node clamp was planted out as a fault (tests/faults/detector_clamp.patch).
With a live coil the wake-up reads the same: the lowest-code tank settles within
about 150 ns of EN and READY cannot rise before about 250 ns, so a stale hold node
does not move READY (top with the patch, extracted: settle 0.5 to 3.2 %). With the
coil open the stale reading raises READY 251 ns after release where the macro
should time out at 991 ns (dead, extracted, tt). The dead bench now carries that
case as two rows. Both findings describe the comparator before its latch was preset
while CMPEN is low. With the preset the patch fails every live wake-up, and with the
coil open READY rises early only from a stale level just below the one at which the
first decision flips, which the dead bench searches for (doc/notes/controller-arming.rst).
