* Whole-circuit testbench wrapper: Cinola with its bench sources and loads

* The deck keeps VSUP, VIO, the coil and IAC at its own top level for the trim
* search. PD is released at tpd; CLK runs at 50 MHz from t = 0.
.subckt cinola_wake BVDD LG LR VDDIO code=30 acode=0 tpd=20n tend=10
XBRD BVDD VDD VSS cinola_board
XPLG LG VDDIO cinola_pad
XPLR LR VDDIO cinola_pad

* CODES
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

* CLOCK, POWER-DOWN, REFERENCES
VCK CK0 0 pulse(0 {vdd} 10n 0.3n 0.3n 9.7n 20n)
RCK CK0 CLK 50
VPD PD0 0 pwl(0 {vdd} {tpd} {vdd} {tpd + 0.3n} 0 {tend} 0 {tend + 0.3n} {vdd})
RPD PD0 PD 1k
VTN TN0 0 {0.6 * vdd}
RTN TN0 VTHN 10k
VTP TP0 0 {0.6 * vdd + threshold}
RTP TP0 VTHP 10k
XIREF IREF cinola_iref

* DUT AND LOADS
XDUT VDD VSS LG LR IREF ACODE0 ACODE1 ACODE2 ACODE3 FTRIM0 FTRIM1 FTRIM2 FTRIM3 FTRIM4 FTRIM5
+ VTHN VTHP CLK PD OUTP OUTN READY TIMEOUT cinola
XPLLP OUTP cinola_pll
XPLLN OUTN cinola_pll
.ends cinola_wake
