* Cinola core alone: negative resistance at the carrier over the coil and loop resistance, highest code
.include benches/fixture.spice
.include spice/coil.spice
.option num_threads=1
.param code=63

* SUPPLY AND COIL
VSUP BVDD 0 {vdd}
VIO VDDIO 0 {vddio}
XBRD BVDD VDD VSS cinola_board
XCOIL LG LR cinola_coil
XPLG LG VDDIO cinola_pad
XPLR LR VDDIO cinola_pad
IAC LR LG dc 0 ac 1

* TAIL
* The bias block's tail as a bench source: 1.35 mA with its output resistance and capacitance.
ITAIL S 0 1.35m
RTAIL S 0 20k
CTAIL S 0 0.5p

* INPUTS
* EN high and FTRIM at code 63, every bank bit on, each through 1 kohm.
VEN EN0 0 {vdd}
REN EN0 EN 1k
VF F0 0 {vdd}
RF0 F0 FTRIM0 1k
RF1 F0 FTRIM1 1k
RF2 F0 FTRIM2 1k
RF3 F0 FTRIM3 1k
RF4 F0 FTRIM4 1k
RF5 F0 FTRIM5 1k

* DUT
XCORE VDD VSS LG LR S EN FTRIM0 FTRIM1 FTRIM2 FTRIM3 FTRIM4 FTRIM5 G cinola_core
RG LG G {rgate}

.control
* CORE IMPEDANCE AT THE CARRIER
* The coil is taken out of the measured admittance, so Z_core is what the coil sees.
save v(lg) v(lr)
ac lin 801 300e6 700e6
let rseries = @r.xcoil.r1[resistance]
let lseries = @l.xcoil.l1[inductance]
let w = 2 * pi * frequency
let ycore = 1 / (v(lg) - v(lr)) - 1 / (rseries + j(w * lseries))
let zcore = 1 / ycore
let xloop = imag(zcore) + w * lseries
meas ac fres when xloop = 0 cross = 1
let rcore = real(zcore)
meas ac rneg find rcore when xloop = 0 cross = 1
let margin = -rneg / rseries
let fres_mhz = fres * 1e-6
echo "margin = $&margin"
echo "fres_mhz = $&fres_mhz"
echo "rseries_ohm = $&rseries"
.endc
.end
