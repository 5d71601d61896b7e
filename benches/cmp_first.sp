* Cinola cmp_first: the comparator's first decision against the hold-node level
* CMPEN rises one clock edge before EN, so the first decision falls while the
* threshold follower is off and DETT floats (1.273 V at tt in the dead bench). DETP
* is stepped from 0 to 1.6 V, the range a hold node can be left at by a scan, and
* FLAG is read at the end of the first evaluation. The latch is preset while CMPEN
* is low, so a decision that does not resolve reads high.
.option num_threads=1
.param dett=1.273 detp=0

* SUPPLY AND INPUTS
VDD VDD 0 {vdd}
VP DETP 0 {detp}
VT DETT 0 {dett}
* CLK as the controller gates it: low from 20 to 30 ns, 40 to 50 ns and so on; the
* comparator evaluates while CLK is low.
VCK CLK 0 pulse(0 {vdd} 10n 0.3n 0.3n 9.7n 20n)
* CMPEN with the second reset-synchroniser stage, just after the edge at 50 ns
VEN CMPEN 0 pwl(0 0 51n 0 51.3n {vdd})
XCMP VDD 0 DETP DETT CLK CMPEN FLAG cinola_cmp

.control
* FIRST DECISION AT EACH LEVEL
* low_max_v: the highest level that reads low; high_min_v: the lowest that reads
* high. A level that reads low above one that reads high is reported and voids
* the run.
let low_max_v = -1
let high_min_v = 10
let levels = vector(33) * 0.05
let k = 0
while k < 33
  let level = levels[k]
  alterparam detp = $&level
  reset
  tran 0.05n 72n
  meas tran flag_first find v(FLAG) at=69n
  if flag_first < 0.5 * @VDD[dc]
    if level > low_max_v
      let low_max_v = level
    end
  else
    if level < high_min_v
      let high_min_v = level
    end
  end
  let k = k + 1
end
if low_max_v > high_min_v
  echo "cmp_first: a level reads low above one that reads high"
  quit 1
end
echo "low_max_v = $&low_max_v"
echo "high_min_v = $&high_min_v"
.endc
.end
