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
T {enable inverter} 260 -660 0 0 0.2 0.2 {}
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
T {en low: mirror gate to VDD, every current off} 260 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M4 L=1 W=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 30 0 1 {name=l13 lab=ac}
C {lab_pin.sym} 180 0 0 0 {name=l14 lab=pg}
C {lab_pin.sym} 220 -30 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 220 0 0 1 {name=l16 lab=VDD}
T {core mirror, 2 units of W=2 L=1, 5 uA} 260 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=M5 L=1 W=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 230 0 1 {name=l17 lab=a}
C {lab_pin.sym} 180 200 0 0 {name=l18 lab=pc}
C {lab_pin.sym} 220 170 0 1 {name=l19 lab=ac}
C {lab_pin.sym} 220 200 0 1 {name=l20 lab=VDD}
T {cascode, keeps I0 flat against VDD} 260 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=M6 L=1 W=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 430 0 1 {name=l21 lab=bc}
C {lab_pin.sym} 180 400 0 0 {name=l22 lab=pg}
C {lab_pin.sym} 220 370 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 220 400 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 600 0 0 {name=M7 L=1 W=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 630 0 1 {name=l25 lab=b}
C {lab_pin.sym} 180 600 0 0 {name=l26 lab=pc}
C {lab_pin.sym} 220 570 0 1 {name=l27 lab=bc}
C {lab_pin.sym} 220 600 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/pnp_05v5.sym} 200 800 0 0 {name=Q1 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 220 770 0 1 {name=l29 lab=a}
C {lab_pin.sym} 180 800 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 220 830 0 1 {name=l31 lab=VSS}
T {unit PNP} 260 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 200 1000 0 0 {name=Q2a model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 220 970 0 1 {name=l301 lab=c}
C {lab_pin.sym} 180 1000 0 0 {name=l302 lab=VSS}
C {lab_pin.sym} 220 1030 0 1 {name=l303 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 620 1000 0 0 {name=Q2b model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 640 970 0 1 {name=l304 lab=c}
C {lab_pin.sym} 600 1000 0 0 {name=l305 lab=VSS}
C {lab_pin.sym} 640 1030 0 1 {name=l306 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 1040 1000 0 0 {name=Q2c model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1060 970 0 1 {name=l307 lab=c}
C {lab_pin.sym} 1020 1000 0 0 {name=l308 lab=VSS}
C {lab_pin.sym} 1060 1030 0 1 {name=l309 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 1460 1000 0 0 {name=Q2d model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1480 970 0 1 {name=l310 lab=c}
C {lab_pin.sym} 1440 1000 0 0 {name=l311 lab=VSS}
C {lab_pin.sym} 1480 1030 0 1 {name=l312 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 200 1200 0 0 {name=Q2e model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 220 1170 0 1 {name=l313 lab=c}
C {lab_pin.sym} 180 1200 0 0 {name=l314 lab=VSS}
C {lab_pin.sym} 220 1230 0 1 {name=l315 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 620 1200 0 0 {name=Q2f model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 640 1170 0 1 {name=l316 lab=c}
C {lab_pin.sym} 600 1200 0 0 {name=l317 lab=VSS}
C {lab_pin.sym} 640 1230 0 1 {name=l318 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 1040 1200 0 0 {name=Q2g model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1060 1170 0 1 {name=l319 lab=c}
C {lab_pin.sym} 1020 1200 0 0 {name=l320 lab=VSS}
C {lab_pin.sym} 1060 1230 0 1 {name=l321 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 1460 1200 0 0 {name=Q2h model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1480 1170 0 1 {name=l322 lab=c}
C {lab_pin.sym} 1440 1200 0 0 {name=l323 lab=VSS}
C {lab_pin.sym} 1480 1230 0 1 {name=l324 lab=VSS}
T {Q2a to Q2h: area 8 as eight unit PNPs, each its own instance, VT ln 8 = 54 mV at 27 C} 180 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 620 -400 0 0 {name=R1 W=1 L=79.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 620 -430 0 1 {name=l35 lab=b}
C {lab_pin.sym} 620 -370 0 1 {name=l36 lab=c}
C {lab_pin.sym} 600 -400 0 0 {name=l37 lab=VSS}
T {R1 26 kOhm, dVbe/R1 = 2.1 uA} 680 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 620 -200 0 0 {name=R2 W=1 L=237.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 620 -230 0 1 {name=l38 lab=a}
C {lab_pin.sym} 620 -170 0 1 {name=l39 lab=a2}
C {lab_pin.sym} 600 -200 0 0 {name=l40 lab=VSS}
T {R2 = 10 R1 in total, flat I R over temperature} 680 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 620 0 0 0 {name=R3 W=1 L=555.1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 620 -30 0 1 {name=l41 lab=a2}
C {lab_pin.sym} 620 30 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 600 0 0 0 {name=l43 lab=VSS}
T {tap at 0.7 of R2 keeps the pair and its tail in saturation from -40 to 125 C} 680 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 620 200 0 0 {name=R4 W=1 L=237.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 620 170 0 1 {name=l44 lab=b}
C {lab_pin.sym} 620 230 0 1 {name=l45 lab=b2}
C {lab_pin.sym} 600 200 0 0 {name=l46 lab=VSS}
T {equal to R2} 680 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 620 400 0 0 {name=R5 W=1 L=555.1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 620 370 0 1 {name=l47 lab=b2}
C {lab_pin.sym} 620 430 0 1 {name=l48 lab=VSS}
C {lab_pin.sym} 600 400 0 0 {name=l49 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 620 600 0 0 {name=M8 L=1 W=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 630 0 1 {name=l50 lab=t}
C {lab_pin.sym} 600 600 0 0 {name=l51 lab=pg}
C {lab_pin.sym} 640 570 0 1 {name=l52 lab=VDD}
C {lab_pin.sym} 640 600 0 1 {name=l53 lab=VDD}
T {amplifier tail, 5 uA} 680 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 800 0 0 {name=M9 L=4 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 640 830 0 1 {name=l54 lab=o1}
C {lab_pin.sym} 600 800 0 0 {name=l55 lab=a2}
C {lab_pin.sym} 640 770 0 1 {name=l56 lab=t}
C {lab_pin.sym} 640 800 0 1 {name=l57 lab=VDD}
T {LVT pair, wide for weak inversion at 2.5 uA} 680 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 -600 0 0 {name=M10 L=4 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 -570 0 1 {name=l58 lab=g2}
C {lab_pin.sym} 1020 -600 0 0 {name=l59 lab=b2}
C {lab_pin.sym} 1060 -630 0 1 {name=l60 lab=t}
C {lab_pin.sym} 1060 -600 0 1 {name=l61 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -400 0 0 {name=M11 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 -430 0 1 {name=l62 lab=o1}
C {lab_pin.sym} 1020 -400 0 0 {name=l63 lab=o1}
C {lab_pin.sym} 1060 -370 0 1 {name=l64 lab=n1}
C {lab_pin.sym} 1060 -400 0 1 {name=l65 lab=VSS}
T {load, Vgs matched to M15 by W/L per uA} 1100 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -200 0 0 {name=M12 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 -230 0 1 {name=l66 lab=g2}
C {lab_pin.sym} 1020 -200 0 0 {name=l67 lab=o1}
C {lab_pin.sym} 1060 -170 0 1 {name=l68 lab=n1}
C {lab_pin.sym} 1060 -200 0 1 {name=l69 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=M13 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l70 lab=n1}
C {lab_pin.sym} 1020 0 0 0 {name=l71 lab=en}
C {lab_pin.sym} 1060 30 0 1 {name=l72 lab=VSS}
C {lab_pin.sym} 1060 0 0 1 {name=l73 lab=VSS}
T {opens the load while disabled, else M3 feeds it through the pair} 1100 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 200 0 0 {name=C1 model=cap_mim_m3_1 W=36 L=36 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 170 0 1 {name=l74 lab=g2}
C {lab_pin.sym} 1040 230 0 1 {name=l75 lab=VSS}
T {dominant pole, 2.6 pF: 56 to 71 degrees, UGF 1 to 2.8 MHz} 1100 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 400 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 370 0 1 {name=l76 lab=g2}
C {lab_pin.sym} 1020 400 0 0 {name=l77 lab=enb}
C {lab_pin.sym} 1060 430 0 1 {name=l78 lab=VSS}
C {lab_pin.sym} 1060 400 0 1 {name=l79 lab=VSS}
T {holds g2 low while disabled} 1100 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 600 0 0 {name=M15 L=4 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 570 0 1 {name=l80 lab=pg}
C {lab_pin.sym} 1020 600 0 0 {name=l81 lab=g2}
C {lab_pin.sym} 1060 630 0 1 {name=l82 lab=VSS}
C {lab_pin.sym} 1060 600 0 1 {name=l83 lab=VSS}
T {drives the mirror diode, 10 uA} 1100 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 800 0 0 {name=M16 L=1 W=2 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 830 0 1 {name=l84 lab=pg}
C {lab_pin.sym} 1020 800 0 0 {name=l85 lab=pg}
C {lab_pin.sym} 1060 770 0 1 {name=l86 lab=VDD}
C {lab_pin.sym} 1060 800 0 1 {name=l87 lab=VDD}
T {diode of the mirror: pg stays VDD-referenced, so the amplifier offset does not move with VDD} 1100 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 -600 0 0 {name=M17 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 -630 0 1 {name=l88 lab=pc}
C {lab_pin.sym} 1440 -600 0 0 {name=l89 lab=g2}
C {lab_pin.sym} 1480 -570 0 1 {name=l90 lab=VSS}
C {lab_pin.sym} 1480 -600 0 1 {name=l91 lab=VSS}
T {2.5 uA} 1520 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 -400 0 0 {name=M18 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 -370 0 1 {name=l92 lab=pc}
C {lab_pin.sym} 1440 -400 0 0 {name=l93 lab=pc}
C {lab_pin.sym} 1480 -430 0 1 {name=l94 lab=VDD}
C {lab_pin.sym} 1480 -400 0 1 {name=l95 lab=VDD}
T {narrow diode sets pc 0.26 to 0.48 V below pg} 1520 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 -200 0 0 {name=M19 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 -170 0 1 {name=l96 lab=x}
C {lab_pin.sym} 1440 -200 0 0 {name=l97 lab=enb}
C {lab_pin.sym} 1480 -230 0 1 {name=l98 lab=VDD}
C {lab_pin.sym} 1480 -200 0 1 {name=l99 lab=VDD}
T {weak pull-up} 1520 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1460 0 0 0 {name=M20 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1480 -30 0 1 {name=l100 lab=x}
C {lab_pin.sym} 1440 0 0 0 {name=l101 lab=vref}
C {lab_pin.sym} 1480 30 0 1 {name=l102 lab=VSS}
C {lab_pin.sym} 1480 0 0 1 {name=l103 lab=VSS}
T {LVT sense releases the start-up once vref passes about 0.35 V} 1520 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 200 0 0 {name=M21 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 170 0 1 {name=l104 lab=x}
C {lab_pin.sym} 1440 200 0 0 {name=l105 lab=enb}
C {lab_pin.sym} 1480 230 0 1 {name=l106 lab=VSS}
C {lab_pin.sym} 1480 200 0 1 {name=l107 lab=VSS}
T {holds the start-up off while disabled} 1520 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 400 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 370 0 1 {name=l108 lab=xb}
C {lab_pin.sym} 1440 400 0 0 {name=l109 lab=x}
C {lab_pin.sym} 1480 430 0 1 {name=l110 lab=VSS}
C {lab_pin.sym} 1480 400 0 1 {name=l111 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1460 600 0 0 {name=M23 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 630 0 1 {name=l112 lab=xb}
C {lab_pin.sym} 1440 600 0 0 {name=l113 lab=x}
C {lab_pin.sym} 1480 570 0 1 {name=l114 lab=VDD}
C {lab_pin.sym} 1480 600 0 1 {name=l115 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1460 800 0 0 {name=M24 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 830 0 1 {name=l116 lab=g2}
C {lab_pin.sym} 1440 800 0 0 {name=l117 lab=xb}
C {lab_pin.sym} 1480 770 0 1 {name=l118 lab=VDD}
C {lab_pin.sym} 1480 800 0 1 {name=l119 lab=VDD}
T {charges g2 until the core runs} 1520 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 -600 0 0 {name=M25 L=1 W=2 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 -570 0 1 {name=l120 lab=rc}
C {lab_pin.sym} 1860 -600 0 0 {name=l121 lab=pg}
C {lab_pin.sym} 1900 -630 0 1 {name=l122 lab=VDD}
C {lab_pin.sym} 1900 -600 0 1 {name=l123 lab=VDD}
T {8 I0 (38 uA) into R6 gives vref 0.655 V} 1940 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 -400 0 0 {name=M26 L=1 W=2 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 -370 0 1 {name=l124 lab=vref}
C {lab_pin.sym} 1860 -400 0 0 {name=l125 lab=pc}
C {lab_pin.sym} 1900 -430 0 1 {name=l126 lab=rc}
C {lab_pin.sym} 1900 -400 0 1 {name=l127 lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 1880 -200 0 0 {name=R6 W=1 L=51.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1880 -230 0 1 {name=l128 lab=vref}
C {lab_pin.sym} 1880 -170 0 1 {name=l129 lab=VSS}
C {lab_pin.sym} 1860 -200 0 0 {name=l130 lab=VSS}
T {R6 17 kOhm: with the regulator's C1 on vref while it is disabled, 0.17 us, so C1 is charged before en_reg} 1940 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 0 0 0 {name=M27 L=1 W=2 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 30 0 1 {name=l131 lab=mc}
C {lab_pin.sym} 1860 0 0 0 {name=l132 lab=pg}
C {lab_pin.sym} 1900 -30 0 1 {name=l133 lab=VDD}
C {lab_pin.sym} 1900 0 0 1 {name=l134 lab=VDD}
T {10 uA into R7 gives vmid 0.90 V from a 94 kOhm source} 1940 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 200 0 0 {name=M28 L=1 W=2 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 230 0 1 {name=l135 lab=vmid}
C {lab_pin.sym} 1860 200 0 0 {name=l136 lab=pc}
C {lab_pin.sym} 1900 170 0 1 {name=l137 lab=mc}
C {lab_pin.sym} 1900 200 0 1 {name=l138 lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 1880 400 0 0 {name=R7 W=1 L=288 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1880 370 0 1 {name=l139 lab=vmid}
C {lab_pin.sym} 1880 430 0 1 {name=l140 lab=VSS}
C {lab_pin.sym} 1860 400 0 0 {name=l141 lab=VSS}
T {R7 94 kOhm} 1940 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 600 0 0 {name=M29 L=1 W=2 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 630 0 1 {name=l142 lab=ib_cp}
C {lab_pin.sym} 1860 600 0 0 {name=l143 lab=pg}
C {lab_pin.sym} 1900 570 0 1 {name=l144 lab=VDD}
C {lab_pin.sym} 1900 600 0 1 {name=l145 lab=VDD}
T {20 uA} 1940 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 800 0 0 {name=M30 L=1 W=2 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 830 0 1 {name=l146 lab=ib_pfd}
C {lab_pin.sym} 1860 800 0 0 {name=l147 lab=pg}
C {lab_pin.sym} 1900 770 0 1 {name=l148 lab=VDD}
C {lab_pin.sym} 1900 800 0 1 {name=l149 lab=VDD}
T {20 uA} 1940 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -600 0 0 {name=M31 L=1 W=2 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 -570 0 1 {name=l150 lab=ib_mmd}
C {lab_pin.sym} 2280 -600 0 0 {name=l151 lab=pg}
C {lab_pin.sym} 2320 -630 0 1 {name=l152 lab=VDD}
C {lab_pin.sym} 2320 -600 0 1 {name=l153 lab=VDD}
T {20 uA} 2360 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -400 0 0 {name=M32 L=1 W=2 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 -370 0 1 {name=l154 lab=ib_outbuf}
C {lab_pin.sym} 2280 -400 0 0 {name=l155 lab=pg}
C {lab_pin.sym} 2320 -430 0 1 {name=l156 lab=VDD}
C {lab_pin.sym} 2320 -400 0 1 {name=l157 lab=VDD}
T {20 uA} 2360 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -200 0 0 {name=M33 L=1 W=2 nf=1 mult=20 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 -170 0 1 {name=l158 lab=ib_vco}
C {lab_pin.sym} 2280 -200 0 0 {name=l159 lab=pg}
C {lab_pin.sym} 2320 -230 0 1 {name=l160 lab=VDD}
C {lab_pin.sym} 2320 -200 0 1 {name=l161 lab=VDD}
T {50 uA} 2360 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 0 0 0 {name=M34 L=1 W=2 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 30 0 1 {name=l162 lab=ib_ldo}
C {lab_pin.sym} 2280 0 0 0 {name=l163 lab=pg}
C {lab_pin.sym} 2320 -30 0 1 {name=l164 lab=VDD}
C {lab_pin.sym} 2320 0 0 1 {name=l165 lab=VDD}
T {10 uA} 2360 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 200 0 0 {name=M35 L=1 W=2 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 230 0 1 {name=l166 lab=ib_lockwin}
C {lab_pin.sym} 2280 200 0 0 {name=l167 lab=pg}
C {lab_pin.sym} 2320 170 0 1 {name=l168 lab=VDD}
C {lab_pin.sym} 2320 200 0 1 {name=l169 lab=VDD}
T {10 uA} 2360 140 0 0 0.2 0.2 {}
