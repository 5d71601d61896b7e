* Cinola ring: the buffer's cross-coupled pair after a kick at OUTN, coil open
.include benches/fixture.spice
.include benches/osc_fixture.spice
.option num_threads=1
.param code=32 acode=0 rinn=50

* SUPPLY AND OPEN COIL
VSUP BVDD 0 {vdd}
VIO VDDIO 0 {vddio}
XBRD BVDD VDD VSS cinola_board
RCOIL LG LR 1meg
XPLG LG VDDIO cinola_pad
XPLR LR VDDIO cinola_pad

* DUT AND KICK
* EN is high from DC, so the pair sits at its dead-tank operating point, where its
* gain is highest; 0.2 pC lands on OUTN at 40 ns with 20 ps edges.
XOSC VDD VSS LG LR cinola_osc code={code} acode={acode} en0=1 rinn={rinn}
IKICK 0 XOSC.OUTN pulse(0 2m 40n 20p 20p 100p)

.control
set numdgt = 6
* RING AFTER THE KICK
* Differential peak-to-peak from 200 to 300 ns after the kick against the first
* 100 ns, with OUTN terminated and with it left open; the worse of the two. The
* windows hold a whole period of any mode above 10 MHz, and the 10 ps step resolves
* modes up to 5 GHz.
let ring_pct = 0
foreach rin 50 1e9
  alterparam rinn = $rin
  reset
  tran 10p 350n 30n 10p
  let swing = v(xosc.outn) - v(xosc.outp)
  meas tran first pp swing from=40.5n to=140n
  meas tran late pp swing from=240n to=340n
  let ratio = 100 * late / first
  echo "rin $rin: first $&first late $&late"
  if ratio > ring_pct
    let ring_pct = ratio
  end
end
echo "ring_pct = $&ring_pct"
.endc
.end
