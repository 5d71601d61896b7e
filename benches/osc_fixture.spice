* Oscillator testbench wrapper: core, bias, detector and buffer with their inputs and loads

* The deck keeps VSUP, the board, the coil, the pads and IAC at its own top level
* for the trim search. EN rises at 5 ns unless en0 = 1 holds it high from DC; rinn
* terminates OUTN's PLL input.
.subckt cinola_osc VDD VSS LG LR code=32 acode=0 en0=0 rinn=50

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
VTN TN0 0 {0.6 * vdd}
RTN TN0 VTHN 10k
VTP TP0 0 {0.6 * vdd + threshold}
RTP TP0 VTHP 10k
XIREF IREF cinola_iref

* DUT
XCORE VDD VSS LG LR S EN FTRIM0 FTRIM1 FTRIM2 FTRIM3 FTRIM4 FTRIM5 G cinola_core
RG LG G {rgate}
XBIAS VDD VSS IREF EN ACODE0 ACODE1 ACODE2 ACODE3 S IBUF IBLEED IREP ITHR cinola_bias
XDET VDD VSS LG VTHN VTHP IBLEED IREP ITHR DETP DETN DETT LR EN cinola_det
XBUF VDD VSS LG EN IBUF OUTP OUTN cinola_buf
XPLLP OUTP cinola_pll
XPLLN OUTN cinola_pll rin={rinn}
.ends cinola_osc
