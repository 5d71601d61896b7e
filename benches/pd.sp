* Cinola pd: supply current in power-down with the clock running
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
XTB BVDD LG LR VDDIO cinola_wake code={code} acode={acode} tpd=10

.control
* POWER-DOWN CURRENT
* Taken from a transient after the state is set, over ten clock periods. Nothing
* oscillates in power-down, so the step is left to the clock's edges.
save i(vsup) v(xtb.xdut.en)
tran 0.5n 400n
meas tran en_high max v(xtb.xdut.en) from = 100n to = 400n
meas tran idd avg i(vsup) from = 200n to = 400n
* No figure if EN rose, so a controller that leaves power-down fails the row.
let idd_ua = -idd * 1e6
if en_high < 0.1 * @vsup[dc]
  echo "idd_ua = $&idd_ua"
else
  echo "pd: EN rose while PD was high"
end
.endc
.end
