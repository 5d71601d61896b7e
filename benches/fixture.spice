* Bench sources and loads shared by the Cinola testbenches

* SUPPLY
* 100 nF board capacitor, then 1 nH and 0.2 ohm of bond wire to each pin.
.subckt cinola_board BVDD VDD VSS
CB BVDD 0 100n
LVDD BVDD NVDD 1n
RVDD NVDD VDD 0.2
LVSS 0 NVSS 1n
RVSS NVSS VSS 0.2
.ends cinola_board

* WIRING ESTIMATES
* M1's gate resistance: 100 poly fingers of 5 um contacted at one end, plus
* their contacts. Capacitance-only extraction misses it, so it stays in every run.
.param rgate=6

* DETECTOR REFERENCES
* VTHN at 0.6 VDD keeps the peak follower inside its oxide at the trough and in
* saturation at the peak; VTHP sits the threshold above it, both through 10 kohm.
.param threshold=0.10

* PLL INPUT
* 0.5 pF pad, 1 nH bond wire, AC-coupled 50 ohm; rin=1e9 is a pin left unterminated.
.subckt cinola_pll OUT rin=50
CPAD OUT 0 0.5p
LBOND OUT N1 1n
CAC N1 N2 100p
RIN N2 0 {rin}
.ends cinola_pll

* PADS
.subckt cinola_pad N
CPAD N 0 0.5p
.ends cinola_pad

* REFERENCE CURRENT
* 20 uA sunk into IREF from a source of 1 Mohm; iref moves it over the datasheet's range.
.param iref=20u
.subckt cinola_iref IREF
IS 0 IREF {iref}
RS IREF 0 1meg
.ends cinola_iref

* CODE BIT
* A digital input pin driven through 1 kohm; bit n of the integer code.
.func codebit(c, n) {floor(c / 2**n) - 2 * floor(c / 2**(n + 1))}
