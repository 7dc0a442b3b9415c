v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=IN}
C {iopin.sym} -300 -170 0 0 {name=p2 lab=OUT}
C {ipin.sym} -300 -140 0 0 {name=p3 lab=ON}
C {ipin.sym} -300 -110 0 0 {name=p4 lab=ON_B}
C {iopin.sym} -300 -80 0 0 {name=p5 lab=VDD}
C {iopin.sym} -300 -50 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 W=6 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 1 {name=l7 lab=IN}
C {lab_pin.sym} -20 0 0 0 {name=l8 lab=ON}
C {lab_pin.sym} 20 0 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} 20 30 0 1 {name=l10 lab=OUT}
T {W=6 for 1.1 kohm pair at 0.9 V, ss} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 0 0 {name=M2 W=10 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 -30 0 1 {name=l11 lab=OUT}
C {lab_pin.sym} 280 0 0 0 {name=l12 lab=ON_B}
C {lab_pin.sym} 320 0 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 320 30 0 1 {name=l14 lab=IN}
T {W=10 for 700 ohm pair at 1.15 V, tt. Its channel charge sets most of the sampling gain.} 340 40 0 0 0.2 0.2 {}
T {W=12 tracked full scale at ss in 2.7 ns, W=10 in 3.1 ns with 0.3% less gain (cdac_steps, schematic).} 340 80 0 0 0.2 0.2 {}
T {L=0.35 is the shortest lvt PMOS model} 340 60 0 0 0.2 0.2 {}
