* Cinola ramp: wake-up at the lowest code straight after the supply ramps up in power-down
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
* VDD rises from zero over 500 ns with PD high and is released 100 ns later, so every
* node that settles slowly in power-down is still moving at the wake-up. The digital
* inputs and references sit at their full levels from the start, above the rising
* supply, and the pads on LG and LR sit on VDDIO, which is up before VDD.
VSUP BVDD 0 dc {vdd} pwl(0 0 500n {vdd})
VIO VDDIO 0 {vddio}
XCOIL LG LR cinola_coil
IAC LR LG dc 0 ac 1
XTB BVDD LG LR VDDIO cinola_wake code={code} acode={acode} tpd=600n

.include benches/trim_ac.ctl
.control
* WAKE-UP
set wr_singlescale
set wr_vecnames
set numdgt = 12
save v(lg) v(lr) v(xtb.ready) v(xtb.timeout) v(xtb.xdut.en) v(xtb.xdut.s) v(xtb.xpllp.n2) v(xtb.xplln.n2) v(xtb.xdut.detp) v(xtb.vdd) v(xtb.vss)
tran 25p 1.5u 0 25p
wrdata top.dat v(lg) v(lr) v(xtb.ready) v(xtb.timeout) v(xtb.xdut.en) v(xtb.xdut.s) v(xtb.xpllp.n2) v(xtb.xplln.n2) v(xtb.xdut.detp) v(xtb.vdd) v(xtb.vss)
.endc
.end
