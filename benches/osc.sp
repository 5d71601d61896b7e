* Cinola osc: tank amplitude at the lowest and highest codes
.include benches/fixture.spice
.include spice/coil.spice
.option num_threads=1
.param code=32 acode=0 en0=0

* SUPPLY AND COIL
VSUP BVDD 0 {vdd}
XBRD BVDD VDD VSS cinola_board
XCOIL LG LR cinola_coil
XPLG LG cinola_pad
XPLR LR cinola_pad
IAC LR LG dc 0 ac 1

* INPUTS
VF0 F0 0 {vdd * codebit(code, 0)}
VF1 F1 0 {vdd * codebit(code, 1)}
VF2 F2 0 {vdd * codebit(code, 2)}
VF3 F3 0 {vdd * codebit(code, 3)}
VF4 F4 0 {vdd * codebit(code, 4)}
VF5 F5 0 {vdd * codebit(code, 5)}
RF0 F0 FTRIM0 1k
RF1 F1 FTRIM1 1k
RF2 F2 FTRIM2 1k
RF3 F3 FTRIM3 1k
RF4 F4 FTRIM4 1k
RF5 F5 FTRIM5 1k
VA0 A0 0 {vdd * codebit(acode, 0)}
VA1 A1 0 {vdd * codebit(acode, 1)}
VA2 A2 0 {vdd * codebit(acode, 2)}
VA3 A3 0 {vdd * codebit(acode, 3)}
RA0 A0 ACODE0 1k
RA1 A1 ACODE1 1k
RA2 A2 ACODE2 1k
RA3 A3 ACODE3 1k
VEN EN0 0 pwl(0 {en0 * vdd} 5n {en0 * vdd} 5.3n {vdd})
REN EN0 EN 1k
VCE CE0 0 pwl(0 0 45n 0 45.3n {vdd})
RCE CE0 CMPEN 1k
VTN TN0 0 0.9
RTN TN0 VTHN 10k
VTP TP0 0 1.05
RTP TP0 VTHP 10k
XIREF IREF cinola_iref

* DUT
XCORE VDD VSS LG LR S EN FTRIM0 FTRIM1 FTRIM2 FTRIM3 FTRIM4 FTRIM5 cinola_core
XBIAS VDD VSS IREF EN ACODE0 ACODE1 ACODE2 ACODE3 S IBUF IBLEED IREP ITHR cinola_bias
XDET VDD VSS LG VTHN VTHP CMPEN IBLEED IREP ITHR DETP DETN DETT cinola_det
XBUF VDD VSS LG LR IBUF OUTP OUTN cinola_buf
XPLLP OUTP cinola_pll
XPLLN OUTN cinola_pll

.include benches/trim_ac.ctl
.control
* LOWEST AND HIGHEST CODES
set wr_singlescale
set wr_vecnames
set numdgt = 12
save v(lg) v(lr)
alterparam acode = 0
reset
tran 25p 600n 0 25p
wrdata osc_low.dat v(lg) v(lr)
alterparam acode = 15
reset
save v(lg) v(lr) v(vdd) v(s) v(xbuf.gp) v(ibuf) v(ftrim0) v(ftrim1) v(ftrim2) v(ftrim3) v(ftrim4) v(ftrim5)
+ v(xcore.xa0) v(xcore.xa1) v(xcore.xa2) v(xcore.xa3) v(xcore.xa4) v(xcore.xa5a) v(xcore.xa5b)
+ v(xcore.xb0) v(xcore.xb1) v(xcore.xb2) v(xcore.xb3) v(xcore.xb4) v(xcore.xb5a) v(xcore.xb5b)
tran 25p 600n 0 25p
wrdata osc_high.dat v(lg) v(lr)

* DEVICE STRESS AT THE HIGHEST CODE
* Trim switches (5 V oxide): worst gate-to-terminal voltage and lowest terminal.
* M1 and the buffer's input device (1.8 V oxide): worst gate-to-drain or gate-to-source.
let sw_oxide_v = 0
let sw_junction_v = 10
let stress = vecmax(abs(v(xcore.xa0) - v(ftrim0)))
if stress > sw_oxide_v
  let sw_oxide_v = stress
end
let low = vecmin(v(xcore.xa0))
if low < sw_junction_v
  let sw_junction_v = low
