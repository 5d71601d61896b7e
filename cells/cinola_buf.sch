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
C {devices/iopin.sym} -200 -120 0 0 {name=p5 lab=IBUF}
C {devices/opin.sym} -200 -100 0 0 {name=p6 lab=OUTP}
C {devices/opin.sym} -200 -80 0 0 {name=p7 lab=OUTN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CC model=cap_mim_m3_1 W=38 L=38 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=LG}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=GP}
T {2.9 pF coupling, 8x the pair gate} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 260 0 0 0 {name=RGP L=11 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 260 -30 0 0 {name=l3 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 260 30 0 0 {name=l4 sig_type=std_logic lab=LR}
C {devices/lab_pin.sym} 240 0 0 0 {name=l5 sig_type=std_logic lab=VSS}
T {10 kohm from LR: the input settles in 60 ns after the tail step at EN, 75 ns at ss_cold} 200 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 0 0 0 {name=RGN L=11 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l6 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 520 30 0 0 {name=l7 sig_type=std_logic lab=LR}
C {devices/lab_pin.sym} 500 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {10 kohm} 460 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 0 0 0 {name=CGN model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 -30 0 0 {name=l9 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 780 30 0 0 {name=l10 sig_type=std_logic lab=VSS}
T {2 pF: reference gate quiet at the carrier} 720 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=MP L=0.15 W=300 nf=60 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l11 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l12 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 1060 30 0 1 {name=l13 sig_type=std_logic lab=IBUF}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l14 sig_type=std_logic lab=VSS}
T {300 um: steers the tail with the lowest-code swing} 980 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=MN L=0.15 W=300 nf=60 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l15 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l16 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l17 sig_type=std_logic lab=IBUF}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 200 0 0 {name=CN model=cap_mim_m3_1 W=24.5 L=24.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 170 0 0 {name=l19 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 0 230 0 0 {name=l20 sig_type=std_logic lab=IBUF}
T {1.2 pF neutralises the tail capacitance: both pins swing alike} -60 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 260 200 0 0 {name=RLP L=3.2 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 260 170 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 260 230 0 0 {name=l22 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 240 200 0 0 {name=l23 sig_type=std_logic lab=VSS}
T {243 ohm: R_L in parallel with the PLL 50 ohm sets the pin swing} 200 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 520 200 0 0 {name=RLN L=3.2 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 170 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 230 0 0 {name=l25 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 500 200 0 0 {name=l26 sig_type=std_logic lab=VSS}
T {243 ohm} 460 250 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 780 200 0 0 {name=CWT gnd=VSS value=20f m=1}
C {devices/lab_pin.sym} 780 190 0 0 {name=l27 sig_type=std_logic lab=IBUF}
T {tail wiring} 720 250 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1040 200 0 0 {name=CWP gnd=VSS value=40f m=1}
C {devices/lab_pin.sym} 1040 190 0 0 {name=l28 sig_type=std_logic lab=OUTP}
T {output route to pad} 980 250 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1300 200 0 0 {name=CWN gnd=VSS value=40f m=1}
C {devices/lab_pin.sym} 1300 190 0 0 {name=l29 sig_type=std_logic lab=OUTN}
T {output route to pad} 1240 250 0 0 0.2 0.2 {}
