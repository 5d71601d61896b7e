Attempt 5 on the PLL pins at the low ends: PMOS sources beside the loads
=========================================================================

Rows: range_iref_pll and range_coil_pll, against buffer_oxide (see attempt 1).

Tried: attempt 4 with PMOS mirrors in place of the ideal sources: a diode of
2 um fed from an ideal current that follows IREF, outputs 100 times wider (200
at L 0.15 um too), an ideal 2 pF capacitor from their gates to VDD, and 1 mA
more tail. Same runs and conditions as attempt 4.

Reached: L 0.5 um at 50 % of the DC, 104.3 mV with IREF 15 uA and the pair at
1.99 V; at 70 %, 97.9 mV and 1.84 V. L 0.15 um at 60 and 75 %: 98.7 to
100.4 mV and 1.91 to 1.99 V.

Why it fails: at ff_hot the outputs then sit within about 0.3 V of VDD, so the
PMOS sources leave saturation and shunt the load resistors; each step that lifts
the outputs at ss_cold takes swing at ff_hot. The DC drop that collapses the
outputs is the tail times the load at ss_cold with IREF 25 % high, and the swing
the low ends lack is the tail at ff_hot with IREF 25 % low, so a tail that does
not follow IREF would remove the conflict; it needs a reference of its own and
its start-up shown, and is left for a later revision.