end
let stress = vecmax(abs(v(xcore.xb0) - v(ftrim0)))
if stress > sw_oxide_v
  let sw_oxide_v = stress
end
let low = vecmin(v(xcore.xb0))
if low < sw_junction_v
  let sw_junction_v = low
end
let stress = vecmax(abs(v(xcore.xa1) - v(ftrim1)))
if stress > sw_oxide_v
  let sw_oxide_v = stress
end
let low = vecmin(v(xcore.xa1))
if low < sw_junction_v
  let sw_junction_v = low
end
let stress = vecmax(abs(v(xcore.xb1) - v(ftrim1)))
if stress > sw_oxide_v
  let sw_oxide_v = stress
end
let low = vecmin(v(xcore.xb1))
if low < sw_junction_v
  let sw_junction_v = low
end
let stress = vecmax(abs(v(xcore.xa2) - v(ftrim2)))
if stress > sw_oxide_v
  let sw_oxide_v = stress
end
let low = vecmin(v(xcore.xa2))
if low < sw_junction_v
  let sw_junction_v = low
end
let stress = vecmax(abs(v(xcore.xb2) - v(ftrim2)))
if stress > sw_oxide_v
  let sw_oxide_v = stress
end
let low = vecmin(v(xcore.xb2))
if low < sw_junction_v
  let sw_junction_v = low
end
let stress = vecmax(abs(v(xcore.xa3) - v(ftrim3)))
if stress > sw_oxide_v
  let sw_oxide_v = stress
end
let low = vecmin(v(xcore.xa3))
if low < sw_junction_v
  let sw_junction_v = low
end
let stress = vecmax(abs(v(xcore.xb3) - v(ftrim3)))
if stress > sw_oxide_v
  let sw_oxide_v = stress
end
let low = vecmin(v(xcore.xb3))
if low < sw_junction_v
  let sw_junction_v = low
end
let stress = vecmax(abs(v(xcore.xa4) - v(ftrim4)))
if stress > sw_oxide_v
  let sw_oxide_v = stress
end
let low = vecmin(v(xcore.xa4))
if low < sw_junction_v
  let sw_junction_v = low
end
let stress = vecmax(abs(v(xcore.xb4) - v(ftrim4)))
if stress > sw_oxide_v
  let sw_oxide_v = stress
end
let low = vecmin(v(xcore.xb4))
if low < sw_junction_v
  let sw_junction_v = low
end
let stress = vecmax(abs(v(xcore.xa5a) - v(ftrim5)))
if stress > sw_oxide_v
  let sw_oxide_v = stress
end
let low = vecmin(v(xcore.xa5a))
if low < sw_junction_v
  let sw_junction_v = low
end
let stress = vecmax(abs(v(xcore.xb5a) - v(ftrim5)))
if stress > sw_oxide_v
  let sw_oxide_v = stress
end
let low = vecmin(v(xcore.xb5a))
if low < sw_junction_v
  let sw_junction_v = low
end
let stress = vecmax(abs(v(xcore.xa5b) - v(ftrim5)))
if stress > sw_oxide_v
  let sw_oxide_v = stress
end
let low = vecmin(v(xcore.xa5b))
if low < sw_junction_v
  let sw_junction_v = low
end
let stress = vecmax(abs(v(xcore.xb5b) - v(ftrim5)))
if stress > sw_oxide_v
  let sw_oxide_v = stress
end
let low = vecmin(v(xcore.xb5b))
if low < sw_junction_v
  let sw_junction_v = low
end
let m1_oxide_v = vecmax(abs(v(vdd) - v(lg)))
let stress = vecmax(abs(v(lg) - v(s)))
if stress > m1_oxide_v
  let m1_oxide_v = stress
end
let pair_oxide_v = vecmax(abs(v(xbuf.gp) - v(ibuf)))
let stress = vecmax(abs(v(vdd) - v(xbuf.gp)))
if stress > pair_oxide_v
  let pair_oxide_v = stress
end
echo "sw_oxide_v = $&sw_oxide_v"
echo "sw_junction_v = $&sw_junction_v"
echo "m1_oxide_v = $&m1_oxide_v"
echo "pair_oxide_v = $&pair_oxide_v"
.endc
.end
