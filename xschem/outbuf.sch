v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 -400 0 1 {name=p1 lab=VDD}
C {iopin.sym} 40 -360 0 1 {name=p2 lab=VSS}
C {ipin.sym} 40 -320 0 0 {name=p3 lab=inp}
C {ipin.sym} 40 -280 0 0 {name=p4 lab=inn}
C {ipin.sym} 40 -240 0 0 {name=p5 lab=ib}
C {opin.sym} 40 -200 0 0 {name=p6 lab=out}
C {sky130_fd_pr/res_high_po.sym} 200 300 0 0 {name=R1 W=0.35 L=15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 270 0 1 {name=l1 lab=ib}
C {lab_pin.sym} 200 330 0 1 {name=l2 lab=nb}
C {lab_pin.sym} 180 300 0 0 {name=l3 lab=VSS}
T {ib x R puts the pair gates 0.3 V above the diode} 250 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 300 0 0 {name=M1 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 270 0 1 {name=l4 lab=nb}
C {lab_pin.sym} 600 300 0 0 {name=l5 lab=nb}
C {lab_pin.sym} 640 330 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 640 300 0 1 {name=l7 lab=VSS}
T {ib diode, unit of the tail} 710 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 300 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 270 0 1 {name=l8 lab=nb}
C {lab_pin.sym} 1040 330 0 1 {name=l9 lab=VSS}
T {quiet tail gate line} 1090 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 300 0 0 {name=C2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1460 270 0 1 {name=l10 lab=ib}
C {lab_pin.sym} 1460 330 0 1 {name=l11 lab=VSS}
T {quiet gate bias} 1510 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1880 300 0 0 {name=C3 model=cap_mim_m3_1 W=4.5 L=4.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1880 270 0 1 {name=l12 lab=inp}
C {lab_pin.sym} 1880 330 0 1 {name=l13 lab=gp}
T {AC coupling, the whole tank swing reaches the pair} 1930 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 560 0 0 {name=C4 model=cap_mim_m3_1 W=4.5 L=4.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 530 0 1 {name=l14 lab=inn}
C {lab_pin.sym} 200 590 0 1 {name=l15 lab=gn}
C {sky130_fd_pr/res_high_po.sym} 620 560 0 0 {name=R2 W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 620 530 0 1 {name=l16 lab=gp}
C {lab_pin.sym} 620 590 0 1 {name=l17 lab=ib}
C {lab_pin.sym} 600 560 0 0 {name=l18 lab=VSS}
T {bias feed, high against C3 at 2.5 GHz} 670 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1040 560 0 0 {name=R3 W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 530 0 1 {name=l19 lab=gn}
C {lab_pin.sym} 1040 590 0 1 {name=l20 lab=ib}
C {lab_pin.sym} 1020 560 0 0 {name=l21 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1460 560 0 0 {name=M2 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 530 0 1 {name=l22 lab=on}
C {lab_pin.sym} 1440 560 0 0 {name=l23 lab=gp}
C {lab_pin.sym} 1480 590 0 1 {name=l24 lab=tl}
C {lab_pin.sym} 1480 560 0 1 {name=l25 lab=VSS}
T {buffer pair, the only load the tank sees, fully switched from 0.3 V} 1550 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 560 0 0 {name=M3 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 530 0 1 {name=l26 lab=op}
C {lab_pin.sym} 1860 560 0 0 {name=l27 lab=gn}
C {lab_pin.sym} 1900 590 0 1 {name=l28 lab=tl}
C {lab_pin.sym} 1900 560 0 1 {name=l29 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 820 0 0 {name=R4 W=0.35 L=3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 790 0 1 {name=l30 lab=VDD}
C {lab_pin.sym} 200 850 0 1 {name=l31 lab=op}
C {lab_pin.sym} 180 820 0 0 {name=l32 lab=VSS}
T {3.2 kOhm load} 250 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 620 820 0 0 {name=R5 W=0.35 L=3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 620 790 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 620 850 0 1 {name=l34 lab=on}
C {lab_pin.sym} 600 820 0 0 {name=l35 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 820 0 0 {name=M4 L=0.5 W=4 nf=1 mult=14 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 790 0 1 {name=l36 lab=tl}
C {lab_pin.sym} 1020 820 0 0 {name=l37 lab=nb}
C {lab_pin.sym} 1060 850 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 1060 820 0 1 {name=l39 lab=VSS}
T {tail, 14 units: 280 uA, 0.9 V swing so the first inverter switches at ss and -40 C} 1130 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 820 0 0 {name=M5 L=0.15 W=2.85 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 790 0 1 {name=l40 lab=VDD}
C {lab_pin.sym} 1440 820 0 0 {name=l41 lab=vt}
C {lab_pin.sym} 1480 850 0 1 {name=l42 lab=vt}
C {lab_pin.sym} 1480 820 0 1 {name=l43 lab=VDD}
T {replica of the first inverter at 0.4 width, input tied to output: the trip point (a third of the width misses it at ss and -40 C)} 1550 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 820 0 0 {name=M6 L=0.15 W=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 790 0 1 {name=l44 lab=vt}
C {lab_pin.sym} 1860 820 0 0 {name=l45 lab=vt}
C {lab_pin.sym} 1900 850 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 1900 820 0 1 {name=l47 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1080 0 0 {name=C5 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 1050 0 1 {name=l48 lab=vt}
C {lab_pin.sym} 200 1110 0 1 {name=l49 lab=VSS}
T {quiet trip-point reference} 250 1070 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 1080 0 0 {name=C6 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 620 1050 0 1 {name=l50 lab=op}
C {lab_pin.sym} 620 1110 0 1 {name=l51 lab=ap}
T {AC coupling, large against the inverter gate} 670 1070 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1040 1080 0 0 {name=R6 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 1050 0 1 {name=l52 lab=vt}
C {lab_pin.sym} 1040 1110 0 1 {name=l53 lab=ap}
C {lab_pin.sym} 1020 1080 0 0 {name=l54 lab=VSS}
T {bias at the trip point} 1090 1070 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 1080 0 0 {name=M7 L=0.15 W=7.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 1050 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 1440 1080 0 0 {name=l56 lab=ap}
C {lab_pin.sym} 1480 1110 0 1 {name=l57 lab=bp}
C {lab_pin.sym} 1480 1080 0 1 {name=l58 lab=VDD}
T {first inverter, every stage at 3.8 to 1} 1550 1070 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 1080 0 0 {name=M8 L=0.15 W=1.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 1050 0 1 {name=l59 lab=bp}
C {lab_pin.sym} 1860 1080 0 0 {name=l60 lab=ap}
C {lab_pin.sym} 1900 1110 0 1 {name=l61 lab=VSS}
C {lab_pin.sym} 1900 1080 0 1 {name=l62 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1340 0 0 {name=C8 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 1310 0 1 {name=l63 lab=bp}
C {lab_pin.sym} 200 1370 0 1 {name=l64 lab=ep}
T {second coupling: the second stage switches where the first output crosses its mean} 250 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 620 1340 0 0 {name=R8 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 620 1310 0 1 {name=l65 lab=vt}
C {lab_pin.sym} 620 1370 0 1 {name=l66 lab=ep}
C {lab_pin.sym} 600 1340 0 0 {name=l67 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1340 0 0 {name=M9 L=0.15 W=7.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1310 0 1 {name=l68 lab=VDD}
C {lab_pin.sym} 1020 1340 0 0 {name=l69 lab=ep}
C {lab_pin.sym} 1060 1370 0 1 {name=l70 lab=fp}
C {lab_pin.sym} 1060 1340 0 1 {name=l71 lab=VDD}
T {second inverter of the inp phase, drives only the cross-coupled pair} 1130 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 1340 0 0 {name=M10 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 1310 0 1 {name=l72 lab=fp}
C {lab_pin.sym} 1440 1340 0 0 {name=l73 lab=ep}
C {lab_pin.sym} 1480 1370 0 1 {name=l74 lab=VSS}
C {lab_pin.sym} 1480 1340 0 1 {name=l75 lab=VSS}
T {a third of the inn phase: this phase carries only the cross-coupled pair} 1550 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1880 1340 0 0 {name=C7 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1880 1310 0 1 {name=l76 lab=on}
C {lab_pin.sym} 1880 1370 0 1 {name=l77 lab=an}
C {sky130_fd_pr/res_high_po.sym} 200 1600 0 0 {name=R7 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 1570 0 1 {name=l78 lab=vt}
C {lab_pin.sym} 200 1630 0 1 {name=l79 lab=an}
C {lab_pin.sym} 180 1600 0 0 {name=l80 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 620 1600 0 0 {name=M11 L=0.15 W=7.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 1570 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 600 1600 0 0 {name=l82 lab=an}
C {lab_pin.sym} 640 1630 0 1 {name=l83 lab=bn}
C {lab_pin.sym} 640 1600 0 1 {name=l84 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1600 0 0 {name=M12 L=0.15 W=1.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1570 0 1 {name=l85 lab=bn}
C {lab_pin.sym} 1020 1600 0 0 {name=l86 lab=an}
C {lab_pin.sym} 1060 1630 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 1060 1600 0 1 {name=l88 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 1600 0 0 {name=C9 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 1460 1570 0 1 {name=l89 lab=bn}
C {lab_pin.sym} 1460 1630 0 1 {name=l90 lab=en}
C {sky130_fd_pr/res_high_po.sym} 1880 1600 0 0 {name=R9 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1880 1570 0 1 {name=l91 lab=vt}
C {lab_pin.sym} 1880 1630 0 1 {name=l92 lab=en}
C {lab_pin.sym} 1860 1600 0 0 {name=l93 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 1860 0 0 {name=M13 L=0.15 W=22.8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1830 0 1 {name=l94 lab=VDD}
C {lab_pin.sym} 180 1860 0 0 {name=l95 lab=en}
C {lab_pin.sym} 220 1890 0 1 {name=l96 lab=fn}
C {lab_pin.sym} 220 1860 0 1 {name=l97 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 620 1860 0 0 {name=M14 L=0.15 W=3 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 1830 0 1 {name=l98 lab=fn}
C {lab_pin.sym} 600 1860 0 0 {name=l99 lab=en}
C {lab_pin.sym} 640 1890 0 1 {name=l100 lab=VSS}
C {lab_pin.sym} 640 1860 0 1 {name=l101 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1860 0 0 {name=M15 L=0.15 W=3.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1830 0 1 {name=l102 lab=VDD}
C {lab_pin.sym} 1020 1860 0 0 {name=l103 lab=fp}
C {lab_pin.sym} 1060 1890 0 1 {name=l104 lab=fn}
C {lab_pin.sym} 1060 1860 0 1 {name=l105 lab=VDD}
T {inn phase (M13, M14) three times the inp phase, so fn edges stay sharp into the driver at ss and -40 C; M14 as two devices, the 5-7 um NMOS bin fails at fast and cold} 250 1990 0 0 0.2 0.2 {}
T {weak cross-coupling: each edge lands midway between the phases, so rise and fall skews cancel} 1130 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 1860 0 0 {name=M16 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 1830 0 1 {name=l106 lab=fn}
C {lab_pin.sym} 1440 1860 0 0 {name=l107 lab=fp}
C {lab_pin.sym} 1480 1890 0 1 {name=l108 lab=VSS}
C {lab_pin.sym} 1480 1860 0 1 {name=l109 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1880 1860 0 0 {name=M17 L=0.15 W=3.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 1830 0 1 {name=l110 lab=VDD}
C {lab_pin.sym} 1860 1860 0 0 {name=l111 lab=fn}
C {lab_pin.sym} 1900 1890 0 1 {name=l112 lab=fp}
C {lab_pin.sym} 1900 1860 0 1 {name=l113 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 2120 0 0 {name=M18 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2090 0 1 {name=l114 lab=fp}
C {lab_pin.sym} 180 2120 0 0 {name=l115 lab=fn}
C {lab_pin.sym} 220 2150 0 1 {name=l116 lab=VSS}
C {lab_pin.sym} 220 2120 0 1 {name=l117 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 620 2120 0 0 {name=M19 L=0.15 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 2090 0 1 {name=l118 lab=VDD}
C {lab_pin.sym} 600 2120 0 0 {name=l119 lab=fn}
C {lab_pin.sym} 640 2150 0 1 {name=l120 lab=out}
C {lab_pin.sym} 640 2120 0 1 {name=l121 lab=VDD}
T {driver for 200 fF plus wire, out in phase with inp; NMOS sized to centre the duty between ss cold and ss hot} 710 2110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 2120 0 0 {name=M20 L=0.15 W=12.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 2090 0 1 {name=l122 lab=out}
C {lab_pin.sym} 1020 2120 0 0 {name=l123 lab=fn}
C {lab_pin.sym} 1060 2150 0 1 {name=l124 lab=VSS}
C {lab_pin.sym} 1060 2120 0 1 {name=l125 lab=VSS}
