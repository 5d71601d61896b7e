Controller arming on a stale FLAG
=================================

The controller counts FLAG highs only after the comparator has decided low once.
A hold node left high by an earlier scan reads high at every decision until it
drops, so a controller that arms on anything other than a real low decision can raise
READY on a stale reading, even with a dead tank.

Failure
-------

With CMPEN two cycles after EN, the controller armed on the first clock edge after
CMPEN, because the FLAG synchroniser still held its reset zeros (or the latch's
cleared state). The logic bench (benches/logic.tcl) has two cases in which the
comparator keeps deciding high from its first strobe, one with a dead tank and one
with a live tank. Both failed: READY rose at clock edge 13 in place of TIMEOUT at
edge 50 (dead tank) or READY near edge 26 (live tank). logic_bench read 2 failures.

First attempt: CMPEN passed through two more flops, so that the controller armed only
on a decision that had come through the synchroniser. The logic bench passed, but in
the whole-circuit top bench at tt FLAG never read low, so READY never rose (wake_time
1180 ns, the end of the run; the CI run of commit 16cc4e4). The top bench at tt shows
why. EN kicks the lowest-code tank to 19 mV and it grows by e in about 12.6 ns, so it
passes the threshold about 30 ns after EN, before the first strobe two cycles after
EN. The highest code grows several times faster still. The logic bench's tanks grew
from 1 mV by e in 12 to 25 ns, which hid this.

Fix
---

CMPEN now rises with the second stage of the reset synchroniser, one clock edge
before EN. The comparator's first decision therefore falls while EN is still low,
with the hold node clamped to VSS and the tank not started, and a working detector
decides low there at every code and corner however fast the tank then grows. A hold
node left high reads high at that decision, and the controller waits for a low one. A
two-stage copy of CMPEN beside the FLAG synchroniser marks the samples that hold a
decision taken with CMPEN high, and only those can arm the count. EN keeps its place
at the third edge after release, so the wake-up time is unchanged.

A first decision that cannot resolve must not count as low. With EN low the
threshold follower carries no current and DETT floats up to about 1.28 V (top at tt).
A clamped hold node (0 V) against it resolves low within 1 ns, but a stale node at
1.6 V leaves both input devices of the PMOS pair nearly off, so the latch does not
resolve in the half period. With the latch cleared while CMPEN was low, that
unresolved decision read as low and armed the count: with the clamp left out of the
detector (the detector_clamp patch), READY rose at 210.8 ns in place of 250.8 ns at
tt, 40 ns early. The comparator's latch is therefore preset while CMPEN is low
(SETB = NOR(OT, CMPENB), CLRB = NOT OP), so only a resolved low decision clears
FLAG, and an unresolved one reads high. How high a hold node can stand and still
read low at the first decision is set by the PMOS pair's headroom, not by DETT: the
comparator alone (bench cmp_first, schematic, DETT held at 1.273 V, DETP stepped by
50 mV; `make sim BENCH=cmp_first CORNER=...`, not part of CI because no row reads
it) reads low up to 0.80 V at tt, 0.45 V at ss_cold and 1.15 V at ff_hot, and high
from 0.85, 0.50 and 1.20 V. At ff_hot, DETT at 1.404 V, its level with EN low
there, gives the same 1.15 V. A stale node below those levels reads low and arms
the count; the clamp, not the controller, is what keeps the hold node clear.

With the preset latch, arming on any low sample once CMPEN is high behaves like
arming on the marked decisions in every case of the logic bench, because the
synchroniser holds the preset high by the time CMPEN rises. The marked decisions
are kept, so the arming does not rest on that timing.

The preset first loaded the comparator's outputs unequally (the NOR's 4 um PMOS on OT
against the inverter's 2 um on OP), which moved the trip so that top at tt raised
READY one cycle later, at 270.8 ns. The inverter's PMOS is now 4 um as well. With it
the detector bench at tt trips FLAG at 137.8 to 174.8 mV of tank amplitude over 16
samples, where the committed comparator gave 158.9 to 190.7 mV against the 200 mV
limit of live_tank_flag.

The logic bench now expects CMPEN at the second and EN at the third clock edge, and
its comparator model is preset while CMPEN is low. It has two more cases with tanks
as fast as the top bench showed: the lowest code kicked to 20 mV and growing by e in
10 ns, and the highest code kicked to 50 mV and growing by e in 1.5 ns. It reads 0
failures over HIGH_SAMPLES 4 to 8.

Runs with the final circuit (one `signoff sim` each, transistor level, hold node
starting at 1.6 V):

- top at tt: the first three decisions read low (the first with EN low), FLAG first
  reads high 102.7 ns after release and READY rises at 250.8 ns (settle 0.55 %);
- top at tt with the detector_clamp patch: FLAG never drops and READY never rises in
  the 1.2 us run, so wake_amplitude fails.

In the CI run of commit 49d3ef7 (extracted core, bias and detector) top woke at
250.8 ns (tt), 271.5 ns (ss_cold) and 270.7 ns (ff_hot), and the detector_clamp patch
read 100 % on wake_amplitude at every corner. With the coil open and the hold node
at 1.6 V the same patch ends in TIMEOUT, because that node never resolves low at
the first decision. A lower stale level does raise READY, as the next section shows.

An open coil with the clamp left out
------------------------------------

