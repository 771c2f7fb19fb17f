v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 -800 0 1 {name=p1 lab=VREG}
C {iopin.sym} 40 -760 0 1 {name=p2 lab=VSS}
C {ipin.sym} 40 -720 0 0 {name=p3 lab=vtune}
C {ipin.sym} 40 -680 0 0 {name=p4 lab=b3}
C {ipin.sym} 40 -640 0 0 {name=p5 lab=b2}
C {ipin.sym} 40 -600 0 0 {name=p6 lab=b1}
C {ipin.sym} 40 -560 0 0 {name=p7 lab=b0}
C {iopin.sym} 40 -520 0 1 {name=p8 lab=lp}
C {iopin.sym} 40 -480 0 1 {name=p9 lab=ln}
C {opin.sym} 40 -440 0 0 {name=p10 lab=outp}
C {opin.sym} 40 -400 0 0 {name=p11 lab=outn}
C {ipin.sym} 40 -360 0 0 {name=p12 lab=ib}
C {sky130_fd_pr/nfet_01v8.sym} 300 -700 0 0 {name=M1 L=0.15 W=80 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -730 0 0 {name=l1 lab=lp}
C {lab_pin.sym} 280 -700 0 0 {name=l2 lab=ln}
C {lab_pin.sym} 320 -670 0 0 {name=l3 lab=tail}
C {lab_pin.sym} 320 -700 0 0 {name=l4 lab=VSS}
T {cross-coupled pair, wide for gm at the low tail current of ss and 125 C} 360 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -550 0 0 {name=M2 L=0.15 W=80 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -580 0 0 {name=l5 lab=ln}
C {lab_pin.sym} 280 -550 0 0 {name=l6 lab=lp}
C {lab_pin.sym} 320 -520 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 320 -550 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 -400 0 0 {name=M3 L=0.5 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -430 0 0 {name=l9 lab=ib}
C {lab_pin.sym} 280 -400 0 0 {name=l10 lab=ib}
C {lab_pin.sym} 320 -370 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 320 -400 0 0 {name=l12 lab=VSS}
T {diode for the 50 uA from the bias block} 360 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -250 0 0 {name=M4 L=0.5 W=8 nf=2 mult=36 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -280 0 0 {name=l13 lab=tail}
C {lab_pin.sym} 280 -250 0 0 {name=l14 lab=gt}
C {lab_pin.sym} 320 -220 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 320 -250 0 0 {name=l16 lab=VSS}
T {tail, 36 times the diode for 1.8 mA, so the tank peaks under 1.8 V at ff and -40 C} 360 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 -400 0 0 {name=R1 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 700 -430 0 0 {name=l17 lab=ib}
C {lab_pin.sym} 700 -370 0 0 {name=l18 lab=gt}
C {lab_pin.sym} 680 -400 0 0 {name=l19 lab=VSS}
T {with C1, keeps tail-node ripple off the mirror gate} 740 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -250 0 0 {name=C1 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 700 -280 0 0 {name=l20 lab=gt}
C {lab_pin.sym} 700 -220 0 0 {name=l21 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -400 0 0 {name=C2 W=13.8 L=13.8 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1200 -430 0 0 {name=l30 lab=lp}
C {lab_pin.sym} 1200 -370 0 0 {name=l31 lab=ln}
T {fixed tank capacitance, split in two for symmetry, sets band 0} 1240 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -250 0 0 {name=C3 W=13.8 L=13.8 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1200 -280 0 0 {name=l32 lab=ln}
C {lab_pin.sym} 1200 -220 0 0 {name=l33 lab=lp}
C {sky130_fd_pr/res_generic_m3.sym} 1700 -700 0 0 {name=R2 W=2 L=20 model=res_generic_m3 mult=1}
C {lab_pin.sym} 1700 -730 0 0 {name=l34 lab=lp}
C {lab_pin.sym} 1700 -670 0 0 {name=l35 lab=outp}
T {metal-3 strap from the tank to the mmd and outbuf inputs} 1740 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_m3.sym} 1700 -550 0 0 {name=R3 W=2 L=20 model=res_generic_m3 mult=1}
C {lab_pin.sym} 1700 -580 0 0 {name=l36 lab=ln}
C {lab_pin.sym} 1700 -520 0 0 {name=l37 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=C4 W=5.1 L=5.1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l38 lab=lp}
C {lab_pin.sym} 300 30 0 0 {name=l39 lab=s0p}
T {binary units, a unit is about 52 fF a side} 340 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 150 0 0 {name=C5 W=5.1 L=5.1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 300 120 0 0 {name=l40 lab=ln}
C {lab_pin.sym} 300 180 0 0 {name=l41 lab=s0n}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=M7 L=0.15 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l42 lab=s0p}
C {lab_pin.sym} 280 300 0 0 {name=l43 lab=b0}
C {lab_pin.sym} 320 330 0 0 {name=l44 lab=s0n}
C {lab_pin.sym} 320 300 0 0 {name=l45 lab=VSS}
T {switch, width in step with the units for a bank Q near 40} 360 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 450 0 0 {name=M8 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 420 0 0 {name=l46 lab=VREG}
C {lab_pin.sym} 280 450 0 0 {name=l47 lab=b0}
C {lab_pin.sym} 320 480 0 0 {name=l48 lab=b0n}
C {lab_pin.sym} 320 450 0 0 {name=l49 lab=VREG}
T {inverter from VREG sets the switch nodes to 0 V on and VREG off} 360 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=M9 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l50 lab=b0n}
C {lab_pin.sym} 280 600 0 0 {name=l51 lab=b0}
C {lab_pin.sym} 320 630 0 0 {name=l52 lab=VSS}
C {lab_pin.sym} 320 600 0 0 {name=l53 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 750 0 0 {name=R4 L=50 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 300 720 0 0 {name=l54 lab=s0p}
C {lab_pin.sym} 300 780 0 0 {name=l55 lab=b0n}
C {lab_pin.sym} 280 750 0 0 {name=l56 lab=VSS}
T {46 kOhm, light enough to keep the off-state loss small} 340 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 900 0 0 {name=R5 L=50 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 300 870 0 0 {name=l57 lab=s0n}
C {lab_pin.sym} 300 930 0 0 {name=l58 lab=b0n}
C {lab_pin.sym} 280 900 0 0 {name=l59 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 0 0 0 {name=C6 W=5.1 L=5.1 MF=2 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l60 lab=lp}
C {lab_pin.sym} 900 30 0 0 {name=l61 lab=s1p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 150 0 0 {name=C7 W=5.1 L=5.1 MF=2 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 900 120 0 0 {name=l62 lab=ln}
C {lab_pin.sym} 900 180 0 0 {name=l63 lab=s1n}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=M10 L=0.15 W=20 nf=4 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 270 0 0 {name=l64 lab=s1p}
C {lab_pin.sym} 880 300 0 0 {name=l65 lab=b1}
C {lab_pin.sym} 920 330 0 0 {name=l66 lab=s1n}
C {lab_pin.sym} 920 300 0 0 {name=l67 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 450 0 0 {name=M11 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 420 0 0 {name=l68 lab=VREG}
C {lab_pin.sym} 880 450 0 0 {name=l69 lab=b1}
C {lab_pin.sym} 920 480 0 0 {name=l70 lab=b1n}
C {lab_pin.sym} 920 450 0 0 {name=l71 lab=VREG}
C {sky130_fd_pr/nfet_01v8.sym} 900 600 0 0 {name=M12 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 570 0 0 {name=l72 lab=b1n}
C {lab_pin.sym} 880 600 0 0 {name=l73 lab=b1}
C {lab_pin.sym} 920 630 0 0 {name=l74 lab=VSS}
C {lab_pin.sym} 920 600 0 0 {name=l75 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 750 0 0 {name=R6 L=50 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 900 720 0 0 {name=l76 lab=s1p}
C {lab_pin.sym} 900 780 0 0 {name=l77 lab=b1n}
C {lab_pin.sym} 880 750 0 0 {name=l78 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 900 0 0 {name=R7 L=50 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 900 870 0 0 {name=l79 lab=s1n}
C {lab_pin.sym} 900 930 0 0 {name=l80 lab=b1n}
C {lab_pin.sym} 880 900 0 0 {name=l81 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 0 0 0 {name=C8 W=5.1 L=5.1 MF=4 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 0 {name=l82 lab=lp}
C {lab_pin.sym} 1500 30 0 0 {name=l83 lab=s2p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 150 0 0 {name=C9 W=5.1 L=5.1 MF=4 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1500 120 0 0 {name=l84 lab=ln}
C {lab_pin.sym} 1500 180 0 0 {name=l85 lab=s2n}
C {sky130_fd_pr/nfet_01v8.sym} 1500 300 0 0 {name=M13 L=0.15 W=20 nf=4 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 270 0 0 {name=l86 lab=s2p}
C {lab_pin.sym} 1480 300 0 0 {name=l87 lab=b2}
C {lab_pin.sym} 1520 330 0 0 {name=l88 lab=s2n}
C {lab_pin.sym} 1520 300 0 0 {name=l89 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 450 0 0 {name=M14 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 420 0 0 {name=l90 lab=VREG}
C {lab_pin.sym} 1480 450 0 0 {name=l91 lab=b2}
C {lab_pin.sym} 1520 480 0 0 {name=l92 lab=b2n}
C {lab_pin.sym} 1520 450 0 0 {name=l93 lab=VREG}
C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 0 {name=M15 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 570 0 0 {name=l94 lab=b2n}
C {lab_pin.sym} 1480 600 0 0 {name=l95 lab=b2}
C {lab_pin.sym} 1520 630 0 0 {name=l96 lab=VSS}
C {lab_pin.sym} 1520 600 0 0 {name=l97 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 750 0 0 {name=R8 L=50 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1500 720 0 0 {name=l98 lab=s2p}
C {lab_pin.sym} 1500 780 0 0 {name=l99 lab=b2n}
C {lab_pin.sym} 1480 750 0 0 {name=l100 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 900 0 0 {name=R9 L=50 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1500 870 0 0 {name=l101 lab=s2n}
C {lab_pin.sym} 1500 930 0 0 {name=l102 lab=b2n}
C {lab_pin.sym} 1480 900 0 0 {name=l103 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 0 0 0 {name=C10 W=5.1 L=5.1 MF=8 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 0 {name=l104 lab=lp}
C {lab_pin.sym} 2100 30 0 0 {name=l105 lab=s3p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 150 0 0 {name=C11 W=5.1 L=5.1 MF=8 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2100 120 0 0 {name=l106 lab=ln}
C {lab_pin.sym} 2100 180 0 0 {name=l107 lab=s3n}
C {sky130_fd_pr/nfet_01v8.sym} 2100 300 0 0 {name=M16 L=0.15 W=20 nf=4 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 270 0 0 {name=l108 lab=s3p}
C {lab_pin.sym} 2080 300 0 0 {name=l109 lab=b3}
C {lab_pin.sym} 2120 330 0 0 {name=l110 lab=s3n}
C {lab_pin.sym} 2120 300 0 0 {name=l111 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2100 450 0 0 {name=M17 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 420 0 0 {name=l112 lab=VREG}
C {lab_pin.sym} 2080 450 0 0 {name=l113 lab=b3}
C {lab_pin.sym} 2120 480 0 0 {name=l114 lab=b3n}
C {lab_pin.sym} 2120 450 0 0 {name=l115 lab=VREG}
C {sky130_fd_pr/nfet_01v8.sym} 2100 600 0 0 {name=M18 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 570 0 0 {name=l116 lab=b3n}
C {lab_pin.sym} 2080 600 0 0 {name=l117 lab=b3}
C {lab_pin.sym} 2120 630 0 0 {name=l118 lab=VSS}
C {lab_pin.sym} 2120 600 0 0 {name=l119 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2100 750 0 0 {name=R10 L=50 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2100 720 0 0 {name=l120 lab=s3p}
C {lab_pin.sym} 2100 780 0 0 {name=l121 lab=b3n}
C {lab_pin.sym} 2080 750 0 0 {name=l122 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2100 900 0 0 {name=R11 L=50 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2100 870 0 0 {name=l123 lab=s3n}
C {lab_pin.sym} 2100 930 0 0 {name=l124 lab=b3n}
C {lab_pin.sym} 2080 900 0 0 {name=l125 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -700 0 0 {name=M5 L=0.5 W=95 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -730 0 0 {name=l126 lab=vlo}
C {lab_pin.sym} 1180 -700 0 0 {name=l127 lab=lp}
C {lab_pin.sym} 1220 -670 0 0 {name=l128 lab=vlo}
C {lab_pin.sym} 1220 -700 0 0 {name=l129 lab=VSS}
T {varactor on vlo = 0.6 vtune, step near vtune = 1.1 V} 1260 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -550 0 0 {name=M6 L=0.5 W=95 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -580 0 0 {name=l130 lab=vlo}
C {lab_pin.sym} 1180 -550 0 0 {name=l131 lab=ln}
C {lab_pin.sym} 1220 -520 0 0 {name=l132 lab=vlo}
C {lab_pin.sym} 1220 -550 0 0 {name=l133 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -1000 0 0 {name=M19 L=0.5 W=55 nf=18 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -1030 0 0 {name=l134 lab=vhi}
C {lab_pin.sym} 1180 -1000 0 0 {name=l135 lab=lp}
C {lab_pin.sym} 1220 -970 0 0 {name=l136 lab=vhi}
C {lab_pin.sym} 1220 -1000 0 0 {name=l137 lab=VSS}
T {varactor on vhi = 0.6 vtune + 0.4 VREG, step near vtune = 0.25 V} 1260 -1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -850 0 0 {name=M20 L=0.5 W=55 nf=18 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -880 0 0 {name=l138 lab=vhi}
C {lab_pin.sym} 1180 -850 0 0 {name=l139 lab=ln}
C {lab_pin.sym} 1220 -820 0 0 {name=l140 lab=vhi}
C {lab_pin.sym} 1220 -850 0 0 {name=l141 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -1300 0 0 {name=M21 L=0.5 W=20 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -1330 0 0 {name=l142 lab=vtune}
C {lab_pin.sym} 1180 -1300 0 0 {name=l143 lab=lp}
C {lab_pin.sym} 1220 -1270 0 0 {name=l144 lab=vtune}
C {lab_pin.sym} 1220 -1300 0 0 {name=l145 lab=VSS}
T {varactor on vtune, step near 0.65 V, fills the middle} 1260 -1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -1150 0 0 {name=M22 L=0.5 W=20 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -1180 0 0 {name=l146 lab=vtune}
C {lab_pin.sym} 1180 -1150 0 0 {name=l147 lab=ln}
C {lab_pin.sym} 1220 -1120 0 0 {name=l148 lab=vtune}
C {lab_pin.sym} 1220 -1150 0 0 {name=l149 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2700 -1300 0 0 {name=R12 L=800 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2700 -1330 0 0 {name=l150 lab=vtune}
C {lab_pin.sym} 2700 -1270 0 0 {name=l151 lab=vlo}
C {lab_pin.sym} 2680 -1300 0 0 {name=l152 lab=VSS}
T {0.8 MOhm over 1.2 MOhm, 0.7 uA from vtune at 1.4 V} 2740 -1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2700 -1150 0 0 {name=R13 L=1200 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2700 -1180 0 0 {name=l153 lab=vlo}
C {lab_pin.sym} 2700 -1120 0 0 {name=l154 lab=VSS}
C {lab_pin.sym} 2680 -1150 0 0 {name=l155 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2700 -1000 0 0 {name=R14 L=800 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2700 -1030 0 0 {name=l156 lab=vtune}
C {lab_pin.sym} 2700 -970 0 0 {name=l157 lab=vhi}
C {lab_pin.sym} 2680 -1000 0 0 {name=l158 lab=VSS}
T {0.8 MOhm over 1.2 MOhm to VREG} 2740 -1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2700 -850 0 0 {name=R15 L=1200 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2700 -880 0 0 {name=l159 lab=vhi}
C {lab_pin.sym} 2700 -820 0 0 {name=l160 lab=VREG}
C {lab_pin.sym} 2680 -850 0 0 {name=l161 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3400 -1300 0 0 {name=C12 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 3400 -1330 0 0 {name=l162 lab=vtune}
C {lab_pin.sym} 3400 -1270 0 0 {name=l163 lab=vlo}
T {1.8 pF over 0.8 pF and the varactors' 0.2 to 0.7 pF, so vlo follows vtune at 0.6 above the divider's corner} 3440 -1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3400 -1150 0 0 {name=C13 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 3400 -1180 0 0 {name=l164 lab=vlo}
C {lab_pin.sym} 3400 -1120 0 0 {name=l165 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3400 -1000 0 0 {name=C14 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 3400 -1030 0 0 {name=l166 lab=vtune}
C {lab_pin.sym} 3400 -970 0 0 {name=l167 lab=vhi}
T {the same for vhi} 3440 -1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3400 -850 0 0 {name=C15 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 3400 -880 0 0 {name=l168 lab=vhi}
C {lab_pin.sym} 3400 -820 0 0 {name=l169 lab=VREG}
