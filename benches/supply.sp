* Cinola supply: supply current at the highest code, oscillating, READY asserted
.include benches/fixture.spice
.include benches/wake_fixture.spice
.include spice/coil.spice
.include spice/cinola.spice
.include build/ctrl/cinola_ctrl.spice
.option num_threads=1
* KLU is about a quarter faster than the default solver on the whole circuit.
.option klu
.param code=30 acode=0 en0=0

* SUPPLY, COIL, DUT
VSUP BVDD 0 {vdd}
VIO VDDIO 0 {vddio}
XCOIL LG LR cinola_coil
IAC LR LG dc 0 ac 1
XTB BVDD LG LR VDDIO cinola_wake code={code} acode={acode}

.include benches/trim_ac.ctl
.control
* SUPPLY CURRENT AFTER READY
* The trim search above runs at ACODE 0, as the macro is trimmed at test; the
* highest code is then set with that trim held.
alterparam acode = 15
reset
save v(xtb.ready) i(vsup)
tran 25p 800n 0 25p
meas tran t_ready when v(xtb.ready) = 0.9 rise = 1
meas tran ready_high min v(xtb.ready) from = 600n to = 800n
meas tran idd avg i(vsup) from = 600n to = 800n
* No figure unless READY held high over the window, so a failed wake-up fails the row.
let idd_ma = -idd * 1e3
if ready_high > 0.5 * @vsup[dc]
  echo "idd_ma = $&idd_ma"
else
  echo "supply: READY was low during the window"
end
.endc
.end
