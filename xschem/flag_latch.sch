v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Flag latch} 0 -120 0 0 0.5 0.5 {}
T {arbiter pull-up} 60 -10 0 0 0.2 0.2 {}
T {arbiter pull-down} 60 190 0 0 0.2 0.2 {}
T {holds the winner until both inputs fall} 460 350 0 0 0.2 0.2 {}
T {filter, small so that it barely loads the other node} 960 -10 0 0 0.2 0.2 {}
T {drives 15 fF of logic} 1560 -10 0 0 0.2 0.2 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=RDY}
C {ipin.sym} -400 40 0 0 {name=p2 lab=CLKD}
C {opin.sym} -400 80 0 0 {name=p3 lab=READY}
C {opin.sym} -400 120 0 0 {name=p4 lab=LATE}
C {iopin.sym} -400 160 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 200 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPRA W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=LATE_B}
C {lab_pin.sym} 20 -30 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=READY_B}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 -160 0 0 {name=MPRB W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 -160 0 0 {name=l5 sig_type=std_logic lab=RDY}
C {lab_pin.sym} 420 -190 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 -130 0 1 {name=l7 sig_type=std_logic lab=PR1}
C {lab_pin.sym} 420 -160 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MPRC W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 0 0 0 {name=l9 sig_type=std_logic lab=CLKD}
C {lab_pin.sym} 320 -30 0 1 {name=l10 sig_type=std_logic lab=PR1}
C {lab_pin.sym} 320 30 0 1 {name=l11 sig_type=std_logic lab=READY_B}
C {lab_pin.sym} 320 0 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MPRD W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 0 0 0 {name=l13 sig_type=std_logic lab=READY}
C {lab_pin.sym} 620 -30 0 1 {name=l14 sig_type=std_logic lab=PR1}
C {lab_pin.sym} 620 30 0 1 {name=l15 sig_type=std_logic lab=READY_B}
C {lab_pin.sym} 620 0 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MNRA W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 200 0 0 {name=l17 sig_type=std_logic lab=LATE_B}
C {lab_pin.sym} 20 170 0 1 {name=l18 sig_type=std_logic lab=READY_B}
C {lab_pin.sym} 20 230 0 1 {name=l19 sig_type=std_logic lab=NR1}
C {lab_pin.sym} 20 200 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 360 0 0 {name=MNRB W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 360 0 0 {name=l21 sig_type=std_logic lab=RDY}
C {lab_pin.sym} 20 330 0 1 {name=l22 sig_type=std_logic lab=NR1}
C {lab_pin.sym} 20 390 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 360 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 360 0 0 {name=MNRC W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 360 0 0 {name=l25 sig_type=std_logic lab=CLKD}
C {lab_pin.sym} 420 330 0 1 {name=l26 sig_type=std_logic lab=NR1}
C {lab_pin.sym} 420 390 0 1 {name=l27 sig_type=std_logic lab=NR2}
C {lab_pin.sym} 420 360 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 520 0 0 {name=MNRD W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 520 0 0 {name=l29 sig_type=std_logic lab=READY}
C {lab_pin.sym} 420 490 0 1 {name=l30 sig_type=std_logic lab=NR2}
C {lab_pin.sym} 420 550 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 520 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MFRP W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 880 0 0 0 {name=l33 sig_type=std_logic lab=READY_B}
C {lab_pin.sym} 920 -30 0 1 {name=l34 sig_type=std_logic lab=LATE_B}
C {lab_pin.sym} 920 30 0 1 {name=l35 sig_type=std_logic lab=READY_F}
C {lab_pin.sym} 920 0 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=MFRN W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 880 200 0 0 {name=l37 sig_type=std_logic lab=READY_B}
C {lab_pin.sym} 920 170 0 1 {name=l38 sig_type=std_logic lab=READY_F}
C {lab_pin.sym} 920 230 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 200 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MBR1P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1180 0 0 0 {name=l41 sig_type=std_logic lab=READY_F}
C {lab_pin.sym} 1220 -30 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 30 0 1 {name=l43 sig_type=std_logic lab=READY_B2}
C {lab_pin.sym} 1220 0 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MBR1N W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1180 200 0 0 {name=l45 sig_type=std_logic lab=READY_F}
C {lab_pin.sym} 1220 170 0 1 {name=l46 sig_type=std_logic lab=READY_B2}
C {lab_pin.sym} 1220 230 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 200 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MBR2P W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1480 0 0 0 {name=l49 sig_type=std_logic lab=READY_B2}
C {lab_pin.sym} 1520 -30 0 1 {name=l50 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 30 0 1 {name=l51 sig_type=std_logic lab=READY}
C {lab_pin.sym} 1520 0 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=MBR2N W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1480 200 0 0 {name=l53 sig_type=std_logic lab=READY_B2}
C {lab_pin.sym} 1520 170 0 1 {name=l54 sig_type=std_logic lab=READY}
C {lab_pin.sym} 1520 230 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 200 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MPLA W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1980 0 0 0 {name=l57 sig_type=std_logic lab=READY_B}
C {lab_pin.sym} 2020 -30 0 1 {name=l58 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 30 0 1 {name=l59 sig_type=std_logic lab=LATE_B}
C {lab_pin.sym} 2020 0 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -160 0 0 {name=MPLB W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2380 -160 0 0 {name=l61 sig_type=std_logic lab=CLKD}
C {lab_pin.sym} 2420 -190 0 1 {name=l62 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2420 -130 0 1 {name=l63 sig_type=std_logic lab=PL1}
C {lab_pin.sym} 2420 -160 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2300 0 0 0 {name=MPLC W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2280 0 0 0 {name=l65 sig_type=std_logic lab=RDY}
C {lab_pin.sym} 2320 -30 0 1 {name=l66 sig_type=std_logic lab=PL1}
C {lab_pin.sym} 2320 30 0 1 {name=l67 sig_type=std_logic lab=LATE_B}
C {lab_pin.sym} 2320 0 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2600 0 0 0 {name=MPLD W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2580 0 0 0 {name=l69 sig_type=std_logic lab=LATE}
C {lab_pin.sym} 2620 -30 0 1 {name=l70 sig_type=std_logic lab=PL1}
C {lab_pin.sym} 2620 30 0 1 {name=l71 sig_type=std_logic lab=LATE_B}
C {lab_pin.sym} 2620 0 0 1 {name=l72 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 200 0 0 {name=MNLA W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1980 200 0 0 {name=l73 sig_type=std_logic lab=READY_B}
C {lab_pin.sym} 2020 170 0 1 {name=l74 sig_type=std_logic lab=LATE_B}
C {lab_pin.sym} 2020 230 0 1 {name=l75 sig_type=std_logic lab=NL1}
C {lab_pin.sym} 2020 200 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 360 0 0 {name=MNLB W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1980 360 0 0 {name=l77 sig_type=std_logic lab=CLKD}
C {lab_pin.sym} 2020 330 0 1 {name=l78 sig_type=std_logic lab=NL1}
C {lab_pin.sym} 2020 390 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 360 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 360 0 0 {name=MNLC W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2380 360 0 0 {name=l81 sig_type=std_logic lab=RDY}
C {lab_pin.sym} 2420 330 0 1 {name=l82 sig_type=std_logic lab=NL1}
C {lab_pin.sym} 2420 390 0 1 {name=l83 sig_type=std_logic lab=NL2}
C {lab_pin.sym} 2420 360 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 520 0 0 {name=MNLD W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2380 520 0 0 {name=l85 sig_type=std_logic lab=LATE}
C {lab_pin.sym} 2420 490 0 1 {name=l86 sig_type=std_logic lab=NL2}
C {lab_pin.sym} 2420 550 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 520 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2900 0 0 0 {name=MFLP W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2880 0 0 0 {name=l89 sig_type=std_logic lab=LATE_B}
C {lab_pin.sym} 2920 -30 0 1 {name=l90 sig_type=std_logic lab=READY_B}
C {lab_pin.sym} 2920 30 0 1 {name=l91 sig_type=std_logic lab=LATE_F}
C {lab_pin.sym} 2920 0 0 1 {name=l92 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2900 200 0 0 {name=MFLN W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2880 200 0 0 {name=l93 sig_type=std_logic lab=LATE_B}
C {lab_pin.sym} 2920 170 0 1 {name=l94 sig_type=std_logic lab=LATE_F}
C {lab_pin.sym} 2920 230 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2920 200 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3200 0 0 0 {name=MBL1P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3180 0 0 0 {name=l97 sig_type=std_logic lab=LATE_F}
C {lab_pin.sym} 3220 -30 0 1 {name=l98 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3220 30 0 1 {name=l99 sig_type=std_logic lab=LATE_B2}
C {lab_pin.sym} 3220 0 0 1 {name=l100 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3200 200 0 0 {name=MBL1N W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3180 200 0 0 {name=l101 sig_type=std_logic lab=LATE_F}
C {lab_pin.sym} 3220 170 0 1 {name=l102 sig_type=std_logic lab=LATE_B2}
C {lab_pin.sym} 3220 230 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3220 200 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3500 0 0 0 {name=MBL2P W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3480 0 0 0 {name=l105 sig_type=std_logic lab=LATE_B2}
C {lab_pin.sym} 3520 -30 0 1 {name=l106 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3520 30 0 1 {name=l107 sig_type=std_logic lab=LATE}
C {lab_pin.sym} 3520 0 0 1 {name=l108 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3500 200 0 0 {name=MBL2N W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3480 200 0 0 {name=l109 sig_type=std_logic lab=LATE_B2}
C {lab_pin.sym} 3520 170 0 1 {name=l110 sig_type=std_logic lab=LATE}
C {lab_pin.sym} 3520 230 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3520 200 0 1 {name=l112 sig_type=std_logic lab=VSS}
