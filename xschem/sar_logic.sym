v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -58.5 -6 0 0 0.3 0.3 {}
T {@name} 135 -342 0 0 0.2 0.2 {}
P 4 5 130 -330 -130 -330 -130 330 130 330 130 -330 {}
B 5 -152.5 -322.5 -147.5 -317.5 {name=CLK dir=in}
L 4 -150 -320 -130 -320 {}
T {CLK} -125 -324 0 0 0.2 0.2 {}
B 5 -152.5 -302.5 -147.5 -297.5 {name=PD dir=in}
L 4 -150 -300 -130 -300 {}
T {PD} -125 -304 0 0 0.2 0.2 {}
B 5 -152.5 -282.5 -147.5 -277.5 {name=RST_N dir=in}
L 4 -150 -280 -130 -280 {}
T {RST_N} -125 -284 0 0 0.2 0.2 {}
B 5 -152.5 -262.5 -147.5 -257.5 {name=DITHER dir=in}
L 4 -150 -260 -130 -260 {}
T {DITHER} -125 -264 0 0 0.2 0.2 {}
B 5 -152.5 -242.5 -147.5 -237.5 {name=DITHER_EN dir=in}
L 4 -150 -240 -130 -240 {}
T {DITHER_EN} -125 -244 0 0 0.2 0.2 {}
B 5 -152.5 -222.5 -147.5 -217.5 {name=OUTP dir=in}
L 4 -150 -220 -130 -220 {}
T {OUTP} -125 -224 0 0 0.2 0.2 {}
B 5 -152.5 -202.5 -147.5 -197.5 {name=OUTN dir=in}
L 4 -150 -200 -130 -200 {}
T {OUTN} -125 -204 0 0 0.2 0.2 {}
B 5 -152.5 -182.5 -147.5 -177.5 {name=READY dir=in}
L 4 -150 -180 -130 -180 {}
T {READY} -125 -184 0 0 0.2 0.2 {}
B 5 -152.5 -162.5 -147.5 -157.5 {name=LATE dir=in}
L 4 -150 -160 -130 -160 {}
T {LATE} -125 -164 0 0 0.2 0.2 {}
B 5 147.5 -322.5 152.5 -317.5 {name=CLKC dir=out}
L 4 130 -320 150 -320 {}
T {CLKC} 125 -324 0 1 0.2 0.2 {}
B 5 147.5 -302.5 152.5 -297.5 {name=TRACK dir=out}
L 4 130 -300 150 -300 {}
T {TRACK} 125 -304 0 1 0.2 0.2 {}
B 5 147.5 -282.5 152.5 -277.5 {name=TRACK_B dir=out}
L 4 130 -280 150 -280 {}
T {TRACK_B} 125 -284 0 1 0.2 0.2 {}
B 5 147.5 -262.5 152.5 -257.5 {name=PD_BIAS dir=out}
L 4 130 -260 150 -260 {}
T {PD_BIAS} 125 -264 0 1 0.2 0.2 {}
B 5 147.5 -242.5 152.5 -237.5 {name=PH16 dir=out}
L 4 130 -240 150 -240 {}
T {PH16} 125 -244 0 1 0.2 0.2 {}
B 5 147.5 -222.5 152.5 -217.5 {name=PL16 dir=out}
L 4 130 -220 150 -220 {}
T {PL16} 125 -224 0 1 0.2 0.2 {}
B 5 147.5 -202.5 152.5 -197.5 {name=PH8 dir=out}
L 4 130 -200 150 -200 {}
T {PH8} 125 -204 0 1 0.2 0.2 {}
B 5 147.5 -182.5 152.5 -177.5 {name=PL8 dir=out}
L 4 130 -180 150 -180 {}
T {PL8} 125 -184 0 1 0.2 0.2 {}
B 5 147.5 -162.5 152.5 -157.5 {name=PH4 dir=out}
L 4 130 -160 150 -160 {}
T {PH4} 125 -164 0 1 0.2 0.2 {}
B 5 147.5 -142.5 152.5 -137.5 {name=PL4 dir=out}
L 4 130 -140 150 -140 {}
T {PL4} 125 -144 0 1 0.2 0.2 {}
B 5 147.5 -122.5 152.5 -117.5 {name=PH2 dir=out}
L 4 130 -120 150 -120 {}
T {PH2} 125 -124 0 1 0.2 0.2 {}
B 5 147.5 -102.5 152.5 -97.5 {name=PL2 dir=out}
L 4 130 -100 150 -100 {}
T {PL2} 125 -104 0 1 0.2 0.2 {}
B 5 147.5 -82.5 152.5 -77.5 {name=PDITH dir=out}
L 4 130 -80 150 -80 {}
T {PDITH} 125 -84 0 1 0.2 0.2 {}
B 5 147.5 -62.5 152.5 -57.5 {name=NH16 dir=out}
L 4 130 -60 150 -60 {}
T {NH16} 125 -64 0 1 0.2 0.2 {}
B 5 147.5 -42.5 152.5 -37.5 {name=NL16 dir=out}
L 4 130 -40 150 -40 {}
T {NL16} 125 -44 0 1 0.2 0.2 {}
B 5 147.5 -22.5 152.5 -17.5 {name=NH8 dir=out}
L 4 130 -20 150 -20 {}
T {NH8} 125 -24 0 1 0.2 0.2 {}
B 5 147.5 -2.5 152.5 2.5 {name=NL8 dir=out}
L 4 130 0 150 0 {}
T {NL8} 125 -4 0 1 0.2 0.2 {}
B 5 147.5 17.5 152.5 22.5 {name=NH4 dir=out}
L 4 130 20 150 20 {}
T {NH4} 125 16 0 1 0.2 0.2 {}
B 5 147.5 37.5 152.5 42.5 {name=NL4 dir=out}
L 4 130 40 150 40 {}
T {NL4} 125 36 0 1 0.2 0.2 {}
B 5 147.5 57.5 152.5 62.5 {name=NH2 dir=out}
L 4 130 60 150 60 {}
T {NH2} 125 56 0 1 0.2 0.2 {}
B 5 147.5 77.5 152.5 82.5 {name=NL2 dir=out}
L 4 130 80 150 80 {}
T {NL2} 125 76 0 1 0.2 0.2 {}
B 5 147.5 97.5 152.5 102.5 {name=NDITH dir=out}
L 4 130 100 150 100 {}
T {NDITH} 125 96 0 1 0.2 0.2 {}
B 5 147.5 117.5 152.5 122.5 {name=DOUT5 dir=out}
L 4 130 120 150 120 {}
T {DOUT5} 125 116 0 1 0.2 0.2 {}
B 5 147.5 137.5 152.5 142.5 {name=DOUT4 dir=out}
L 4 130 140 150 140 {}
T {DOUT4} 125 136 0 1 0.2 0.2 {}
B 5 147.5 157.5 152.5 162.5 {name=DOUT3 dir=out}
L 4 130 160 150 160 {}
T {DOUT3} 125 156 0 1 0.2 0.2 {}
B 5 147.5 177.5 152.5 182.5 {name=DOUT2 dir=out}
L 4 130 180 150 180 {}
T {DOUT2} 125 176 0 1 0.2 0.2 {}
B 5 147.5 197.5 152.5 202.5 {name=DOUT1 dir=out}
L 4 130 200 150 200 {}
T {DOUT1} 125 196 0 1 0.2 0.2 {}
B 5 147.5 217.5 152.5 222.5 {name=DOUT0 dir=out}
L 4 130 220 150 220 {}
T {DOUT0} 125 216 0 1 0.2 0.2 {}
B 5 147.5 237.5 152.5 242.5 {name=FLAG dir=out}
L 4 130 240 150 240 {}
T {FLAG} 125 236 0 1 0.2 0.2 {}
B 5 147.5 257.5 152.5 262.5 {name=FLAG_EARLY dir=out}
L 4 130 260 150 260 {}
T {FLAG_EARLY} 125 256 0 1 0.2 0.2 {}
B 5 147.5 277.5 152.5 282.5 {name=DONE dir=out}
L 4 130 280 150 280 {}
T {DONE} 125 276 0 1 0.2 0.2 {}
B 5 147.5 297.5 152.5 302.5 {name=VDD dir=inout}
L 7 130 300 150 300 {}
T {VDD} 125 296 0 1 0.2 0.2 {}
B 5 147.5 317.5 152.5 322.5 {name=VSS dir=inout}
L 7 130 320 150 320 {}
T {VSS} 125 316 0 1 0.2 0.2 {}
