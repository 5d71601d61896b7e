* Cinola spin: carrier shift for a 1 % coil step at the lowest and highest codes
.include benches/fixture.spice
.include benches/osc_fixture.spice
.include spice/coil.spice
.option num_threads=1
.param code=32 acode=0 en0=0 eta_chi=0

* SUPPLY AND COIL
VSUP BVDD 0 {vdd}
VIO VDDIO 0 {vddio}
XBRD BVDD VDD VSS cinola_board
XCOIL LG LR cinola_coil eta_chi={eta_chi}
XPLG LG VDDIO cinola_pad
XPLR LR VDDIO cinola_pad
IAC LR LG dc 0 ac 1

* DUT
XOSC VDD VSS LG LR cinola_osc code={code} acode={acode} en0={en0}

.include benches/trim_ac.ctl
.control
* L AND 1.01 L AT THE LOWEST AND HIGHEST CODES
set wr_singlescale
set wr_vecnames
set numdgt = 12
save v(lg) v(lr)
alterparam acode = 0
alterparam eta_chi = 0
reset
tran 25p 600n 0 25p
wrdata spin_low_l0.dat v(lg) v(lr)
alterparam eta_chi = 0.01
reset
tran 25p 600n 0 25p
wrdata spin_low_l1.dat v(lg) v(lr)
alterparam acode = 15
alterparam eta_chi = 0
reset
tran 25p 600n 0 25p
wrdata spin_high_l0.dat v(lg) v(lr)
alterparam eta_chi = 0.01
reset
tran 25p 600n 0 25p
wrdata spin_high_l1.dat v(lg) v(lr)
.endc
.end
