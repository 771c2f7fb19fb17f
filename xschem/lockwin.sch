v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 -1000 0 1 {name=p1 lab=VDD}
C {iopin.sym} 40 -960 0 1 {name=p2 lab=VSS}
C {ipin.sym} 40 -920 0 0 {name=p3 lab=upc}
C {ipin.sym} 40 -880 0 0 {name=p4 lab=dnc}
C {ipin.sym} 40 -840 0 0 {name=p5 lab=ib}
C {opin.sym} 40 -800 0 0 {name=p6 lab=inwin}
C {sky130_fd_pr/pfet_01v8.sym} 200 -600 0 0 {name=MI1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -630 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 180 -600 0 0 {name=l2 lab=upc}
C {lab_pin.sym} 220 -570 0 1 {name=l3 lab=upcb}
C {lab_pin.sym} 220 -600 0 1 {name=l4 lab=VDD}
T {input inverters, 2 um PMOS: they drive the NOR gates, the latch and the sequence} 260 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -400 0 0 {name=MI2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -430 0 1 {name=l5 lab=upcb}
C {lab_pin.sym} 180 -400 0 0 {name=l6 lab=upc}
C {lab_pin.sym} 220 -370 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 220 -400 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=MI3 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -230 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 180 -200 0 0 {name=l10 lab=dnc}
C {lab_pin.sym} 220 -170 0 1 {name=l11 lab=dncb}
C {lab_pin.sym} 220 -200 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MI4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l13 lab=dncb}
C {lab_pin.sym} 180 0 0 0 {name=l14 lab=dnc}
C {lab_pin.sym} 220 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 220 0 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=MG1 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 180 200 0 0 {name=l18 lab=upc}
C {lab_pin.sym} 220 230 0 1 {name=l19 lab=g1}
C {lab_pin.sym} 220 200 0 1 {name=l20 lab=VDD}
T {idle: both inputs low; 3 um PMOS for the ramp switches and the reset} 260 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=MG2 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l21 lab=g1}
C {lab_pin.sym} 180 400 0 0 {name=l22 lab=dnc}
C {lab_pin.sym} 220 430 0 1 {name=l23 lab=idle}
C {lab_pin.sym} 220 400 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=MG3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 570 0 1 {name=l25 lab=idle}
C {lab_pin.sym} 180 600 0 0 {name=l26 lab=upc}
C {lab_pin.sym} 220 630 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 220 600 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 800 0 0 {name=MG4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 770 0 1 {name=l29 lab=idle}
C {lab_pin.sym} 180 800 0 0 {name=l30 lab=dnc}
C {lab_pin.sym} 220 830 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 220 800 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 1000 0 0 {name=MG5 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 970 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 180 1000 0 0 {name=l34 lab=upcb}
C {lab_pin.sym} 220 1030 0 1 {name=l35 lab=g2}
C {lab_pin.sym} 220 1000 0 1 {name=l36 lab=VDD}
T {both: both inputs high; 4 um PMOS so the ramp stops within one gate delay} 260 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1200 0 0 {name=MG6 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1170 0 1 {name=l37 lab=g2}
C {lab_pin.sym} 180 1200 0 0 {name=l38 lab=dncb}
C {lab_pin.sym} 220 1230 0 1 {name=l39 lab=both}
C {lab_pin.sym} 220 1200 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 760 -600 0 0 {name=MG7 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 -630 0 1 {name=l41 lab=both}
C {lab_pin.sym} 740 -600 0 0 {name=l42 lab=upcb}
C {lab_pin.sym} 780 -570 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 780 -600 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 760 -400 0 0 {name=MG8 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 -430 0 1 {name=l45 lab=both}
C {lab_pin.sym} 740 -400 0 0 {name=l46 lab=dncb}
C {lab_pin.sym} 780 -370 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 780 -400 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 760 -200 0 0 {name=MW1 L=0.15 W=0.5 nf=1 mult=9 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 -230 0 1 {name=l49 lab=wd}
C {lab_pin.sym} 740 -200 0 0 {name=l50 lab=both}
C {lab_pin.sym} 780 -170 0 1 {name=l51 lab=vw}
C {lab_pin.sym} 780 -200 0 1 {name=l52 lab=VDD}
T {drain switch, 0.5 um units: opens at the second edge, so no charge reaches vw while the latch is open} 820 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 0 0 0 {name=MW2 L=0.15 W=0.5 nf=1 mult=9 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 -30 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 740 0 0 0 {name=l54 lab=idle}
C {lab_pin.sym} 780 30 0 1 {name=l55 lab=ws}
C {lab_pin.sym} 780 0 0 1 {name=l56 lab=VDD}
T {source switch, 0.5 um units: closes at the first edge} 820 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 200 0 0 {name=MW3 L=0.15 W=1 nf=1 mult=9 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 170 0 1 {name=l57 lab=ws}
C {lab_pin.sym} 740 200 0 0 {name=l58 lab=pg}
C {lab_pin.sym} 780 230 0 1 {name=l59 lab=wd}
C {lab_pin.sym} 780 200 0 1 {name=l60 lab=VDD}
T {nine replica units: the window is about a ninth of the replica period} 820 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 400 0 0 {name=MW4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 370 0 1 {name=l61 lab=vw}
C {lab_pin.sym} 740 400 0 0 {name=l62 lab=idle}
C {lab_pin.sym} 780 430 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 780 400 0 1 {name=l64 lab=VSS}
T {reset while idle, after the latch has closed} 820 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 600 0 0 {name=CW model=cap_mim_m3_1 W=7 L=8.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 760 570 0 1 {name=l65 lab=vw}
C {lab_pin.sym} 760 630 0 1 {name=l66 lab=VSS}
T {window ramp, sized with CR and the nine units for a 1.1 ns window} 820 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 800 0 0 {name=MC1 L=0.15 W=2.52 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 770 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 740 800 0 0 {name=l68 lab=vw}
C {lab_pin.sym} 780 830 0 1 {name=l69 lab=cmp}
C {lab_pin.sym} 780 800 0 1 {name=l70 lab=VDD}
T {window comparator, three times the servo inverter at the same ratio: fast against the latch load} 820 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 1000 0 0 {name=MC2 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 970 0 1 {name=l71 lab=cmp}
C {lab_pin.sym} 740 1000 0 0 {name=l72 lab=vw}
C {lab_pin.sym} 780 1030 0 1 {name=l73 lab=VSS}
C {lab_pin.sym} 780 1000 0 1 {name=l74 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 760 1200 0 0 {name=ML1 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 1170 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 740 1200 0 0 {name=l76 lab=cmp}
C {lab_pin.sym} 780 1230 0 1 {name=l77 lab=l1}
C {lab_pin.sym} 780 1200 0 1 {name=l78 lab=VDD}
T {clocked inverter, open only while both inputs are high; 3 um PMOS stack writes within 100 ps} 820 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 -600 0 0 {name=ML2 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 -630 0 1 {name=l79 lab=l1}
C {lab_pin.sym} 1300 -600 0 0 {name=l80 lab=upcb}
C {lab_pin.sym} 1340 -570 0 1 {name=l81 lab=l2}
C {lab_pin.sym} 1340 -600 0 1 {name=l82 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1320 -400 0 0 {name=ML3 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 -430 0 1 {name=l83 lab=l2}
C {lab_pin.sym} 1300 -400 0 0 {name=l84 lab=dncb}
C {lab_pin.sym} 1340 -370 0 1 {name=l85 lab=out}
C {lab_pin.sym} 1340 -400 0 1 {name=l86 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1320 -200 0 0 {name=ML4 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 -230 0 1 {name=l87 lab=out}
C {lab_pin.sym} 1300 -200 0 0 {name=l88 lab=upc}
C {lab_pin.sym} 1340 -170 0 1 {name=l89 lab=l3}
C {lab_pin.sym} 1340 -200 0 1 {name=l90 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1320 0 0 0 {name=ML5 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 -30 0 1 {name=l91 lab=l3}
C {lab_pin.sym} 1300 0 0 0 {name=l92 lab=dnc}
C {lab_pin.sym} 1340 30 0 1 {name=l93 lab=l4}
C {lab_pin.sym} 1340 0 0 1 {name=l94 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1320 200 0 0 {name=ML6 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 170 0 1 {name=l95 lab=l4}
C {lab_pin.sym} 1300 200 0 0 {name=l96 lab=cmp}
C {lab_pin.sym} 1340 230 0 1 {name=l97 lab=VSS}
C {lab_pin.sym} 1340 200 0 1 {name=l98 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1320 400 0 0 {name=ML7 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 370 0 1 {name=l99 lab=VDD}
C {lab_pin.sym} 1300 400 0 0 {name=l100 lab=out}
C {lab_pin.sym} 1340 430 0 1 {name=l101 lab=inwin}
C {lab_pin.sym} 1340 400 0 1 {name=l102 lab=VDD}
T {drives the logic input and its wire} 1380 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 600 0 0 {name=ML8 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 570 0 1 {name=l103 lab=inwin}
C {lab_pin.sym} 1300 600 0 0 {name=l104 lab=out}
C {lab_pin.sym} 1340 630 0 1 {name=l105 lab=VSS}
C {lab_pin.sym} 1340 600 0 1 {name=l106 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1320 800 0 0 {name=ML9 L=6 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 770 0 1 {name=l107 lab=VDD}
C {lab_pin.sym} 1300 800 0 0 {name=l108 lab=inwin}
C {lab_pin.sym} 1340 830 0 1 {name=l109 lab=out}
C {lab_pin.sym} 1340 800 0 1 {name=l110 lab=VDD}
T {weak keeper, L 6 um: holds the result between cycles and loses to the clocked inverter} 1380 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 1000 0 0 {name=ML10 L=6 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 970 0 1 {name=l111 lab=out}
C {lab_pin.sym} 1300 1000 0 0 {name=l112 lab=inwin}
C {lab_pin.sym} 1340 1030 0 1 {name=l113 lab=VSS}
C {lab_pin.sym} 1340 1000 0 1 {name=l114 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1320 1200 0 0 {name=MR1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 1170 0 1 {name=l115 lab=rd}
C {lab_pin.sym} 1300 1200 0 0 {name=l116 lab=VSS}
C {lab_pin.sym} 1340 1230 0 1 {name=l117 lab=vr}
C {lab_pin.sym} 1340 1200 0 1 {name=l118 lab=VDD}
T {always on, one unit of each window switch: the drops match} 1380 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 -600 0 0 {name=MR2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 -630 0 1 {name=l119 lab=VDD}
C {lab_pin.sym} 1860 -600 0 0 {name=l120 lab=VSS}
C {lab_pin.sym} 1900 -570 0 1 {name=l121 lab=rs}
C {lab_pin.sym} 1900 -600 0 1 {name=l122 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1880 -400 0 0 {name=MR3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 -430 0 1 {name=l123 lab=rs}
C {lab_pin.sym} 1860 -400 0 0 {name=l124 lab=pg}
C {lab_pin.sym} 1900 -370 0 1 {name=l125 lab=rd}
C {lab_pin.sym} 1900 -400 0 1 {name=l126 lab=VDD}
T {replica unit, charges CR over the reference period} 1940 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 -200 0 0 {name=MR4 L=0.15 W=3.78 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 -230 0 1 {name=l127 lab=VDD}
C {lab_pin.sym} 1860 -200 0 0 {name=l128 lab=vr}
C {lab_pin.sym} 1900 -170 0 1 {name=l129 lab=VDD}
C {lab_pin.sym} 1900 -200 0 1 {name=l130 lab=VDD}
T {gate load equal to MC1 and MC2} 1940 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1880 0 0 0 {name=CR model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1880 -30 0 1 {name=l131 lab=vr}
C {lab_pin.sym} 1880 30 0 1 {name=l132 lab=VSS}
T {replica ramp} 1940 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 200 0 0 {name=MR5 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 170 0 1 {name=l133 lab=vr}
C {lab_pin.sym} 1860 200 0 0 {name=l134 lab=idle}
C {lab_pin.sym} 1900 230 0 1 {name=l135 lab=sh}
C {lab_pin.sym} 1900 200 0 1 {name=l136 lab=VSS}
T {2 um share once both inputs have fallen, until i2 falls: vc moves toward the replica's final level} 1940 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 400 0 0 {name=MR6 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 370 0 1 {name=l137 lab=sh}
C {lab_pin.sym} 1860 400 0 0 {name=l138 lab=i2}
C {lab_pin.sym} 1900 430 0 1 {name=l139 lab=vc}
C {lab_pin.sym} 1900 400 0 1 {name=l140 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1880 600 0 0 {name=MR7 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 570 0 1 {name=l141 lab=vr}
C {lab_pin.sym} 1860 600 0 0 {name=l142 lab=i3}
C {lab_pin.sym} 1900 630 0 1 {name=l143 lab=rm}
C {lab_pin.sym} 1900 600 0 1 {name=l144 lab=VSS}
T {4 um reset from i3 rising until i4 falls, after the share} 1940 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 800 0 0 {name=MR8 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 770 0 1 {name=l145 lab=rm}
C {lab_pin.sym} 1860 800 0 0 {name=l146 lab=i4}
C {lab_pin.sym} 1900 830 0 1 {name=l147 lab=VSS}
C {lab_pin.sym} 1900 800 0 1 {name=l148 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1880 1000 0 0 {name=CH model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 1880 970 0 1 {name=l149 lab=vc}
C {lab_pin.sym} 1880 1030 0 1 {name=l150 lab=VSS}
T {holds vc: the share moves vc by a fraction of the error each cycle} 1940 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 1200 0 0 {name=MS1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 1170 0 1 {name=l151 lab=VDD}
C {lab_pin.sym} 1860 1200 0 0 {name=l152 lab=idle}
C {lab_pin.sym} 1900 1230 0 1 {name=l153 lab=i2}
C {lab_pin.sym} 1900 1200 0 1 {name=l154 lab=VDD}
T {L 3 um NMOS: slow fall, share width} 1940 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2440 -600 0 0 {name=MS2 L=3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2460 -630 0 1 {name=l155 lab=i2}
C {lab_pin.sym} 2420 -600 0 0 {name=l156 lab=idle}
C {lab_pin.sym} 2460 -570 0 1 {name=l157 lab=VSS}
C {lab_pin.sym} 2460 -600 0 1 {name=l158 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2440 -400 0 0 {name=MS3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2460 -430 0 1 {name=l159 lab=VDD}
C {lab_pin.sym} 2420 -400 0 0 {name=l160 lab=i2}
C {lab_pin.sym} 2460 -370 0 1 {name=l161 lab=i3}
C {lab_pin.sym} 2460 -400 0 1 {name=l162 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2440 -200 0 0 {name=MS4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2460 -230 0 1 {name=l163 lab=i3}
C {lab_pin.sym} 2420 -200 0 0 {name=l164 lab=i2}
C {lab_pin.sym} 2460 -170 0 1 {name=l165 lab=VSS}
C {lab_pin.sym} 2460 -200 0 1 {name=l166 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2440 0 0 0 {name=MS5 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2460 -30 0 1 {name=l167 lab=VDD}
C {lab_pin.sym} 2420 0 0 0 {name=l168 lab=i3}
C {lab_pin.sym} 2460 30 0 1 {name=l169 lab=i4}
C {lab_pin.sym} 2460 0 0 1 {name=l170 lab=VDD}
T {L 3 um NMOS: slow fall, reset width} 2500 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2440 200 0 0 {name=MS6 L=3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2460 170 0 1 {name=l171 lab=i4}
C {lab_pin.sym} 2420 200 0 0 {name=l172 lab=i3}
C {lab_pin.sym} 2460 230 0 1 {name=l173 lab=VSS}
C {lab_pin.sym} 2460 200 0 1 {name=l174 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2440 400 0 0 {name=MB1 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2460 370 0 1 {name=l175 lab=ib}
C {lab_pin.sym} 2420 400 0 0 {name=l176 lab=ib}
C {lab_pin.sym} 2460 430 0 1 {name=l177 lab=VSS}
C {lab_pin.sym} 2460 400 0 1 {name=l178 lab=VSS}
T {diode for the 10 uA from the bias block} 2500 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2440 600 0 0 {name=MV3 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2460 570 0 1 {name=l179 lab=pg}
C {lab_pin.sym} 2420 600 0 0 {name=l180 lab=ib}
C {lab_pin.sym} 2460 630 0 1 {name=l181 lab=VSS}
C {lab_pin.sym} 2460 600 0 1 {name=l182 lab=VSS}
T {fixed part of the ramp master current} 2500 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2440 800 0 0 {name=MV4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2460 770 0 1 {name=l183 lab=VDD}
C {lab_pin.sym} 2420 800 0 0 {name=l184 lab=pg}
C {lab_pin.sym} 2460 830 0 1 {name=l185 lab=pg}
C {lab_pin.sym} 2460 800 0 1 {name=l186 lab=VDD}
T {master diode for MW3 and MR3, one unit} 2500 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2440 1000 0 0 {name=MV1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2460 970 0 1 {name=l187 lab=VDD}
C {lab_pin.sym} 2420 1000 0 0 {name=l188 lab=vc}
C {lab_pin.sym} 2460 1030 0 1 {name=l189 lab=vs}
C {lab_pin.sym} 2460 1000 0 1 {name=l190 lab=VDD}
T {servo inverter, ratio of MC1 and MC2, loaded by a gate: vc settles where the comparator trips} 2500 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2440 1200 0 0 {name=MV2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2460 1170 0 1 {name=l191 lab=vs}
C {lab_pin.sym} 2420 1200 0 0 {name=l192 lab=vc}
C {lab_pin.sym} 2460 1230 0 1 {name=l193 lab=VSS}
C {lab_pin.sym} 2460 1200 0 1 {name=l194 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -600 0 0 {name=MV5 L=0.45 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -630 0 1 {name=l195 lab=VDD}
C {lab_pin.sym} 2980 -600 0 0 {name=l196 lab=vs}
C {lab_pin.sym} 3020 -570 0 1 {name=l197 lab=pg}
C {lab_pin.sym} 3020 -600 0 1 {name=l198 lab=VDD}
T {trim inverter into the master diode, L 0.45 um: enough trim at slow, where ib is low and the MIM high} 3060 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -400 0 0 {name=MV6 L=0.45 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -430 0 1 {name=l199 lab=pg}
C {lab_pin.sym} 2980 -400 0 0 {name=l200 lab=vs}
C {lab_pin.sym} 3020 -370 0 1 {name=l201 lab=VSS}
C {lab_pin.sym} 3020 -400 0 1 {name=l202 lab=VSS}
