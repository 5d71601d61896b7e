v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 -180 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -200 -160 0 0 {name=p3 lab=IREF}
C {devices/ipin.sym} -200 -140 0 0 {name=p4 lab=EN}
C {devices/ipin.sym} -200 -120 0 0 {name=p5 lab=ACODE0}
C {devices/ipin.sym} -200 -100 0 0 {name=p6 lab=ACODE1}
C {devices/ipin.sym} -200 -80 0 0 {name=p7 lab=ACODE2}
C {devices/ipin.sym} -200 -60 0 0 {name=p8 lab=ACODE3}
C {devices/iopin.sym} -200 -40 0 0 {name=p9 lab=ITAIL}
C {devices/iopin.sym} -200 -20 0 0 {name=p10 lab=IBUF}
C {devices/iopin.sym} -200 0 0 0 {name=p11 lab=IBLEED}
C {devices/iopin.sym} -200 20 0 0 {name=p12 lab=IREP}
C {devices/iopin.sym} -200 40 0 0 {name=p13 lab=ITHR}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MD L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {diode, 10 uA/um: small mirror capacitance} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=MT0 L=0.5 W=160 nf=80 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -30 0 1 {name=l5 sig_type=std_logic lab=TD0}
C {devices/lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 280 30 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {80 diode fingers, 1.5 mA: margin 1.8 at ff_hot with the loop wiring and the bank at its code} 200 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=MSA0 L=0.15 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 -30 0 1 {name=l9 sig_type=std_logic lab=TM0}
C {devices/lab_pin.sym} 500 0 0 0 {name=l10 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 540 30 0 1 {name=l11 sig_type=std_logic lab=TD0}
C {devices/lab_pin.sym} 540 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {stacked pair: low leakage, fast kick} 460 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=MSB0 L=0.15 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l13 sig_type=std_logic lab=ITAIL}
C {devices/lab_pin.sym} 760 0 0 0 {name=l14 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 800 30 0 1 {name=l15 sig_type=std_logic lab=TM0}
C {devices/lab_pin.sym} 800 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=MTA0 L=0.5 W=12 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l17 sig_type=std_logic lab=TDA0}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l18 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1060 30 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {I_LSB = 120 uA in diode fingers: highest code bounded for oxide at Q 45, IREF +25 %} 980 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=MSAA0 L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l21 sig_type=std_logic lab=TMA0}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l22 sig_type=std_logic lab=ACODE0}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l23 sig_type=std_logic lab=TDA0}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {stacked pair: low leakage, fast kick} 1240 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MSBA0 L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l25 sig_type=std_logic lab=ITAIL}
C {devices/lab_pin.sym} -20 200 0 0 {name=l26 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 20 230 0 1 {name=l27 sig_type=std_logic lab=TMA0}
C {devices/lab_pin.sym} 20 200 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 260 200 0 0 {name=MTA1 L=0.5 W=24 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 170 0 1 {name=l29 sig_type=std_logic lab=TDA1}
C {devices/lab_pin.sym} 240 200 0 0 {name=l30 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 280 230 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 200 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {2 I_LSB} 200 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 200 0 0 {name=MSAA1 L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 170 0 1 {name=l33 sig_type=std_logic lab=TMA1}
C {devices/lab_pin.sym} 500 200 0 0 {name=l34 sig_type=std_logic lab=ACODE1}
C {devices/lab_pin.sym} 540 230 0 1 {name=l35 sig_type=std_logic lab=TDA1}
C {devices/lab_pin.sym} 540 200 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {stacked pair: low leakage, fast kick} 460 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 200 0 0 {name=MSBA1 L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 170 0 1 {name=l37 sig_type=std_logic lab=ITAIL}
C {devices/lab_pin.sym} 760 200 0 0 {name=l38 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 800 230 0 1 {name=l39 sig_type=std_logic lab=TMA1}
C {devices/lab_pin.sym} 800 200 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 200 0 0 {name=MTA2 L=0.5 W=48 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 170 0 1 {name=l41 sig_type=std_logic lab=TDA2}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l42 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1060 230 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 200 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {4 I_LSB} 980 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 200 0 0 {name=MSAA2 L=0.15 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 170 0 1 {name=l45 sig_type=std_logic lab=TMA2}
C {devices/lab_pin.sym} 1280 200 0 0 {name=l46 sig_type=std_logic lab=ACODE2}
C {devices/lab_pin.sym} 1320 230 0 1 {name=l47 sig_type=std_logic lab=TDA2}
C {devices/lab_pin.sym} 1320 200 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {stacked pair: low leakage, fast kick} 1240 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MSBA2 L=0.15 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l49 sig_type=std_logic lab=ITAIL}
C {devices/lab_pin.sym} -20 400 0 0 {name=l50 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 20 430 0 1 {name=l51 sig_type=std_logic lab=TMA2}
C {devices/lab_pin.sym} 20 400 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 260 400 0 0 {name=MTA3 L=0.5 W=96 nf=48 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 370 0 1 {name=l53 sig_type=std_logic lab=TDA3}
C {devices/lab_pin.sym} 240 400 0 0 {name=l54 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 280 430 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 400 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {8 I_LSB} 200 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 400 0 0 {name=MSAA3 L=0.15 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 370 0 1 {name=l57 sig_type=std_logic lab=TMA3}
C {devices/lab_pin.sym} 500 400 0 0 {name=l58 sig_type=std_logic lab=ACODE3}
C {devices/lab_pin.sym} 540 430 0 1 {name=l59 sig_type=std_logic lab=TDA3}
C {devices/lab_pin.sym} 540 400 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {stacked pair: low leakage, fast kick} 460 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 400 0 0 {name=MSBA3 L=0.15 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 370 0 1 {name=l61 sig_type=std_logic lab=ITAIL}
C {devices/lab_pin.sym} 760 400 0 0 {name=l62 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 800 430 0 1 {name=l63 sig_type=std_logic lab=TMA3}
C {devices/lab_pin.sym} 800 400 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 400 0 0 {name=MB L=0.5 W=760 nf=380 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 370 0 1 {name=l65 sig_type=std_logic lab=BD}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l66 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1060 430 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 400 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {7.6 mA buffer tail: over 100 mV a pin at every corner at nominal IREF} 980 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 400 0 0 {name=MSBA L=0.15 W=180 nf=36 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 370 0 1 {name=l69 sig_type=std_logic lab=BM}
C {devices/lab_pin.sym} 1280 400 0 0 {name=l70 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1320 430 0 1 {name=l71 sig_type=std_logic lab=BD}
C {devices/lab_pin.sym} 1320 400 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {stacked enable} 1240 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MSBB L=0.15 W=180 nf=36 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l73 sig_type=std_logic lab=IBUF}
C {devices/lab_pin.sym} -20 600 0 0 {name=l74 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 20 630 0 1 {name=l75 sig_type=std_logic lab=BM}
C {devices/lab_pin.sym} 20 600 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 260 600 0 0 {name=MRIBLEED L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 570 0 1 {name=l77 sig_type=std_logic lab=IBLEED}
C {devices/lab_pin.sym} 240 600 0 0 {name=l78 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 280 630 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 600 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {8 uA bleed, one 2 um long finger: matched to the replica row by count} 200 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 600 0 0 {name=MRIREP L=2 W=12 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 570 0 1 {name=l81 sig_type=std_logic lab=IREP}
C {devices/lab_pin.sym} 500 600 0 0 {name=l82 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 540 630 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 600 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {48 uA replica, 6 times the bleed in the same fingers} 460 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 600 0 0 {name=MRITHR L=2 W=12 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 570 0 1 {name=l85 sig_type=std_logic lab=ITHR}
C {devices/lab_pin.sym} 760 600 0 0 {name=l86 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 800 630 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 800 600 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {48 uA threshold follower, matched to the replica} 720 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 600 0 0 {name=CG model=cap_mim_m3_1 W=30 L=30 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 1040 570 0 0 {name=l89 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1040 630 0 0 {name=l90 sig_type=std_logic lab=VSS}
T {gate filter, 4 units, 7.3 pF: carrier on IREF about a quarter} 980 650 0 0 0.2 0.2 {}
