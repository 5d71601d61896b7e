Tank amplitude at the highest code
==================================

The plan expected about 1.1 V at the highest code, where M1's gate peaks reach
its saturation-triode edge. The osc bench reads 1.37 to 1.48 V over the three
corners (schematic). With the lowest code sized for a margin of 1.8 at ff_hot
the lowest-code amplitude is 386 to 456 mV, and the tail's 4.75 to 1 range then
carries the tank well past the plan's figure before the tail's own headroom at
S limits it.

What follows from it, and what was checked:

- M1's gate-to-drain voltage at the LG trough is the worst oxide stress of the
  core. VCM was raised from 2/3 to 3/4 of VDD so that it stays under 1.98 V;
  osc.m1_oxide_v reads 1.75 to 1.79 V (row core_oxide).
- The trim switches are 5 V devices and read at most 3.1 V gate to terminal
  (row trim_switch_oxide).
- The detector bench covers 200 mV to 1.1 V, as the plan's table does. The
  readings above 1.1 V, up to the real highest-code amplitude, are not
  covered by any bench yet; at 1.62 V the peak follower would have too little
  headroom there.
- The detector's peak follower is overstressed. At the LG trough its gate sits
  about 2A - V_GS below its source, which the hold capacitor keeps near the
  last peak, so it stays under 1.98 V only up to about 1.2 V of tank
  amplitude. osc.det_oxide_v reads 2.13 V at ss_cold, 2.22 V at tt and
  2.31 V at ff_hot (row detector_oxide, pending). No fix has been tried yet.
  Either a lower highest-code amplitude or an input divider ahead of the
  followers, with the reading scaled back, would remove it; both change the
  detector's error budget, so they belong to the detector's next revision.
- The amplitude ratio (a stretch row) reads 3.25 to 3.55 against 4.
