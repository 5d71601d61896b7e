Comparator trip at ff_hot
=========================

FLAG rises once DETP - DETN, the reading, passes DETT - DETN, which the threshold
follower holds at VTHP - VTHN (100 mV) less the follower mismatch. The trip rows
(dead_tank_flag, live_tank_flag) read the LG amplitude at that point on a slow ramp
from zero. The window for it is narrow in reading terms, because at zero amplitude
the reading is already 44 to 74 mV over the corners and samples (the replica is
scaled to cancel the conduction-angle term above 200 mV). The follower also conducts
only near the peaks at low amplitude, so the reading rises by about 0.5 mV for each
mV of amplitude near the trip against 0.66 above 200 mV. Every millivolt of
comparator offset therefore moves the trip by about 2 mV of amplitude.

Failure
-------

Mismatch was drawn at tt alone. The same 16 seeds at ff_hot (det,
extracted detector, `signoff sim signoff/cinola.toml det --corner ff_hot
--samples 16`) gave 165.0 to 207.6 mV, over live_tank_flag's 200 mV at seed 9.
At tt the samples gave 137.8 to 174.8 mV and at ss_cold 138.8 to 165.0 mV.

The reading crosses DETT - DETN near 145 mV of amplitude at every corner. The rest
is comparator offset. Averaged over the 2 ns before FLAG rises, DETP - DETT was
2.7 mV at ss_cold, 6.0 mV at tt and 12.5 mV at ff_hot (nominal runs of the same
deck with DETT saved), and 25.0 mV at ff_hot seed 9.

Cause
-----

The systematic part of the offset is kickback. At each strobe the PMOS input pair
(8 um by 0.5 um) turns on and draws its channel charge from both gates. DETT is
held by its follower and recovers at once. DETP is the hold capacitor C2 (3.4 pF),
whose follower is off between LG peaks, so it stays about 10 mV low through the
decision. The comparator alone (a deck outside the project, DETP and DETT each
through 1.5 kohm, schematic, nominal) showed an offset of 9.1 mV at ff_hot with
3.4 pF on DETP alone, 0.08 mV with 3.4 pF on both inputs or on neither, and 1.5 mV
at tt. The
channel charge is largest at ff_hot (1.98 V, fast PMOS), which is why the offset
grew there. Over 16 seeds of that deck at ff_hot the offset spread from 1 to 16 mV.

Fix
---

cinola_cmp has CT, four 20.5 um cap_mim_m3_1 units from DETT to VSS, the same as C2.
The pair's gate charge then moves both inputs alike. The threshold stays at 100 mV.
At ff_hot it now sits about midway, in reading terms, between the zero-amplitude
reading (70 mV nominal, 77 mV worst sample) and the reading at live_tank_flag's
200 mV (about 126 mV on the ramp).

det with CT, extracted detector, 16 samples at each corner:

.. list-table::
   :header-rows: 1

   * - Corner
     - trip_mv nominal
     - trip_mv over samples
     - err_pct over samples
   * - tt
     - 153.7 mV
     - 132.5 to 169.5 mV
     - 1.7 to 6.2 %
   * - ss_cold
     - 154.3 mV
     - 138.8 to 165.0 mV
     - 1.4 to 6.0 %
   * - ff_hot
     - 143.8 mV
     - 117.2 to 170.3 mV
     - 3.6 to 7.5 %

A threshold of 85 mV without CT still gave 133.1 to 181.0 mV at ff_hot. Putting the
ff_hot trip at 120 mV, midway between zero and 60 % of the lowest-code amplitude
there (396 mV on osc), would take a threshold near 90 mV with CT. That leaves only
about 10 mV of reading between a dead tank's worst sample and the threshold at
ff_hot, so it was not taken.

With EN low DETT floats up to about 1.27 V, and from that level CT needs about 40 ns
at the 40 uA of ITHR to come down after EN (estimated from the charge). This can
only delay FLAG. With CT, top at tt read ready_ns 270.84, settle_pct 0.252 and
pll_mv 158.71, as before. At ff_hot, where the offset has gone, READY came one
clock earlier than in the last CI run (ready_ns 270.67, settle_pct 0.062, and
310.67 ns with IREF 15 uA or a coil of Q 20). dead at ff_hot never raised READY
in its 1180 ns run and timed out at 990.69 ns.

Both trip rows now have copies at ff_hot with 16 samples (dead_tank_flag_fast,
live_tank_flag_fast).

Run time
--------

One det run takes about 22 s of user CPU (ff_hot nominal, 43181 accepted time
points at the 0.05 ns step), so the 16 samples at ff_hot add about 6 CPU minutes.
Two shorter decks were tried and not kept:

- The ramp as a second transient from power-down at a 0.1 ns step took 16.5 s.
  The step figures were unchanged to the last digit, but trip_mv moved one strobe
  (about 5.5 mV) lower at tt and ss_cold nominal and at both ends of the ff_hot
  samples. The follower's gate starts the ramp a few millivolts higher after a
  settled power-down than after the 1.1 V step. At tt a 0.05 ns step in that second
  run tripped at the same strobe, so the move comes from the start state.
- A 0.1 ns step over the whole run took 12.0 s but moved headroom_mv by 2.9 mV and
  err_pct by 0.035 %.
