* Cinola det_place: detector reading in the oscillator at one amplitude code
.include benches/fixture.spice
.include benches/osc_fixture.spice
.include spice/coil.spice
.option num_threads=1
.param code=32 acode=0 en0=0 place_code=0

* SUPPLY AND COIL
VSUP BVDD 0 {vdd}
VIO VDDIO 0 {vddio}
XBRD BVDD VDD VSS cinola_board
XCOIL LG LR cinola_coil
XPLG LG VDDIO cinola_pad
XPLR LR VDDIO cinola_pad
IAC LR LG dc 0 ac 1

* DUT
* The trim search runs at ACODE 0, as osc's does, and the macro then runs at
* place_code with that trim held; VPLACE only carries place_code to the control.
XOSC VDD VSS LG LR cinola_osc code={code} acode={acode} en0={en0}
VPLACE PLACE 0 {place_code}

.include benches/trim_ac.ctl
.control
* READING
* DETP - DETN over the last 100 ns against LG's peak about its mean, as osc reads
* it at the lowest and highest codes, and against half LG's peak-to-peak swing.
let place_code = @vplace[dc]
alterparam acode = $&place_code
reset
save v(lg) v(lr) v(xosc.detp) v(xosc.detn)
tran 25p 600n 0 25p
let reading = v(xosc.detp) - v(xosc.detn)
meas tran place_reading avg reading from=500n to=600n
meas tran place_top max v(lg) from=500n to=600n
meas tran place_mean avg v(lg) from=500n to=600n
meas tran place_bottom min v(lg) from=500n to=600n
let amplitude_mv = (place_top - place_mean) * 1000
let place_pct = (place_reading / 0.66 - (place_top - place_mean)) / (place_top - place_mean) * 100
let swing_pct = (place_reading / 0.66 - (place_top - place_bottom) / 2) / ((place_top - place_bottom) / 2) * 100
print amplitude_mv place_pct swing_pct
.endc
.end
