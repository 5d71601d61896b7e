* Cinola noise: thermal frequency-noise floor at the highest code, an estimate from .noise and the tank formula
.include benches/fixture.spice
.include benches/osc_fixture.spice
.include spice/coil.spice
.option num_threads=1
.option sparse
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

.include benches/trim_ac.ctl
.control
* TANK AMPLITUDE AND CARRIER
alterparam acode = 15
reset
save v(lg) v(lr)
tran 25p 600n 0 25p
let tank = v(lg) - v(lr)
meas tran tank_top max tank from=500n to=600n
meas tran tank_mid avg tank from=500n to=600n
meas tran edge_first when tank=$&tank_mid rise=1 from=500n
meas tran edge_last when tank=$&tank_mid rise=41 from=500n
let carrier = 40 / (edge_last - edge_first)
let amplitude = tank_top - tank_mid
set carrier_hz = "$&carrier"
set amplitude_v = "$&amplitude"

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
let coil_temp = @r.xcoil.r1[temp]
let coil_ohm = @r.xcoil.r1[resistance]
set coil_temp_c = "$&coil_temp"
set coil_r = "$&coil_ohm"
noise v(lg, lr) iac lin 1 $carrier_hz $carrier_hz 1
let p_total = onoise_spectrum
let p_coil = onoise_r.xcoil.r1
let p_kit = onoise.m.xosc.xcore.xmsw0.msky130_fd_pr__nfet_g5v0d10v5 + onoise.m.xosc.xcore.xmsw1.msky130_fd_pr__nfet_g5v0d10v5 + onoise.m.xosc.xcore.xmsw2.msky130_fd_pr__nfet_g5v0d10v5 + onoise.m.xosc.xcore.xmsw3.msky130_fd_pr__nfet_g5v0d10v5 + onoise.m.xosc.xcore.xmsw4.msky130_fd_pr__nfet_g5v0d10v5 + onoise.m.xosc.xcore.xmsw5a.msky130_fd_pr__nfet_g5v0d10v5 + onoise.m.xosc.xcore.xmsw5b.msky130_fd_pr__nfet_g5v0d10v5
let p_probes = onoise_rpw0 + onoise_rpw1 + onoise_rpw2 + onoise_rpw3 + onoise_rpw4 + onoise_rpw5a + onoise_rpw5b
let p_channel = 1e9 * (onoise_rpw0 * $gds0_s + onoise_rpw1 * $gds1_s + onoise_rpw2 * $gds2_s + onoise_rpw3 * $gds3_s + onoise_rpw4 * $gds4_s + onoise_rpw5a * $gds5a_s + onoise_rpw5b * $gds5b_s)
let p_tank = p_total - p_kit - p_probes + p_channel

* TANK FORMULA
* S_f = F k T R f0^2 / V0^2, cryogenic single-chip ESR detector, J. Magn. Reson. 2014, section 2.
let noise_factor = p_tank / p_coil
let kt = 1.380649e-23 * ($coil_temp_c + 273.15)
let fn_hz = sqrt(noise_factor * kt * $coil_r) * $carrier_hz / $amplitude_v
let v0_mv = 1e3 * $amplitude_v
let f0_mhz = 1e-6 * $carrier_hz
let switch_pct = 100 * (p_channel - p_kit) / p_tank
echo "fn_hz = $&fn_hz"
echo "noise_factor = $&noise_factor"
echo "v0_mv = $&v0_mv"
echo "f0_mhz = $&f0_mhz"
echo "switch_pct = $&switch_pct"
.endc
.end
