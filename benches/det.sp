* cinola det bench: peak detector and comparator fed from the bias mirror

* OPTIONS
.include benches/fixture.spice
.option num_threads=1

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
iref board IREF 20u
rref board IREF 1meg

* CONTROL
racode0 0 ACODE0 1k
racode1 0 ACODE1 1k
racode2 0 ACODE2 1k
racode3 0 ACODE3 1k
vclk clk_source 0 pulse(0 {vdd} 10n 0.3n 0.3n 9.7n 20n)
rclk clk_source CLK 50

* Each amplitude step opens with 20 ns of power-down (EN and CMPEN low), so every
* reading starts from the clamps.
vcmpen cmpen_source 0 pwl(0 0 20n 0 20.3n {vdd} 170n {vdd} 170.3n 0 190n 0 190.3n {vdd}
+ 340n {vdd} 340.3n 0 360n 0 360.3n {vdd} 510n {vdd} 510.3n 0 530n 0 530.3n {vdd}
+ 680n {vdd} 680.3n 0 700n 0 700.3n {vdd} 850n {vdd} 850.3n 0 870n 0 870.3n {vdd}
+ 1020n {vdd} 1020.3n 0 1040n 0 1040.3n {vdd})
rcmpen cmpen_source CMPEN 1k
ren cmpen_source EN 1k

* TANK DRIVE
* 200, 300, 500 and 800 mV and 1.1 V at LG, above the highest-code amplitude at every
* corner, then a slow ramp from zero for the trip point. The tank impedance takes
* 13.4 % of the drive. As in a wake-up, the tank is quiet while EN and CMPEN are low
* and starts when the clamps let go.
vamplitude amplitude 0 pwl(0 0 190n 0 192n 0.231 340n 0.231 342n 0 360n 0 362n 0.346
+ 510n 0.346 512n 0 530n 0 532n 0.577 680n 0.577 682n 0 700n 0 702n 0.924 850n 0.924 852n 0
+ 870n 0 872n 1.27 1020n 1.27 1022n 0 1080n 0 2080n 0.3)
btank tank 0 v = 1.2 + v(amplitude)*sin(2*3.14159265358979*500e6*time)
rtank tank LG 942
ctank tank LG 10p
cpad LG 0 0.5p
vreturn LR 0 1.2

* DUT
xbias VDD VSS IREF EN ACODE0 ACODE1 ACODE2 ACODE3 ITAIL IBUF IBLEED IREP ITHR cinola_bias
rtail VDD ITAIL 300
rbuf VDD IBUF 50
xdet VDD VSS LG VTHN VTHP IBLEED IREP ITHR DETP DETN DETT LR EN cinola_det
xcmp VDD VSS DETP DETT CLK CMPEN FLAG cinola_cmp
cflag FLAG 0 5f

* PROBE
.save v(LG) v(DETP) v(DETN) v(FLAG) v(VDD) v(xdet.drain)

* CONTROL
.control
tran 0.05n 2080n

* READINGS
let reading = v(DETP) - v(DETN)
meas tran zero avg reading from=150n to=170n
meas tran read1 avg reading from=320n to=340n
meas tran read2 avg reading from=490n to=510n
meas tran read3 avg reading from=660n to=680n
meas tran read4 avg reading from=830n to=850n
meas tran read5 avg reading from=1000n to=1020n

* TRUE AMPLITUDES
meas tran top1 max v(LG) from=320n to=340n
meas tran bottom1 min v(LG) from=320n to=340n
meas tran top2 max v(LG) from=490n to=510n
meas tran bottom2 min v(LG) from=490n to=510n
meas tran top3 max v(LG) from=660n to=680n
meas tran bottom3 min v(LG) from=660n to=680n
meas tran top4 max v(LG) from=830n to=850n
meas tran bottom4 min v(LG) from=830n to=850n
meas tran top5 max v(LG) from=1000n to=1020n
meas tran bottom5 min v(LG) from=1000n to=1020n

* DETP - DETN reads the tank amplitude times the detector's scale, 0.66.
let scale = 0.66
let error1 = abs(read1 / scale - (top1 - bottom1)/2) / ((top1 - bottom1)/2) * 100
let error2 = abs(read2 / scale - (top2 - bottom2)/2) / ((top2 - bottom2)/2) * 100
let error3 = abs(read3 / scale - (top3 - bottom3)/2) / ((top3 - bottom3)/2) * 100
let error4 = abs(read4 / scale - (top4 - bottom4)/2) / ((top4 - bottom4)/2) * 100
let error5 = abs(read5 / scale - (top5 - bottom5)/2) / ((top5 - bottom5)/2) * 100
let err_pct = error1
if error2 > err_pct
  let err_pct = error2
end
if error3 > err_pct
  let err_pct = error3
end
if error4 > err_pct
  let err_pct = error4
end
if error5 > err_pct
  let err_pct = error5
end
let zero_mv = zero * 1000

* HEADROOM
* The saturation voltage of the peak follower at its conduction peak is taken as 0.1 V.
let drain_source = v(xdet.drain) - v(DETP)
meas tran vds_peak min drain_source from=1000n to=1020n
let headroom_mv = (vds_peak - 0.1) * 1000

* TRIP
meas tran trip_time when v(FLAG)=0.9 rise=1 from=1045n
let window_start = trip_time - 2e-9
meas tran trip_top max v(LG) from=$&window_start to=$&trip_time
meas tran trip_bottom min v(LG) from=$&window_start to=$&trip_time
let trip_mv = (trip_top - trip_bottom) / 2 * 1000

print error1 error2 error3 error4 error5
print err_pct zero_mv headroom_mv trip_mv
.endc

.end
