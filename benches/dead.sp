* Cinola dead: wake-up at the lowest code with the coil open, from stale hold nodes
.include benches/fixture.spice
.include benches/wake_fixture.spice
.include spice/cinola.spice
.include build/ctrl/cinola_ctrl.spice
* KLU cuts the run time by about a quarter here, with the same decisions.
.option num_threads=1 klu
.param code=30 acode=0 en0=0 hold=1.6

* SUPPLY, OPEN COIL, DUT
* The coil's lead is broken (1 Mohm), so the tank never starts and TIMEOUT must rise
* instead of READY.
VSUP BVDD 0 {vdd}
VIO VDDIO 0 {vddio}
LOPEN LG NOPEN 10n
ROPEN NOPEN LR 1meg
XTB BVDD LG LR VDDIO cinola_wake code={code} acode={acode}

* STALE HOLD STATE
* The hold node starts where an earlier scan left it, at a level set below.
.ic v(xtb.xdut.detp)={hold}

.control
set wr_singlescale
set wr_vecnames
set numdgt = 12

* FIRST DECISION
* The comparator's first decision is taken while CLKG is low from 60 to 70 ns and
* is sampled on the edge at 70 ns. A level reads low when FLAG is below half the
* supply at 71 ns. Near the level where it flips the decision takes up to 10 ns to
* resolve, so it is read after that edge, not at the end of the evaluation. The
* search starts at 1.6 V, the highest-code reading, and halves the interval from
* 0 V eight times (6.25 mV). Every vector the loops use is made here, before the
* first run, because one made after a run belongs to that run's plot and is gone
* once the next run starts.
let top = 1.6
let low = 0
let high = top
let level = top
let count = 1
let offset = 0
let k = 0
while k < 9
  alterparam hold = $&level
  reset
  save v(xtb.xdut.flag) v(xtb.vdd) v(xtb.vss)
  tran 2n 71n
  let last = length(time) - 1
  let flag = v(xtb.xdut.flag)[last] - v(xtb.vss)[last]
  let half = 0.5 * (v(xtb.vdd)[last] - v(xtb.vss)[last])
  if flag < half
    let low = level
    echo "first decision from $&level V: low, FLAG at $&flag V"
  else
    let high = level
    echo "first decision from $&level V: high, FLAG at $&flag V"
  end
  if low = top
    break
  end
  let level = 0.5 * (low + high)
  let k = k + 1
end
echo "first_low_v = $&low"

* WAKE-UP
* The highest level that reads low arms the count and stays above the threshold
* longest, but next to the flip the decision can resolve after the edge that
* samples it, so the wake-ups start one and two search steps below it. Where
* 1.6 V reads low there is no flip to stay clear of, and one wake-up starts
* there. Nothing oscillates, so the solver takes steps of up to 2 ns.
if low < top
  let count = 2
  let offset = 0.00625
end
let k = 1
while k <= count
  let level = low - offset * k
  alterparam hold = $&level
  reset
  save v(xtb.ready) v(xtb.timeout) v(xtb.vdd) v(xtb.vss)
  tran 2n 1.2u
  echo "hold_v = $&level"
  set record = dead_{$&k}.dat
  wrdata $record v(xtb.ready) v(xtb.timeout) v(xtb.vdd) v(xtb.vss)
  let k = k + 1
end
.endc
.end
