* Cinola top_spin: whole circuit from power-down, carrier at the PLL input for L and 1.01 L
.include benches/fixture.spice
.include benches/wake_fixture.spice
.include spice/coil.spice
.include spice/cinola.spice
.include build/ctrl/cinola_ctrl.spice
.option num_threads=1
* KLU is about a quarter faster than the default solver on the whole circuit.
.option klu
.param code=30 acode=0 en0=0 eta_chi=0

* SUPPLY, COIL, DUT
VSUP BVDD 0 {vdd}
VIO VDDIO 0 {vddio}
XCOIL LG LR cinola_coil eta_chi={eta_chi}
IAC LR LG dc 0 ac 1
XTB BVDD LG LR VDDIO cinola_wake code={code} acode={acode}

.include benches/trim_ac.ctl
.control
* L AND 1.01 L
set wr_singlescale
set wr_vecnames
set numdgt = 12
save v(xtb.ready) v(xtb.xpllp.n2) v(xtb.xplln.n2) v(xtb.vdd) v(xtb.vss)
alterparam eta_chi = 0
reset
tran 25p 800n 0 25p
wrdata top_spin_l0.dat v(xtb.ready) v(xtb.xpllp.n2) v(xtb.xplln.n2) v(xtb.vdd) v(xtb.vss)
alterparam eta_chi = 0.01
reset
tran 25p 800n 0 25p
wrdata top_spin_l1.dat v(xtb.ready) v(xtb.xpllp.n2) v(xtb.xplln.n2) v(xtb.vdd) v(xtb.vss)
.endc
.end
