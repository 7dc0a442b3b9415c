v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=VREF}
C {iopin.sym} -300 -170 0 0 {name=p2 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 W=50 L=2 nf=10 mult=22 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l4 lab=VREF}
C {lab_pin.sym} 20 0 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} 20 30 0 1 {name=l6 lab=VSS}
T {22 x 100 um2 for 17 pF, L=2 keeps ESR near 35 mohm} 40 40 0 0 0.2 0.2 {}
T {lvt stays inverted at 1.0 V} 40 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=C1 model=cap_mim_m3_1 W=25 L=25 MF=4 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 1 {name=l7 lab=VREF}
C {lab_pin.sym} 400 30 0 1 {name=l8 lab=VSS}
T {4 x 25x25 for 5 pF above the MOS area} 420 40 0 0 0.2 0.2 {}
