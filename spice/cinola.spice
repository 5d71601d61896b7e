* Cinola top level: core, bias, detector, comparator, buffer and controller

.subckt cinola VDD VSS LG LR IREF ACODE0 ACODE1 ACODE2 ACODE3
+ FTRIM0 FTRIM1 FTRIM2 FTRIM3 FTRIM4 FTRIM5 VTHN VTHP CLK PD OUTP OUTN READY TIMEOUT

* ANALOG
XCORE VDD VSS LG LR S EN FTRIM0 FTRIM1 FTRIM2 FTRIM3 FTRIM4 FTRIM5 G cinola_core
XBIAS VDD VSS IREF EN ACODE0 ACODE1 ACODE2 ACODE3 S IBUF IBLEED IREP ITHR cinola_bias
XDET VDD VSS LG VTHN VTHP IBLEED IREP ITHR DETP DETN DETT LR EN cinola_det
XCMP VDD VSS DETP DETT CLKG CMPEN FLAG cinola_cmp
XBUF VDD VSS LG EN IBUF OUTP OUTN cinola_buf

* CONTROLLER
* CLKG is the clock after the stop cell, held low in power-down.
XCTRL CLK PD FLAG EN CMPEN READY TIMEOUT CLKG VDD VSS cinola_ctrl

* WIRING
* M1's gate resistance, from the bench's wiring estimate.
RG LG G {rgate}

* Estimated loads of the routes between blocks.
CWEN EN VSS 30f
CWCE CMPEN VSS 20f
CWFL FLAG VSS 10f
CWCK CLKG VSS 20f
.ends cinola
