* Cinola det_settled: settled detector reading after a first enable from power-down
.include benches/fixture.spice
.option num_threads=1
.param amplitude=0.2

* SUPPLY
vsupply board 0 {vdd}
cboard board 0 100n
lvdd board vdd_wire 1n
rvdd vdd_wire VDD 0.2
lvss VSS vss_wire 1n
rvss vss_wire 0 0.2

* REFERENCES
vthn_source thn 0 {0.6 * vdd}
rthn thn VTHN 10k
vthp_source thp 0 {0.6 * vdd + threshold}
rthp thp VTHP 10k
xiref IREF cinola_iref

* CONTROL
racode0 0 ACODE0 1k
racode1 0 ACODE1 1k
racode2 0 ACODE2 1k
racode3 0 ACODE3 1k
vclk clk_source 0 pulse(0 {vdd} 10n 0.3n 0.3n 9.7n 20n)
rclk clk_source CLK_IN 50
venable enable_source 0 pwl(0 0 20n 0 20.3n {vdd})
ren enable_source EN 1k
rcmpen enable_source CMPEN 1k

* TANK DRIVE
* LR sits at 0.75 VDD behind 1 kohm with 25 pF to VDD, as C_LR holds it in the macro.
* LG swings about it through 10 ohm from the enable edge, as at a wake-up.
vreturn return 0 {0.75 * vdd}
rreturn return LR 1k
creturn LR VDD 25p
btank tank 0 v = v(LR) + {amplitude} * u(time - 20.3e-9) * sin(2 * 3.14159265358979 * 500e6 * (time - 20.3e-9))
rtank tank LG 10

* DUT
xbias VDD VSS IREF EN ACODE0 ACODE1 ACODE2 ACODE3 ITAIL IBUF IBLEED_SINK IREP_SINK ITHR cinola_bias
rtail VDD ITAIL 300
rbuf VDD IBUF 50
vbleed IBLEED IBLEED_SINK 0
vreplica IREP IREP_SINK 0
xdet VDD VSS LG VTHN VTHP IBLEED IREP ITHR DETP DETN DETT LR EN cinola_det
xcmp VDD VSS DETP DETT CLK CMPEN FLAG cinola_cmp
cflag FLAG 0 5f
xclock CLK_IN VSS VSS VDD VDD CLK sky130_fd_sc_hd__clkbuf_2

* PROBE
.save v(LG) v(DETP) v(DETN) i(vbleed) i(vreplica)

.control
* READINGS
* Each amplitude is a run of its own from the power-down operating point. The
* reading is averaged 1.43 to 1.53 us after EN, three time constants of the
* detector's bias resistor with its divider. Result vectors are made before the
* first run so that they outlive it. DETP - DETN reads the tank amplitude times
* the detector's scale, 0.66.
let scale = 0.66
let err_200_pct = 0
let err_300_pct = 0
let ibleed_ua = 0
let irep_ua = 0
foreach amplitude 0.2 0.3
  alterparam amplitude = $amplitude
  reset
  tran 0.1n 1550n
  let reading = v(DETP) - v(DETN)
  meas tran settled avg reading from=1450n to=1550n
  meas tran top max v(LG) from=1450n to=1550n
  meas tran bottom min v(LG) from=1450n to=1550n
  meas tran bleed avg i(vbleed) from=1450n to=1550n
  meas tran replica avg i(vreplica) from=1450n to=1550n
  let true_amplitude = (top - bottom) / 2
  let error = (settled / scale - true_amplitude) / true_amplitude * 100
  if $amplitude = 0.2
    let err_200_pct = error
  else
    let err_300_pct = error
  end
  let ibleed_ua = bleed * 1e6
  let irep_ua = replica * 1e6
end

* WORST
* The error of larger magnitude, with its sign.
let err_pct = err_200_pct
if abs(err_300_pct) > abs(err_pct)
  let err_pct = err_300_pct
end
print err_200_pct err_300_pct err_pct ibleed_ua irep_ua
.endc

.end
