v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -500 0 0 {name=p1 lab=TOP}
C {ipin.sym} -300 -470 0 0 {name=p2 lab=H16}
C {ipin.sym} -300 -440 0 0 {name=p3 lab=L16}
C {ipin.sym} -300 -410 0 0 {name=p4 lab=H8}
C {ipin.sym} -300 -380 0 0 {name=p5 lab=L8}
C {ipin.sym} -300 -350 0 0 {name=p6 lab=H4}
C {ipin.sym} -300 -320 0 0 {name=p7 lab=L4}
C {ipin.sym} -300 -290 0 0 {name=p8 lab=H2}
C {ipin.sym} -300 -260 0 0 {name=p9 lab=L2}
C {ipin.sym} -300 -230 0 0 {name=p10 lab=DITH}
C {iopin.sym} -300 -200 0 0 {name=p11 lab=VREF}
C {iopin.sym} -300 -170 0 0 {name=p12 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MPH16 W=20 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 1 {name=l13 lab=VREF}
C {lab_pin.sym} -20 0 0 0 {name=l14 lab=H16}
C {lab_pin.sym} 20 0 0 1 {name=l15 lab=VREF}
C {lab_pin.sym} 20 30 0 1 {name=l16 lab=BOTTOM_H16}
T {W=20 for 520 ohm at 1.0 V drive} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=MNH16 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 120 0 1 {name=l17 lab=BOTTOM_H16}
C {lab_pin.sym} -20 150 0 0 {name=l18 lab=H16}
C {lab_pin.sym} 20 150 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 20 180 0 1 {name=l20 lab=VSS}
T {W=3 for 270 ohm, gate edge is slow} 60 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 350 0 0 {name=C1 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 320 0 1 {name=l21 lab=TOP}
C {lab_pin.sym} 0 380 0 1 {name=l22 lab=BOTTOM_H16}
C {sky130_fd_pr/cap_mim_m3_1.sym} 40 350 0 0 {name=C2 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 40 320 0 1 {name=l23 lab=TOP}
C {lab_pin.sym} 40 380 0 1 {name=l24 lab=BOTTOM_H16}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 350 0 0 {name=C3 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 80 320 0 1 {name=l25 lab=TOP}
C {lab_pin.sym} 80 380 0 1 {name=l26 lab=BOTTOM_H16}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 350 0 0 {name=C4 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 120 320 0 1 {name=l27 lab=TOP}
C {lab_pin.sym} 120 380 0 1 {name=l28 lab=BOTTOM_H16}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 350 0 0 {name=C5 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 160 320 0 1 {name=l29 lab=TOP}
C {lab_pin.sym} 160 380 0 1 {name=l30 lab=BOTTOM_H16}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 350 0 0 {name=C6 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 320 0 1 {name=l31 lab=TOP}
C {lab_pin.sym} 200 380 0 1 {name=l32 lab=BOTTOM_H16}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 350 0 0 {name=C7 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 240 320 0 1 {name=l33 lab=TOP}
C {lab_pin.sym} 240 380 0 1 {name=l34 lab=BOTTOM_H16}
C {sky130_fd_pr/cap_mim_m3_1.sym} 280 350 0 0 {name=C8 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 280 320 0 1 {name=l35 lab=TOP}
C {lab_pin.sym} 280 380 0 1 {name=l36 lab=BOTTOM_H16}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=MPL16 W=20 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -30 0 1 {name=l37 lab=VREF}
C {lab_pin.sym} 380 0 0 0 {name=l38 lab=L16}
C {lab_pin.sym} 420 0 0 1 {name=l39 lab=VREF}
C {lab_pin.sym} 420 30 0 1 {name=l40 lab=BOTTOM_L16}
T {W=20 for 520 ohm at 1.0 V drive} 460 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 150 0 0 {name=MNL16 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 120 0 1 {name=l41 lab=BOTTOM_L16}
C {lab_pin.sym} 380 150 0 0 {name=l42 lab=L16}
C {lab_pin.sym} 420 150 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 420 180 0 1 {name=l44 lab=VSS}
T {W=3 for 270 ohm, gate edge is slow} 460 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 350 0 0 {name=C9 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 320 0 1 {name=l45 lab=TOP}
C {lab_pin.sym} 400 380 0 1 {name=l46 lab=BOTTOM_L16}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 350 0 0 {name=C10 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 440 320 0 1 {name=l47 lab=TOP}
C {lab_pin.sym} 440 380 0 1 {name=l48 lab=BOTTOM_L16}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 350 0 0 {name=C11 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 480 320 0 1 {name=l49 lab=TOP}
C {lab_pin.sym} 480 380 0 1 {name=l50 lab=BOTTOM_L16}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 350 0 0 {name=C12 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 320 0 1 {name=l51 lab=TOP}
C {lab_pin.sym} 520 380 0 1 {name=l52 lab=BOTTOM_L16}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 350 0 0 {name=C13 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 560 320 0 1 {name=l53 lab=TOP}
C {lab_pin.sym} 560 380 0 1 {name=l54 lab=BOTTOM_L16}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 350 0 0 {name=C14 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 320 0 1 {name=l55 lab=TOP}
C {lab_pin.sym} 600 380 0 1 {name=l56 lab=BOTTOM_L16}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 350 0 0 {name=C15 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 640 320 0 1 {name=l57 lab=TOP}
C {lab_pin.sym} 640 380 0 1 {name=l58 lab=BOTTOM_L16}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 350 0 0 {name=C16 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 680 320 0 1 {name=l59 lab=TOP}
C {lab_pin.sym} 680 380 0 1 {name=l60 lab=BOTTOM_L16}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=MPH8 W=10 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 -30 0 1 {name=l61 lab=VREF}
C {lab_pin.sym} 780 0 0 0 {name=l62 lab=H8}
C {lab_pin.sym} 820 0 0 1 {name=l63 lab=VREF}
C {lab_pin.sym} 820 30 0 1 {name=l64 lab=BOTTOM_H8}
T {half of bit 16} 860 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 150 0 0 {name=MNH8 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 120 0 1 {name=l65 lab=BOTTOM_H8}
C {lab_pin.sym} 780 150 0 0 {name=l66 lab=H8}
C {lab_pin.sym} 820 150 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 820 180 0 1 {name=l68 lab=VSS}
T {half of bit 16} 860 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 350 0 0 {name=C17 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 320 0 1 {name=l69 lab=TOP}
C {lab_pin.sym} 800 380 0 1 {name=l70 lab=BOTTOM_H8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 350 0 0 {name=C18 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 320 0 1 {name=l71 lab=TOP}
C {lab_pin.sym} 840 380 0 1 {name=l72 lab=BOTTOM_H8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 350 0 0 {name=C19 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 880 320 0 1 {name=l73 lab=TOP}
C {lab_pin.sym} 880 380 0 1 {name=l74 lab=BOTTOM_H8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 350 0 0 {name=C20 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 920 320 0 1 {name=l75 lab=TOP}
C {lab_pin.sym} 920 380 0 1 {name=l76 lab=BOTTOM_H8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=MPL8 W=10 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 -30 0 1 {name=l77 lab=VREF}
C {lab_pin.sym} 1180 0 0 0 {name=l78 lab=L8}
C {lab_pin.sym} 1220 0 0 1 {name=l79 lab=VREF}
C {lab_pin.sym} 1220 30 0 1 {name=l80 lab=BOTTOM_L8}
T {half of bit 16} 1260 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 150 0 0 {name=MNL8 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 120 0 1 {name=l81 lab=BOTTOM_L8}
C {lab_pin.sym} 1180 150 0 0 {name=l82 lab=L8}
C {lab_pin.sym} 1220 150 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 1220 180 0 1 {name=l84 lab=VSS}
T {half of bit 16} 1260 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 350 0 0 {name=C21 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 320 0 1 {name=l85 lab=TOP}
C {lab_pin.sym} 1200 380 0 1 {name=l86 lab=BOTTOM_L8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 350 0 0 {name=C22 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1240 320 0 1 {name=l87 lab=TOP}
C {lab_pin.sym} 1240 380 0 1 {name=l88 lab=BOTTOM_L8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 350 0 0 {name=C23 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1280 320 0 1 {name=l89 lab=TOP}
C {lab_pin.sym} 1280 380 0 1 {name=l90 lab=BOTTOM_L8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1320 350 0 0 {name=C24 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1320 320 0 1 {name=l91 lab=TOP}
C {lab_pin.sym} 1320 380 0 1 {name=l92 lab=BOTTOM_L8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 0 0 0 {name=MPH4 W=5 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 -30 0 1 {name=l93 lab=VREF}
C {lab_pin.sym} 1580 0 0 0 {name=l94 lab=H4}
C {lab_pin.sym} 1620 0 0 1 {name=l95 lab=VREF}
C {lab_pin.sym} 1620 30 0 1 {name=l96 lab=BOTTOM_H4}
T {a quarter of bit 16} 1660 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 150 0 0 {name=MNH4 W=0.75 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 120 0 1 {name=l97 lab=BOTTOM_H4}
C {lab_pin.sym} 1580 150 0 0 {name=l98 lab=H4}
C {lab_pin.sym} 1620 150 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 1620 180 0 1 {name=l100 lab=VSS}
T {a quarter of bit 16} 1660 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 350 0 0 {name=C25 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 320 0 1 {name=l101 lab=TOP}
C {lab_pin.sym} 1600 380 0 1 {name=l102 lab=BOTTOM_H4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 350 0 0 {name=C26 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1640 320 0 1 {name=l103 lab=TOP}
C {lab_pin.sym} 1640 380 0 1 {name=l104 lab=BOTTOM_H4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 0 0 0 {name=MPL4 W=5 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 -30 0 1 {name=l105 lab=VREF}
C {lab_pin.sym} 1980 0 0 0 {name=l106 lab=L4}
C {lab_pin.sym} 2020 0 0 1 {name=l107 lab=VREF}
C {lab_pin.sym} 2020 30 0 1 {name=l108 lab=BOTTOM_L4}
T {a quarter of bit 16} 2060 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 150 0 0 {name=MNL4 W=0.75 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 120 0 1 {name=l109 lab=BOTTOM_L4}
C {lab_pin.sym} 1980 150 0 0 {name=l110 lab=L4}
C {lab_pin.sym} 2020 150 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 2020 180 0 1 {name=l112 lab=VSS}
T {a quarter of bit 16} 2060 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 350 0 0 {name=C27 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 320 0 1 {name=l113 lab=TOP}
C {lab_pin.sym} 2000 380 0 1 {name=l114 lab=BOTTOM_L4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2040 350 0 0 {name=C28 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2040 320 0 1 {name=l115 lab=TOP}
C {lab_pin.sym} 2040 380 0 1 {name=l116 lab=BOTTOM_L4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 0 0 0 {name=MPH2 W=2.5 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2420 -30 0 1 {name=l117 lab=VREF}
C {lab_pin.sym} 2380 0 0 0 {name=l118 lab=H2}
C {lab_pin.sym} 2420 0 0 1 {name=l119 lab=VREF}
C {lab_pin.sym} 2420 30 0 1 {name=l120 lab=BOTTOM_H2}
T {an eighth of bit 16} 2460 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 150 0 0 {name=MNH2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2420 120 0 1 {name=l121 lab=BOTTOM_H2}
C {lab_pin.sym} 2380 150 0 0 {name=l122 lab=H2}
C {lab_pin.sym} 2420 150 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 2420 180 0 1 {name=l124 lab=VSS}
T {smallest NMOS} 2460 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 350 0 0 {name=C29 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 320 0 1 {name=l125 lab=TOP}
C {lab_pin.sym} 2400 380 0 1 {name=l126 lab=BOTTOM_H2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 0 0 0 {name=MPL2 W=2.5 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2820 -30 0 1 {name=l127 lab=VREF}
C {lab_pin.sym} 2780 0 0 0 {name=l128 lab=L2}
C {lab_pin.sym} 2820 0 0 1 {name=l129 lab=VREF}
C {lab_pin.sym} 2820 30 0 1 {name=l130 lab=BOTTOM_L2}
T {an eighth of bit 16} 2860 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 150 0 0 {name=MNL2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2820 120 0 1 {name=l131 lab=BOTTOM_L2}
C {lab_pin.sym} 2780 150 0 0 {name=l132 lab=L2}
C {lab_pin.sym} 2820 150 0 1 {name=l133 lab=VSS}
C {lab_pin.sym} 2820 180 0 1 {name=l134 lab=VSS}
T {smallest NMOS} 2860 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 350 0 0 {name=C30 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2800 320 0 1 {name=l135 lab=TOP}
C {lab_pin.sym} 2800 380 0 1 {name=l136 lab=BOTTOM_L2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 0 0 0 {name=MPD W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3220 -30 0 1 {name=l137 lab=VREF}
C {lab_pin.sym} 3180 0 0 0 {name=l138 lab=DITH}
C {lab_pin.sym} 3220 0 0 1 {name=l139 lab=VREF}
C {lab_pin.sym} 3220 30 0 1 {name=l140 lab=BOTTOM_DITHER}
C {sky130_fd_pr/nfet_01v8.sym} 3200 150 0 0 {name=MND W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3220 120 0 1 {name=l141 lab=BOTTOM_DITHER}
C {lab_pin.sym} 3180 150 0 0 {name=l142 lab=DITH}
C {lab_pin.sym} 3220 150 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 3220 180 0 1 {name=l144 lab=VSS}
T {W=1 settles Cs/4 in 0.3 ns} 3260 40 0 0 0.2 0.2 {}
T {smallest NMOS} 3260 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 350 0 0 {name=CD model=cap_mim_m3_1 W=1.42 L=1.42 MF=1 spiceprefix=X}
C {lab_pin.sym} 3200 320 0 1 {name=l145 lab=TOP}
C {lab_pin.sym} 3200 380 0 1 {name=l146 lab=BOTTOM_DITHER}
T {W=L=1.42 for Cs/4} 3220 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3500 350 0 0 {name=CT model=cap_mim_m3_1 W=1.265 L=1.265 MF=1 spiceprefix=X}
C {lab_pin.sym} 3500 320 0 1 {name=l147 lab=TOP}
C {lab_pin.sym} 3500 380 0 1 {name=l148 lab=VSS}
T {W=L=1.265 for 2 Cs less 18 fF of dither, switch, comparator and wiring} 3520 390 0 0 0.2 0.2 {}
T {and less the 12.7 fF of gain trim on the bits} 3520 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 350 0 0 {name=CGH16 model=cap_mim_m3_1 W=1.145 L=1.145 MF=1 spiceprefix=X}
C {lab_pin.sym} 320 320 0 1 {name=l150 lab=TOP}
C {lab_pin.sym} 320 380 0 1 {name=l151 lab=BOTTOM_H16}
T {W=L=1.145 adds the 2.1% sampling gain at tt} 340 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 350 0 0 {name=CGL16 model=cap_mim_m3_1 W=1.145 L=1.145 MF=1 spiceprefix=X}
C {lab_pin.sym} 720 320 0 1 {name=l152 lab=TOP}
C {lab_pin.sym} 720 380 0 1 {name=l153 lab=BOTTOM_L16}
T {W=L=1.145 adds the 2.1% sampling gain at tt} 740 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 350 0 0 {name=CGH8 model=cap_mim_m3_1 W=1.145 L=1.145 MF=1 spiceprefix=X}
C {lab_pin.sym} 960 320 0 1 {name=l154 lab=TOP}
C {lab_pin.sym} 960 380 0 1 {name=l155 lab=BOTTOM_H8}
T {W=L=1.145 adds 2.1% to bit 8 from one half} 980 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 350 0 0 {name=CGH4 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {lab_pin.sym} 1680 320 0 1 {name=l156 lab=TOP}
C {lab_pin.sym} 1680 380 0 1 {name=l157 lab=BOTTOM_H4}
T {W=L=1, the smallest MIM, adds 2.1% to bits 4 and 2 together} 1700 390 0 0 0.2 0.2 {}
