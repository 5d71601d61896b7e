* Cinola detector reading: DETP - DETN against the LG amplitude, block alone
.option num_threads=1

* SUPPLY
vsupply VDD 0 {vdd}
vground VSS 0 0

* REFERENCES AND CURRENTS
vthn_source thn 0 {0.6 * vdd}
rthn thn VTHN 10k
vthp_source thp 0 {0.6 * vdd + 0.1}
rthp thp VTHP 10k
ibleed IBLEED 0 8.2u
rbleed IBLEED 0 1meg
irep IREP 0 47.6u
rrep IREP 0 1meg
ithr ITHR 0 47.6u
rthr ITHR 0 1meg

* CONTROL
ven en_source 0 pwl(0 0 20n 0 20.3n {vdd})
ren en_source EN 1k

* TANK DRIVE
* The tank starts as EN rises, as at a wake-up.
.param drive=0.5
btank tank 0 v = 1.2 + {drive}*u(time - 20.3e-9)*sin(2*3.14159265358979*500e6*time)
rtank tank LG 942
ctank tank LG 10p
cpad LG 0 0.5p
vreturn LR 0 1.2

* DUT
xdet VDD VSS LG VTHN VTHP IBLEED IREP ITHR DETP DETN DETT LR EN cinola_det

.save v(LG) v(DETP) v(DETN)

.control
tran 0.05n 150n

* DETP - DETN reads the LG amplitude times the detector's scale, 0.66.
let reading = v(DETP) - v(DETN)
meas tran read avg reading from=120n to=150n
meas tran top max v(LG) from=120n to=150n
meas tran bottom min v(LG) from=120n to=150n
let amplitude = (top - bottom) / 2
let err_pct = abs(read / 0.66 - amplitude) / amplitude * 100
let amplitude_mv = amplitude * 1000
print amplitude_mv err_pct
.endc

.end
