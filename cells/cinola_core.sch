v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 -180 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -200 -160 0 0 {name=p3 lab=LG}
C {devices/iopin.sym} -200 -140 0 0 {name=p4 lab=LR}
C {devices/iopin.sym} -200 -120 0 0 {name=p5 lab=S}
C {devices/ipin.sym} -200 -100 0 0 {name=p6 lab=EN}
C {devices/ipin.sym} -200 -80 0 0 {name=p7 lab=FTRIM0}
C {devices/ipin.sym} -200 -60 0 0 {name=p8 lab=FTRIM1}
C {devices/ipin.sym} -200 -40 0 0 {name=p9 lab=FTRIM2}
C {devices/ipin.sym} -200 -20 0 0 {name=p10 lab=FTRIM3}
C {devices/ipin.sym} -200 0 0 0 {name=p11 lab=FTRIM4}
C {devices/ipin.sym} -200 20 0 0 {name=p12 lab=FTRIM5}
C {devices/iopin.sym} -200 40 0 0 {name=p13 lab=G}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=800 nf=160 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=S}
T {160 fingers in 4 rows of 40: near weak inversion at ff_hot; isolated p-well, body on S, no g_mb} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 0 0 0 {name=C1 model=cap_mim_m3_1 W=11.12 L=11.12 MF=18 spiceprefix=X}
C {devices/lab_pin.sym} 260 -30 0 0 {name=l5 sig_type=std_logic lab=LG}
C {devices/lab_pin.sym} 260 30 0 0 {name=l6 sig_type=std_logic lab=S}
T {18 units of 0.256 pF: 4.60 pF, k = C1/(C1 + C2) = 0.45} 200 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 0 0 0 {name=C2 model=cap_mim_m3_1 W=11.12 L=11.12 MF=22 spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l7 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 520 30 0 0 {name=l8 sig_type=std_logic lab=LR}
T {22 units: 5.63 pF; C_s = 2.5 pF keeps the wake-up charge low} 460 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 0 0 0 {name=CF model=cap_mim_m3_1 W=11.12 L=11.12 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 780 -30 0 0 {name=l9 sig_type=std_logic lab=LG}
C {devices/lab_pin.sym} 780 30 0 0 {name=l10 sig_type=std_logic lab=LR}
T {2 units: 0.51 pF fixed; centres the trim of the drawn tank for 9 to 11 nH} 720 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 0 0 0 {name=CLR model=cap_mim_m3_1 W=27.76 L=27.76 MF=16 spiceprefix=X}
C {devices/lab_pin.sym} 1040 -30 0 0 {name=l11 sig_type=std_logic lab=LR}
C {devices/lab_pin.sym} 1040 30 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {16 units of 1.56 pF: 25 pF; closes M1 loop to VDD; small enough for 100 ns recovery} 980 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 0 0 0 {name=RT L=1077 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 -30 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1300 30 0 0 {name=l14 sig_type=std_logic lab=LR}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l15 sig_type=std_logic lab=VSS}
T {0.98 Mohm, 0.5 uA in power-down} 1240 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1560 0 0 0 {name=RB L=3230 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1560 -30 0 0 {name=l16 sig_type=std_logic lab=LR}
C {devices/lab_pin.sym} 1560 30 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l18 sig_type=std_logic lab=VSS}
T {2.9 Mohm: VCM = 3/4 VDD keeps M1 gate-drain under 1.98 V} 1500 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 200 0 0 {name=MPE L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l19 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} -20 200 0 0 {name=l20 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 20 170 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 200 0 1 {name=l22 sig_type=std_logic lab=VDD}
T {hvt: power-down leakage} -60 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 200 0 0 {name=MNE L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 170 0 1 {name=l23 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 240 200 0 0 {name=l24 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 280 230 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 200 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 520 200 0 0 {name=MPS L=0.15 W=150 nf=30 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 540 230 0 1 {name=l27 sig_type=std_logic lab=ST}
C {devices/lab_pin.sym} 500 200 0 0 {name=l28 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 540 170 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 540 200 0 1 {name=l30 sig_type=std_logic lab=VDD}
T {stiff leg top switch, 20 ohm; hvt for power-down leakage} 460 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 780 200 0 0 {name=RST L=10.5 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 780 170 0 0 {name=l31 sig_type=std_logic lab=ST}
C {devices/lab_pin.sym} 780 230 0 0 {name=l32 sig_type=std_logic lab=LR}
C {devices/lab_pin.sym} 760 200 0 0 {name=l33 sig_type=std_logic lab=VSS}
T {stiff leg 647 ohm, 667 with its switch} 720 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1040 200 0 0 {name=RSB L=33.8 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1040 170 0 0 {name=l34 sig_type=std_logic lab=LR}
C {devices/lab_pin.sym} 1040 230 0 0 {name=l35 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {1.94 kohm: 500 ohm Thevenin, 0.69 mA} 980 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 200 0 0 {name=MNS L=0.15 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 170 0 1 {name=l37 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 1280 200 0 0 {name=l38 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1320 230 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 200 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {stiff leg bottom switch, 20 ohm} 1240 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1560 200 0 0 {name=MPI0 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1580 230 0 1 {name=l41 sig_type=std_logic lab=FB0}
C {devices/lab_pin.sym} 1540 200 0 0 {name=l42 sig_type=std_logic lab=FTRIM0}
C {devices/lab_pin.sym} 1580 170 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1580 200 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {bit complement; hvt for power-down leakage} 1500 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MNI0 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l45 sig_type=std_logic lab=FB0}
C {devices/lab_pin.sym} -20 400 0 0 {name=l46 sig_type=std_logic lab=FTRIM0}
C {devices/lab_pin.sym} 20 430 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 400 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 400 0 0 {name=CA0 model=cap_mim_m3_1 W=7.96 L=7.96 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 260 370 0 0 {name=l49 sig_type=std_logic lab=LG}
C {devices/lab_pin.sym} 260 430 0 0 {name=l50 sig_type=std_logic lab=XA0}
T {1 unit of 133 fF LG side: 63 codes span 9 to 11 nH at every corner} 200 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 400 0 0 {name=MSW0 L=0.5 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 540 370 0 1 {name=l51 sig_type=std_logic lab=XA0}
C {devices/lab_pin.sym} 500 400 0 0 {name=l52 sig_type=std_logic lab=FTRIM0}
C {devices/lab_pin.sym} 540 430 0 1 {name=l53 sig_type=std_logic lab=XB0}
C {devices/lab_pin.sym} 540 400 0 1 {name=l54 sig_type=std_logic lab=VSS}
T {5 V oxide: off terminals swing to VDD + 1.5 V; 8 fingers a unit keep the bank loss low} 460 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 400 0 0 {name=CB0 model=cap_mim_m3_1 W=19.77 L=19.77 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 370 0 0 {name=l55 sig_type=std_logic lab=XB0}
C {devices/lab_pin.sym} 780 430 0 0 {name=l56 sig_type=std_logic lab=LR}
T {6x LG side: on terminals swing A/7, junctions above -0.3 V} 720 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1040 400 0 0 {name=RXA0 L=55 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1040 370 0 0 {name=l57 sig_type=std_logic lab=XA0}
C {devices/lab_pin.sym} 1040 430 0 0 {name=l58 sig_type=std_logic lab=FB0}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l59 sig_type=std_logic lab=VSS}
T {50 kohm on XA, 10 kohm on XB (small swing): both settle in 80 ns after power-on} 980 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 400 0 0 {name=RXB0 L=11 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 370 0 0 {name=l60 sig_type=std_logic lab=XB0}
C {devices/lab_pin.sym} 1300 430 0 0 {name=l61 sig_type=std_logic lab=FB0}
C {devices/lab_pin.sym} 1280 400 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1560 400 0 0 {name=MPI1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1580 430 0 1 {name=l63 sig_type=std_logic lab=FB1}
C {devices/lab_pin.sym} 1540 400 0 0 {name=l64 sig_type=std_logic lab=FTRIM1}
C {devices/lab_pin.sym} 1580 370 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1580 400 0 1 {name=l66 sig_type=std_logic lab=VDD}
T {bit complement; hvt for power-down leakage} 1500 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MNI1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l67 sig_type=std_logic lab=FB1}
C {devices/lab_pin.sym} -20 600 0 0 {name=l68 sig_type=std_logic lab=FTRIM1}
C {devices/lab_pin.sym} 20 630 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 600 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 600 0 0 {name=CA1 model=cap_mim_m3_1 W=7.96 L=7.96 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 260 570 0 0 {name=l71 sig_type=std_logic lab=LG}
C {devices/lab_pin.sym} 260 630 0 0 {name=l72 sig_type=std_logic lab=XA1}
T {2 x 133 fF LG side} 200 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 600 0 0 {name=MSW1 L=0.5 W=160 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 540 570 0 1 {name=l73 sig_type=std_logic lab=XA1}
C {devices/lab_pin.sym} 500 600 0 0 {name=l74 sig_type=std_logic lab=FTRIM1}
C {devices/lab_pin.sym} 540 630 0 1 {name=l75 sig_type=std_logic lab=XB1}
C {devices/lab_pin.sym} 540 600 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {5 V oxide: off terminals swing to VDD + 1.5 V; 8 fingers a unit keep the bank loss low} 460 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 600 0 0 {name=CB1 model=cap_mim_m3_1 W=19.77 L=19.77 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 780 570 0 0 {name=l77 sig_type=std_logic lab=XB1}
C {devices/lab_pin.sym} 780 630 0 0 {name=l78 sig_type=std_logic lab=LR}
T {6x LG side: on terminals swing A/7, junctions above -0.3 V} 720 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1040 600 0 0 {name=RXA1 L=55 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1040 570 0 0 {name=l79 sig_type=std_logic lab=XA1}
C {devices/lab_pin.sym} 1040 630 0 0 {name=l80 sig_type=std_logic lab=FB1}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l81 sig_type=std_logic lab=VSS}
T {50 kohm on XA, 10 kohm on XB (small swing): both settle in 80 ns after power-on} 980 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 600 0 0 {name=RXB1 L=11 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 570 0 0 {name=l82 sig_type=std_logic lab=XB1}
C {devices/lab_pin.sym} 1300 630 0 0 {name=l83 sig_type=std_logic lab=FB1}
C {devices/lab_pin.sym} 1280 600 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1560 600 0 0 {name=MPI2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1580 630 0 1 {name=l85 sig_type=std_logic lab=FB2}
C {devices/lab_pin.sym} 1540 600 0 0 {name=l86 sig_type=std_logic lab=FTRIM2}
C {devices/lab_pin.sym} 1580 570 0 1 {name=l87 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1580 600 0 1 {name=l88 sig_type=std_logic lab=VDD}
T {bit complement; hvt for power-down leakage} 1500 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MNI2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 1 {name=l89 sig_type=std_logic lab=FB2}
C {devices/lab_pin.sym} -20 800 0 0 {name=l90 sig_type=std_logic lab=FTRIM2}
C {devices/lab_pin.sym} 20 830 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 800 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 800 0 0 {name=CA2 model=cap_mim_m3_1 W=7.96 L=7.96 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 260 770 0 0 {name=l93 sig_type=std_logic lab=LG}
C {devices/lab_pin.sym} 260 830 0 0 {name=l94 sig_type=std_logic lab=XA2}
T {4 x 133 fF LG side} 200 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 800 0 0 {name=MSW2 L=0.5 W=320 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 540 770 0 1 {name=l95 sig_type=std_logic lab=XA2}
C {devices/lab_pin.sym} 500 800 0 0 {name=l96 sig_type=std_logic lab=FTRIM2}
C {devices/lab_pin.sym} 540 830 0 1 {name=l97 sig_type=std_logic lab=XB2}
C {devices/lab_pin.sym} 540 800 0 1 {name=l98 sig_type=std_logic lab=VSS}
T {5 V oxide: off terminals swing to VDD + 1.5 V; 8 fingers a unit keep the bank loss low} 460 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 800 0 0 {name=CB2 model=cap_mim_m3_1 W=19.77 L=19.77 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 780 770 0 0 {name=l99 sig_type=std_logic lab=XB2}
C {devices/lab_pin.sym} 780 830 0 0 {name=l100 sig_type=std_logic lab=LR}
T {6x LG side: on terminals swing A/7, junctions above -0.3 V} 720 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1040 800 0 0 {name=RXA2 L=55 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1040 770 0 0 {name=l101 sig_type=std_logic lab=XA2}
C {devices/lab_pin.sym} 1040 830 0 0 {name=l102 sig_type=std_logic lab=FB2}
C {devices/lab_pin.sym} 1020 800 0 0 {name=l103 sig_type=std_logic lab=VSS}
T {50 kohm on XA, 10 kohm on XB (small swing): both settle in 80 ns after power-on} 980 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 800 0 0 {name=RXB2 L=11 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 770 0 0 {name=l104 sig_type=std_logic lab=XB2}
C {devices/lab_pin.sym} 1300 830 0 0 {name=l105 sig_type=std_logic lab=FB2}
C {devices/lab_pin.sym} 1280 800 0 0 {name=l106 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1560 800 0 0 {name=MPI3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1580 830 0 1 {name=l107 sig_type=std_logic lab=FB3}
C {devices/lab_pin.sym} 1540 800 0 0 {name=l108 sig_type=std_logic lab=FTRIM3}
C {devices/lab_pin.sym} 1580 770 0 1 {name=l109 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1580 800 0 1 {name=l110 sig_type=std_logic lab=VDD}
T {bit complement; hvt for power-down leakage} 1500 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MNI3 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 1 {name=l111 sig_type=std_logic lab=FB3}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l112 sig_type=std_logic lab=FTRIM3}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l113 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l114 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 1000 0 0 {name=CA3 model=cap_mim_m3_1 W=7.96 L=7.96 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 260 970 0 0 {name=l115 sig_type=std_logic lab=LG}
C {devices/lab_pin.sym} 260 1030 0 0 {name=l116 sig_type=std_logic lab=XA3}
T {8 x 133 fF LG side} 200 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 1000 0 0 {name=MSW3 L=0.5 W=640 nf=64 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 540 970 0 1 {name=l117 sig_type=std_logic lab=XA3}
C {devices/lab_pin.sym} 500 1000 0 0 {name=l118 sig_type=std_logic lab=FTRIM3}
C {devices/lab_pin.sym} 540 1030 0 1 {name=l119 sig_type=std_logic lab=XB3}
C {devices/lab_pin.sym} 540 1000 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {5 V oxide: off terminals swing to VDD + 1.5 V; 8 fingers a unit keep the bank loss low} 460 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 1000 0 0 {name=CB3 model=cap_mim_m3_1 W=19.77 L=19.77 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 780 970 0 0 {name=l121 sig_type=std_logic lab=XB3}
C {devices/lab_pin.sym} 780 1030 0 0 {name=l122 sig_type=std_logic lab=LR}
T {6x LG side: on terminals swing A/7, junctions above -0.3 V} 720 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1040 1000 0 0 {name=RXA3 L=55 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1040 970 0 0 {name=l123 sig_type=std_logic lab=XA3}
C {devices/lab_pin.sym} 1040 1030 0 0 {name=l124 sig_type=std_logic lab=FB3}
C {devices/lab_pin.sym} 1020 1000 0 0 {name=l125 sig_type=std_logic lab=VSS}
T {50 kohm on XA, 10 kohm on XB (small swing): both settle in 80 ns after power-on} 980 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 1000 0 0 {name=RXB3 L=11 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 970 0 0 {name=l126 sig_type=std_logic lab=XB3}
C {devices/lab_pin.sym} 1300 1030 0 0 {name=l127 sig_type=std_logic lab=FB3}
C {devices/lab_pin.sym} 1280 1000 0 0 {name=l128 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1560 1000 0 0 {name=MPI4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1580 1030 0 1 {name=l129 sig_type=std_logic lab=FB4}
C {devices/lab_pin.sym} 1540 1000 0 0 {name=l130 sig_type=std_logic lab=FTRIM4}
C {devices/lab_pin.sym} 1580 970 0 1 {name=l131 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1580 1000 0 1 {name=l132 sig_type=std_logic lab=VDD}
T {bit complement; hvt for power-down leakage} 1500 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MNI4 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l133 sig_type=std_logic lab=FB4}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l134 sig_type=std_logic lab=FTRIM4}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l135 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l136 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 1200 0 0 {name=CA4 model=cap_mim_m3_1 W=7.96 L=7.96 MF=16 spiceprefix=X}
C {devices/lab_pin.sym} 260 1170 0 0 {name=l137 sig_type=std_logic lab=LG}
C {devices/lab_pin.sym} 260 1230 0 0 {name=l138 sig_type=std_logic lab=XA4}
T {16 x 133 fF LG side} 200 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 1200 0 0 {name=MSW4 L=0.5 W=1280 nf=128 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 540 1170 0 1 {name=l139 sig_type=std_logic lab=XA4}
C {devices/lab_pin.sym} 500 1200 0 0 {name=l140 sig_type=std_logic lab=FTRIM4}
C {devices/lab_pin.sym} 540 1230 0 1 {name=l141 sig_type=std_logic lab=XB4}
C {devices/lab_pin.sym} 540 1200 0 1 {name=l142 sig_type=std_logic lab=VSS}
T {5 V oxide: off terminals swing to VDD + 1.5 V; 8 fingers a unit keep the bank loss low} 460 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 1200 0 0 {name=CB4 model=cap_mim_m3_1 W=19.77 L=19.77 MF=16 spiceprefix=X}
C {devices/lab_pin.sym} 780 1170 0 0 {name=l143 sig_type=std_logic lab=XB4}
C {devices/lab_pin.sym} 780 1230 0 0 {name=l144 sig_type=std_logic lab=LR}
T {6x LG side: on terminals swing A/7, junctions above -0.3 V} 720 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1040 1200 0 0 {name=RXA4 L=55 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1040 1170 0 0 {name=l145 sig_type=std_logic lab=XA4}
C {devices/lab_pin.sym} 1040 1230 0 0 {name=l146 sig_type=std_logic lab=FB4}
C {devices/lab_pin.sym} 1020 1200 0 0 {name=l147 sig_type=std_logic lab=VSS}
T {50 kohm on XA, 10 kohm on XB (small swing): both settle in 80 ns after power-on} 980 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 1200 0 0 {name=RXB4 L=11 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 1170 0 0 {name=l148 sig_type=std_logic lab=XB4}
C {devices/lab_pin.sym} 1300 1230 0 0 {name=l149 sig_type=std_logic lab=FB4}
C {devices/lab_pin.sym} 1280 1200 0 0 {name=l150 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1560 1200 0 0 {name=MPI5A L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1580 1230 0 1 {name=l151 sig_type=std_logic lab=FB5A}
C {devices/lab_pin.sym} 1540 1200 0 0 {name=l152 sig_type=std_logic lab=FTRIM5}
C {devices/lab_pin.sym} 1580 1170 0 1 {name=l153 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1580 1200 0 1 {name=l154 sig_type=std_logic lab=VDD}
T {bit complement; hvt for power-down leakage} 1500 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=MNI5A L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l155 sig_type=std_logic lab=FB5A}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l156 sig_type=std_logic lab=FTRIM5}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l157 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1400 0 1 {name=l158 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 1400 0 0 {name=CA5A model=cap_mim_m3_1 W=7.96 L=7.96 MF=16 spiceprefix=X}
C {devices/lab_pin.sym} 260 1370 0 0 {name=l159 sig_type=std_logic lab=LG}
C {devices/lab_pin.sym} 260 1430 0 0 {name=l160 sig_type=std_logic lab=XA5A}
T {16 x 133 fF LG side} 200 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 1400 0 0 {name=MSW5A L=0.5 W=1280 nf=128 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 540 1370 0 1 {name=l161 sig_type=std_logic lab=XA5A}
C {devices/lab_pin.sym} 500 1400 0 0 {name=l162 sig_type=std_logic lab=FTRIM5}
C {devices/lab_pin.sym} 540 1430 0 1 {name=l163 sig_type=std_logic lab=XB5A}
C {devices/lab_pin.sym} 540 1400 0 1 {name=l164 sig_type=std_logic lab=VSS}
T {5 V oxide: off terminals swing to VDD + 1.5 V; 8 fingers a unit keep the bank loss low} 460 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 1400 0 0 {name=CB5A model=cap_mim_m3_1 W=19.77 L=19.77 MF=16 spiceprefix=X}
C {devices/lab_pin.sym} 780 1370 0 0 {name=l165 sig_type=std_logic lab=XB5A}
C {devices/lab_pin.sym} 780 1430 0 0 {name=l166 sig_type=std_logic lab=LR}
T {6x LG side: on terminals swing A/7, junctions above -0.3 V} 720 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1040 1400 0 0 {name=RXA5A L=55 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1040 1370 0 0 {name=l167 sig_type=std_logic lab=XA5A}
C {devices/lab_pin.sym} 1040 1430 0 0 {name=l168 sig_type=std_logic lab=FB5A}
C {devices/lab_pin.sym} 1020 1400 0 0 {name=l169 sig_type=std_logic lab=VSS}
T {50 kohm on XA, 10 kohm on XB (small swing): both settle in 80 ns after power-on} 980 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 1400 0 0 {name=RXB5A L=11 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 1370 0 0 {name=l170 sig_type=std_logic lab=XB5A}
C {devices/lab_pin.sym} 1300 1430 0 0 {name=l171 sig_type=std_logic lab=FB5A}
C {devices/lab_pin.sym} 1280 1400 0 0 {name=l172 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1560 1400 0 0 {name=MPI5B L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1580 1430 0 1 {name=l173 sig_type=std_logic lab=FB5B}
C {devices/lab_pin.sym} 1540 1400 0 0 {name=l174 sig_type=std_logic lab=FTRIM5}
C {devices/lab_pin.sym} 1580 1370 0 1 {name=l175 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1580 1400 0 1 {name=l176 sig_type=std_logic lab=VDD}
T {bit complement; hvt for power-down leakage} 1500 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=MNI5B L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l177 sig_type=std_logic lab=FB5B}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l178 sig_type=std_logic lab=FTRIM5}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l179 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l180 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 1600 0 0 {name=CA5B model=cap_mim_m3_1 W=7.96 L=7.96 MF=16 spiceprefix=X}
C {devices/lab_pin.sym} 260 1570 0 0 {name=l181 sig_type=std_logic lab=LG}
C {devices/lab_pin.sym} 260 1630 0 0 {name=l182 sig_type=std_logic lab=XA5B}
T {16 x 133 fF LG side} 200 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 1600 0 0 {name=MSW5B L=0.5 W=1280 nf=128 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 540 1570 0 1 {name=l183 sig_type=std_logic lab=XA5B}
C {devices/lab_pin.sym} 500 1600 0 0 {name=l184 sig_type=std_logic lab=FTRIM5}
C {devices/lab_pin.sym} 540 1630 0 1 {name=l185 sig_type=std_logic lab=XB5B}
C {devices/lab_pin.sym} 540 1600 0 1 {name=l186 sig_type=std_logic lab=VSS}
T {5 V oxide: off terminals swing to VDD + 1.5 V; 8 fingers a unit keep the bank loss low} 460 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 1600 0 0 {name=CB5B model=cap_mim_m3_1 W=19.77 L=19.77 MF=16 spiceprefix=X}
C {devices/lab_pin.sym} 780 1570 0 0 {name=l187 sig_type=std_logic lab=XB5B}
C {devices/lab_pin.sym} 780 1630 0 0 {name=l188 sig_type=std_logic lab=LR}
T {6x LG side: on terminals swing A/7, junctions above -0.3 V} 720 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1040 1600 0 0 {name=RXA5B L=55 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1040 1570 0 0 {name=l189 sig_type=std_logic lab=XA5B}
C {devices/lab_pin.sym} 1040 1630 0 0 {name=l190 sig_type=std_logic lab=FB5B}
C {devices/lab_pin.sym} 1020 1600 0 0 {name=l191 sig_type=std_logic lab=VSS}
T {50 kohm on XA, 10 kohm on XB (small swing): both settle in 80 ns after power-on} 980 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 1600 0 0 {name=RXB5B L=11 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 1570 0 0 {name=l192 sig_type=std_logic lab=XB5B}
C {devices/lab_pin.sym} 1300 1630 0 0 {name=l193 sig_type=std_logic lab=FB5B}
C {devices/lab_pin.sym} 1280 1600 0 0 {name=l194 sig_type=std_logic lab=VSS}
