v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -36 -6 0 0 0.3 0.3 {}
T {@name} 135 -102 0 0 0.2 0.2 {}
P 4 5 130 -90 -130 -90 -130 90 130 90 130 -90 {}
B 5 147.5 -82.5 152.5 -77.5 {name=TOP dir=inout}
L 7 130 -80 150 -80 {}
T {TOP} 125 -84 0 1 0.2 0.2 {}
B 5 -152.5 -82.5 -147.5 -77.5 {name=H16 dir=in}
L 4 -150 -80 -130 -80 {}
T {H16} -125 -84 0 0 0.2 0.2 {}
B 5 -152.5 -62.5 -147.5 -57.5 {name=L16 dir=in}
L 4 -150 -60 -130 -60 {}
T {L16} -125 -64 0 0 0.2 0.2 {}
B 5 -152.5 -42.5 -147.5 -37.5 {name=H8 dir=in}
L 4 -150 -40 -130 -40 {}
T {H8} -125 -44 0 0 0.2 0.2 {}
B 5 -152.5 -22.5 -147.5 -17.5 {name=L8 dir=in}
L 4 -150 -20 -130 -20 {}
T {L8} -125 -24 0 0 0.2 0.2 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=H4 dir=in}
L 4 -150 0 -130 0 {}
T {H4} -125 -4 0 0 0.2 0.2 {}
B 5 -152.5 17.5 -147.5 22.5 {name=L4 dir=in}
L 4 -150 20 -130 20 {}
T {L4} -125 16 0 0 0.2 0.2 {}
B 5 -152.5 37.5 -147.5 42.5 {name=H2 dir=in}
L 4 -150 40 -130 40 {}
T {H2} -125 36 0 0 0.2 0.2 {}
B 5 -152.5 57.5 -147.5 62.5 {name=L2 dir=in}
L 4 -150 60 -130 60 {}
T {L2} -125 56 0 0 0.2 0.2 {}
B 5 -152.5 77.5 -147.5 82.5 {name=DITH dir=in}
L 4 -150 80 -130 80 {}
T {DITH} -125 76 0 0 0.2 0.2 {}
B 5 147.5 -62.5 152.5 -57.5 {name=VREF dir=inout}
L 7 130 -60 150 -60 {}
T {VREF} 125 -64 0 1 0.2 0.2 {}
B 5 147.5 -42.5 152.5 -37.5 {name=VSS dir=inout}
L 7 130 -40 150 -40 {}
T {VSS} 125 -44 0 1 0.2 0.2 {}
