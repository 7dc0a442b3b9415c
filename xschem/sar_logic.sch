v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SAR logic} 0 -260 0 0 0.6 0.6 {}
C {ipin.sym} 0 0 0 0 {name=p0 lab=CLK}
C {ipin.sym} 0 40 0 0 {name=p1 lab=PD}
C {ipin.sym} 0 80 0 0 {name=p2 lab=RST_N}
C {ipin.sym} 0 120 0 0 {name=p3 lab=DITHER}
C {ipin.sym} 0 160 0 0 {name=p4 lab=DITHER_EN}
C {ipin.sym} 0 200 0 0 {name=p5 lab=OUTP}
C {ipin.sym} 0 240 0 0 {name=p6 lab=OUTN}
C {ipin.sym} 0 280 0 0 {name=p7 lab=READY}
C {ipin.sym} 0 320 0 0 {name=p8 lab=LATE}
C {opin.sym} 120 400 0 0 {name=p9 lab=CLKC}
C {opin.sym} 120 440 0 0 {name=p10 lab=TRACK}
C {opin.sym} 120 480 0 0 {name=p11 lab=TRACK_B}
C {opin.sym} 120 520 0 0 {name=p12 lab=PD_BIAS}
C {opin.sym} 120 560 0 0 {name=p13 lab=PH16}
C {opin.sym} 120 600 0 0 {name=p14 lab=PL16}
C {opin.sym} 120 640 0 0 {name=p15 lab=PH8}
C {opin.sym} 120 680 0 0 {name=p16 lab=PL8}
C {opin.sym} 120 720 0 0 {name=p17 lab=PH4}
C {opin.sym} 120 760 0 0 {name=p18 lab=PL4}
C {opin.sym} 120 800 0 0 {name=p19 lab=PH2}
C {opin.sym} 120 840 0 0 {name=p20 lab=PL2}
C {opin.sym} 120 880 0 0 {name=p21 lab=PDITH}
C {opin.sym} 120 920 0 0 {name=p22 lab=NH16}
C {opin.sym} 120 960 0 0 {name=p23 lab=NL16}
C {opin.sym} 120 1000 0 0 {name=p24 lab=NH8}
C {opin.sym} 120 1040 0 0 {name=p25 lab=NL8}
C {opin.sym} 120 1080 0 0 {name=p26 lab=NH4}
C {opin.sym} 120 1120 0 0 {name=p27 lab=NL4}
C {opin.sym} 120 1160 0 0 {name=p28 lab=NH2}
C {opin.sym} 120 1200 0 0 {name=p29 lab=NL2}
C {opin.sym} 120 1240 0 0 {name=p30 lab=NDITH}
C {opin.sym} 120 1280 0 0 {name=p31 lab=DOUT5}
C {opin.sym} 120 1320 0 0 {name=p32 lab=DOUT4}
C {opin.sym} 120 1360 0 0 {name=p33 lab=DOUT3}
C {opin.sym} 120 1400 0 0 {name=p34 lab=DOUT2}
C {opin.sym} 120 1440 0 0 {name=p35 lab=DOUT1}
C {opin.sym} 120 1480 0 0 {name=p36 lab=DOUT0}
C {opin.sym} 120 1520 0 0 {name=p37 lab=FLAG}
C {opin.sym} 120 1560 0 0 {name=p38 lab=FLAG_EARLY}
C {opin.sym} 120 1600 0 0 {name=p39 lab=DONE}
C {iopin.sym} 0 1680 0 0 {name=p40 lab=VDD}
C {iopin.sym} 0 1720 0 0 {name=p41 lab=VSS}
T {Clock gate and conversion state} 480 -160 0 0 0.4 0.4 {}
C {sky130_stdcells/conb_1.sym} 600 30 0 0 {name=xtie VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 660 10 0 1 {name=l0 lab=ONE}
C {lab_pin.sym} 660 50 0 1 {name=l1 lab=ZERO}
C {sky130_stdcells/inv_1.sym} 600 150 0 0 {name=xclock_inverter VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 560 150 0 0 {name=l2 lab=CLK}
C {lab_pin.sym} 640 150 0 1 {name=l3 lab=CLK_B}
C {sky130_stdcells/inv_1.sym} 600 260 0 0 {name=xpower_down_inverter VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 560 260 0 0 {name=l4 lab=PD}
C {lab_pin.sym} 640 260 0 1 {name=l5 lab=PD_B}
C {sky130_stdcells/dlclkp_1.sym} 600 370 0 0 {name=xclock_gate VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 510 360 0 0 {name=l6 lab=CLK_B}
C {lab_pin.sym} 510 380 0 0 {name=l7 lab=PD_B}
C {lab_pin.sym} 690 360 0 1 {name=l8 lab=GCLK}
C {sky130_stdcells/and2b_1.sym} 600 490 0 0 {name=xconv_reset VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 540 470 0 0 {name=l9 lab=END}
C {lab_pin.sym} 540 510 0 0 {name=l10 lab=RST_N}
C {lab_pin.sym} 660 490 0 1 {name=l11 lab=CONV_RESET_B}
C {sky130_stdcells/dfrtp_2.sym} 600 620 0 0 {name=xconv VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 510 600 0 0 {name=l12 lab=GCLK}
C {lab_pin.sym} 510 620 0 0 {name=l13 lab=ONE}
C {lab_pin.sym} 510 640 0 0 {name=l14 lab=CONV_RESET_B}
C {lab_pin.sym} 690 600 0 1 {name=l15 lab=CONV}
T {_2 for ten gate inputs and a sharp sampling edge} 500 655 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_4.sym} 600 740 0 0 {name=xarmed VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 560 740 0 0 {name=l16 lab=CONV}
C {lab_pin.sym} 640 740 0 1 {name=l17 lab=ARMED}
T {_4 for the 17 reset inputs of the sequencer} 500 765 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 600 850 0 0 {name=xtrack VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 560 850 0 0 {name=l18 lab=CONV}
C {lab_pin.sym} 640 850 0 1 {name=l19 lab=TRACK}
T {_1 on 15 fF matches the two stages of TRACK_B within 30 ps} 500 875 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_2.sym} 600 960 0 0 {name=xtrack_b VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 560 960 0 0 {name=l20 lab=CONV}
C {lab_pin.sym} 640 960 0 1 {name=l21 lab=TRACK_B}
T {_2 for 15 fF} 500 985 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 600 1070 0 0 {name=xdone VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 560 1070 0 0 {name=l22 lab=CONV}
C {lab_pin.sym} 640 1070 0 1 {name=l23 lab=DONE}
T {_2 for the wiring outside the macro} 500 1095 0 0 0.2 0.2 {}
C {sky130_stdcells/clkdlybuf4s25_1.sym} 600 1180 0 0 {name=xconv_delay VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 560 1180 0 0 {name=l24 lab=CONV}
C {lab_pin.sym} 640 1180 0 1 {name=l25 lab=CONV_D}
T {0.18 ns at tt, top plates and dither settle} 500 1205 0 0 0.2 0.2 {}
C {sky130_stdcells/nand3_1.sym} 600 1312.5 0 0 {name=xdither_p VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 540 1272.5 0 0 {name=l26 lab=TRACK_B}
C {lab_pin.sym} 540 1312.5 0 0 {name=l27 lab=DITHER}
C {lab_pin.sym} 540 1352.5 0 0 {name=l28 lab=DITHER_EN}
C {lab_pin.sym} 660 1312.5 0 1 {name=l29 lab=PDITH}
T {TRACK_B moves the dither only after the sampling switches open} 500 1360 0 0 0.2 0.2 {}
C {sky130_stdcells/and3_1.sym} 600 1467.5 0 0 {name=xdither_n VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 540 1427.5 0 0 {name=l30 lab=TRACK_B}
C {lab_pin.sym} 540 1467.5 0 0 {name=l31 lab=DITHER}
C {lab_pin.sym} 540 1507.5 0 0 {name=l32 lab=DITHER_EN}
C {lab_pin.sym} 660 1467.5 0 1 {name=l33 lab=NDITH}
C {sky130_stdcells/and2b_1.sym} 600 1610 0 0 {name=xbias_power_down VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 540 1590 0 0 {name=l34 lab=CONV}
C {lab_pin.sym} 540 1630 0 0 {name=l35 lab=PD}
C {lab_pin.sym} 660 1610 0 1 {name=l36 lab=PD_BIAS}
T {Sequencer} 1380 -160 0 0 0.4 0.4 {}
C {sky130_stdcells/dfrtp_1.sym} 1500 30 0 0 {name=xt1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1410 10 0 0 {name=l37 lab=VALID_B}
C {lab_pin.sym} 1410 30 0 0 {name=l38 lab=CONV}
C {lab_pin.sym} 1410 50 0 0 {name=l39 lab=ARMED}
C {lab_pin.sym} 1590 10 0 1 {name=l40 lab=T1}
C {sky130_stdcells/dfrtp_1.sym} 1500 160 0 0 {name=xt2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1410 140 0 0 {name=l41 lab=VALID_B}
C {lab_pin.sym} 1410 160 0 0 {name=l42 lab=T1}
C {lab_pin.sym} 1410 180 0 0 {name=l43 lab=ARMED}
C {lab_pin.sym} 1590 140 0 1 {name=l44 lab=T2}
C {sky130_stdcells/dfrtp_1.sym} 1500 290 0 0 {name=xt3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1410 270 0 0 {name=l45 lab=VALID_B}
C {lab_pin.sym} 1410 290 0 0 {name=l46 lab=T2}
C {lab_pin.sym} 1410 310 0 0 {name=l47 lab=ARMED}
C {lab_pin.sym} 1590 270 0 1 {name=l48 lab=T3}
C {sky130_stdcells/dfrtp_1.sym} 1500 420 0 0 {name=xt4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1410 400 0 0 {name=l49 lab=VALID_B}
C {lab_pin.sym} 1410 420 0 0 {name=l50 lab=T3}
C {lab_pin.sym} 1410 440 0 0 {name=l51 lab=ARMED}
C {lab_pin.sym} 1590 400 0 1 {name=l52 lab=T4}
C {sky130_stdcells/and2b_1.sym} 1500 550 0 0 {name=xsel1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1440 530 0 0 {name=l53 lab=T1}
C {lab_pin.sym} 1440 570 0 0 {name=l54 lab=CONV}
C {lab_pin.sym} 1560 550 0 1 {name=l55 lab=SEL1}
C {sky130_stdcells/and2b_1.sym} 1500 680 0 0 {name=xsel2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1440 660 0 0 {name=l56 lab=T2}
C {lab_pin.sym} 1440 700 0 0 {name=l57 lab=T1}
C {lab_pin.sym} 1560 680 0 1 {name=l58 lab=SEL2}
C {sky130_stdcells/and2b_1.sym} 1500 810 0 0 {name=xsel3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1440 790 0 0 {name=l59 lab=T3}
C {lab_pin.sym} 1440 830 0 0 {name=l60 lab=T2}
C {lab_pin.sym} 1560 810 0 1 {name=l61 lab=SEL3}
C {sky130_stdcells/and2b_1.sym} 1500 940 0 0 {name=xsel4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1440 920 0 0 {name=l62 lab=T4}
C {lab_pin.sym} 1440 960 0 0 {name=l63 lab=T3}
C {lab_pin.sym} 1560 940 0 1 {name=l64 lab=SEL4}
T {Decision and hold} 2280 -160 0 0 0.4 0.4 {}
C {sky130_stdcells/dlygate4sd3_1.sym} 2400 20 0 0 {name=xlate_delay VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2360 20 0 0 {name=l65 lab=LATE}
C {lab_pin.sym} 2440 20 0 1 {name=l66 lab=LATE_D}
T {hold time, 0.39 ns at tt} 2300 45 0 0 0.2 0.2 {}
C {sky130_stdcells/and2_1.sym} 2400 140 0 0 {name=xhold VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2340 120 0 0 {name=l67 lab=LATE}
C {lab_pin.sym} 2340 160 0 0 {name=l68 lab=LATE_D}
C {lab_pin.sym} 2460 140 0 1 {name=l69 lab=HOLD}
C {sky130_stdcells/or2_1.sym} 2400 270 0 0 {name=xgrant VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2340 250 0 0 {name=l70 lab=READY}
C {lab_pin.sym} 2340 290 0 0 {name=l71 lab=HOLD}
C {lab_pin.sym} 2460 270 0 1 {name=l72 lab=GRANT}
C {sky130_stdcells/clkdlybuf4s25_1.sym} 2400 390 0 0 {name=xgrant_delay VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2360 390 0 0 {name=l73 lab=GRANT}
C {lab_pin.sym} 2440 390 0 1 {name=l74 lab=GRANT_D}
T {0.20 ns at tt for the sign latch} 2300 415 0 0 0.2 0.2 {}
C {sky130_stdcells/a21o_1.sym} 2400 530 0 0 {name=xbelow VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2320 490 0 0 {name=l75 lab=READY}
C {lab_pin.sym} 2320 530 0 0 {name=l76 lab=OUTN}
C {lab_pin.sym} 2320 570 0 0 {name=l77 lab=LATE}
C {lab_pin.sym} 2480 530 0 1 {name=l78 lab=BELOW}
T {Bit of 16} 3180 -160 0 0 0.4 0.4 {}
C {sky130_stdcells/and3_1.sym} 3300 42.5 0 0 {name=xgate_above1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 3240 2.5 0 0 {name=l79 lab=SEL1}
C {lab_pin.sym} 3240 42.5 0 0 {name=l80 lab=READY}
C {lab_pin.sym} 3240 82.5 0 0 {name=l81 lab=OUTP}
C {lab_pin.sym} 3360 42.5 0 1 {name=l82 lab=GATE_ABOVE1}
C {sky130_stdcells/dlrbp_1.sym} 3300 185 0 0 {name=xap1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 3210 165 0 0 {name=l83 lab=ONE}
C {lab_pin.sym} 3210 185 0 0 {name=l84 lab=GATE_ABOVE1}
C {lab_pin.sym} 3210 205 0 0 {name=l85 lab=ARMED}
C {lab_pin.sym} 3390 165 0 1 {name=l86 lab=AP1}
C {lab_pin.sym} 3390 185 0 1 {name=l87 lab=AP1_B}
C {sky130_stdcells/and2_1.sym} 3300 315 0 0 {name=xgate_below1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 3240 295 0 0 {name=l88 lab=SEL1}
C {lab_pin.sym} 3240 335 0 0 {name=l89 lab=BELOW}
C {lab_pin.sym} 3360 315 0 1 {name=l90 lab=GATE_BELOW1}
C {sky130_stdcells/dlrbp_1.sym} 3300 445 0 0 {name=xbl1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 3210 425 0 0 {name=l91 lab=ONE}
C {lab_pin.sym} 3210 445 0 0 {name=l92 lab=GATE_BELOW1}
C {lab_pin.sym} 3210 465 0 0 {name=l93 lab=ARMED}
C {lab_pin.sym} 3390 425 0 1 {name=l94 lab=BL1}
C {lab_pin.sym} 3390 445 0 1 {name=l95 lab=BL1_B}
C {sky130_stdcells/buf_4.sym} 3300 565 0 0 {name=xph16 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 3260 565 0 0 {name=l96 lab=AP1}
C {lab_pin.sym} 3340 565 0 1 {name=l97 lab=PH16}
T {_4 for 40 fF} 3200 590 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_4.sym} 3300 675 0 0 {name=xnl16 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 3260 675 0 0 {name=l98 lab=AP1_B}
C {lab_pin.sym} 3340 675 0 1 {name=l99 lab=NL16}
T {_4 for 40 fF} 3200 700 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_4.sym} 3300 785 0 0 {name=xnh16 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 3260 785 0 0 {name=l100 lab=BL1}
C {lab_pin.sym} 3340 785 0 1 {name=l101 lab=NH16}
T {_4 for 40 fF} 3200 810 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_4.sym} 3300 895 0 0 {name=xpl16 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 3260 895 0 0 {name=l102 lab=BL1_B}
C {lab_pin.sym} 3340 895 0 1 {name=l103 lab=PL16}
T {_4 for 40 fF} 3200 920 0 0 0.2 0.2 {}
C {sky130_stdcells/or2_1.sym} 3300 1015 0 0 {name=xdecided1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 3240 995 0 0 {name=l104 lab=AP1}
C {lab_pin.sym} 3240 1035 0 0 {name=l105 lab=BL1}
C {lab_pin.sym} 3360 1015 0 1 {name=l106 lab=Q1}
T {Bit of 8} 4080 -160 0 0 0.4 0.4 {}
C {sky130_stdcells/and3_1.sym} 4200 42.5 0 0 {name=xgate_above2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 4140 2.5 0 0 {name=l107 lab=SEL2}
C {lab_pin.sym} 4140 42.5 0 0 {name=l108 lab=READY}
C {lab_pin.sym} 4140 82.5 0 0 {name=l109 lab=OUTP}
C {lab_pin.sym} 4260 42.5 0 1 {name=l110 lab=GATE_ABOVE2}
C {sky130_stdcells/dlrbp_1.sym} 4200 185 0 0 {name=xap2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 4110 165 0 0 {name=l111 lab=ONE}
C {lab_pin.sym} 4110 185 0 0 {name=l112 lab=GATE_ABOVE2}
C {lab_pin.sym} 4110 205 0 0 {name=l113 lab=ARMED}
C {lab_pin.sym} 4290 165 0 1 {name=l114 lab=AP2}
C {lab_pin.sym} 4290 185 0 1 {name=l115 lab=AP2_B}
C {sky130_stdcells/and2_1.sym} 4200 315 0 0 {name=xgate_below2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 4140 295 0 0 {name=l116 lab=SEL2}
C {lab_pin.sym} 4140 335 0 0 {name=l117 lab=BELOW}
C {lab_pin.sym} 4260 315 0 1 {name=l118 lab=GATE_BELOW2}
C {sky130_stdcells/dlrbp_1.sym} 4200 445 0 0 {name=xbl2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 4110 425 0 0 {name=l119 lab=ONE}
C {lab_pin.sym} 4110 445 0 0 {name=l120 lab=GATE_BELOW2}
C {lab_pin.sym} 4110 465 0 0 {name=l121 lab=ARMED}
C {lab_pin.sym} 4290 425 0 1 {name=l122 lab=BL2}
C {lab_pin.sym} 4290 445 0 1 {name=l123 lab=BL2_B}
C {sky130_stdcells/buf_2.sym} 4200 565 0 0 {name=xph8 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 4160 565 0 0 {name=l124 lab=AP2}
C {lab_pin.sym} 4240 565 0 1 {name=l125 lab=PH8}
T {_2 for 20 fF} 4100 590 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_2.sym} 4200 675 0 0 {name=xnl8 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 4160 675 0 0 {name=l126 lab=AP2_B}
C {lab_pin.sym} 4240 675 0 1 {name=l127 lab=NL8}
T {_2 for 20 fF} 4100 700 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_2.sym} 4200 785 0 0 {name=xnh8 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 4160 785 0 0 {name=l128 lab=BL2}
C {lab_pin.sym} 4240 785 0 1 {name=l129 lab=NH8}
T {_2 for 20 fF} 4100 810 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_2.sym} 4200 895 0 0 {name=xpl8 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 4160 895 0 0 {name=l130 lab=BL2_B}
C {lab_pin.sym} 4240 895 0 1 {name=l131 lab=PL8}
T {_2 for 20 fF} 4100 920 0 0 0.2 0.2 {}
C {sky130_stdcells/or2_1.sym} 4200 1015 0 0 {name=xdecided2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 4140 995 0 0 {name=l132 lab=AP2}
C {lab_pin.sym} 4140 1035 0 0 {name=l133 lab=BL2}
C {lab_pin.sym} 4260 1015 0 1 {name=l134 lab=Q2}
T {Bit of 4} 4980 -160 0 0 0.4 0.4 {}
C {sky130_stdcells/and3_1.sym} 5100 42.5 0 0 {name=xgate_above3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 5040 2.5 0 0 {name=l135 lab=SEL3}
C {lab_pin.sym} 5040 42.5 0 0 {name=l136 lab=READY}
C {lab_pin.sym} 5040 82.5 0 0 {name=l137 lab=OUTP}
C {lab_pin.sym} 5160 42.5 0 1 {name=l138 lab=GATE_ABOVE3}
C {sky130_stdcells/dlrbp_1.sym} 5100 185 0 0 {name=xap3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 5010 165 0 0 {name=l139 lab=ONE}
C {lab_pin.sym} 5010 185 0 0 {name=l140 lab=GATE_ABOVE3}
C {lab_pin.sym} 5010 205 0 0 {name=l141 lab=ARMED}
C {lab_pin.sym} 5190 165 0 1 {name=l142 lab=AP3}
C {lab_pin.sym} 5190 185 0 1 {name=l143 lab=AP3_B}
C {sky130_stdcells/and2_1.sym} 5100 315 0 0 {name=xgate_below3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 5040 295 0 0 {name=l144 lab=SEL3}
C {lab_pin.sym} 5040 335 0 0 {name=l145 lab=BELOW}
C {lab_pin.sym} 5160 315 0 1 {name=l146 lab=GATE_BELOW3}
C {sky130_stdcells/dlrbp_1.sym} 5100 445 0 0 {name=xbl3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 5010 425 0 0 {name=l147 lab=ONE}
C {lab_pin.sym} 5010 445 0 0 {name=l148 lab=GATE_BELOW3}
C {lab_pin.sym} 5010 465 0 0 {name=l149 lab=ARMED}
C {lab_pin.sym} 5190 425 0 1 {name=l150 lab=BL3}
C {lab_pin.sym} 5190 445 0 1 {name=l151 lab=BL3_B}
C {sky130_stdcells/buf_1.sym} 5100 565 0 0 {name=xph4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 5060 565 0 0 {name=l152 lab=AP3}
C {lab_pin.sym} 5140 565 0 1 {name=l153 lab=PH4}
C {sky130_stdcells/buf_1.sym} 5100 675 0 0 {name=xnl4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 5060 675 0 0 {name=l154 lab=AP3_B}
C {lab_pin.sym} 5140 675 0 1 {name=l155 lab=NL4}
C {sky130_stdcells/buf_1.sym} 5100 785 0 0 {name=xnh4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 5060 785 0 0 {name=l156 lab=BL3}
C {lab_pin.sym} 5140 785 0 1 {name=l157 lab=NH4}
C {sky130_stdcells/buf_1.sym} 5100 895 0 0 {name=xpl4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 5060 895 0 0 {name=l158 lab=BL3_B}
C {lab_pin.sym} 5140 895 0 1 {name=l159 lab=PL4}
C {sky130_stdcells/or2_1.sym} 5100 1015 0 0 {name=xdecided3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 5040 995 0 0 {name=l160 lab=AP3}
C {lab_pin.sym} 5040 1035 0 0 {name=l161 lab=BL3}
C {lab_pin.sym} 5160 1015 0 1 {name=l162 lab=Q3}
T {Bit of 2} 5880 -160 0 0 0.4 0.4 {}
C {sky130_stdcells/and3_1.sym} 6000 42.5 0 0 {name=xgate_above4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 5940 2.5 0 0 {name=l163 lab=SEL4}
C {lab_pin.sym} 5940 42.5 0 0 {name=l164 lab=READY}
C {lab_pin.sym} 5940 82.5 0 0 {name=l165 lab=OUTP}
C {lab_pin.sym} 6060 42.5 0 1 {name=l166 lab=GATE_ABOVE4}
C {sky130_stdcells/dlrbp_1.sym} 6000 185 0 0 {name=xap4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 5910 165 0 0 {name=l167 lab=ONE}
C {lab_pin.sym} 5910 185 0 0 {name=l168 lab=GATE_ABOVE4}
C {lab_pin.sym} 5910 205 0 0 {name=l169 lab=ARMED}
C {lab_pin.sym} 6090 165 0 1 {name=l170 lab=AP4}
C {lab_pin.sym} 6090 185 0 1 {name=l171 lab=AP4_B}
C {sky130_stdcells/and2_1.sym} 6000 315 0 0 {name=xgate_below4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 5940 295 0 0 {name=l172 lab=SEL4}
C {lab_pin.sym} 5940 335 0 0 {name=l173 lab=BELOW}
C {lab_pin.sym} 6060 315 0 1 {name=l174 lab=GATE_BELOW4}
C {sky130_stdcells/dlrbp_1.sym} 6000 445 0 0 {name=xbl4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 5910 425 0 0 {name=l175 lab=ONE}
C {lab_pin.sym} 5910 445 0 0 {name=l176 lab=GATE_BELOW4}
C {lab_pin.sym} 5910 465 0 0 {name=l177 lab=ARMED}
C {lab_pin.sym} 6090 425 0 1 {name=l178 lab=BL4}
C {lab_pin.sym} 6090 445 0 1 {name=l179 lab=BL4_B}
C {sky130_stdcells/buf_1.sym} 6000 565 0 0 {name=xph2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 5960 565 0 0 {name=l180 lab=AP4}
C {lab_pin.sym} 6040 565 0 1 {name=l181 lab=PH2}
C {sky130_stdcells/buf_1.sym} 6000 675 0 0 {name=xnl2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 5960 675 0 0 {name=l182 lab=AP4_B}
C {lab_pin.sym} 6040 675 0 1 {name=l183 lab=NL2}
C {sky130_stdcells/buf_1.sym} 6000 785 0 0 {name=xnh2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 5960 785 0 0 {name=l184 lab=BL4}
C {lab_pin.sym} 6040 785 0 1 {name=l185 lab=NH2}
C {sky130_stdcells/buf_1.sym} 6000 895 0 0 {name=xpl2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 5960 895 0 0 {name=l186 lab=BL4_B}
C {lab_pin.sym} 6040 895 0 1 {name=l187 lab=PL2}
C {sky130_stdcells/or2_1.sym} 6000 1015 0 0 {name=xdecided4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 5940 995 0 0 {name=l188 lab=AP4}
C {lab_pin.sym} 5940 1035 0 0 {name=l189 lab=BL4}
C {lab_pin.sym} 6060 1015 0 1 {name=l190 lab=Q4}
T {Sign, flags and completion} 6780 -160 0 0 0.4 0.4 {}
C {sky130_stdcells/and3_1.sym} 6900 42.5 0 0 {name=xgate_sign VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 6840 2.5 0 0 {name=l191 lab=T4}
C {lab_pin.sym} 6840 42.5 0 0 {name=l192 lab=OUTP}
C {lab_pin.sym} 6840 82.5 0 0 {name=l193 lab=GRANT}
C {lab_pin.sym} 6960 42.5 0 1 {name=l194 lab=GATE_SIGN}
C {sky130_stdcells/dlrtp_1.sym} 6900 185 0 0 {name=xsp VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 6810 165 0 0 {name=l195 lab=ONE}
C {lab_pin.sym} 6810 185 0 0 {name=l196 lab=GATE_SIGN}
C {lab_pin.sym} 6810 205 0 0 {name=l197 lab=ARMED}
C {lab_pin.sym} 6990 165 0 1 {name=l198 lab=SP}
C {sky130_stdcells/and2_1.sym} 6900 315 0 0 {name=xgate_flag VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 6840 295 0 0 {name=l199 lab=T4}
C {lab_pin.sym} 6840 335 0 0 {name=l200 lab=LATE}
C {lab_pin.sym} 6960 315 0 1 {name=l201 lab=GATE_FLAG}
C {sky130_stdcells/dlrtp_1.sym} 6900 445 0 0 {name=xf5 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 6810 425 0 0 {name=l202 lab=ONE}
C {lab_pin.sym} 6810 445 0 0 {name=l203 lab=GATE_FLAG}
C {lab_pin.sym} 6810 465 0 0 {name=l204 lab=ARMED}
C {lab_pin.sym} 6990 425 0 1 {name=l205 lab=F5}
C {sky130_stdcells/and3b_1.sym} 6900 587.5 0 0 {name=xgate_late_sign VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 6840 547.5 0 0 {name=l206 lab=T4}
C {lab_pin.sym} 6840 587.5 0 0 {name=l207 lab=HOLD}
C {lab_pin.sym} 6840 627.5 0 0 {name=l208 lab=OUTP}
C {lab_pin.sym} 6960 587.5 0 1 {name=l209 lab=GATE_LATE_SIGN}
C {sky130_stdcells/dlrtp_1.sym} 6900 730 0 0 {name=xls VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 6810 710 0 0 {name=l210 lab=ONE}
C {lab_pin.sym} 6810 730 0 0 {name=l211 lab=GATE_LATE_SIGN}
C {lab_pin.sym} 6810 750 0 0 {name=l212 lab=ARMED}
C {lab_pin.sym} 6990 710 0 1 {name=l213 lab=LS}
C {sky130_stdcells/and2b_1.sym} 6900 860 0 0 {name=xgate_flag_early VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 6840 840 0 0 {name=l214 lab=T4}
C {lab_pin.sym} 6840 880 0 0 {name=l215 lab=LATE}
C {lab_pin.sym} 6960 860 0 1 {name=l216 lab=GATE_FLAG_EARLY}
C {sky130_stdcells/dlrtp_1.sym} 6900 990 0 0 {name=xfe VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 6810 970 0 0 {name=l217 lab=ONE}
C {lab_pin.sym} 6810 990 0 0 {name=l218 lab=GATE_FLAG_EARLY}
C {lab_pin.sym} 6810 1010 0 0 {name=l219 lab=ARMED}
C {lab_pin.sym} 6990 970 0 1 {name=l220 lab=FE}
C {sky130_stdcells/a22o_1.sym} 6900 1160 0 0 {name=xdone_first VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 6820 1100 0 0 {name=l221 lab=SEL1}
C {lab_pin.sym} 6820 1140 0 0 {name=l222 lab=Q1}
C {lab_pin.sym} 6820 1180 0 0 {name=l223 lab=SEL2}
C {lab_pin.sym} 6820 1220 0 0 {name=l224 lab=Q2}
C {lab_pin.sym} 6980 1160 0 1 {name=l225 lab=DONE_FIRST}
C {sky130_stdcells/a22o_1.sym} 6900 1370 0 0 {name=xdone_second VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 6820 1310 0 0 {name=l226 lab=SEL3}
C {lab_pin.sym} 6820 1350 0 0 {name=l227 lab=Q3}
C {lab_pin.sym} 6820 1390 0 0 {name=l228 lab=SEL4}
C {lab_pin.sym} 6820 1430 0 0 {name=l229 lab=Q4}
C {lab_pin.sym} 6980 1370 0 1 {name=l230 lab=DONE_SECOND}
C {sky130_stdcells/and3_1.sym} 6900 1552.5 0 0 {name=xgate_last VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 6840 1512.5 0 0 {name=l231 lab=T4}
C {lab_pin.sym} 6840 1552.5 0 0 {name=l232 lab=GRANT}
C {lab_pin.sym} 6840 1592.5 0 0 {name=l233 lab=GRANT_D}
C {lab_pin.sym} 6960 1552.5 0 1 {name=l234 lab=GATE_LAST}
T {GRANT blocks the tail of GRANT_D from comparison 4} 6800 1600 0 0 0.2 0.2 {}
C {sky130_stdcells/dlrtp_1.sym} 6900 1695 0 0 {name=xlast VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 6810 1675 0 0 {name=l235 lab=ONE}
C {lab_pin.sym} 6810 1695 0 0 {name=l236 lab=GATE_LAST}
C {lab_pin.sym} 6810 1715 0 0 {name=l237 lab=ARMED}
C {lab_pin.sym} 6990 1675 0 1 {name=l238 lab=LAST}
T {stops CLKC and starts the output register} 6800 1730 0 0 0.2 0.2 {}
C {sky130_stdcells/a211o_1.sym} 6900 1865 0 0 {name=xdonebit VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 6820 1805 0 0 {name=l239 lab=T4}
C {lab_pin.sym} 6820 1845 0 0 {name=l240 lab=GRANT_D}
C {lab_pin.sym} 6820 1885 0 0 {name=l241 lab=DONE_FIRST}
C {lab_pin.sym} 6820 1925 0 0 {name=l242 lab=DONE_SECOND}
C {lab_pin.sym} 6980 1865 0 1 {name=l243 lab=DONEBIT}
C {sky130_stdcells/o21ai_2.sym} 6900 2047.5 0 0 {name=xvalid_b VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 6820 2007.5 0 0 {name=l244 lab=READY}
C {lab_pin.sym} 6820 2047.5 0 0 {name=l245 lab=HOLD}
C {lab_pin.sym} 6820 2087.5 0 0 {name=l246 lab=DONEBIT}
C {lab_pin.sym} 6980 2047.5 0 1 {name=l247 lab=VALID_B}
T {_2 for four flip-flop clocks} 6800 2095 0 0 0.2 0.2 {}
C {sky130_stdcells/clkdlybuf4s25_1.sym} 6900 2180 0 0 {name=xsettle_delay VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 6860 2180 0 0 {name=l248 lab=VALID_B}
C {lab_pin.sym} 6940 2180 0 1 {name=l249 lab=VALID_B_D}
T {0.19 ns at tt, DAC settling before CLKC rises} 6800 2205 0 0 0.2 0.2 {}
C {sky130_stdcells/and3b_1.sym} 6900 2312.5 0 0 {name=xclkc_enable VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 6840 2272.5 0 0 {name=l250 lab=LAST}
C {lab_pin.sym} 6840 2312.5 0 0 {name=l251 lab=CONV_D}
C {lab_pin.sym} 6840 2352.5 0 0 {name=l252 lab=VALID_B_D}
C {lab_pin.sym} 6960 2312.5 0 1 {name=l253 lab=CLKC_ENABLE}
C {sky130_stdcells/and2_4.sym} 6900 2455 0 0 {name=xclkc VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 6840 2435 0 0 {name=l254 lab=VALID_B}
C {lab_pin.sym} 6840 2475 0 0 {name=l255 lab=CLKC_ENABLE}
C {lab_pin.sym} 6960 2455 0 1 {name=l256 lab=CLKC}
T {_4 for 25 fF of comparator and delay line} 6800 2490 0 0 0.2 0.2 {}
T {Output code} 7680 -160 0 0 0.4 0.4 {}
C {sky130_stdcells/xor2_1.sym} 7800 30 0 0 {name=xraw0 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 7740 10 0 0 {name=l257 lab=SP}
C {lab_pin.sym} 7740 50 0 0 {name=l258 lab=F5}
C {lab_pin.sym} 7860 30 0 1 {name=l259 lab=RAW0}
C {sky130_stdcells/ha_1.sym} 7800 180 0 0 {name=xsum0 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 7740 140 0 0 {name=l260 lab=RAW0}
C {lab_pin.sym} 7740 220 0 0 {name=l261 lab=LS}
C {lab_pin.sym} 7860 140 0 1 {name=l262 lab=CARRY0}
C {lab_pin.sym} 7860 220 0 1 {name=l263 lab=CODE0}
C {sky130_stdcells/xor2_1.sym} 7800 330 0 0 {name=xsum1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 7740 310 0 0 {name=l264 lab=SP}
C {lab_pin.sym} 7740 350 0 0 {name=l265 lab=CARRY0}
C {lab_pin.sym} 7860 330 0 1 {name=l266 lab=CODE1}
C {sky130_stdcells/and3b_1.sym} 7800 472.5 0 0 {name=xcarry1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 7740 432.5 0 0 {name=l267 lab=F5}
C {lab_pin.sym} 7740 472.5 0 0 {name=l268 lab=SP}
C {lab_pin.sym} 7740 512.5 0 0 {name=l269 lab=LS}
C {lab_pin.sym} 7860 472.5 0 1 {name=l270 lab=CARRY1}
C {sky130_stdcells/ha_1.sym} 7800 635 0 0 {name=xup3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 7740 595 0 0 {name=l271 lab=AP3}
C {lab_pin.sym} 7740 675 0 0 {name=l272 lab=AP4}
C {lab_pin.sym} 7860 595 0 1 {name=l273 lab=UP_CARRY3}
C {lab_pin.sym} 7860 675 0 1 {name=l274 lab=UP3}
C {sky130_stdcells/ha_1.sym} 7800 805 0 0 {name=xup4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 7740 765 0 0 {name=l275 lab=AP2}
C {lab_pin.sym} 7740 845 0 0 {name=l276 lab=UP_CARRY3}
C {lab_pin.sym} 7860 765 0 1 {name=l277 lab=UP_CARRY4}
C {lab_pin.sym} 7860 845 0 1 {name=l278 lab=UP4}
C {sky130_stdcells/xor2_1.sym} 7800 955 0 0 {name=xup5 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 7740 935 0 0 {name=l279 lab=AP1}
C {lab_pin.sym} 7740 975 0 0 {name=l280 lab=UP_CARRY4}
C {lab_pin.sym} 7860 955 0 1 {name=l281 lab=UP5}
C {sky130_stdcells/mux2_1.sym} 7800 1085 0 0 {name=xcode2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 7760 1065 0 0 {name=l282 lab=AP4}
C {lab_pin.sym} 7760 1105 0 0 {name=l283 lab=AP4_B}
C {lab_pin.sym} 7760 1145 0 0 {name=l284 lab=CARRY1}
C {lab_pin.sym} 7840 1085 0 1 {name=l285 lab=CODE2}
C {sky130_stdcells/mux2_1.sym} 7800 1247.5 0 0 {name=xcode3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 7760 1227.5 0 0 {name=l286 lab=AP3}
C {lab_pin.sym} 7760 1267.5 0 0 {name=l287 lab=UP3}
C {lab_pin.sym} 7760 1307.5 0 0 {name=l288 lab=CARRY1}
C {lab_pin.sym} 7840 1247.5 0 1 {name=l289 lab=CODE3}
C {sky130_stdcells/mux2_1.sym} 7800 1410 0 0 {name=xcode4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 7760 1390 0 0 {name=l290 lab=AP2}
C {lab_pin.sym} 7760 1430 0 0 {name=l291 lab=UP4}
C {lab_pin.sym} 7760 1470 0 0 {name=l292 lab=CARRY1}
C {lab_pin.sym} 7840 1410 0 1 {name=l293 lab=CODE4}
C {sky130_stdcells/mux2_1.sym} 7800 1572.5 0 0 {name=xcode5 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 7760 1552.5 0 0 {name=l294 lab=AP1}
C {lab_pin.sym} 7760 1592.5 0 0 {name=l295 lab=UP5}
C {lab_pin.sym} 7760 1632.5 0 0 {name=l296 lab=CARRY1}
C {lab_pin.sym} 7840 1572.5 0 1 {name=l297 lab=CODE5}
C {sky130_stdcells/dlygate4sd3_1.sym} 7800 1725 0 0 {name=xoutput_delay VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 7760 1725 0 0 {name=l298 lab=LAST}
C {lab_pin.sym} 7840 1725 0 1 {name=l299 lab=LAST_EARLY}
T {0.8 ns at tt with the two cells below, setup of the code at ss} 7700 1750 0 0 0.2 0.2 {}
C {sky130_stdcells/clkbuf_2.sym} 7800 1835 0 0 {name=xorclk VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 7760 1835 0 0 {name=l300 lab=LAST_D}
C {lab_pin.sym} 7840 1835 0 1 {name=l301 lab=ORCLK}
T {_2 for eight flip-flop clocks} 7700 1860 0 0 0.2 0.2 {}
C {sky130_stdcells/dlygate4sd2_1.sym} 7800 1945 0 0 {name=xsetup_delay VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 7760 1945 0 0 {name=l302 lab=LAST_EARLY}
C {lab_pin.sym} 7840 1945 0 1 {name=l303 lab=LAST_D}
C {sky130_stdcells/clkdlybuf4s18_1.sym} 7800 2055 0 0 {name=xend VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 7760 2055 0 0 {name=l304 lab=ORCLK}
C {lab_pin.sym} 7840 2055 0 1 {name=l305 lab=END}
T {after the register has captured, before any latch resets} 7700 2080 0 0 0.2 0.2 {}
T {Output register} 8580 -160 0 0 0.4 0.4 {}
C {sky130_stdcells/dfrtp_1.sym} 8700 30 0 0 {name=xdout5 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 8610 10 0 0 {name=l306 lab=ORCLK}
C {lab_pin.sym} 8610 30 0 0 {name=l307 lab=CODE5}
C {lab_pin.sym} 8610 50 0 0 {name=l308 lab=RST_N}
C {lab_pin.sym} 8790 10 0 1 {name=l309 lab=DOUT5}
C {sky130_stdcells/dfrtp_1.sym} 8700 160 0 0 {name=xdout4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 8610 140 0 0 {name=l310 lab=ORCLK}
C {lab_pin.sym} 8610 160 0 0 {name=l311 lab=CODE4}
C {lab_pin.sym} 8610 180 0 0 {name=l312 lab=RST_N}
C {lab_pin.sym} 8790 140 0 1 {name=l313 lab=DOUT4}
C {sky130_stdcells/dfrtp_1.sym} 8700 290 0 0 {name=xdout3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 8610 270 0 0 {name=l314 lab=ORCLK}
C {lab_pin.sym} 8610 290 0 0 {name=l315 lab=CODE3}
C {lab_pin.sym} 8610 310 0 0 {name=l316 lab=RST_N}
C {lab_pin.sym} 8790 270 0 1 {name=l317 lab=DOUT3}
C {sky130_stdcells/dfrtp_1.sym} 8700 420 0 0 {name=xdout2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 8610 400 0 0 {name=l318 lab=ORCLK}
C {lab_pin.sym} 8610 420 0 0 {name=l319 lab=CODE2}
C {lab_pin.sym} 8610 440 0 0 {name=l320 lab=RST_N}
C {lab_pin.sym} 8790 400 0 1 {name=l321 lab=DOUT2}
C {sky130_stdcells/dfrtp_1.sym} 8700 550 0 0 {name=xdout1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 8610 530 0 0 {name=l322 lab=ORCLK}
C {lab_pin.sym} 8610 550 0 0 {name=l323 lab=CODE1}
C {lab_pin.sym} 8610 570 0 0 {name=l324 lab=RST_N}
C {lab_pin.sym} 8790 530 0 1 {name=l325 lab=DOUT1}
C {sky130_stdcells/dfrtp_1.sym} 8700 680 0 0 {name=xdout0 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 8610 660 0 0 {name=l326 lab=ORCLK}
C {lab_pin.sym} 8610 680 0 0 {name=l327 lab=CODE0}
C {lab_pin.sym} 8610 700 0 0 {name=l328 lab=RST_N}
C {lab_pin.sym} 8790 660 0 1 {name=l329 lab=DOUT0}
C {sky130_stdcells/dfrtp_1.sym} 8700 810 0 0 {name=xflag VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 8610 790 0 0 {name=l330 lab=ORCLK}
C {lab_pin.sym} 8610 810 0 0 {name=l331 lab=F5}
C {lab_pin.sym} 8610 830 0 0 {name=l332 lab=RST_N}
C {lab_pin.sym} 8790 790 0 1 {name=l333 lab=FLAG}
C {sky130_stdcells/dfrtp_1.sym} 8700 940 0 0 {name=xflag_early VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 8610 920 0 0 {name=l334 lab=ORCLK}
C {lab_pin.sym} 8610 940 0 0 {name=l335 lab=FE}
C {lab_pin.sym} 8610 960 0 0 {name=l336 lab=RST_N}
C {lab_pin.sym} 8790 920 0 1 {name=l337 lab=FLAG_EARLY}
