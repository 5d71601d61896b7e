v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 -180 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -200 -160 0 0 {name=p3 lab=LG}
C {devices/ipin.sym} -200 -140 0 0 {name=p4 lab=EN}
C {devices/iopin.sym} -200 -120 0 0 {name=p5 lab=IBUF}
C {devices/opin.sym} -200 -100 0 0 {name=p6 lab=OUTP}
C {devices/opin.sym} -200 -80 0 0 {name=p7 lab=OUTN}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 0 0 0 {name=RW1 L=690 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=VSS}
T {0.76 Mohm: with RW2 holds VB at 0.62 VDD in power-down, 1 uA, so EN does not step the gates} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 260 0 0 0 {name=RW2 L=1126 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 260 -30 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 260 30 0 0 {name=l5 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=VSS}
T {1.24 Mohm} 200 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 0 0 0 {name=RS1 L=4.68 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l7 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 520 30 0 0 {name=l8 sig_type=std_logic lab=VT}
C {devices/lab_pin.sym} 500 0 0 0 {name=l9 sig_type=std_logic lab=VSS}
T {5.8 kohm: with RS2 the same 0.62 VDD while EN is high, 3.6 kohm Thevenin, so the gate charge the pair takes at EN returns in tens of ns} 460 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 780 0 0 0 {name=RS2 L=8.0 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 780 -30 0 0 {name=l10 sig_type=std_logic lab=VS}
C {devices/lab_pin.sym} 780 30 0 0 {name=l11 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 760 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {9.5 kohm} 720 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1040 0 0 0 {name=MSP L=0.15 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l14 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1060 30 0 1 {name=l15 sig_type=std_logic lab=VT}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {20 um hvt: RS1 off in power-down with little leakage into VB; 170 ohm on at ss_cold, small against RS1} 980 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=MS L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l17 sig_type=std_logic lab=VS}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l18 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {10 um: RS2 off in power-down; 70 ohm on at ss_cold} 1240 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 0 0 0 {name=MIP L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 -30 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l22 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1580 30 0 1 {name=l23 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1580 0 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {ENB for MSP; the inverter drives one gate only} 1500 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 0 0 0 {name=MIN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 -30 0 1 {name=l25 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1800 0 0 0 {name=l26 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1840 30 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1840 0 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {inverter pull-down} 1760 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 0 0 0 {name=CB model=cap_mim_m3_1 W=63 L=63 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2080 -30 0 0 {name=l29 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 2080 30 0 0 {name=l30 sig_type=std_logic lab=VSS}
T {8 pF: VB quiet at the carrier, which GN feeds through RGN} 2020 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 200 0 0 {name=CC model=cap_mim_m3_1 W=45.8 L=45.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 170 0 0 {name=l31 sig_type=std_logic lab=LG}
C {devices/lab_pin.sym} 0 230 0 0 {name=l32 sig_type=std_logic lab=GP}
T {4.2 pF coupling, 6x the pair gate: the gate takes 0.9 of LG} -60 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 260 200 0 0 {name=RGP L=11 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 260 170 0 0 {name=l33 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 260 230 0 0 {name=l34 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 240 200 0 0 {name=l35 sig_type=std_logic lab=VSS}
T {12.8 kohm: GP sits at VB, 0.62 VDD, below LR, so the gate peak at the highest code stays within 1.98 V of the drain; small tank loss} 200 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 520 200 0 0 {name=RGN L=2.4 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 170 0 0 {name=l36 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 520 230 0 0 {name=l37 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 500 200 0 0 {name=l38 sig_type=std_logic lab=VSS}
T {200 ohm: with CX and CGN a high pass near 200 MHz, so the cross-coupling keeps its gain at the carrier but not below, where it rang at 90 MHz with OUTN unterminated} 460 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 200 0 0 {name=CGN model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 170 0 0 {name=l39 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 780 230 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {2 pF: reference gate} 720 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 200 0 0 {name=CX model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1040 170 0 0 {name=l41 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1040 230 0 0 {name=l42 sig_type=std_logic lab=GN}
T {2 pF from OUTN: GN swings against GP, so OUTP swings as OUTN does} 980 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MP L=0.15 W=450 nf=90 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l43 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} -20 400 0 0 {name=l44 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 20 430 0 1 {name=l45 sig_type=std_logic lab=IBUF}
C {devices/lab_pin.sym} 20 400 0 1 {name=l46 sig_type=std_logic lab=VSS}
T {450 um: switches the tail with a 230 mV gate swing} -60 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 400 0 0 {name=MN L=0.15 W=450 nf=90 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 370 0 1 {name=l47 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 240 400 0 0 {name=l48 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 280 430 0 1 {name=l49 sig_type=std_logic lab=IBUF}
C {devices/lab_pin.sym} 280 400 0 1 {name=l50 sig_type=std_logic lab=VSS}
T {450 um, matches MP} 200 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 520 400 0 0 {name=RT L=9 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 370 0 0 {name=l51 sig_type=std_logic lab=TS}
C {devices/lab_pin.sym} 520 430 0 0 {name=l52 sig_type=std_logic lab=IBUF}
C {devices/lab_pin.sym} 500 400 0 0 {name=l53 sig_type=std_logic lab=VSS}
T {580 ohm: tail added as V(IBUF)/R, most at ff_hot where the pins swing least, least at ss_cold} 460 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 400 0 0 {name=MT L=0.15 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 370 0 1 {name=l54 sig_type=std_logic lab=TS}
C {devices/lab_pin.sym} 760 400 0 0 {name=l55 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 800 430 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 800 400 0 1 {name=l57 sig_type=std_logic lab=VSS}
T {40 um: RT off in power-down, 20 ohm on} 720 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1040 400 0 0 {name=RLP L=1.6 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1040 370 0 0 {name=l58 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1040 430 0 0 {name=l59 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {158 ohm: sets the pin swing with the PLL 50 ohm; lower DC drop keeps the drains up at ss_cold} 980 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1300 400 0 0 {name=RLN L=1.6 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 370 0 0 {name=l61 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1300 430 0 0 {name=l62 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1280 400 0 0 {name=l63 sig_type=std_logic lab=VSS}
T {158 ohm} 1240 450 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1560 400 0 0 {name=CWT gnd=VSS value=20f m=1}
C {devices/lab_pin.sym} 1560 390 0 0 {name=l64 sig_type=std_logic lab=IBUF}
T {tail wiring} 1500 450 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1820 400 0 0 {name=CWP gnd=VSS value=40f m=1}
C {devices/lab_pin.sym} 1820 390 0 0 {name=l65 sig_type=std_logic lab=OUTP}
T {output route to pad} 1760 450 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 2080 400 0 0 {name=CWN gnd=VSS value=40f m=1}
C {devices/lab_pin.sym} 2080 390 0 0 {name=l66 sig_type=std_logic lab=OUTN}
T {output route to pad} 2020 450 0 0 0.2 0.2 {}
