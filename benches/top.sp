* Cinola top: wake-up from power-down at the lowest code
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

* STALE HOLD STATE
* The hold node starts at its highest-code reading, as after an earlier scan.
.ic v(xtb.xdut.detp)=1.6

.include benches/trim_ac.ctl
.control
* WAKE-UP
set wr_singlescale
set wr_vecnames
set numdgt = 12
save v(lg) v(lr) v(xtb.ready) v(xtb.timeout) v(xtb.xdut.en) v(xtb.xdut.s) v(xtb.xpllp.n2) v(xtb.xplln.n2) v(xtb.xdut.detp) v(xtb.vdd) v(xtb.vss) v(xtb.xdut.cmpen) v(xtb.xdut.flag)
tran 25p 1.2u 0 25p
wrdata top.dat v(lg) v(lr) v(xtb.ready) v(xtb.timeout) v(xtb.xdut.en) v(xtb.xdut.s) v(xtb.xpllp.n2) v(xtb.xplln.n2) v(xtb.xdut.detp) v(xtb.vdd) v(xtb.vss) v(xtb.xdut.cmpen) v(xtb.xdut.flag)
.endc
.end
