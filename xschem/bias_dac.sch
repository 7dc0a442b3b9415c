v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Delay bias DAC} 0 -120 0 0 0.5 0.5 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=CODE5}
C {ipin.sym} -400 40 0 0 {name=p2 lab=CODE4}
C {ipin.sym} -400 80 0 0 {name=p3 lab=CODE3}
C {ipin.sym} -400 120 0 0 {name=p4 lab=CODE2}
C {ipin.sym} -400 160 0 0 {name=p5 lab=CODE1}
C {ipin.sym} -400 200 0 0 {name=p6 lab=CODE0}
C {ipin.sym} -400 240 0 0 {name=p7 lab=PD}
C {opin.sym} -400 280 0 0 {name=p8 lab=VBN}
C {iopin.sym} -400 320 0 0 {name=p9 lab=VREF}
C {iopin.sym} -400 360 0 0 {name=p10 lab=VDD}
C {iopin.sym} -400 400 0 0 {name=p11 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPDINVP W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=PD}
C {lab_pin.sym} 20 -30 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=PD_B}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=MPDINVN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 160 0 0 {name=l5 sig_type=std_logic lab=PD}
C {lab_pin.sym} 20 130 0 1 {name=l6 sig_type=std_logic lab=PD_B}
C {lab_pin.sym} 20 190 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 160 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {Linear res_high_po only. The voltage model of res_xhigh_po let the operating point settle at VBN near -24 V.} 400 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 -160 0 0 {name=RTOP W=0.35 L=28 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -190 0 1 {name=l9 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 400 -130 0 1 {name=l10 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 380 -160 0 0 {name=l11 sig_type=std_logic lab=VSS}
T {L=28 for 27 kohm, sets the share of VREF in VBN, the code step and the settling} 460 -170 0 0 0.2 0.2 {}
T {The supply leg lifts VBN with VDD, because the comparator speeds up with VDD faster than the delay line does.} 700 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -600 0 0 {name=MSUPPLY W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 680 -600 0 0 {name=l100 sig_type=std_logic lab=PD}
C {lab_pin.sym} 720 -630 0 1 {name=l101 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 -600 0 1 {name=l102 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 -570 0 1 {name=l103 sig_type=std_logic lab=SUPPLY}
T {Opens the supply leg in power-down. W=1 keeps its share of the leg small.} 760 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 -400 0 0 {name=RSUPPLY W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 -430 0 1 {name=l104 sig_type=std_logic lab=SUPPLY}
C {lab_pin.sym} 700 -370 0 1 {name=l105 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 680 -400 0 0 {name=l106 sig_type=std_logic lab=VSS}
T {L=250 for 240 kohm, about 0.08 V of VBN for each volt of VDD} 760 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 80 0 0 {name=RBOTTOM W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 50 0 1 {name=l12 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 400 110 0 1 {name=l13 sig_type=std_logic lab=FOOT}
C {lab_pin.sym} 380 80 0 0 {name=l14 sig_type=std_logic lab=VSS}
T {L=250 puts VBN at 0.98 V at code 0 at tt and the reset code 46 among the calibrated codes of the corners} 460 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 240 0 0 {name=MFOOT W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 240 0 0 {name=l15 sig_type=std_logic lab=PD_B}
C {lab_pin.sym} 420 210 0 1 {name=l16 sig_type=std_logic lab=FOOT}
C {lab_pin.sym} 420 270 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 240 0 1 {name=l18 sig_type=std_logic lab=VSS}
T {W=1 keeps its share of the divider small} 460 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 -160 0 0 {name=RBASE W=0.35 L=170 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 -190 0 1 {name=l19 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1000 -130 0 1 {name=l20 sig_type=std_logic lab=BASE}
C {lab_pin.sym} 980 -160 0 0 {name=l21 sig_type=std_logic lab=VSS}
T {L=170 sets the code step, 3.2 mV at -20 C and 3.8 mV at 85 C at tt} 1060 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MBASE W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 980 0 0 0 {name=l22 sig_type=std_logic lab=PD_B}
C {lab_pin.sym} 1020 -30 0 1 {name=l23 sig_type=std_logic lab=BASE}
C {lab_pin.sym} 1020 30 0 1 {name=l24 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 1020 0 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 160 0 0 {name=MDIODE W=0.42 L=1 nf=1 mult=16 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 980 160 0 0 {name=l26 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 1020 130 0 1 {name=l27 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 1020 190 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 160 0 1 {name=l29 sig_type=std_logic lab=VSS}
T {16 units of standard threshold, so that the sink current falls at ss and rises at ff as the delay line's speed does} 1060 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 160 0 0 {name=MPDGATE W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1380 160 0 0 {name=l30 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1420 130 0 1 {name=l31 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 1420 190 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 160 0 1 {name=l33 sig_type=std_logic lab=VSS}
T {A higher code sinks more current from VBN, lowers it and lengthens the delay.} 1900 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 0 0 0 {name=MCODE0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1880 0 0 0 {name=l34 sig_type=std_logic lab=CODE0}
C {lab_pin.sym} 1920 -30 0 1 {name=l35 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1920 30 0 1 {name=l36 sig_type=std_logic lab=SINK0}
C {lab_pin.sym} 1920 0 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1900 160 0 0 {name=MSINK0 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1880 160 0 0 {name=l38 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 1920 130 0 1 {name=l39 sig_type=std_logic lab=SINK0}
C {lab_pin.sym} 1920 190 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1920 160 0 1 {name=l41 sig_type=std_logic lab=VSS}
T {L=1 units, binary weights} 1960 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 0 0 0 {name=MCODE1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2280 0 0 0 {name=l42 sig_type=std_logic lab=CODE1}
C {lab_pin.sym} 2320 -30 0 1 {name=l43 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2320 30 0 1 {name=l44 sig_type=std_logic lab=SINK1}
C {lab_pin.sym} 2320 0 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2300 160 0 0 {name=MSINK1 W=0.42 L=1 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2280 160 0 0 {name=l46 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 2320 130 0 1 {name=l47 sig_type=std_logic lab=SINK1}
C {lab_pin.sym} 2320 190 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2320 160 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2700 0 0 0 {name=MCODE2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2680 0 0 0 {name=l50 sig_type=std_logic lab=CODE2}
C {lab_pin.sym} 2720 -30 0 1 {name=l51 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2720 30 0 1 {name=l52 sig_type=std_logic lab=SINK2}
C {lab_pin.sym} 2720 0 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2700 160 0 0 {name=MSINK2 W=0.42 L=1 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2680 160 0 0 {name=l54 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 2720 130 0 1 {name=l55 sig_type=std_logic lab=SINK2}
C {lab_pin.sym} 2720 190 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2720 160 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3100 0 0 0 {name=MCODE3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3080 0 0 0 {name=l58 sig_type=std_logic lab=CODE3}
C {lab_pin.sym} 3120 -30 0 1 {name=l59 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 3120 30 0 1 {name=l60 sig_type=std_logic lab=SINK3}
C {lab_pin.sym} 3120 0 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3100 160 0 0 {name=MSINK3 W=0.42 L=1 nf=1 mult=8 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3080 160 0 0 {name=l62 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 3120 130 0 1 {name=l63 sig_type=std_logic lab=SINK3}
C {lab_pin.sym} 3120 190 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3120 160 0 1 {name=l65 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3500 0 0 0 {name=MCODE4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3480 0 0 0 {name=l66 sig_type=std_logic lab=CODE4}
C {lab_pin.sym} 3520 -30 0 1 {name=l67 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 3520 30 0 1 {name=l68 sig_type=std_logic lab=SINK4}
C {lab_pin.sym} 3520 0 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3500 160 0 0 {name=MSINK4 W=0.42 L=1 nf=1 mult=16 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3480 160 0 0 {name=l70 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 3520 130 0 1 {name=l71 sig_type=std_logic lab=SINK4}
C {lab_pin.sym} 3520 190 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3520 160 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3900 0 0 0 {name=MCODE5 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3880 0 0 0 {name=l74 sig_type=std_logic lab=CODE5}
C {lab_pin.sym} 3920 -30 0 1 {name=l75 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 3920 30 0 1 {name=l76 sig_type=std_logic lab=SINK5}
C {lab_pin.sym} 3920 0 0 1 {name=l77 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3900 160 0 0 {name=MSINK5 W=0.42 L=1 nf=1 mult=32 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3880 160 0 0 {name=l78 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 3920 130 0 1 {name=l79 sig_type=std_logic lab=SINK5}
C {lab_pin.sym} 3920 190 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3920 160 0 1 {name=l81 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4400 80 0 0 {name=CDECOUPLE model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} 4400 50 0 1 {name=l82 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 4400 110 0 1 {name=l83 sig_type=std_logic lab=VSS}
T {14 by 14 keeps the replica's kick near 2 mV} 4460 70 0 0 0.2 0.2 {}
