* Cinola noise: thermal frequency-noise floor at the highest code, an estimate from .noise and the tank formula
.include benches/fixture.spice
.include benches/osc_fixture.spice
.include spice/coil.spice
.option num_threads=1
.option sparse
.param code=32 acode=0 en0=0 stail=0.6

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

* TRIM SWITCH PROBES
* The kit's nfet_g5v0d10v5 gives a fully-on switch negative or low channel noise, so the
* switches' own contributions are dropped below. Each 1 Gohm probe across a switch's
* drain and source gives the transfer that its channel noise 4kT gds sees instead, with
* gds from the operating point. The switches' terminal resistances are dropped with them.
RPW0 xosc.xcore.xa0 xosc.xcore.xb0 1g
RPW1 xosc.xcore.xa1 xosc.xcore.xb1 1g
RPW2 xosc.xcore.xa2 xosc.xcore.xb2 1g
RPW3 xosc.xcore.xa3 xosc.xcore.xb3 1g
RPW4 xosc.xcore.xa4 xosc.xcore.xb4 1g
RPW5A xosc.xcore.xa5a xosc.xcore.xb5a 1g
RPW5B xosc.xcore.xa5b xosc.xcore.xb5b 1g

* TAIL NOISE COPY
* A second bias mirror at the highest code with its tail held at the core's mean
* source voltage. HTAIL turns the tail current into volts, 1 V per A.
VTV TVDD 0 {vdd}
XTREF TIREF cinola_iref
VTEN TEN 0 {vdd}
VTCODE TCODE 0 {vdd}
XTBIAS TVDD 0 TIREF TEN TCODE TCODE TCODE TCODE TTAIL TBUF TBLEED TREP TTHR cinola_bias
VTTAIL TTAIL 0 {stail}
VTBUF TBUF 0 0.6
VTBLEED TBLEED 0 0.6
VTREP TREP 0 0.6
VTTHR TTHR 0 0.6
HTAIL TSENSE 0 VTTAIL 1

* The coil's resistance and the reference current, read back below
RCOILVALUE NCOILVALUE 0 {rcoil}
RIREFVALUE NIREFVALUE 0 {1e6 * iref}

.include benches/trim_ac.ctl
.control
* TANK AMPLITUDE AND CARRIER
alterparam acode = 15
reset
save v(lg) v(lr) v(xosc.s)
tran 25p 600n 0 25p
let tank = v(lg) - v(lr)
meas tran tank_top max tank from=500n to=600n
meas tran tank_mid avg tank from=500n to=600n
meas tran source_mid avg v(xosc.s) from=500n to=600n
meas tran edge_first when tank=$&tank_mid rise=1 from=500n
meas tran edge_last when tank=$&tank_mid rise=41 from=500n
let carrier = 40 / (edge_last - edge_first)
let amplitude = tank_top - tank_mid
set carrier_hz = "$&carrier"
set amplitude_v = "$&amplitude"
set source_v = "$&source_mid"

* CARRIER AGAINST TAIL CURRENT
* IREF is stepped 2.5 % either way, which moves the mirror's gate, and every leg
* with it, as the diode's noise does. The copy's tail gives the current step. The
* tail devices' own channel noise, about 1 % of the thermal power, is taken through
* the same sensitivity.
let iref_nominal = 1e-6 * @rirefvalue[resistance]
let iref_low = 0.975 * iref_nominal
let iref_high = 1.025 * iref_nominal
set iref_nominal_s = "$&iref_nominal"
set iref_low_s = "$&iref_low"
set iref_high_s = "$&iref_high"
alterparam stail = $source_v
alterparam iref = $iref_low_s
reset
save v(lg) v(lr) i(vttail)
tran 25p 600n 0 25p
let tank = v(lg) - v(lr)
meas tran low_mid avg tank from=500n to=600n
meas tran low_first when tank=$&low_mid rise=1 from=500n
meas tran low_last when tank=$&low_mid rise=41 from=500n
meas tran low_tail avg i(vttail) from=500n to=600n
let carrier_low = 40 / (low_last - low_first)
set carrier_low_hz = "$&carrier_low"
set tail_low_a = "$&low_tail"
alterparam iref = $iref_high_s
reset
save v(lg) v(lr) i(vttail)
tran 25p 600n 0 25p
let tank = v(lg) - v(lr)
meas tran high_mid avg tank from=500n to=600n
meas tran high_first when tank=$&high_mid rise=1 from=500n
meas tran high_last when tank=$&high_mid rise=41 from=500n
meas tran high_tail avg i(vttail) from=500n to=600n
let carrier_high = 40 / (high_last - high_first)
let dfdi = abs((carrier_high - $carrier_low_hz) / (high_tail - $tail_low_a))
let dfdi_khz_per_ua = 1e-9 * dfdi
let tail_step_ua = 1e6 * abs(high_tail - $tail_low_a)
set dfdi_s = "$&dfdi"
set dfdi_khz_s = "$&dfdi_khz_per_ua"
set tail_step_s = "$&tail_step_ua"
alterparam iref = $iref_nominal_s

