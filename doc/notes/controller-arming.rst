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
read 100 % on wake_amplitude at every corner. With the coil open the same patch now
ends in TIMEOUT, because the stale node never resolves low, so the fault entry against
dead_tank_ready (detector_clamp_dead) is no longer caught. It stays listed in
signoff/pending; the design is not made to misbehave on a dead tank to catch it.

An open coil with the clamp left out
------------------------------------

The dead bench starts the hold node at 1.6 V. Whether some other stale level, one
that the first decision reads as low, would let the clamp patch raise READY on an
open coil was tried with the patch applied to a copy of the project (dead,
extracted core, bias and patched detector, one `signoff sim` each, the `.ic` of the
hold node changed by hand):

- tt, 0.83 V (the lowest code's reading at the end of top at tt): the first
  decision does not resolve and reads high; FLAG reads high until the bleed takes
  the node below DETT (0.65 V) about 145 ns after release, the count arms on the
  first low decision after that, and the node settles at 0.47 to 0.58 V, below
  DETT. TIMEOUT at 990.9 ns, no READY.
- tt, 0.75 V: the first decision reads low and arms the count; FLAG then reads
  high for about 35 ns after EN (two decisions) and low from there on. TIMEOUT at
  990.9 ns, no READY.
- ff_hot, 0.98 V (the lowest code's reading at ff_hot): armed at the first
  decision, high for about 40 ns after EN. TIMEOUT at 990.7 ns.
- ff_hot, 1.10 V and 1.15 V: armed at the first decision, high from about 70 to
  145 ns and 70 to 165 ns after release, four and five decisions. TIMEOUT at
  990.7 ns in both.

After EN the 8 uA bleed lowers the hold node by about 0.05 V (tt) and 0.06 V
(ff_hot) a clock period, and the count needs six high decisions in a row, so a
false READY would need a node that reads low at the first decision yet stays above
DETT for six periods. At tt that is above about 0.93 V against the 0.80 V that
still reads low; at ff_hot about 1.19 V against 1.15 V, one decision short (these
two thresholds are estimates from the slopes of the runs above). With an open coil
the missing clamp therefore cannot raise READY, and the fault entry against
dead_tank_ready (detector_clamp_dead) stays listed as not caught. The margin is one
decision at ff_hot; the clamp remains the hold node's defence, and its loss is
caught on a live tank by wake_amplitude at every corner.
