v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=LG}
C {devices/ipin.sym} -300 120 0 0 {name=p4 lab=VTHN}
C {devices/ipin.sym} -300 160 0 0 {name=p5 lab=VTHP}
C {devices/iopin.sym} -300 240 0 0 {name=p7 lab=IBLEED}
C {devices/iopin.sym} -300 280 0 0 {name=p8 lab=IREP}
C {devices/iopin.sym} -300 320 0 0 {name=p9 lab=ITHR}
C {devices/opin.sym} -300 360 0 0 {name=p10 lab=DETP}
C {devices/opin.sym} -300 400 0 0 {name=p11 lab=DETN}
C {devices/opin.sym} -300 440 0 0 {name=p12 lab=DETT}
C {devices/ipin.sym} -300 480 0 0 {name=p13 lab=LR}
C {devices/ipin.sym} -300 520 0 0 {name=p14 lab=EN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=12 L=12 MF=10 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=LG}
T {10 units, 2.9 pF: with CD a divider of 0.75, oxide at Q 45 and 150 mV at the follower for 200 mV} 40 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 0 0 0 {name=R1 L=110 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l3 sig_type=std_logic lab=VTHN}
C {devices/lab_pin.sym} 400 30 0 0 {name=l4 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 380 0 0 1 {name=l5 sig_type=std_logic lab=VSS}
T {about 100 kohm: 0.4 us with the divider, far below the carrier} 440 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=M1 L=0.35 W=24 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l6 sig_type=std_logic lab=DRAIN}
C {devices/lab_pin.sym} 780 0 0 1 {name=l7 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 820 30 0 0 {name=l8 sig_type=std_logic lab=DETP}
C {devices/lab_pin.sym} 820 0 0 0 {name=l9 sig_type=std_logic lab=DETP}
T {lvt, wide: headroom at the 0.8 V divided peak; body on source} 840 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 0 0 0 {name=M2 L=0.15 W=10 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l10 sig_type=std_logic lab=DRAIN}
C {devices/lab_pin.sym} 1180 0 0 1 {name=l11 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l13 sig_type=std_logic lab=VDD}
T {opens the follower while the clamp holds DETP; wide for headroom at ss} 1240 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 0 0 0 {name=C2 model=cap_mim_m3_1 W=20.5 L=20.5 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 1600 -30 0 0 {name=l14 sig_type=std_logic lab=DETP}
C {devices/lab_pin.sym} 1600 30 0 0 {name=l15 sig_type=std_logic lab=VSS}
T {4 units, 3.4 pF: 25 ns settling and 5 mV ripple at 8 uA bleed} 1640 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l16 sig_type=std_logic lab=DETP}
C {devices/lab_pin.sym} 1980 0 0 1 {name=l17 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l18 sig_type=std_logic lab=IBLEED}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l20 sig_type=std_logic lab=DETP}
C {devices/lab_pin.sym} -20 300 0 1 {name=l21 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 20 330 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 300 0 0 {name=l23 sig_type=std_logic lab=VSS}
T {clamps DETP to VSS in power-down, so no earlier scan or leakage is read} 40 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 300 0 0 {name=M5 L=0.35 W=44 nf=22 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 300 0 1 {name=l25 sig_type=std_logic lab=VTHN}
C {devices/lab_pin.sym} 420 330 0 0 {name=l26 sig_type=std_logic lab=DETN}
C {devices/lab_pin.sym} 420 300 0 0 {name=l27 sig_type=std_logic lab=DETN}
T {40 uA in 44 um, 2.7x the bleed density: zero intercept of the reading over 0.2 to 1.1 V} 440 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=M6 L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 0 {name=l28 sig_type=std_logic lab=DETN}
C {devices/lab_pin.sym} 780 300 0 1 {name=l29 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 820 330 0 0 {name=l30 sig_type=std_logic lab=IREP}
C {devices/lab_pin.sym} 820 300 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 300 0 0 {name=M7 L=0.35 W=44 nf=22 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l32 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 300 0 1 {name=l33 sig_type=std_logic lab=VTHP}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l34 sig_type=std_logic lab=DETT}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l35 sig_type=std_logic lab=DETT}
T {matched to M5} 1240 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=M8 L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 270 0 0 {name=l36 sig_type=std_logic lab=DETT}
C {devices/lab_pin.sym} 1580 300 0 1 {name=l37 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1620 330 0 0 {name=l38 sig_type=std_logic lab=ITHR}
C {devices/lab_pin.sym} 1620 300 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 600 0 0 {name=C3 model=cap_mim_m3_1 W=16 L=16 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 400 570 0 0 {name=l48 sig_type=std_logic lab=VTHN}
C {devices/lab_pin.sym} 400 630 0 0 {name=l49 sig_type=std_logic lab=VSS}
T {4 units, 2 pF: shunts the carrier fed back through R1} 440 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 600 0 0 {name=CCOMP model=cap_mim_m3_1 W=3.65 L=3.65 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 570 0 0 {name=l68 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 800 630 0 0 {name=l69 sig_type=std_logic lab=ENB}
T {takes back the charge M1's channel leaves on GATE at EN, so a reading needs no settling} 840 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -300 0 0 {name=CD model=cap_mim_m3_1 W=12 L=12 MF=3 spiceprefix=X}
C {devices/lab_pin.sym} 0 -330 0 0 {name=l50 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 0 -270 0 0 {name=l51 sig_type=std_logic lab=LR}
T {3 units to LR with the follower gate: the divider closes across the coil, not through a supply} 40 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=MH L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -330 0 0 {name=l52 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 380 -300 0 1 {name=l53 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 420 -270 0 0 {name=l54 sig_type=std_logic lab=VTHN}
C {devices/lab_pin.sym} 420 -300 0 0 {name=l55 sig_type=std_logic lab=VDD}
T {with MHN holds GATE at VTHN in power-down, so a wake-up reads from its bias; open once EN is high, so it never loads the tank} 440 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -300 0 0 {name=MHN L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -330 0 0 {name=l56 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 780 -300 0 1 {name=l57 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 820 -270 0 0 {name=l58 sig_type=std_logic lab=VTHN}
C {devices/lab_pin.sym} 820 -300 0 0 {name=l59 sig_type=std_logic lab=VSS}
T {NMOS half: the pair conducts alike above and below VTHN, so a large swing while held does not pump GATE} 840 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 -300 0 0 {name=M11 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -270 0 0 {name=l60 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1180 -300 0 1 {name=l61 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1220 -330 0 0 {name=l62 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 -300 0 0 {name=l63 sig_type=std_logic lab=VDD}
T {EN inverter; hvt for power-down leakage} 1240 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -300 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -330 0 0 {name=l64 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1580 -300 0 1 {name=l65 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1620 -270 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 -300 0 0 {name=l67 sig_type=std_logic lab=VSS}