* NOISE AT THE CARRIER
* Powers in V^2/Hz at the tank. With EN high at DC the core sits at its bias point, so
* the tank is linearised there and not along the carrier.
set sqrnoise
alterparam en0 = 1
reset
op
let gds0 = @m.xosc.xcore.xmsw0.msky130_fd_pr__nfet_g5v0d10v5[gds]
let gds1 = @m.xosc.xcore.xmsw1.msky130_fd_pr__nfet_g5v0d10v5[gds]
let gds2 = @m.xosc.xcore.xmsw2.msky130_fd_pr__nfet_g5v0d10v5[gds]
let gds3 = @m.xosc.xcore.xmsw3.msky130_fd_pr__nfet_g5v0d10v5[gds]
let gds4 = @m.xosc.xcore.xmsw4.msky130_fd_pr__nfet_g5v0d10v5[gds]
let gds5a = @m.xosc.xcore.xmsw5a.msky130_fd_pr__nfet_g5v0d10v5[gds]
let gds5b = @m.xosc.xcore.xmsw5b.msky130_fd_pr__nfet_g5v0d10v5[gds]
set gds0_s = "$&gds0"
set gds1_s = "$&gds1"
set gds2_s = "$&gds2"
set gds3_s = "$&gds3"
set gds4_s = "$&gds4"
set gds5a_s = "$&gds5a"
set gds5b_s = "$&gds5b"
let die_temp = @r.xcoil.r1[temp]
set die_temp_c = "$&die_temp"
let loop_ohm = @r.xcoil.r1[resistance]
let coil_ohm = @rcoilvalue[resistance]
set loop_r = "$&loop_ohm"
set coil_r = "$&coil_ohm"
noise v(lg, lr) iac lin 1 $carrier_hz $carrier_hz 1
let p_total = onoise_spectrum
let p_loop = onoise_r.xcoil.r1
let p_kit = onoise.m.xosc.xcore.xmsw0.msky130_fd_pr__nfet_g5v0d10v5 + onoise.m.xosc.xcore.xmsw1.msky130_fd_pr__nfet_g5v0d10v5 + onoise.m.xosc.xcore.xmsw2.msky130_fd_pr__nfet_g5v0d10v5 + onoise.m.xosc.xcore.xmsw3.msky130_fd_pr__nfet_g5v0d10v5 + onoise.m.xosc.xcore.xmsw4.msky130_fd_pr__nfet_g5v0d10v5 + onoise.m.xosc.xcore.xmsw5a.msky130_fd_pr__nfet_g5v0d10v5 + onoise.m.xosc.xcore.xmsw5b.msky130_fd_pr__nfet_g5v0d10v5
let p_probes = onoise_rpw0 + onoise_rpw1 + onoise_rpw2 + onoise_rpw3 + onoise_rpw4 + onoise_rpw5a + onoise_rpw5b
let p_channel = 1e9 * (onoise_rpw0 * $gds0_s + onoise_rpw1 * $gds1_s + onoise_rpw2 * $gds2_s + onoise_rpw3 * $gds3_s + onoise_rpw4 * $gds4_s + onoise_rpw5a * $gds5a_s + onoise_rpw5b * $gds5b_s)

* The series resistor holds the coil (off the die, at 27 C) and the tank loop's wiring
* (on the die). .noise takes both at the die's temperature, so the coil's share is
* moved to 27 C.
let coil_share = $coil_r / $loop_r
let p_coil = p_loop * coil_share * 300.15 / ($die_temp_c + 273.15)
let p_tank = p_total - p_kit - p_probes + p_channel - p_loop * coil_share + p_coil

* TANK FORMULA
* S_f = F k T R f0^2 / V0^2 with V0 the rms amplitude, one-sided, cryogenic
* single-chip ESR detector, J. Magn. Reson. 2014, section 2. Here F k T R is a quarter
* of the series noise power, p_tank over the series transfer, and V0 is the peak
* over sqrt 2.
let series_power = p_tank * 4 * 1.380649e-23 * ($die_temp_c + 273.15) * $loop_r / p_loop
let noise_factor = series_power / (4 * 1.380649e-23 * 300.15 * $coil_r)
let fn_tank_hz = sqrt(2 * series_power / 4) * $carrier_hz / $amplitude_v
let v0_mv = 1e3 * $amplitude_v
let f0_mhz = 1e-6 * $carrier_hz
let switch_pct = 100 * (p_channel - p_kit) / p_tank
echo "fn_tank_hz = $&fn_tank_hz"
echo "noise_factor = $&noise_factor"
echo "v0_mv = $&v0_mv"
echo "f0_mhz = $&f0_mhz"
echo "switch_pct = $&switch_pct"
echo "dfdi_khz_per_ua = $dfdi_khz_s"
echo "tail_step_ua = $tail_step_s"
echo "fn_tank_hz = $&fn_tank_hz" > noise_carrier.txt
echo "dfdi_hz_per_a = $dfdi_s" >> noise_carrier.txt

* TAIL NOISE AT 100 KHZ
* Every source's share goes to tail_noise.txt, where flicker and thermal are told apart.
reset
noise v(tsense) iac lin 1 100k 100k 1
print all > tail_noise.txt
.endc
.end
