v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 -1000 0 1 {name=p1 lab=VDD}
C {iopin.sym} 40 -960 0 1 {name=p2 lab=VSS}
C {ipin.sym} 40 -920 0 0 {name=p3 lab=en}
C {ipin.sym} 40 -880 0 0 {name=p4 lab=vref}
C {ipin.sym} 40 -840 0 0 {name=p5 lab=ib}
C {opin.sym} 40 -800 0 0 {name=p6 lab=vreg}
C {sky130_fd_pr/nfet_01v8.sym} 200 -600 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -630 0 1 {name=l1 lab=enb}
C {lab_pin.sym} 180 -600 0 0 {name=l2 lab=en}
C {lab_pin.sym} 220 -570 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 220 -600 0 1 {name=l4 lab=VSS}
T {enable inverter} 260 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=M2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -370 0 1 {name=l5 lab=enb}
C {lab_pin.sym} 180 -400 0 0 {name=l6 lab=en}
C {lab_pin.sym} 220 -430 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 220 -400 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 200 -200 0 0 {name=R1 W=1 L=1500 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -230 0 1 {name=l9 lab=vref}
C {lab_pin.sym} 200 -170 0 1 {name=l10 lab=vf}
C {lab_pin.sym} 180 -200 0 0 {name=l11 lab=VSS}
T {R1 490 kOhm with C1: 33 kHz pole takes the bias ripple at 1 MHz down 30 dB} 260 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=C1 model=cap_mim_m3_1 W=50 L=50 MF=2 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 1 {name=l12 lab=vf}
C {lab_pin.sym} 200 30 0 1 {name=l13 lab=VSS}
T {C1 10 pF} 260 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l14 lab=vref}
C {lab_pin.sym} 180 200 0 0 {name=l15 lab=enb}
C {lab_pin.sym} 220 230 0 1 {name=l16 lab=vf}
C {lab_pin.sym} 220 200 0 1 {name=l17 lab=VSS}
T {shorts R1 while disabled, so vf has settled before en rises} 260 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=M4 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l18 lab=ib}
C {lab_pin.sym} 180 400 0 0 {name=l19 lab=ib}
C {lab_pin.sym} 220 430 0 1 {name=l20 lab=VSS}
C {lab_pin.sym} 220 400 0 1 {name=l21 lab=VSS}
T {diode for the 10 uA from the bias block} 260 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=M5 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 570 0 1 {name=l22 lab=pb}
C {lab_pin.sym} 180 600 0 0 {name=l23 lab=ib}
C {lab_pin.sym} 220 630 0 1 {name=l24 lab=sb}
C {lab_pin.sym} 220 600 0 1 {name=l25 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 800 0 0 {name=M6 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 770 0 1 {name=l26 lab=sb}
C {lab_pin.sym} 180 800 0 0 {name=l27 lab=en}
C {lab_pin.sym} 220 830 0 1 {name=l28 lab=VSS}
C {lab_pin.sym} 220 800 0 1 {name=l29 lab=VSS}
T {cuts the amplifier bias while disabled} 260 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 -600 0 0 {name=M7 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 -570 0 1 {name=l30 lab=pb}
C {lab_pin.sym} 600 -600 0 0 {name=l31 lab=pb}
C {lab_pin.sym} 640 -630 0 1 {name=l32 lab=VDD}
C {lab_pin.sym} 640 -600 0 1 {name=l33 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 620 -400 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 -370 0 1 {name=l34 lab=pb}
C {lab_pin.sym} 600 -400 0 0 {name=l35 lab=en}
C {lab_pin.sym} 640 -430 0 1 {name=l36 lab=VDD}
C {lab_pin.sym} 640 -400 0 1 {name=l37 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 620 -200 0 0 {name=M9 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 -170 0 1 {name=l38 lab=t}
C {lab_pin.sym} 600 -200 0 0 {name=l39 lab=pb}
C {lab_pin.sym} 640 -230 0 1 {name=l40 lab=VDD}
C {lab_pin.sym} 640 -200 0 1 {name=l41 lab=VDD}
T {tail 10 uA} 680 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 0 0 0 {name=M10 L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 640 30 0 1 {name=l42 lab=o1}
C {lab_pin.sym} 600 0 0 0 {name=l43 lab=vf}
C {lab_pin.sym} 640 -30 0 1 {name=l44 lab=t}
C {lab_pin.sym} 640 0 0 1 {name=l45 lab=VDD}
T {LVT pair: inputs at 0.65 V leave the tail in saturation at 1.71 V} 680 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 200 0 0 {name=M11 L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 640 230 0 1 {name=l46 lab=n1}
C {lab_pin.sym} 600 200 0 0 {name=l47 lab=fb}
C {lab_pin.sym} 640 170 0 1 {name=l48 lab=t}
C {lab_pin.sym} 640 200 0 1 {name=l49 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 620 400 0 0 {name=M12 L=1 W=4 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 430 0 1 {name=l50 lab=o1}
C {lab_pin.sym} 600 400 0 0 {name=l51 lab=pb}
C {lab_pin.sym} 640 370 0 1 {name=l52 lab=VDD}
C {lab_pin.sym} 640 400 0 1 {name=l53 lab=VDD}
T {40 uA more through the load raises the pole where C2 enters} 680 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 600 0 0 {name=M13 L=1 W=4 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 630 0 1 {name=l54 lab=n1}
C {lab_pin.sym} 600 600 0 0 {name=l55 lab=pb}
C {lab_pin.sym} 640 570 0 1 {name=l56 lab=VDD}
C {lab_pin.sym} 640 600 0 1 {name=l57 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 620 800 0 0 {name=M19 L=0.5 W=1 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 770 0 1 {name=l58 lab=o1}
C {lab_pin.sym} 600 800 0 0 {name=l59 lab=o1}
C {lab_pin.sym} 640 830 0 1 {name=l60 lab=VSS}
C {lab_pin.sym} 640 800 0 1 {name=l61 lab=VSS}
T {load, 45 uA} 680 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -600 0 0 {name=M20 L=0.5 W=1 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 -630 0 1 {name=l62 lab=n1}
C {lab_pin.sym} 1020 -600 0 0 {name=l63 lab=o1}
C {lab_pin.sym} 1060 -570 0 1 {name=l64 lab=VSS}
C {lab_pin.sym} 1060 -600 0 1 {name=l65 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -400 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 -430 0 1 {name=l66 lab=n1}
C {lab_pin.sym} 1020 -400 0 0 {name=l67 lab=enb}
C {lab_pin.sym} 1060 -370 0 1 {name=l68 lab=VSS}
C {lab_pin.sym} 1060 -400 0 1 {name=l69 lab=VSS}
T {holds the second stage off while disabled} 1100 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 -200 0 0 {name=C2 model=cap_mim_m3_1 W=10 L=17.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 -230 0 1 {name=l70 lab=vreg}
C {lab_pin.sym} 1040 -170 0 1 {name=l71 lab=o1}
T {compensation into the diode side: the mirror inverts it, so it acts as a Miller capacitor around the non-inverting second stage} 1100 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 0 0 0 {name=C4 model=cap_mim_m3_1 W=20 L=17.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 -30 0 1 {name=l72 lab=n1}
C {lab_pin.sym} 1040 30 0 1 {name=l73 lab=VSS}
T {with C2 sets the crossover near 25 MHz, twice C2} 1100 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 200 0 0 {name=M15 L=0.5 W=1 nf=1 mult=28 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 170 0 1 {name=l74 lab=pg}
C {lab_pin.sym} 1020 200 0 0 {name=l75 lab=n1}
C {lab_pin.sym} 1060 230 0 1 {name=l76 lab=VSS}
C {lab_pin.sym} 1060 200 0 1 {name=l77 lab=VSS}
T {140 uA} 1100 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 400 0 0 {name=M16 L=0.3 W=25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 430 0 1 {name=l78 lab=pg}
C {lab_pin.sym} 1020 400 0 0 {name=l79 lab=pg}
C {lab_pin.sym} 1060 370 0 1 {name=l80 lab=VDD}
C {lab_pin.sym} 1060 400 0 1 {name=l81 lab=VDD}
T {diode of the pass mirror: the pass gate stays VDD-referenced, so supply ripple barely moves the pass current} 1100 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 600 0 0 {name=M17 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 630 0 1 {name=l82 lab=pg}
C {lab_pin.sym} 1020 600 0 0 {name=l83 lab=en}
C {lab_pin.sym} 1060 570 0 1 {name=l84 lab=VDD}
C {lab_pin.sym} 1060 600 0 1 {name=l85 lab=VDD}
T {pass device off while disabled} 1100 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 800 0 0 {name=M18 L=0.3 W=25 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 830 0 1 {name=l86 lab=vreg}
C {lab_pin.sym} 1020 800 0 0 {name=l87 lab=pg}
C {lab_pin.sym} 1060 770 0 1 {name=l88 lab=VDD}
C {lab_pin.sym} 1060 800 0 1 {name=l89 lab=VDD}
T {pass, 32 times M16: 4.5 mA with 0.41 V across it at slow and -40 C} 1100 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 -600 0 0 {name=C3 model=cap_mim_m3_1 W=30 L=30 MF=55 spiceprefix=X}
C {lab_pin.sym} 1460 -630 0 1 {name=l90 lab=vreg}
C {lab_pin.sym} 1460 -570 0 1 {name=l91 lab=VSS}
T {output capacitor 99 pF: the loop gain at 1 MHz, and so the rejection, grows with it} 1520 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1460 -400 0 0 {name=R2 W=1 L=200 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1460 -430 0 1 {name=l92 lab=vreg}
C {lab_pin.sym} 1460 -370 0 1 {name=l93 lab=fb}
C {lab_pin.sym} 1440 -400 0 0 {name=l94 lab=VSS}
T {divider by 2, 10 uA} 1520 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1460 -200 0 0 {name=R3 W=1 L=200 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1460 -230 0 1 {name=l95 lab=fb}
C {lab_pin.sym} 1460 -170 0 1 {name=l96 lab=VSS}
C {lab_pin.sym} 1440 -200 0 0 {name=l97 lab=VSS}
