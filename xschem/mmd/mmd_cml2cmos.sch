v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 -400 0 1 {name=p1 lab=VDD}
C {iopin.sym} 40 -360 0 1 {name=p2 lab=VSS}
C {ipin.sym} 40 -320 0 0 {name=p3 lab=ap}
C {ipin.sym} 40 -280 0 0 {name=p4 lab=an}
C {ipin.sym} 40 -240 0 0 {name=p5 lab=nb}
C {opin.sym} 40 -200 0 0 {name=p6 lab=o}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=M1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 270 0 1 {name=l1 lab=x}
C {lab_pin.sym} 180 300 0 0 {name=l2 lab=ap}
C {lab_pin.sym} 220 330 0 1 {name=l3 lab=tl}
C {lab_pin.sym} 220 300 0 1 {name=l4 lab=VSS}
T {input pair on the CML levels} 290 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 300 0 0 {name=M2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 270 0 1 {name=l5 lab=a}
C {lab_pin.sym} 600 300 0 0 {name=l6 lab=an}
C {lab_pin.sym} 640 330 0 1 {name=l7 lab=tl}
C {lab_pin.sym} 640 300 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1040 300 0 0 {name=M3 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 270 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 1020 300 0 0 {name=l10 lab=x}
C {lab_pin.sym} 1060 330 0 1 {name=l11 lab=x}
C {lab_pin.sym} 1060 300 0 1 {name=l12 lab=VDD}
T {mirror load, single-ended output; 4 um so the output keeps full swing at slow and cold} 1130 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 300 0 0 {name=M4 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 270 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 1440 300 0 0 {name=l14 lab=x}
C {lab_pin.sym} 1480 330 0 1 {name=l15 lab=a}
C {lab_pin.sym} 1480 300 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1880 300 0 0 {name=M5 L=0.5 W=4 nf=1 mult=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 270 0 1 {name=l17 lab=tl}
C {lab_pin.sym} 1860 300 0 0 {name=l18 lab=nb}
C {lab_pin.sym} 1900 330 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1900 300 0 1 {name=l20 lab=VSS}
T {tail, 120 uA} 1970 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 300 0 0 {name=M6 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 270 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 2280 300 0 0 {name=l22 lab=a}
C {lab_pin.sym} 2320 330 0 1 {name=l23 lab=o}
C {lab_pin.sym} 2320 300 0 1 {name=l24 lab=VDD}
T {restores full swing} 2390 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 560 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 530 0 1 {name=l25 lab=o}
C {lab_pin.sym} 180 560 0 0 {name=l26 lab=a}
C {lab_pin.sym} 220 590 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 220 560 0 1 {name=l28 lab=VSS}
