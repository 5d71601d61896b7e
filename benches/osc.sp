* Cinola osc: tank amplitude at the lowest and highest codes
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
* LOWEST AND HIGHEST CODES
set wr_singlescale
set wr_vecnames
set numdgt = 12
setplot const
let det_place_low_pct = 0
let det_place_high_pct = 0
save v(lg) v(lr) v(xosc.detp) v(xosc.detn)
alterparam acode = 0
reset
tran 25p 600n 0 25p
wrdata osc_low.dat v(lg) v(lr)

* DETECTOR IN PLACE
* DETP - DETN over the last 100 ns against LG's peak about its mean.
let reading = v(xosc.detp) - v(xosc.detn)
meas tran place_reading avg reading from=500n to=600n
meas tran place_top max v(lg) from=500n to=600n
meas tran place_mean avg v(lg) from=500n to=600n
let det_place_low_pct = (place_reading / 0.66 - (place_top - place_mean)) / (place_top - place_mean) * 100
alterparam acode = 15
reset
save v(lg) v(lr) v(vdd) v(vss) v(xosc.s) v(xosc.xbuf.gp) v(xosc.xbuf.gn) v(xosc.ibuf) v(xosc.outn) v(xosc.outp)
+ v(xosc.xdet.gate) v(xosc.detp) v(xosc.detn) v(xosc.xdet.drain) v(xosc.iref)
+ v(xosc.ftrim0) v(xosc.ftrim1) v(xosc.ftrim2) v(xosc.ftrim3) v(xosc.ftrim4) v(xosc.ftrim5)
+ v(xosc.xcore.xa0) v(xosc.xcore.xa1) v(xosc.xcore.xa2) v(xosc.xcore.xa3) v(xosc.xcore.xa4) v(xosc.xcore.xa5a) v(xosc.xcore.xa5b)
+ v(xosc.xcore.xb0) v(xosc.xcore.xb1) v(xosc.xcore.xb2) v(xosc.xcore.xb3) v(xosc.xcore.xb4) v(xosc.xcore.xb5a) v(xosc.xcore.xb5b)
tran 25p 600n 0 25p
wrdata osc_high.dat v(lg) v(lr)
let reading = v(xosc.detp) - v(xosc.detn)
meas tran place_reading avg reading from=500n to=600n
meas tran place_top max v(lg) from=500n to=600n
meas tran place_mean avg v(lg) from=500n to=600n
let det_place_high_pct = (place_reading / 0.66 - (place_top - place_mean)) / (place_top - place_mean) * 100
let det_place_pct = det_place_low_pct
if abs(det_place_high_pct) > abs(det_place_pct)
  let det_place_pct = det_place_high_pct
end
echo "det_place_low_pct = $&det_place_low_pct"
echo "det_place_high_pct = $&det_place_high_pct"
echo "det_place_pct = $&det_place_pct"

* MIRROR GATE RIPPLE
* The mirror's gate, which is also the IREF pin, against the die's VSS, the source
* of every mirror device.
let gate_source = v(xosc.iref) - v(vss)
meas tran gate_top max gate_source from=500n to=600n
meas tran gate_bottom min gate_source from=500n to=600n
let gate_ripple_mv = 1e3 * (gate_top - gate_bottom)
echo "gate_ripple_mv = $&gate_ripple_mv"

* DEVICE STRESS AT THE HIGHEST CODE
* Trim switches (5 V oxide): worst gate-to-terminal voltage and lowest terminal,
* over both terminals of every unit; bit 5 is two units.
let sw_oxide_v = 0
let sw_junction_v = 10
foreach unit 0 1 2 3 4
  set bit = $unit
  foreach side xa xb
    let stress = vecmax(abs(v(xosc.xcore.$side$unit) - v(xosc.ftrim$bit)))
    if stress > sw_oxide_v
      let sw_oxide_v = stress
    end
    let low = vecmin(v(xosc.xcore.$side$unit))
    if low < sw_junction_v
      let sw_junction_v = low
    end
  end
end
set bit = 5
foreach unit 5a 5b
  foreach side xa xb
    let stress = vecmax(abs(v(xosc.xcore.$side$unit) - v(xosc.ftrim$bit)))
    if stress > sw_oxide_v
      let sw_oxide_v = stress
    end
    let low = vecmin(v(xosc.xcore.$side$unit))
    if low < sw_junction_v
      let sw_junction_v = low
    end
  end
end
echo "sw_oxide_v = $&sw_oxide_v"
echo "sw_junction_v = $&sw_junction_v"

* 1.8 V oxide: M1 (gate LG, drain VDD, source S), the buffer's input pair (gate GP,
* drain OUTN and gate GN, drain OUTP, both with the tail as source; GN swings with
* OUTN through CX) and the detector's peak follower (gate GATE, drain DRAIN, source
* DETP): worst gate-to-drain or gate-to-source.
let m1_oxide_v = vecmax(abs(v(lg) - v(vdd)))
let stress = vecmax(abs(v(lg) - v(xosc.s)))
if stress > m1_oxide_v
  let m1_oxide_v = stress
end
let pair_oxide_v = vecmax(abs(v(xosc.xbuf.gp) - v(xosc.ibuf)))
let stress = vecmax(abs(v(xosc.xbuf.gp) - v(xosc.outn)))
if stress > pair_oxide_v
  let pair_oxide_v = stress
end
let stress = vecmax(abs(v(xosc.xbuf.gn) - v(xosc.ibuf)))
if stress > pair_oxide_v
  let pair_oxide_v = stress
end
let stress = vecmax(abs(v(xosc.xbuf.gn) - v(xosc.outp)))
if stress > pair_oxide_v
  let pair_oxide_v = stress
end
let det_oxide_v = vecmax(abs(v(xosc.xdet.gate) - v(xosc.detp)))
let stress = vecmax(abs(v(xosc.xdet.gate) - v(xosc.xdet.drain)))
if stress > det_oxide_v
  let det_oxide_v = stress
end
echo "m1_oxide_v = $&m1_oxide_v"
echo "pair_oxide_v = $&pair_oxide_v"
echo "det_oxide_v = $&det_oxide_v"

* PAD DIODES
* Least reverse voltage across the ESD diodes of the pads on LG and LR, VDDIO above
* and VSSIO (the board ground) below; negative is forward.
let vddio_v = @vio[dc]
let pad_reverse_v = vddio_v - vecmax(v(lg))
let reverse = vecmin(v(lg))
if reverse < pad_reverse_v
  let pad_reverse_v = reverse
end
let reverse = vddio_v - vecmax(v(lr))
if reverse < pad_reverse_v
  let pad_reverse_v = reverse
end
let reverse = vecmin(v(lr))
if reverse < pad_reverse_v
  let pad_reverse_v = reverse
end
echo "pad_reverse_v = $&pad_reverse_v"
.endc
.end
