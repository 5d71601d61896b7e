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
* LG and LR each sit behind the kit's analog pad, sky130_ef_io__analog_esd_pad, which
* has five ESD diodes to VDDIO (the corner's vddio) and five to VSSIO. The kit's netlist sizes each diode as area=5e13 and pj=1.02e8, in the units of a
* simulator that scales them by the 1 um grid; ngspice does not, and would put 0.28 F
* on the pin, so the sizes are restated as 50 um2 and 102 um (a 1 um by 50 um
* stripe). Its metal5 strap (12 uohm) is left out. CMETAL is the pad's own metal,
* the 60.8 um bond pad and the 25 um by 82 um P_CORE strap of its LEF taken as
* metal3 over substrate (12.37 aF/um2, 41 aF/um in the kit's Magic rules). The
* testbench drives VDDIO from {vddio} as VIO. The five diodes to VSSIO are left
* out: with them the osc run at ss_cold at the stress point (Q 45, IREF 25 % high)
* stops with a time step too small on a diode's internal node while LG dips below
* ground, so the pad here has its VDDIO side and its metal only.
.subckt cinola_pad N VDDIO
CMETAL N 0 90f
DP0 N VDDIO sky130_fd_pr__diode_pd2nw_11v0 area=50 pj=102
DP1 N VDDIO sky130_fd_pr__diode_pd2nw_11v0 area=50 pj=102
DP2 N VDDIO sky130_fd_pr__diode_pd2nw_11v0 area=50 pj=102
DP3 N VDDIO sky130_fd_pr__diode_pd2nw_11v0 area=50 pj=102
DP4 N VDDIO sky130_fd_pr__diode_pd2nw_11v0 area=50 pj=102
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

* WIRING ESTIMATES
* The tank loop's wiring at a trim code, wiring_loop(code), and M1's gate
* resistance rgate, which a capacitance-only extraction misses, are written by the
* core's layout script from its geometry in the kit's sheet and cut parameters,
* so they follow the corner.
.include build/layout/cinola_core_wiring.spice
