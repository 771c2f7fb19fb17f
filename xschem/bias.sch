v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 -1000 0 1 {name=p1 lab=VDD}
C {iopin.sym} 40 -960 0 1 {name=p2 lab=VSS}
C {ipin.sym} 40 -920 0 0 {name=p3 lab=en}
C {opin.sym} 40 -880 0 0 {name=p4 lab=ib_cp}
C {opin.sym} 40 -840 0 0 {name=p5 lab=ib_pfd}
C {opin.sym} 40 -800 0 0 {name=p6 lab=ib_mmd}
C {opin.sym} 40 -760 0 0 {name=p7 lab=ib_outbuf}
C {opin.sym} 40 -720 0 0 {name=p8 lab=ib_vco}
C {opin.sym} 40 -680 0 0 {name=p9 lab=ib_ldo}
C {opin.sym} 40 -640 0 0 {name=p10 lab=ib_lockwin}
C {opin.sym} 40 -600 0 0 {name=p11 lab=vref}
C {opin.sym} 40 -560 0 0 {name=p12 lab=vmid}
C {sky130_fd_pr/nfet_01v8.sym} 200 -600 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -630 0 1 {name=l1 lab=enb}
C {lab_pin.sym} 180 -600 0 0 {name=l2 lab=en}
C {lab_pin.sym} 220 -570 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 220 -600 0 1 {name=l4 lab=VSS}
T {enable inverter, minimum size} 260 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=M2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -370 0 1 {name=l5 lab=enb}
C {lab_pin.sym} 180 -400 0 0 {name=l6 lab=en}
C {lab_pin.sym} 220 -430 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 220 -400 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -170 0 1 {name=l9 lab=pg}
C {lab_pin.sym} 180 -200 0 0 {name=l10 lab=en}
C {lab_pin.sym} 220 -230 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 220 -200 0 1 {name=l12 lab=VDD}
T {en low pulls the mirror gate to VDD, every current off} 260 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M4 L=1 W=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 30 0 1 {name=l13 lab=a}
C {lab_pin.sym} 180 0 0 0 {name=l14 lab=pg}
C {lab_pin.sym} 220 -30 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 220 0 0 1 {name=l16 lab=VDD}
T {core mirror, 2 units of W=2 L=1 give 5 uA} 260 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=M5 L=1 W=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 230 0 1 {name=l17 lab=b}
C {lab_pin.sym} 180 200 0 0 {name=l18 lab=pg}
C {lab_pin.sym} 220 170 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 220 200 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/pnp_05v5.sym} 200 400 0 0 {name=Q1 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l21 lab=a}
C {lab_pin.sym} 180 400 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 220 430 0 1 {name=l23 lab=VSS}
T {unit PNP} 260 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 200 600 0 0 {name=Q2 model=pnp_05v5_W3p40L3p40 m=8 spiceprefix=X}
C {lab_pin.sym} 220 570 0 1 {name=l24 lab=c}
C {lab_pin.sym} 180 600 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} 220 630 0 1 {name=l26 lab=VSS}
T {area 8, dVbe = VT ln 8 = 54 mV at 27 C} 260 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 800 0 0 {name=R1 W=1 L=75.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 770 0 1 {name=l27 lab=b}
C {lab_pin.sym} 200 830 0 1 {name=l28 lab=c}
C {lab_pin.sym} 180 800 0 0 {name=l29 lab=VSS}
T {R1 25 kOhm sets the PTAT part, dVbe/R1 = 2.2 uA} 260 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 620 -600 0 0 {name=R2 W=1 L=755 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 620 -630 0 1 {name=l30 lab=a}
C {lab_pin.sym} 620 -570 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 600 -600 0 0 {name=l32 lab=VSS}
T {R2 = 10 R1 so that I R is flat over temperature} 680 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 620 -400 0 0 {name=R3 W=1 L=755 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 620 -430 0 1 {name=l33 lab=b}
C {lab_pin.sym} 620 -370 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 600 -400 0 0 {name=l35 lab=VSS}
T {equal to R2} 680 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 -200 0 0 {name=M6 L=1 W=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 -170 0 1 {name=l36 lab=t}
C {lab_pin.sym} 600 -200 0 0 {name=l37 lab=pg}
C {lab_pin.sym} 640 -230 0 1 {name=l38 lab=VDD}
C {lab_pin.sym} 640 -200 0 1 {name=l39 lab=VDD}
T {amplifier tail, 5 uA} 680 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 0 0 0 {name=M7 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 640 30 0 1 {name=l40 lab=o1}
C {lab_pin.sym} 600 0 0 0 {name=l41 lab=b}
C {lab_pin.sym} 640 -30 0 1 {name=l42 lab=t}
C {lab_pin.sym} 640 0 0 1 {name=l43 lab=VDD}
T {LVT pair keeps the tail in saturation with inputs at Vbe at -40 C; L=4 for gain} 680 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 200 0 0 {name=M8 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 640 230 0 1 {name=l44 lab=pg}
C {lab_pin.sym} 600 200 0 0 {name=l45 lab=a}
C {lab_pin.sym} 640 170 0 1 {name=l46 lab=t}
C {lab_pin.sym} 640 200 0 1 {name=l47 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 620 400 0 0 {name=M9 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 370 0 1 {name=l48 lab=o1}
C {lab_pin.sym} 600 400 0 0 {name=l49 lab=o1}
C {lab_pin.sym} 640 430 0 1 {name=l50 lab=n1}
C {lab_pin.sym} 640 400 0 1 {name=l51 lab=VSS}
T {long load, gain keeps VA-VB under 2 mV} 680 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 600 0 0 {name=M10 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 570 0 1 {name=l52 lab=pg}
C {lab_pin.sym} 600 600 0 0 {name=l53 lab=o1}
C {lab_pin.sym} 640 630 0 1 {name=l54 lab=n1}
C {lab_pin.sym} 640 600 0 1 {name=l55 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 620 800 0 0 {name=M24 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 770 0 1 {name=l56 lab=n1}
C {lab_pin.sym} 600 800 0 0 {name=l57 lab=en}
C {lab_pin.sym} 640 830 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} 640 800 0 1 {name=l59 lab=VSS}
T {opens the amplifier while disabled, else M3 feeds it through the pair} 680 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 -600 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 -630 0 1 {name=l60 lab=VDD}
C {lab_pin.sym} 1040 -570 0 1 {name=l61 lab=pg}
T {mirror gate to VDD, 0.8 pF, holds the gates against supply steps} 1100 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -400 0 0 {name=M11 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 -370 0 1 {name=l62 lab=x}
C {lab_pin.sym} 1020 -400 0 0 {name=l63 lab=enb}
C {lab_pin.sym} 1060 -430 0 1 {name=l64 lab=VDD}
C {lab_pin.sym} 1060 -400 0 1 {name=l65 lab=VDD}
T {weak pull-up, about 1 uA} 1100 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 -200 0 0 {name=M12 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 -230 0 1 {name=l66 lab=x}
C {lab_pin.sym} 1020 -200 0 0 {name=l67 lab=vref}
C {lab_pin.sym} 1060 -170 0 1 {name=l68 lab=VSS}
C {lab_pin.sym} 1060 -200 0 1 {name=l69 lab=VSS}
T {LVT sense releases the start-up once vref passes about 0.35 V, above the PNP turn-on} 1100 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l70 lab=x}
C {lab_pin.sym} 1020 0 0 0 {name=l71 lab=enb}
C {lab_pin.sym} 1060 30 0 1 {name=l72 lab=VSS}
C {lab_pin.sym} 1060 0 0 1 {name=l73 lab=VSS}
T {holds the start-up off while disabled} 1100 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 200 0 0 {name=M14 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 170 0 1 {name=l74 lab=pg}
C {lab_pin.sym} 1020 200 0 0 {name=l75 lab=x}
C {lab_pin.sym} 1060 230 0 1 {name=l76 lab=VSS}
C {lab_pin.sym} 1060 200 0 1 {name=l77 lab=VSS}
T {long device limits the kick so the gate does not overshoot} 1100 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 400 0 0 {name=M15 L=1 W=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 430 0 1 {name=l78 lab=vref}
C {lab_pin.sym} 1020 400 0 0 {name=l79 lab=pg}
C {lab_pin.sym} 1060 370 0 1 {name=l80 lab=VDD}
C {lab_pin.sym} 1060 400 0 1 {name=l81 lab=VDD}
T {5 uA into R4 gives vref 0.65 V} 1100 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1040 600 0 0 {name=R4 W=1 L=400 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 570 0 1 {name=l82 lab=vref}
C {lab_pin.sym} 1040 630 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 1020 600 0 0 {name=l84 lab=VSS}
T {R4 130 kOhm} 1100 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 800 0 0 {name=M16 L=1 W=2 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 830 0 1 {name=l85 lab=vmid}
C {lab_pin.sym} 1020 800 0 0 {name=l86 lab=pg}
C {lab_pin.sym} 1060 770 0 1 {name=l87 lab=VDD}
C {lab_pin.sym} 1060 800 0 1 {name=l88 lab=VDD}
T {10 uA into R5 gives vmid 0.9 V from a 90 kOhm source} 1100 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1460 -600 0 0 {name=R5 W=1 L=277 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1460 -630 0 1 {name=l89 lab=vmid}
C {lab_pin.sym} 1460 -570 0 1 {name=l90 lab=VSS}
C {lab_pin.sym} 1440 -600 0 0 {name=l91 lab=VSS}
T {R5 90 kOhm} 1520 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 -400 0 0 {name=M17 L=1 W=2 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 -370 0 1 {name=l92 lab=ib_cp}
C {lab_pin.sym} 1440 -400 0 0 {name=l93 lab=pg}
C {lab_pin.sym} 1480 -430 0 1 {name=l94 lab=VDD}
C {lab_pin.sym} 1480 -400 0 1 {name=l95 lab=VDD}
T {20 uA} 1520 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 -200 0 0 {name=M18 L=1 W=2 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 -170 0 1 {name=l96 lab=ib_pfd}
C {lab_pin.sym} 1440 -200 0 0 {name=l97 lab=pg}
C {lab_pin.sym} 1480 -230 0 1 {name=l98 lab=VDD}
C {lab_pin.sym} 1480 -200 0 1 {name=l99 lab=VDD}
T {20 uA} 1520 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 0 0 0 {name=M19 L=1 W=2 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 30 0 1 {name=l100 lab=ib_mmd}
C {lab_pin.sym} 1440 0 0 0 {name=l101 lab=pg}
C {lab_pin.sym} 1480 -30 0 1 {name=l102 lab=VDD}
C {lab_pin.sym} 1480 0 0 1 {name=l103 lab=VDD}
T {20 uA} 1520 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 200 0 0 {name=M20 L=1 W=2 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 230 0 1 {name=l104 lab=ib_outbuf}
C {lab_pin.sym} 1440 200 0 0 {name=l105 lab=pg}
C {lab_pin.sym} 1480 170 0 1 {name=l106 lab=VDD}
C {lab_pin.sym} 1480 200 0 1 {name=l107 lab=VDD}
T {20 uA} 1520 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 400 0 0 {name=M21 L=1 W=2 nf=1 mult=20 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 430 0 1 {name=l108 lab=ib_vco}
C {lab_pin.sym} 1440 400 0 0 {name=l109 lab=pg}
C {lab_pin.sym} 1480 370 0 1 {name=l110 lab=VDD}
C {lab_pin.sym} 1480 400 0 1 {name=l111 lab=VDD}
T {50 uA} 1520 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 600 0 0 {name=M22 L=1 W=2 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 630 0 1 {name=l112 lab=ib_ldo}
C {lab_pin.sym} 1440 600 0 0 {name=l113 lab=pg}
C {lab_pin.sym} 1480 570 0 1 {name=l114 lab=VDD}
C {lab_pin.sym} 1480 600 0 1 {name=l115 lab=VDD}
T {10 uA} 1520 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 800 0 0 {name=M23 L=1 W=2 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 830 0 1 {name=l116 lab=ib_lockwin}
C {lab_pin.sym} 1440 800 0 0 {name=l117 lab=pg}
C {lab_pin.sym} 1480 770 0 1 {name=l118 lab=VDD}
C {lab_pin.sym} 1480 800 0 1 {name=l119 lab=VDD}
T {10 uA} 1520 740 0 0 0.2 0.2 {}
