v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Delay line} 0 -120 0 0 0.5 0.5 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=CLK}
C {ipin.sym} -400 40 0 0 {name=p2 lab=VBN}
C {opin.sym} -400 80 0 0 {name=p3 lab=CLKD}
C {iopin.sym} -400 120 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 160 0 0 {name=p5 lab=VSS}
T {VBN is the gate voltage of the replica input pair. The code trims it near the input common mode.} 0 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPRESETA W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 20 -30 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=FA}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {W=0.42, half of the comparator's precharge} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MPRESETB W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 0 0 0 {name=l5 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 420 -30 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 30 0 1 {name=l7 sig_type=std_logic lab=FB}
C {lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=MINA W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 160 0 0 {name=l9 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 130 0 1 {name=l10 sig_type=std_logic lab=FA}
C {lab_pin.sym} 20 190 0 1 {name=l11 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 20 160 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {W=1 against 0.42, side A always wins} 60 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 160 0 0 {name=MINB W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 160 0 0 {name=l13 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 420 130 0 1 {name=l14 sig_type=std_logic lab=FB}
C {lab_pin.sym} 420 190 0 1 {name=l15 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 420 160 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 320 0 0 {name=MTAIL W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 180 320 0 0 {name=l17 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 220 290 0 1 {name=l18 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 220 350 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 320 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {half of the comparator's tail} 260 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MCLKP W=0.75 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 880 0 0 0 {name=l21 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 920 -30 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 30 0 1 {name=l23 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 920 0 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {half of the comparator's clock inverter} 960 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 160 0 0 {name=MCLKN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 880 160 0 0 {name=l25 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 920 130 0 1 {name=l26 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 920 190 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 160 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -160 0 0 {name=MTAILB W=2.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 -160 0 0 {name=l29 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 1320 -190 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 -130 0 1 {name=l31 sig_type=std_logic lab=TAILB}
C {lab_pin.sym} 1320 -160 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {half of the comparator's latch tail} 1360 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=MLATPA W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 0 0 0 {name=l33 sig_type=std_logic lab=LB}
C {lab_pin.sym} 1320 -30 0 1 {name=l34 sig_type=std_logic lab=TAILB}
C {lab_pin.sym} 1320 30 0 1 {name=l35 sig_type=std_logic lab=LA}
C {lab_pin.sym} 1320 0 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {latch at half the comparator's widths} 1360 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 0 0 0 {name=MLATPB W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1680 0 0 0 {name=l37 sig_type=std_logic lab=LA}
C {lab_pin.sym} 1720 -30 0 1 {name=l38 sig_type=std_logic lab=TAILB}
C {lab_pin.sym} 1720 30 0 1 {name=l39 sig_type=std_logic lab=LB}
C {lab_pin.sym} 1720 0 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1300 160 0 0 {name=MLATNA W=0.84 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=0.84 as two fingers of 0.42, the nearest to half the comparator's 1.5 that splits} 1360 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 1280 160 0 0 {name=l41 sig_type=std_logic lab=LB}
C {lab_pin.sym} 1320 130 0 1 {name=l42 sig_type=std_logic lab=LA}
C {lab_pin.sym} 1320 190 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 160 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1700 160 0 0 {name=MLATNB W=0.84 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1680 160 0 0 {name=l45 sig_type=std_logic lab=LA}
C {lab_pin.sym} 1720 130 0 1 {name=l46 sig_type=std_logic lab=LB}
C {lab_pin.sym} 1720 190 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1720 160 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 320 0 0 {name=MRESETA W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 320 0 0 {name=l49 sig_type=std_logic lab=FA}
C {lab_pin.sym} 1320 290 0 1 {name=l50 sig_type=std_logic lab=LA}
C {lab_pin.sym} 1320 350 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 320 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1700 320 0 0 {name=MRESETB W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1680 320 0 0 {name=l53 sig_type=std_logic lab=FB}
C {lab_pin.sym} 1720 290 0 1 {name=l54 sig_type=std_logic lab=LB}
C {lab_pin.sym} 1720 350 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1720 320 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=MDUMMYP W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2080 0 0 0 {name=l57 sig_type=std_logic lab=LB}
C {lab_pin.sym} 2120 -30 0 1 {name=l58 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 30 0 1 {name=l59 sig_type=std_logic lab=DUMMY}
C {lab_pin.sym} 2120 0 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {same load as side A} 2160 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 160 0 0 {name=MDUMMYN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2080 160 0 0 {name=l61 sig_type=std_logic lab=LB}
C {lab_pin.sym} 2120 130 0 1 {name=l62 sig_type=std_logic lab=DUMMY}
C {lab_pin.sym} 2120 190 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 160 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2600 0 0 0 {name=MOUT1P W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2580 0 0 0 {name=l65 sig_type=std_logic lab=LA}
C {lab_pin.sym} 2620 -30 0 1 {name=l66 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2620 30 0 1 {name=l67 sig_type=std_logic lab=X1}
C {lab_pin.sym} 2620 0 0 1 {name=l68 sig_type=std_logic lab=VDD}
T {skew inverter as in the comparator} 2660 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 160 0 0 {name=MOUT1N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2580 160 0 0 {name=l69 sig_type=std_logic lab=LA}
C {lab_pin.sym} 2620 130 0 1 {name=l70 sig_type=std_logic lab=X1}
C {lab_pin.sym} 2620 190 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2620 160 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3000 0 0 0 {name=MOUT2P W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2980 0 0 0 {name=l73 sig_type=std_logic lab=X1}
C {lab_pin.sym} 3020 -30 0 1 {name=l74 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3020 30 0 1 {name=l75 sig_type=std_logic lab=X2}
C {lab_pin.sym} 3020 0 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3000 160 0 0 {name=MOUT2N W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2980 160 0 0 {name=l77 sig_type=std_logic lab=X1}
C {lab_pin.sym} 3020 130 0 1 {name=l78 sig_type=std_logic lab=X2}
C {lab_pin.sym} 3020 190 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3020 160 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3400 0 0 0 {name=MOUT3P W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3380 0 0 0 {name=l81 sig_type=std_logic lab=X2}
C {lab_pin.sym} 3420 -30 0 1 {name=l82 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3420 30 0 1 {name=l83 sig_type=std_logic lab=X3}
C {lab_pin.sym} 3420 0 0 1 {name=l84 sig_type=std_logic lab=VDD}
T {W=1.5 for a quick last edge} 3460 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 160 0 0 {name=MOUT3N W=0.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3380 160 0 0 {name=l85 sig_type=std_logic lab=X2}
C {lab_pin.sym} 3420 130 0 1 {name=l86 sig_type=std_logic lab=X3}
C {lab_pin.sym} 3420 190 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3420 160 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3800 0 0 0 {name=MOUT4P W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3780 0 0 0 {name=l89 sig_type=std_logic lab=X3}
C {lab_pin.sym} 3820 -30 0 1 {name=l90 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3820 30 0 1 {name=l91 sig_type=std_logic lab=CLKD}
C {lab_pin.sym} 3820 0 0 1 {name=l92 sig_type=std_logic lab=VDD}
T {W=3 drives the flag latch like RDY} 3860 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3800 160 0 0 {name=MOUT4N W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3780 160 0 0 {name=l93 sig_type=std_logic lab=X3}
C {lab_pin.sym} 3820 130 0 1 {name=l94 sig_type=std_logic lab=CLKD}
C {lab_pin.sym} 3820 190 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3820 160 0 1 {name=l96 sig_type=std_logic lab=VSS}
