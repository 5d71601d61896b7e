* Cinola startup: negative resistance of the core over the coil resistance, lowest code
.include benches/fixture.spice
.include benches/osc_fixture.spice
.include spice/coil.spice
.option num_threads=1
.param code=32 acode=0 en0=0

* SUPPLY AND COIL
VSUP BVDD 0 {vdd}
VIO VDDIO 0 {vddio}
XBRD BVDD VDD VSS cinola_board
XCOIL LG LR cinola_coil
XPLG LG VDDIO cinola_pad
XPLR LR VDDIO cinola_pad
IAC LR LG dc 0 ac 1

* DUT
XOSC VDD VSS LG LR cinola_osc code={code} acode={acode} en0={en0}

.include benches/trim_ac.ctl
.control
* CORE IMPEDANCE AT THE CARRIER
* The coil is taken out of the measured admittance, so Z_core is what the coil sees.
save v(lg) v(lr)
alterparam acode = 0
alterparam en0 = 1
reset
ac lin 401 400e6 600e6
* coil and on-die loop resistance, as the deck's parameters set them
let rseries = @r.xcoil.r1[resistance]
let lseries = @l.xcoil.l1[inductance]
let w = 2 * pi * frequency
let ycore = 1 / (v(lg) - v(lr)) - 1 / (rseries + j(w * lseries))
let zcore = 1 / ycore
let xloop = imag(zcore) + w * lseries
meas ac fres when xloop = 0 cross = 1
let rcore = real(zcore)
meas ac rneg find rcore when xloop = 0 cross = 1
let ctank = imag(ycore) / w
meas ac ct find ctank when xloop = 0 cross = 1
let margin = -rneg / rseries
let ct_pf = ct * 1e12
let fres_mhz = fres * 1e-6
echo "margin = $&margin"
echo "ct_pf = $&ct_pf"
echo "fres_mhz = $&fres_mhz"
echo "rseries_ohm = $&rseries"
.endc
.end