Without the clamp a stale hold node raises READY on an open coil when two things
hold. The first decision must read the node low, so that the count arms, and after
EN the node must stay above DETT for six decisions while the 8 uA bleed lowers it
(by about 0.06 V a clock period at ff_hot). A higher node stays up longer, so the
worst case lies just below the level where the first decision flips.

What was wrong
~~~~~~~~~~~~~~

The dead bench started the hold node at 1.6 V only, and the lower levels tried by
hand with the patch (0.75 and 0.83 V at tt, 0.98, 1.10 and 1.15 V at ff_hot) all
timed out. The highest of them came from cmp_first, whose 50 mV steps put the flip
at ff_hot between 1.15 and 1.20 V, and a false READY was estimated to need about
1.19 V, one decision more than 1.15 V gave. This note and the pending reason
concluded that the missing clamp could not raise READY on an open coil. In the
whole circuit the first decision at ff_hot reads low up to 1.19 V (DETT floats to
about 1.45 V in these runs, and near the flip the decision resolves up to 10 ns into
the evaluation, as late as the edge that samples it), so the tried levels stopped
about 50 mV short of the flip. Runs with the patch at ff_hot (the deck that signoff
writes for dead, with the level set by hand and cut to 300 ns, extracted core, bias
and patched detector, one ngspice run each, without KLU or signoff's .spiceinit):

================  ===============================  ===================
Hold node         First decision                   READY after release
================  ===============================  ===================
1.150, 1.160 V    low, resolved by 69.5 ns         none in the run
1.165 to 1.180 V  low, resolved by 69.5 ns         210.6 ns
1.190 V           low, resolved at the 70 ns edge  210.6 ns
1.200 V           unresolved at the edge, high     none in the run
================  ===============================  ===================

Bench
~~~~~

The dead bench (benches/dead.sp) now finds the flip at each corner from its own
short runs, which stop at 71 ns, just after the edge that samples the first
decision. A level reads low when FLAG is below half the supply there. The first
short run starts from 1.6 V. If that reads low, nothing flips in the range and the
macro wakes from 1.6 V. Otherwise the interval from 0 to 1.6 V is halved eight
times, which gives the highest level that reads low (first_low_v) to 6.25 mV, and
the macro wakes from 6.25 mV and 12.5 mV below it. The second level is there
because at first_low_v itself the decision can resolve after the sampling edge.
At ff_hot with the patch, 1.2 V reads low at 71 ns in the bench, but the 300 ns run
from 1.2 V above kept FLAG high through the edge and did not arm. The bench
prints every first decision, first_low_v and each wake-up level (hold_v).
meas/post_dead.tcl takes the earliest READY and the latest TIMEOUT over the
wake-ups.

Nothing oscillates with the coil open, so the wake-ups take steps of up to 2 ns
with KLU in place of 50 ps. The step is then set by the supply ringing after each
clock edge (about 100 points a clock period), so a larger limit gains nothing. The
whole bench with the patch at ff_hot, run again with 50 ps steps in the short runs
and the wake-ups (one ngspice run of the deck that signoff wrote), read every
search level alike, found first_low_v at 1.2 V and raised READY at 210.68 ns from
both levels, against 210.67 and 210.65 ns with 2 ns steps. With the clamp at tt the
former bench (50 ps, from 1.6 V) timed out at 990.86 ns and the new one at
990.85 ns. KLU in place of the default solver cuts the clamped bench at ff_hot from
90.8 to 68.8 CPU seconds (one ngspice run each of the deck that signoff wrote), with
the same first decision and TIMEOUT at 990.70 ns in both.

Runs of the new bench (`signoff sim signoff/cinola.toml dead --corner ...`,
extracted core, bias and detector; the patched detector in a copy of the project
with tests/faults/detector_clamp.patch applied and rebuilt):

========  ========  ===========  ===============  ========  ==========
Detector  Corner    first_low_v  Levels           ready_ns  timeout_ns
========  ========  ===========  ===============  ========  ==========
clamped   tt        1.6 V        1.6 V            none      990.85
clamped   ss_cold   1.6 V        1.6 V            none      991.56
clamped   ff_hot    1.6 V        1.6 V            none      990.70
patched   tt        0.81875 V    0.8125, 0.80625  none      990.85
patched   ss_cold   0.4875 V     0.48125, 0.475   none      991.55
patched   ff_hot    1.2 V        1.19375, 1.1875  210.65    none
========  ========  ===========  ===============  ========  ==========

"none" means the output never rose in the 1.2 us run, which the bench reports as
1179.85 ns. With the clamp the hold node is held at VSS through power-down whatever
its starting level, so the first decision reads low from 1.6 V, READY never rises
and TIMEOUT comes at 991 ns. The clamped detector from the patched detector's worst level gives the
same: ff_hot from 1.1875 V (the dead deck with the level set by hand, one ngspice
run) times out at 990.70 ns and READY never rises.

With the clamp one corner costs 83 to 97 CPU seconds (one short run and one
wake-up, the user time of `signoff sim`, of which about 13 s is signoff's own
preparation), where the former bench took 203 s at tt. With the patch, nine short
runs and two wake-ups, it costs 155 s at ff_hot, 166 s at ss_cold and 206 s at tt.

With the patch the count arms from a stale level just below the flip and READY
rises 230.65 ns after release at ff_hot (the CI run of commit 22d0d6c, with the
detector legs of doc/notes/detector-settled-reading.rst), so detector_clamp_dead is
caught on dead_tank_ready. The controller cannot tell a stale high reading from a live one
once a first decision has read low, so the clamp is the only guard against a false
READY from a stale hold node.
