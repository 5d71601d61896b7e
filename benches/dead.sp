* Cinola dead: wake-up at the lowest code with the coil open, from a stale hold node
.include benches/fixture.spice
.include benches/wake_fixture.spice
.include spice/cinola.spice
.include build/ctrl/cinola_ctrl.spice
.option num_threads=1
.param code=30 acode=0 en0=0

* SUPPLY, OPEN COIL, DUT
* The coil's lead is broken (1 Mohm), so the tank never starts and TIMEOUT must rise
* instead of READY.
VSUP BVDD 0 {vdd}
LOPEN LG NOPEN 10n
ROPEN NOPEN LR 1meg
XTB BVDD LG LR cinola_wake code={code} acode={acode}

* STALE HOLD STATE
* The hold node starts at its highest-code reading, as after an earlier scan.
.ic v(xtb.xdut.detp)=1.6

.control
* WAKE-UP
set wr_singlescale
set wr_vecnames
set numdgt = 12
save v(xtb.ready) v(xtb.timeout) v(xtb.vdd) v(xtb.vss)
tran 50p 1.2u 0 50p
wrdata dead.dat v(xtb.ready) v(xtb.timeout) v(xtb.vdd) v(xtb.vss)
.endc
.end
