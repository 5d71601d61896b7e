v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=DETP}
C {devices/ipin.sym} -300 120 0 0 {name=p4 lab=DETT}
C {devices/ipin.sym} -300 160 0 0 {name=p5 lab=CLK}
C {devices/ipin.sym} -300 200 0 0 {name=p6 lab=CMPEN}
C {devices/opin.sym} -300 240 0 0 {name=p7 lab=FLAG}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 0 0 0 {name=MP1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MN1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 380 0 0 1 {name=l6 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 420 30 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 800 0 0 0 {name=MP2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 820 30 0 0 {name=l9 sig_type=std_logic lab=CMPENB}
C {devices/lab_pin.sym} 780 0 0 1 {name=l10 sig_type=std_logic lab=CMPEN}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MN2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l13 sig_type=std_logic lab=CMPENB}
C {devices/lab_pin.sym} 1180 0 0 1 {name=l14 sig_type=std_logic lab=CMPEN}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1600 0 0 0 {name=MPA3 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l17 sig_type=std_logic lab=EVB}
C {devices/lab_pin.sym} 1580 0 0 1 {name=l18 sig_type=std_logic lab=CMPEN}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2000 0 0 0 {name=MPB3 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l21 sig_type=std_logic lab=EVB}
C {devices/lab_pin.sym} 1980 0 0 1 {name=l22 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MNA3 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l25 sig_type=std_logic lab=EVB}
C {devices/lab_pin.sym} -20 300 0 1 {name=l26 sig_type=std_logic lab=CMPEN}
C {devices/lab_pin.sym} 20 330 0 0 {name=l27 sig_type=std_logic lab=N3}
C {devices/lab_pin.sym} 20 300 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MNB3 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 0 {name=l29 sig_type=std_logic lab=N3}
C {devices/lab_pin.sym} 380 300 0 1 {name=l30 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 420 330 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 300 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 800 300 0 0 {name=M1 L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 820 330 0 0 {name=l33 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 780 300 0 1 {name=l34 sig_type=std_logic lab=EVB}
C {devices/lab_pin.sym} 820 270 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 300 0 0 {name=l36 sig_type=std_logic lab=VDD}
T {evaluates while CMPEN is high and CLK low} 840 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=M2 L=0.5 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l37 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 1180 300 0 1 {name=l38 sig_type=std_logic lab=DETP}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l39 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l40 sig_type=std_logic lab=VDD}
T {8 um by 0.5 um: 3.5 mV offset, 1 % kickback on the hold node} 1240 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 300 0 0 {name=M3 L=0.5 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 330 0 0 {name=l41 sig_type=std_logic lab=XT}
C {devices/lab_pin.sym} 1580 300 0 1 {name=l42 sig_type=std_logic lab=DETT}
C {devices/lab_pin.sym} 1620 270 0 0 {name=l43 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1620 300 0 0 {name=l44 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2000 300 0 0 {name=M4 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 330 0 0 {name=l45 sig_type=std_logic lab=OP}
C {devices/lab_pin.sym} 1980 300 0 1 {name=l46 sig_type=std_logic lab=OT}
C {devices/lab_pin.sym} 2020 270 0 0 {name=l47 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 2020 300 0 0 {name=l48 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M5 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 0 {name=l49 sig_type=std_logic lab=OT}
C {devices/lab_pin.sym} -20 600 0 1 {name=l50 sig_type=std_logic lab=OP}
C {devices/lab_pin.sym} 20 570 0 0 {name=l51 sig_type=std_logic lab=XT}
C {devices/lab_pin.sym} 20 600 0 0 {name=l52 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 0 {name=l53 sig_type=std_logic lab=OP}
C {devices/lab_pin.sym} 380 600 0 1 {name=l54 sig_type=std_logic lab=OT}
C {devices/lab_pin.sym} 420 630 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 600 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 0 {name=l57 sig_type=std_logic lab=OT}
C {devices/lab_pin.sym} 780 600 0 1 {name=l58 sig_type=std_logic lab=OP}
C {devices/lab_pin.sym} 820 630 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 600 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l61 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 1180 600 0 1 {name=l62 sig_type=std_logic lab=EVB}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 570 0 0 {name=l65 sig_type=std_logic lab=XT}
C {devices/lab_pin.sym} 1580 600 0 1 {name=l66 sig_type=std_logic lab=EVB}
C {devices/lab_pin.sym} 1620 630 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 600 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 600 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 570 0 0 {name=l69 sig_type=std_logic lab=OP}
C {devices/lab_pin.sym} 1980 600 0 1 {name=l70 sig_type=std_logic lab=EVB}
C {devices/lab_pin.sym} 2020 630 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2020 600 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 0 {name=l73 sig_type=std_logic lab=OT}
C {devices/lab_pin.sym} -20 900 0 1 {name=l74 sig_type=std_logic lab=EVB}
C {devices/lab_pin.sym} 20 930 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 900 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 900 0 0 {name=MP4 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 420 930 0 0 {name=l77 sig_type=std_logic lab=CLRB}
C {devices/lab_pin.sym} 380 900 0 1 {name=l78 sig_type=std_logic lab=OP}
C {devices/lab_pin.sym} 420 870 0 0 {name=l79 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 900 0 0 {name=l80 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 900 0 0 {name=MN4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 870 0 0 {name=l81 sig_type=std_logic lab=CLRB}
C {devices/lab_pin.sym} 780 900 0 1 {name=l82 sig_type=std_logic lab=OP}
C {devices/lab_pin.sym} 820 930 0 0 {name=l83 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 900 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 900 0 0 {name=MPA5 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 930 0 0 {name=l85 sig_type=std_logic lab=P5}
C {devices/lab_pin.sym} 1180 900 0 1 {name=l86 sig_type=std_logic lab=OT}
C {devices/lab_pin.sym} 1220 870 0 0 {name=l87 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 900 0 0 {name=l88 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1600 900 0 0 {name=MPB5 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 930 0 0 {name=l89 sig_type=std_logic lab=SETB}
C {devices/lab_pin.sym} 1580 900 0 1 {name=l90 sig_type=std_logic lab=CMPENB}
C {devices/lab_pin.sym} 1620 870 0 0 {name=l91 sig_type=std_logic lab=P5}
C {devices/lab_pin.sym} 1620 900 0 0 {name=l92 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 900 0 0 {name=MNA5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 870 0 0 {name=l93 sig_type=std_logic lab=SETB}
C {devices/lab_pin.sym} 1980 900 0 1 {name=l94 sig_type=std_logic lab=OT}
C {devices/lab_pin.sym} 2020 930 0 0 {name=l95 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2020 900 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MNB5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l97 sig_type=std_logic lab=SETB}
C {devices/lab_pin.sym} -20 1200 0 1 {name=l98 sig_type=std_logic lab=CMPENB}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l99 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l100 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 1200 0 0 {name=MPA6 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 420 1230 0 0 {name=l101 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 380 1200 0 1 {name=l102 sig_type=std_logic lab=SETB}
C {devices/lab_pin.sym} 420 1170 0 0 {name=l103 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 1200 0 0 {name=l104 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 800 1200 0 0 {name=MPB6 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 820 1230 0 0 {name=l105 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 780 1200 0 1 {name=l106 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 820 1170 0 0 {name=l107 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l108 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=MNA6 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1170 0 0 {name=l109 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1180 1200 0 1 {name=l110 sig_type=std_logic lab=SETB}
C {devices/lab_pin.sym} 1220 1230 0 0 {name=l111 sig_type=std_logic lab=N6}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l112 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1200 0 0 {name=MNB6 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1170 0 0 {name=l113 sig_type=std_logic lab=N6}
C {devices/lab_pin.sym} 1580 1200 0 1 {name=l114 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 1620 1230 0 0 {name=l115 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 1200 0 0 {name=l116 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2000 1200 0 0 {name=MPA7 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 1230 0 0 {name=l117 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 1980 1200 0 1 {name=l118 sig_type=std_logic lab=CLRB}
C {devices/lab_pin.sym} 2020 1170 0 0 {name=l119 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2020 1200 0 0 {name=l120 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 1500 0 0 {name=MPB7 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l121 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} -20 1500 0 1 {name=l122 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l123 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l124 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 1500 0 0 {name=MNA7 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1470 0 0 {name=l125 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 380 1500 0 1 {name=l126 sig_type=std_logic lab=CLRB}
C {devices/lab_pin.sym} 420 1530 0 0 {name=l127 sig_type=std_logic lab=N7}
C {devices/lab_pin.sym} 420 1500 0 0 {name=l128 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 1500 0 0 {name=MNB7 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1470 0 0 {name=l129 sig_type=std_logic lab=N7}
C {devices/lab_pin.sym} 780 1500 0 1 {name=l130 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 820 1530 0 0 {name=l131 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 1500 0 0 {name=l132 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 1500 0 0 {name=MP8 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 1530 0 0 {name=l133 sig_type=std_logic lab=FLAG}
C {devices/lab_pin.sym} 1180 1500 0 1 {name=l134 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 1220 1470 0 0 {name=l135 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 1500 0 0 {name=l136 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1500 0 0 {name=MN8 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1470 0 0 {name=l137 sig_type=std_logic lab=FLAG}
C {devices/lab_pin.sym} 1580 1500 0 1 {name=l138 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 1620 1530 0 0 {name=l139 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 1500 0 0 {name=l140 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 300 0 0 {name=CT model=cap_mim_m3_1 W=20.5 L=20.5 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 2400 270 0 0 {name=l141 sig_type=std_logic lab=DETT}
C {devices/lab_pin.sym} 2400 330 0 0 {name=l142 sig_type=std_logic lab=VSS}
T {4 units as the hold capacitor C2 in cinola_det: the pair's gate charge at each strobe then moves DETT as far as DETP} 2440 345 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 2400 660 0 0 {name=CWXP gnd=VSS value=3f m=1}
C {devices/lab_pin.sym} 2400 650 0 0 {name=lw1 sig_type=std_logic lab=XP}
C {devices/parax_cap.sym} 2400 720 0 0 {name=CWXT gnd=VSS value=3f m=1}
C {devices/lab_pin.sym} 2400 710 0 0 {name=lw2 sig_type=std_logic lab=XT}
C {devices/parax_cap.sym} 2400 780 0 0 {name=CWOP gnd=VSS value=4f m=1}
C {devices/lab_pin.sym} 2400 770 0 0 {name=lw3 sig_type=std_logic lab=OP}
C {devices/parax_cap.sym} 2400 840 0 0 {name=CWOT gnd=VSS value=4f m=1}
C {devices/lab_pin.sym} 2400 830 0 0 {name=lw4 sig_type=std_logic lab=OT}
C {devices/parax_cap.sym} 2400 900 0 0 {name=CWFLAG gnd=VSS value=8f m=1}
C {devices/lab_pin.sym} 2400 890 0 0 {name=lw5 sig_type=std_logic lab=FLAG}
C {devices/parax_cap.sym} 2400 960 0 0 {name=CWEVB gnd=VSS value=5f m=1}
C {devices/lab_pin.sym} 2400 950 0 0 {name=lw6 sig_type=std_logic lab=EVB}
T {estimated wire loads} 2340 620 0 0 0.2 0.2 {}
T {clock inverter; hvt PMOS devices keep power-down leakage low} -60 50 0 0 0.2 0.2 {}
T {EVB = NAND(CMPEN, CLKB): evaluate while CMPEN high, CLK low} 1540 50 0 0 0.2 0.2 {}
T {tail 4 um, hvt: off in power-down} 740 350 0 0 0.2 0.2 {}
T {cross-coupled PMOS, minimum length for fast regeneration} 1940 350 0 0 0.2 0.2 {}
T {cross-coupled NMOS, 1 um} 340 650 0 0 0.2 0.2 {}
T {reset switches: XP, XT, OP, OT to VSS between strobes} 1140 650 0 0 0.2 0.2 {}
T {CLRB = NOT OP; PMOS 4 um so OP carries the gate load that the NOR puts on OT} 340 950 0 0 0.2 0.2 {}
T {SETB = NOR(OT, CMPENB): FLAG preset while CMPEN low, so a first decision that cannot resolve reads high} 1140 950 0 0 0.2 0.2 {}
T {NAND SR latch holds FLAG between strobes} 340 1250 0 0 0.2 0.2 {}
T {FLAG driver into the controller synchroniser} 1140 1550 0 0 0.2 0.2 {}
