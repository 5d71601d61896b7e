Detector reading once settled
=============================

The peak follower M1 carries the bleed current between the tank's peaks, and the
replica follower M5 carries the replica current, so the reading's offset follows
the ratio of the two currents. Both come from the bias mirror as fingers of one
shape, W 2 by L 2 um, in one row mirrored about the bleed finger: one for the
bleed (8.2 uA at tt) and six each for the replica and the threshold follower
(47.6 uA). A common change of all three currents, from IREF or from the mirror's
diode, leaves the reading where it is. CCOMP, a 3.65 um MIM from GATE to ENB,
returns the charge that M1's channel leaves on GATE when it turns off at EN, so the
reading is settled from the first decisions after a wake-up. DETP - DETN reads
0.66 times the tank amplitude, LG's peak about its mean.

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
  into their own row of 2 um long fingers. The ratio went from 5.1 to 6, which
  raises the low end of the reading by about 7 mV. The three currents move by
  +/-4 % over the corners together, and the ratio of replica to bleed, 5.8 at
  their working drain voltages, stays within 2.6 % (a DC deck outside the
  project, extracted bias mirror).
- A first cut with 4 um fingers (2, 12 and 12) spread the reading no less
  (sigma at 200 mV 1.65 against 1.68 % with 2 um fingers, 16 samples, schematic
  bias mirror and detector), because the followers' own mismatch sets it. Its 208 um2 of gate,
  whose drains rise from 0 V when the detector's switches close at EN, raised the
  mirror's gate by 10.5 mV 100 ns after EN against 7.5 mV with the former legs,
  and top at ff_hot showed 15.1 ppm of carrier drift after READY against 5.6 ppm.
  The 2 um fingers give 8.2 mV at 100 ns (the same deck, extracted, tt).
- CCOMP was sized from an ideal capacitor on the schematic (30 fF left GATE
  within -2 to +3 mV of VTHN) and drawn at 3.65 um, 29 fF at tt with 4 fF of
  wiring from GATE to ENB. A 3.9 um unit left ss_cold 4 mV low 100 ns after EN.
- The scale was fitted on settled readings at 200 mV, 300 mV, 500 mV, 800 mV and
  1.1 V at three corners (det_settled's circuit at five amplitudes, a deck outside
  the project, extracted), which run from 0.645 to 0.682 times the amplitude.
  0.66 puts them within -2.3 and +3.3 %.

Results
-------

On the extracted detector and bias mirror, before on commit 1ae3b7d and after on
commit 90746fa (signoff sim of det, det_settled and osc):

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - settled, 200 mV, mean less and plus three sigma (16 samples)
     - -11.3 to 0.1 %
     - -4.0 to 5.0 %
   * - settled, 300 mV, mean less and plus three sigma
     - -10.2 to -2.3 %
     - -4.6 to 1.6 %
   * - settled, worse of 200 and 300 mV, nominal tt, ss_cold, ff_hot
     - -6.3, -3.8, -9.0 %
     - -1.5, -1.4, 2.3 %
   * - det bench, 130 to 150 ns after EN, 16 samples (detector_error)
     - 1.7 to 4.7 %
     - 2.1 to 4.1 %
   * - trip, 16 samples at tt and at ff_hot
     - 122 to 165 mV, 117 to 170 mV
     - 138 to 164 mV, 117 to 155 mV

In the oscillator
-----------------

The reading in the oscillator, against LG's peak about its mean, was run at every
code and corner with ``make detector-codes`` (det_place, extracted core, bias mirror
and detector, trim found at ACODE 0 and held, as in osc). osc holds the two ends in
CI (row detector_in_place), and its figures at codes 0 and 15 agree with these.

.. list-table::
   :header-rows: 1

   * - ACODE
     - tt
     - ss_cold
     - ff_hot
   * - 0
     - -2.1 %
     - -2.2 %
     - -3.3 %
   * - 1
     - -1.3 %
     - -1.5 %
     - -2.4 %
   * - 2
     - -0.7 %
     - -0.9 %
     - -1.9 %
   * - 3
     - -0.1 %
     - -0.1 %
     - -1.8 %
   * - 4
     - 0.4 %
     - 0.5 %
     - -1.6 %
   * - 5
     - 0.8 %
     - 1.1 %
     - -1.2 %
   * - 6
     - 1.4 %
     - 1.6 %
     - -0.4 %
   * - 7
     - 1.9 %
     - 2.0 %
     - 0.2 %
   * - 8
     - 2.5 %
     - 2.7 %
     - 0.6 %
   * - 9
     - 2.9 %
     - 3.3 %
     - 0.9 %
   * - 10
     - 3.2 %
     - 4.0 %
     - 1.2 %
   * - 11
     - 3.8 %
     - 4.8 %
     - 1.7 %
   * - 12
     - 4.3 %
     - 5.2 %
     - 2.1 %
   * - 13
     - 4.9 %
     - 5.3 %
     - 2.6 %
   * - 14
     - 5.2 %
     - 5.3 %
     - 2.9 %
   * - 15
     - 5.3 %
     - 5.6 %
     - 3.3 %

The top codes read about 3 % higher than the det bench does at the same amplitude
with a sine. LG's peaks are also sharper than its troughs there, so half its
peak-to-peak swing is 5.1 % below its peak about the mean at tt and code 15.
Against half the swing the reading is +10.9 % at tt and +12.1 % at ss_cold at
code 15, and over 10 % from code 13 at tt and code 11 at ss_cold (swing_pct in
the same runs; +8.6 % at ff_hot). The detector follows GATE's peak about its
mean, and the amplitude rows state the tank amplitude as LG's peak about its
mean, so that is the measure the rows use.
