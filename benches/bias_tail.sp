* Cinola bias tail: tail current at the lowest and highest code from a 20 uA reference
.option num_threads=1
.param high=0

* SUPPLY
vsupply VDD 0 {vdd}
vground VSS 0 0

* REFERENCE AND CONTROL
iref VDD IREF 20u
rref VDD IREF 1meg
ven en_source 0 {vdd}
ren en_source EN 1k
vcode code_source 0 {high * vdd}
racode0 code_source ACODE0 1k
racode1 code_source ACODE1 1k
racode2 code_source ACODE2 1k
racode3 code_source ACODE3 1k

* LOADS
* The tail is held near the core's common-source voltage, and the other outputs get the same drain voltage.
vtail ITAIL 0 0.6
vbuf IBUF 0 0.6
vbleed IBLEED 0 0.6
vrep IREP 0 0.6
vthr ITHR 0 0.6

* DUT
XDUT VDD VSS IREF EN ACODE0 ACODE1 ACODE2 ACODE3 ITAIL IBUF IBLEED IREP ITHR cinola_bias

.control
save i(vtail)
op
let itail_low_ua = -i(vtail) * 1e6
echo "itail_low_ua = $&itail_low_ua"
alterparam high = 1
reset
op
let itail_high_ua = -i(vtail) * 1e6
echo "itail_high_ua = $&itail_high_ua"
.endc
.end
