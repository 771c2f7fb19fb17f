v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 -400 0 1 {name=p1 lab=VDD}
C {iopin.sym} 40 -360 0 1 {name=p2 lab=VSS}
C {ipin.sym} 40 -320 0 0 {name=p3 lab=in}
C {opin.sym} 120 -320 0 0 {name=p4 lab=out}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=M1 L=0.15 W=2 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -230 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 180 -200 0 0 {name=l2 lab=in}
C {lab_pin.sym} 220 -170 0 1 {name=l3 lab=out}
C {lab_pin.sym} 220 -200 0 1 {name=l4 lab=VDD}
T {first stage small to load the source lightly} 260 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -130 0 1 {name=l5 lab=out}
C {lab_pin.sym} 180 -100 0 0 {name=l6 lab=in}
C {lab_pin.sym} 220 -70 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 220 -100 0 1 {name=l8 lab=VSS}
