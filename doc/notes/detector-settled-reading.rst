Detector reading once settled
=============================

The peak follower M1 carries the bleed current between the tank's peaks, and the
replica follower M5 carries the replica current, so the reading's offset follows
the ratio of the two currents. Both come from the bias mirror as fingers of one
shape, W 2 by L 4 um, in one common-centroid row: two for the bleed (9 uA at tt)
and twelve each for the replica and the threshold follower (52.5 uA). A common
change of all three currents, from IREF or from the mirror's diode, leaves the
reading where it is. CCOMP, a 3.65 um MIM from GATE to ENB, returns the charge
that M1's channel leaves on GATE when it turns off at EN, so the reading is
settled from the first decisions after a wake-up. DETP - DETN reads 0.66 times
the tank amplitude, LG's peak about its mean.

Failure
-------

Read 1.43 to 1.53 us after a first enable from power-down (det_settled, extracted
detector and bias mirror, schematic comparator, commit 1ae3b7d), the reading was
5.7 % low at 200 mV and 6.3 % low at 300 mV at tt, and 9.0 % low at 300 mV at
ff_hot. Over 16 samples the mean less three sigma was -11.3 % at 200 mV and
-10.2 % at 300 mV, against the specification's 10 %. The worst sample read
-8.4 %, so a row that held each sample alone would have passed with these draws.
The rows take the mean and three sigma of the samples for that reason.

The det bench did not show this, because it read each amplitude 130 to 150 ns
after EN. GATE then still stood 8 to 14 mV above VTHN over the corners at 200 mV,
and at tt the reading there was 5.8 % above its settled value (decks outside the
project, the same netlists).

Cause
-----

- The bleed came from one 0.8 um by 0.5 um device mirrored from the 2 um diode.
  It read 6.6 to 8.7 uA over the samples, and the replica, from two 2 um fingers,
  read 35.6 to 43.0 uA. With ideal sources on the extracted detector at tt, a
  bleed 10 % high moved the reading at 200 mV by -4.6 mV, a replica 10 % high by
  +4.6 mV, and both together by nothing.
- In power-down M1 sits fully on, its drain pulled to DETP at 0 V while GATE is
  held at VTHN. At EN its drain rises to VDD, DETP to its working level, and M1
  turns nearly off. The charge of its inversion channel, about 44 fC, stays on
  GATE (4 pF) and leaves through R1 with a time constant of 0.47 us. With M1's
  drain switch held on, the step fell from 11 to 2.4 mV at tt (schematic).
  Hold switches MH and MHN of 1 um in place of 10 and 5 um changed nothing.
- The scale, 0.68, had been fitted on readings that had not settled.

Fix
---

- The bleed, replica and threshold sinks were moved out of the L = 0.5 um array
  into their own row of 4 um long fingers, B in the middle and R and T
  alternating outwards. The ratio went from 5.1 to 6, which raises the low end of
  the reading by about 7 mV. With these fingers the three currents move by
  +/-10 % over the corners together, and the ratio stays within 0.6 % with equal
  drain voltages (a DC deck outside the project, extracted bias mirror).
- CCOMP was sized from an ideal capacitor on the schematic (30 fF left GATE
  within -2 to +3 mV of VTHN) and drawn at 3.65 um, 29 fF at tt with 4 fF of
  wiring from GATE to ENB. A 3.9 um unit left ss_cold 4 mV low 100 ns after EN.
- The scale was fitted on settled readings at 200 mV, 300 mV, 500 mV, 800 mV and
  1.1 V at three corners (det_settled's circuit at five amplitudes, a deck outside
  the project, extracted), which run from 0.646 to 0.681 times the amplitude.
  0.66 puts them within -2.1 and +3.1 %.

Results
-------

On the extracted detector and bias mirror (signoff sim of det, det_settled and
osc on commit b55d17e):

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - settled, 200 mV, mean less and plus three sigma (16 samples)
     - -11.3 to 0.1 %
     - -3.4 to 4.7 %
   * - settled, 300 mV, mean less and plus three sigma
     - -10.2 to -2.3 %
     - -4.1 to 1.3 %
   * - settled, worse of 200 and 300 mV, nominal tt, ss_cold, ff_hot
     - -6.3, -3.8, -9.0 %
     - -1.5, -1.6, 2.8 %
   * - det bench, 130 to 150 ns after EN, 16 samples (detector_error)
     - 1.7 to 4.7 %
     - 2.1 to 3.1 %
   * - trip, 16 samples at tt and at ff_hot
     - 122 to 165 mV, 117 to 170 mV
     - 133 to 159 mV, 117 to 149 mV

In the oscillator
-----------------

The reading in the oscillator, against LG's peak about its mean, was run at every
code and corner with ``make detector-codes`` (det_place, extracted core, bias mirror
and detector, commit bfae22e). osc holds the two ends in CI (row detector_in_place).

.. list-table::
   :header-rows: 1

   * - ACODE
     - tt
     - ss_cold
     - ff_hot
   * - 0
     - -2.1 %
     - -2.3 %
     - -3.1 %
   * - 1
     - -1.1 %
     - -1.2 %
     - -1.9 %
   * - 2
     - -0.4 %
     - -0.7 %
     - -2.5 %
   * - 3
     - 0.4 %
     - 0.3 %
     - -1.6 %
   * - 4
     - 0.6 %
     - 1.0 %
     - -0.9 %
   * - 5
     - 1.1 %
     - 1.7 %
     - -0.6 %
   * - 6
     - 1.0 %
     - 2.1 %
     - -0.3 %
   * - 7
     - 1.7 %
     - 2.3 %
     - 0.1 %
   * - 8
     - 2.2 %
     - 3.0 %
     - 0.5 %
   * - 9
     - 3.0 %
     - 3.5 %
     - 0.9 %
   * - 10
     - 3.1 %
     - 3.9 %
     - 1.3 %
   * - 11
     - 3.7 %
     - 4.7 %
     - 2.0 %
   * - 12
     - 4.5 %
     - 5.3 %
     - 2.5 %
   * - 13
     - 4.7 %
     - 5.9 %
     - 2.7 %
   * - 14
     - 4.6 %
     - 5.9 %
     - 2.7 %
   * - 15
     - 5.0 %
     - 5.8 %
     - 3.1 %

The top codes read about 3 % higher than the det bench does at the same amplitude
with a sine. LG's peaks are also sharper than its troughs there, so half its
peak-to-peak swing is 5.8 % below its peak about the mean at tt and code 15.
Against half the swing the reading is +11.5 % at tt and +12.5 % at ss_cold at
code 15, and over 10 % from code 13 at tt and code 11 at ss_cold (swing_pct in
the same runs; +8.8 % at ff_hot). The detector follows GATE's peak about its
mean, and the amplitude rows state the tank amplitude as LG's peak about its
mean, so that is the measure the rows use.
