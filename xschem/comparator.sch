v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Double-tail comparator} 0 -120 0 0 0.5 0.5 {}
T {precharge only, kept small for CLK load} 60 -10 0 0 0.2 0.2 {}
T {input pair, kickback against 0.65 pF top plate} 60 150 0 0 0.2 0.2 {}
T {sets the integration rate} 260 310 0 0 0.2 0.2 {}
T {local clock inverter} 960 -10 0 0 0.2 0.2 {}
T {latch supply} 1360 -170 0 0 0.2 0.2 {}
T {latch sized for tau_reg} 1360 -10 0 0 0.2 0.2 {}
T {reset and input of the latch} 1360 310 0 0 0.2 0.2 {}
T {strong PMOS keeps XP high through the common-mode rise} 2160 -10 0 0 0.2 0.2 {}
T {drives 10 fF of logic} 2160 350 0 0 0.2 0.2 {}
T {precharge while CLK is low} 3060 -10 0 0 0.2 0.2 {}
T {weak keeper, L=0.5} 3460 -10 0 0 0.2 0.2 {}
T {foot lets RDY fall before the outputs reset} 3260 310 0 0 0.2 0.2 {}
T {strong PMOS for a fast RDY rise} 3060 350 0 0 0.2 0.2 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 40 0 0 {name=p2 lab=INN}
C {ipin.sym} -400 80 0 0 {name=p3 lab=CLK}
C {opin.sym} -400 120 0 0 {name=p4 lab=OUTP}
C {opin.sym} -400 160 0 0 {name=p5 lab=OUTN}
C {opin.sym} -400 200 0 0 {name=p6 lab=RDY}
C {iopin.sym} -400 240 0 0 {name=p7 lab=VDD}
C {iopin.sym} -400 280 0 0 {name=p8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPRESETP W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 20 -30 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=FN}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MPRESETN W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 0 0 0 {name=l5 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 420 -30 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 30 0 1 {name=l7 sig_type=std_logic lab=FP}
C {lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=MINP W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 160 0 0 {name=l9 sig_type=std_logic lab=INP}
C {lab_pin.sym} 20 130 0 1 {name=l10 sig_type=std_logic lab=FN}
C {lab_pin.sym} 20 190 0 1 {name=l11 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 20 160 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 160 0 0 {name=MINN W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 160 0 0 {name=l13 sig_type=std_logic lab=INN}
C {lab_pin.sym} 420 130 0 1 {name=l14 sig_type=std_logic lab=FP}
C {lab_pin.sym} 420 190 0 1 {name=l15 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 420 160 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 320 0 0 {name=MTAIL W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 180 320 0 0 {name=l17 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 220 290 0 1 {name=l18 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 220 350 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 320 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MCLKP W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 880 0 0 0 {name=l21 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 920 -30 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 30 0 1 {name=l23 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 920 0 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 160 0 0 {name=MCLKN W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 880 160 0 0 {name=l25 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 920 130 0 1 {name=l26 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 920 190 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 160 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -160 0 0 {name=MTAILB W=5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 -160 0 0 {name=l29 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 1320 -190 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 -130 0 1 {name=l31 sig_type=std_logic lab=TAILB}
C {lab_pin.sym} 1320 -160 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=MLATPP W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 0 0 0 {name=l33 sig_type=std_logic lab=LN}
C {lab_pin.sym} 1320 -30 0 1 {name=l34 sig_type=std_logic lab=TAILB}
C {lab_pin.sym} 1320 30 0 1 {name=l35 sig_type=std_logic lab=LP}
C {lab_pin.sym} 1320 0 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1700 0 0 0 {name=MLATPN W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1680 0 0 0 {name=l37 sig_type=std_logic lab=LP}
C {lab_pin.sym} 1720 -30 0 1 {name=l38 sig_type=std_logic lab=TAILB}
C {lab_pin.sym} 1720 30 0 1 {name=l39 sig_type=std_logic lab=LN}
C {lab_pin.sym} 1720 0 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1300 160 0 0 {name=MLATNP W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 160 0 0 {name=l41 sig_type=std_logic lab=LN}
C {lab_pin.sym} 1320 130 0 1 {name=l42 sig_type=std_logic lab=LP}
C {lab_pin.sym} 1320 190 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 160 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1700 160 0 0 {name=MLATNN W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1680 160 0 0 {name=l45 sig_type=std_logic lab=LP}
C {lab_pin.sym} 1720 130 0 1 {name=l46 sig_type=std_logic lab=LN}
C {lab_pin.sym} 1720 190 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1720 160 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 320 0 0 {name=MRESETP W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 320 0 0 {name=l49 sig_type=std_logic lab=FN}
C {lab_pin.sym} 1320 290 0 1 {name=l50 sig_type=std_logic lab=LP}
C {lab_pin.sym} 1320 350 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 320 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1700 320 0 0 {name=MRESETN W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1680 320 0 0 {name=l53 sig_type=std_logic lab=FP}
C {lab_pin.sym} 1720 290 0 1 {name=l54 sig_type=std_logic lab=LN}
C {lab_pin.sym} 1720 350 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1720 320 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=MSKEWPP W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2080 0 0 0 {name=l57 sig_type=std_logic lab=LP}
C {lab_pin.sym} 2120 -30 0 1 {name=l58 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 30 0 1 {name=l59 sig_type=std_logic lab=XP}
C {lab_pin.sym} 2120 0 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2100 160 0 0 {name=MSKEWPN W=0.7 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2080 160 0 0 {name=l61 sig_type=std_logic lab=LP}
C {lab_pin.sym} 2120 130 0 1 {name=l62 sig_type=std_logic lab=XP}
C {lab_pin.sym} 2120 190 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 160 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2500 0 0 0 {name=MSKEWNP W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2480 0 0 0 {name=l65 sig_type=std_logic lab=LN}
C {lab_pin.sym} 2520 -30 0 1 {name=l66 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2520 30 0 1 {name=l67 sig_type=std_logic lab=XN}
C {lab_pin.sym} 2520 0 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2500 160 0 0 {name=MSKEWNN W=0.7 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2480 160 0 0 {name=l69 sig_type=std_logic lab=LN}
C {lab_pin.sym} 2520 130 0 1 {name=l70 sig_type=std_logic lab=XN}
C {lab_pin.sym} 2520 190 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2520 160 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2100 360 0 0 {name=MOUTPP W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2080 360 0 0 {name=l73 sig_type=std_logic lab=XP}
C {lab_pin.sym} 2120 330 0 1 {name=l74 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 390 0 1 {name=l75 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 2120 360 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2100 520 0 0 {name=MOUTPN W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2080 520 0 0 {name=l77 sig_type=std_logic lab=XP}
C {lab_pin.sym} 2120 490 0 1 {name=l78 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 2120 550 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 520 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2500 360 0 0 {name=MOUTNP W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2480 360 0 0 {name=l81 sig_type=std_logic lab=XN}
C {lab_pin.sym} 2520 330 0 1 {name=l82 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2520 390 0 1 {name=l83 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 2520 360 0 1 {name=l84 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2500 520 0 0 {name=MOUTNN W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2480 520 0 0 {name=l85 sig_type=std_logic lab=XN}
C {lab_pin.sym} 2520 490 0 1 {name=l86 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 2520 550 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2520 520 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3000 0 0 0 {name=MNORPRE W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2980 0 0 0 {name=l89 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 3020 -30 0 1 {name=l90 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3020 30 0 1 {name=l91 sig_type=std_logic lab=NOR}
C {lab_pin.sym} 3020 0 0 1 {name=l92 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3400 0 0 0 {name=MNORKEEP W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3380 0 0 0 {name=l93 sig_type=std_logic lab=RDY}
C {lab_pin.sym} 3420 -30 0 1 {name=l94 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3420 30 0 1 {name=l95 sig_type=std_logic lab=NOR}
C {lab_pin.sym} 3420 0 0 1 {name=l96 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3000 160 0 0 {name=MNORP W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2980 160 0 0 {name=l97 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 3020 130 0 1 {name=l98 sig_type=std_logic lab=NOR}
C {lab_pin.sym} 3020 190 0 1 {name=l99 sig_type=std_logic lab=FOOT}
C {lab_pin.sym} 3020 160 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3400 160 0 0 {name=MNORN W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3380 160 0 0 {name=l101 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 3420 130 0 1 {name=l102 sig_type=std_logic lab=NOR}
C {lab_pin.sym} 3420 190 0 1 {name=l103 sig_type=std_logic lab=FOOT}
C {lab_pin.sym} 3420 160 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3200 320 0 0 {name=MNORFOOT W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3180 320 0 0 {name=l105 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 3220 290 0 1 {name=l106 sig_type=std_logic lab=FOOT}
C {lab_pin.sym} 3220 350 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3220 320 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3000 360 0 0 {name=MRDYP W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2980 360 0 0 {name=l109 sig_type=std_logic lab=NOR}
C {lab_pin.sym} 3020 330 0 1 {name=l110 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3020 390 0 1 {name=l111 sig_type=std_logic lab=RDY}
C {lab_pin.sym} 3020 360 0 1 {name=l112 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3000 520 0 0 {name=MRDYN W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2980 520 0 0 {name=l113 sig_type=std_logic lab=NOR}
C {lab_pin.sym} 3020 490 0 1 {name=l114 sig_type=std_logic lab=RDY}
C {lab_pin.sym} 3020 550 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3020 520 0 1 {name=l116 sig_type=std_logic lab=VSS}
