Controller arming on a stale FLAG
=================================

The controller counts FLAG highs only after it has seen FLAG low once after CMPEN.
The logic bench (benches/logic.tcl) has two cases in which the comparator keeps
deciding high from its first strobe, because the detector's hold node was left high
by an earlier scan: one with a dead tank and one with a live tank. Both fail. The
controller arms on the first clock edge after CMPEN, because the FLAG synchroniser
still holds its reset zeros, and READY rises at clock edge 13 in place of TIMEOUT at
edge 50 (dead tank) or READY near edge 26 (live tank). logic_bench reads 2 failures.

Tried: CMPEN passed through two more flops so that the controller arms only on a
decision that has come through the synchroniser. The logic bench then passed (0
failures), but in the whole-circuit top bench at tt, whose hold node starts at its
highest-code reading, FLAG never read low once the tank had built up, so READY never
rose (wake_time 1180 ns, the end of the run; the CI run of commit 16cc4e4). The
change was taken back, and logic_bench stays open.

The hold node's clamp, not the controller, is what clears a stale reading in the
macro: the detector clamps it while EN is low. A fix in the controller must still
arm when the tank has already passed the threshold by the first real decision, for
example by arming on a low decision or on a count of strobes after CMPEN, and must
be run in the top bench at every corner as well as in the logic bench.
