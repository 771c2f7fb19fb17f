v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 -400 0 1 {name=p1 lab=VDD}
C {iopin.sym} 40 -360 0 1 {name=p2 lab=VSS}
C {ipin.sym} 40 -320 0 0 {name=p3 lab=a}
C {opin.sym} 40 -280 0 0 {name=p4 lab=y}
C {sky130_fd_pr/pfet_01v8.sym} 200 300 0 0 {name=M1 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 270 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 180 300 0 0 {name=l2 lab=a}
C {lab_pin.sym} 220 330 0 1 {name=l3 lab=y}
C {lab_pin.sym} 220 300 0 1 {name=l4 lab=VDD}
T {twice the NMOS width for equal edges} 290 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 300 0 0 {name=M2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 270 0 1 {name=l5 lab=y}
C {lab_pin.sym} 600 300 0 0 {name=l6 lab=a}
C {lab_pin.sym} 640 330 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 640 300 0 1 {name=l8 lab=VSS}
