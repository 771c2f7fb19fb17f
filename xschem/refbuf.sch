v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 -1000 0 1 {name=p1 lab=VDD}
C {iopin.sym} 40 -960 0 1 {name=p2 lab=VSS}
C {ipin.sym} 40 -920 0 0 {name=p3 lab=in}
C {opin.sym} 40 -880 0 0 {name=p4 lab=out}
C {sky130_fd_pr/pfet_01v8.sym} 200 -600 0 0 {name=M1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -570 0 1 {name=l1 lab=p1}
C {lab_pin.sym} 180 -600 0 0 {name=l2 lab=in}
C {lab_pin.sym} 220 -630 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 220 -600 0 1 {name=l4 lab=VDD}
T {Schmitt input: 0.3 to 0.5 V of hysteresis against the 1 ns edge} 260 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=M2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -370 0 1 {name=l5 lab=s}
C {lab_pin.sym} 180 -400 0 0 {name=l6 lab=in}
C {lab_pin.sym} 220 -430 0 1 {name=l7 lab=p1}
C {lab_pin.sym} 220 -400 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 -200 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -230 0 1 {name=l9 lab=s}
C {lab_pin.sym} 180 -200 0 0 {name=l10 lab=in}
C {lab_pin.sym} 220 -170 0 1 {name=l11 lab=n1}
C {lab_pin.sym} 220 -200 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l13 lab=n1}
C {lab_pin.sym} 180 0 0 0 {name=l14 lab=in}
C {lab_pin.sym} 220 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 220 0 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l17 lab=n1}
C {lab_pin.sym} 180 200 0 0 {name=l18 lab=s}
C {lab_pin.sym} 220 230 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 220 200 0 1 {name=l20 lab=VSS}
T {feedback sets the rising threshold near 1.05 V} 260 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=M6 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 430 0 1 {name=l21 lab=p1}
C {lab_pin.sym} 180 400 0 0 {name=l22 lab=s}
C {lab_pin.sym} 220 370 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 220 400 0 1 {name=l24 lab=VDD}
T {feedback sets the falling threshold near 0.7 V} 260 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 600 0 0 {name=M7 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 630 0 1 {name=l25 lab=a}
C {lab_pin.sym} 180 600 0 0 {name=l26 lab=s}
C {lab_pin.sym} 220 570 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 220 600 0 1 {name=l28 lab=VDD}
T {taper of 3: PMOS three times the NMOS for equal edges} 260 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 800 0 0 {name=M8 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 770 0 1 {name=l29 lab=a}
C {lab_pin.sym} 180 800 0 0 {name=l30 lab=s}
C {lab_pin.sym} 220 830 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 220 800 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 620 -600 0 0 {name=M9 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 -570 0 1 {name=l33 lab=b}
C {lab_pin.sym} 600 -600 0 0 {name=l34 lab=a}
C {lab_pin.sym} 640 -630 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 640 -600 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 620 -400 0 0 {name=M10 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 -430 0 1 {name=l37 lab=b}
C {lab_pin.sym} 600 -400 0 0 {name=l38 lab=a}
C {lab_pin.sym} 640 -370 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 640 -400 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 620 -200 0 0 {name=M11 L=0.15 W=18 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 -170 0 1 {name=l41 lab=out}
C {lab_pin.sym} 600 -200 0 0 {name=l42 lab=b}
C {lab_pin.sym} 640 -230 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 640 -200 0 1 {name=l44 lab=VDD}
T {drives the pfd input and clk_ref with its wire, about 55 fF, in under 75 ps} 680 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 0 0 0 {name=M12 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 -30 0 1 {name=l45 lab=out}
C {lab_pin.sym} 600 0 0 0 {name=l46 lab=b}
C {lab_pin.sym} 640 30 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 640 0 0 1 {name=l48 lab=VSS}
