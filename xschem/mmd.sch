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
C {ipin.sym} 40 -240 0 0 {name=p5 lab=p3}
C {ipin.sym} 40 -200 0 0 {name=p6 lab=p2}
C {ipin.sym} 40 -160 0 0 {name=p7 lab=p1}
C {ipin.sym} 40 -120 0 0 {name=p8 lab=p0}
C {ipin.sym} 40 -80 0 0 {name=p9 lab=pext}
C {ipin.sym} 40 -40 0 0 {name=p10 lab=rstn}
C {ipin.sym} 40 0 0 0 {name=p11 lab=ib}
C {opin.sym} 40 40 0 0 {name=p12 lab=out}
T {N = 16 + 8 p3 + 4 p2 + 2 p1 + p0, or 8 + 4 p2 + 2 p1 + p0 with pext} 40 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 300 0 0 {name=R1 W=0.35 L=12 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 270 0 1 {name=l1 lab=ib}
C {lab_pin.sym} 200 330 0 1 {name=l2 lab=nb}
C {lab_pin.sym} 180 300 0 0 {name=l3 lab=VSS}
T {ib x R sets the clock bias about 0.3 V above the diode} 250 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 300 0 0 {name=M1 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 270 0 1 {name=l4 lab=nb}
C {lab_pin.sym} 600 300 0 0 {name=l5 lab=nb}
C {lab_pin.sym} 640 330 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 640 300 0 1 {name=l7 lab=VSS}
T {ib diode, unit of every tail} 710 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 300 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 270 0 1 {name=l8 lab=nb}
C {lab_pin.sym} 1040 330 0 1 {name=l9 lab=VSS}
T {quiet tail gate line} 1090 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 300 0 0 {name=C2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1460 270 0 1 {name=l10 lab=ib}
C {lab_pin.sym} 1460 330 0 1 {name=l11 lab=VSS}
T {quiet clock bias} 1510 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1880 300 0 0 {name=C3 model=cap_mim_m3_1 W=4.5 L=4.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1880 270 0 1 {name=l12 lab=inp}
C {lab_pin.sym} 1880 330 0 1 {name=l13 lab=ckp}
T {AC coupling, most of the tank swing reaches the clock gates} 1930 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 560 0 0 {name=C4 model=cap_mim_m3_1 W=4.5 L=4.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 530 0 1 {name=l14 lab=inn}
C {lab_pin.sym} 200 590 0 1 {name=l15 lab=ckn}
C {sky130_fd_pr/res_high_po.sym} 620 560 0 0 {name=R2 W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 620 530 0 1 {name=l16 lab=ckp}
C {lab_pin.sym} 620 590 0 1 {name=l17 lab=ib}
C {lab_pin.sym} 600 560 0 0 {name=l18 lab=VSS}
T {bias feed, high against the 1 kOhm of C3 at 2.5 GHz} 670 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1040 560 0 0 {name=R3 W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 530 0 1 {name=l19 lab=ckn}
C {lab_pin.sym} 1040 590 0 1 {name=l20 lab=ib}
C {lab_pin.sym} 1020 560 0 0 {name=l21 lab=VSS}
C {mmd/mmd_cml_cell.sym} 1460 560 0 0 {name=x1}
C {lab_pin.sym} 1610 520 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} 1610 540 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1310 520 0 0 {name=l24 lab=ckp}
C {lab_pin.sym} 1310 540 0 0 {name=l25 lab=ckn}
C {lab_pin.sym} 1310 560 0 0 {name=l26 lab=m1p}
C {lab_pin.sym} 1310 580 0 0 {name=l27 lab=m1n}
C {lab_pin.sym} 1310 600 0 0 {name=l28 lab=nb}
C {lab_pin.sym} 1610 560 0 1 {name=l29 lab=q1p}
C {lab_pin.sym} 1610 580 0 1 {name=l30 lab=q1n}
T {first 2/3 cell at the input rate} 1400 610 0 0 0.2 0.2 {}
C {mmd/mmd_cml2cmos.sym} 1880 560 0 0 {name=x2}
C {lab_pin.sym} 2030 540 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 2030 560 0 1 {name=l32 lab=VSS}
C {lab_pin.sym} 1730 540 0 0 {name=l33 lab=q1p}
C {lab_pin.sym} 1730 560 0 0 {name=l34 lab=q1n}
C {lab_pin.sym} 1730 580 0 0 {name=l35 lab=nb}
C {lab_pin.sym} 2030 580 0 1 {name=l36 lab=c1}
C {sky130_fd_pr/pfet_01v8.sym} 200 820 0 0 {name=M2 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 790 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 180 820 0 0 {name=l38 lab=c1}
C {lab_pin.sym} 220 850 0 1 {name=l39 lab=ck2}
C {lab_pin.sym} 220 820 0 1 {name=l40 lab=VDD}
T {ck2 = q1 or rst: held high in reset} 290 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 820 0 0 {name=M3 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 790 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 600 820 0 0 {name=l42 lab=rstn}
C {lab_pin.sym} 640 850 0 1 {name=l43 lab=ck2}
C {lab_pin.sym} 640 820 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1040 820 0 0 {name=M4 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 790 0 1 {name=l45 lab=ck2}
C {lab_pin.sym} 1020 820 0 0 {name=l46 lab=c1}
C {lab_pin.sym} 1060 850 0 1 {name=l47 lab=k1}
C {lab_pin.sym} 1060 820 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1460 820 0 0 {name=M5 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 790 0 1 {name=l49 lab=k1}
C {lab_pin.sym} 1440 820 0 0 {name=l50 lab=rstn}
C {lab_pin.sym} 1480 850 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 1480 820 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1880 820 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 790 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 1860 820 0 0 {name=l54 lab=rstn}
C {lab_pin.sym} 1900 850 0 1 {name=l55 lab=rst}
C {lab_pin.sym} 1900 820 0 1 {name=l56 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 1080 0 0 {name=M7 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1050 0 1 {name=l57 lab=rst}
C {lab_pin.sym} 180 1080 0 0 {name=l58 lab=rstn}
C {lab_pin.sym} 220 1110 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 220 1080 0 1 {name=l60 lab=VSS}
C {mmd/mmd_cell2.sym} 620 1080 0 0 {name=x3}
C {lab_pin.sym} 770 1020 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 770 1040 0 1 {name=l62 lab=VSS}
C {lab_pin.sym} 470 1020 0 0 {name=l63 lab=ck2}
C {lab_pin.sym} 470 1040 0 0 {name=l64 lab=e3b}
C {lab_pin.sym} 470 1060 0 0 {name=l65 lab=p1l}
C {lab_pin.sym} 470 1080 0 0 {name=l66 lab=p0l}
C {lab_pin.sym} 470 1100 0 0 {name=l67 lab=rst}
C {lab_pin.sym} 470 1120 0 0 {name=l68 lab=rstn}
C {lab_pin.sym} 770 1060 0 1 {name=l69 lab=q2}
C {lab_pin.sym} 770 1080 0 1 {name=l70 lab=ck3}
C {lab_pin.sym} 770 1100 0 1 {name=l71 lab=e2}
C {lab_pin.sym} 770 1120 0 1 {name=l72 lab=m1p}
C {lab_pin.sym} 770 1140 0 1 {name=l73 lab=m1n}
T {second cell, clocked by q1} 560 1130 0 0 0.2 0.2 {}
C {mmd/mmd_cell3.sym} 1040 1080 0 0 {name=x4}
C {lab_pin.sym} 1190 1030 0 1 {name=l74 lab=VDD}
C {lab_pin.sym} 1190 1050 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 890 1030 0 0 {name=l76 lab=ck3}
C {lab_pin.sym} 890 1050 0 0 {name=l77 lab=e4}
C {lab_pin.sym} 890 1070 0 0 {name=l78 lab=pext}
C {lab_pin.sym} 890 1090 0 0 {name=l79 lab=p2lb}
C {lab_pin.sym} 890 1110 0 0 {name=l80 lab=rst}
C {lab_pin.sym} 890 1130 0 0 {name=l81 lab=rstn}
C {lab_pin.sym} 1190 1070 0 1 {name=l82 lab=q3}
C {lab_pin.sym} 1190 1090 0 1 {name=l83 lab=ck4}
C {lab_pin.sym} 1190 1110 0 1 {name=l84 lab=e3b}
T {third cell, clocked when q2 falls} 980 1130 0 0 0.2 0.2 {}
C {mmd/mmd_cell4.sym} 1460 1080 0 0 {name=x5}
C {lab_pin.sym} 1610 1040 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 1610 1060 0 1 {name=l86 lab=VSS}
C {lab_pin.sym} 1310 1040 0 0 {name=l87 lab=ck4}
C {lab_pin.sym} 1310 1060 0 0 {name=l88 lab=pext}
C {lab_pin.sym} 1310 1080 0 0 {name=l89 lab=p3}
C {lab_pin.sym} 1310 1100 0 0 {name=l90 lab=rst}
C {lab_pin.sym} 1310 1120 0 0 {name=l91 lab=rstn}
C {lab_pin.sym} 1610 1080 0 1 {name=l92 lab=e4}
T {fourth cell, clocked when q3 falls; reads p3 on the edge that raises e4} 1400 1130 0 0 0.2 0.2 {}
C {mmd/mmd_latch.sym} 1880 1080 0 0 {name=x6}
C {lab_pin.sym} 2030 1050 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} 2030 1070 0 1 {name=l94 lab=VSS}
C {lab_pin.sym} 1730 1050 0 0 {name=l95 lab=p1}
C {lab_pin.sym} 1730 1070 0 0 {name=l96 lab=e2}
C {lab_pin.sym} 1730 1090 0 0 {name=l97 lab=e2b}
C {lab_pin.sym} 2030 1090 0 1 {name=l98 lab=p1l}
C {lab_pin.sym} 2030 1110 0 1 {name=l99 lab=p1lb}
T {p1 and p0 are taken while mod2 is high, which reset holds high} 1820 1130 0 0 0.2 0.2 {}
C {mmd/mmd_latch.sym} 200 1340 0 0 {name=x7}
C {lab_pin.sym} 350 1310 0 1 {name=l100 lab=VDD}
C {lab_pin.sym} 350 1330 0 1 {name=l101 lab=VSS}
C {lab_pin.sym} 50 1310 0 0 {name=l102 lab=p0}
C {lab_pin.sym} 50 1330 0 0 {name=l103 lab=e2}
C {lab_pin.sym} 50 1350 0 0 {name=l104 lab=e2b}
C {lab_pin.sym} 350 1350 0 1 {name=l105 lab=p0l}
C {lab_pin.sym} 350 1370 0 1 {name=l106 lab=p0lb}
C {mmd/mmd_latch_r.sym} 620 1340 0 0 {name=x8}
C {lab_pin.sym} 770 1300 0 1 {name=l107 lab=VDD}
C {lab_pin.sym} 770 1320 0 1 {name=l108 lab=VSS}
C {lab_pin.sym} 470 1300 0 0 {name=l109 lab=p2}
C {lab_pin.sym} 470 1320 0 0 {name=l110 lab=e3}
C {lab_pin.sym} 470 1340 0 0 {name=l111 lab=e3b}
C {lab_pin.sym} 470 1360 0 0 {name=l112 lab=rst}
C {lab_pin.sym} 470 1380 0 0 {name=l113 lab=rstn}
C {lab_pin.sym} 770 1340 0 1 {name=l114 lab=p2l}
C {lab_pin.sym} 770 1360 0 1 {name=l115 lab=p2lb}
T {p2 is taken while mod3 is high} 560 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1340 0 0 {name=M26 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1310 0 1 {name=l116 lab=VDD}
C {lab_pin.sym} 1020 1340 0 0 {name=l117 lab=e2}
C {lab_pin.sym} 1060 1370 0 1 {name=l118 lab=e2b}
C {lab_pin.sym} 1060 1340 0 1 {name=l119 lab=VDD}
T {latch gate complements} 1130 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 1340 0 0 {name=M27 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 1310 0 1 {name=l120 lab=e2b}
C {lab_pin.sym} 1440 1340 0 0 {name=l121 lab=e2}
C {lab_pin.sym} 1480 1370 0 1 {name=l122 lab=VSS}
C {lab_pin.sym} 1480 1340 0 1 {name=l123 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1880 1340 0 0 {name=M28 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 1310 0 1 {name=l124 lab=VDD}
C {lab_pin.sym} 1860 1340 0 0 {name=l125 lab=e3b}
C {lab_pin.sym} 1900 1370 0 1 {name=l126 lab=e3}
C {lab_pin.sym} 1900 1340 0 1 {name=l127 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 1600 0 0 {name=M29 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1570 0 1 {name=l128 lab=e3}
C {lab_pin.sym} 180 1600 0 0 {name=l129 lab=e3b}
C {lab_pin.sym} 220 1630 0 1 {name=l130 lab=VSS}
C {lab_pin.sym} 220 1600 0 1 {name=l131 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 620 1600 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 1570 0 1 {name=l132 lab=VDD}
C {lab_pin.sym} 600 1600 0 0 {name=l133 lab=mk}
C {lab_pin.sym} 640 1630 0 1 {name=l134 lab=mkb}
C {lab_pin.sym} 640 1600 0 1 {name=l135 lab=VDD}
T {mask: hides the mod4 pulse that reset leaves} 710 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1600 0 0 {name=M9 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1570 0 1 {name=l136 lab=mkb}
C {lab_pin.sym} 1020 1600 0 0 {name=l137 lab=mk}
C {lab_pin.sym} 1060 1630 0 1 {name=l138 lab=VSS}
C {lab_pin.sym} 1060 1600 0 1 {name=l139 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1460 1600 0 0 {name=M10 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 1570 0 1 {name=l140 lab=VDD}
C {lab_pin.sym} 1440 1600 0 0 {name=l141 lab=mkb}
C {lab_pin.sym} 1480 1630 0 1 {name=l142 lab=mk}
C {lab_pin.sym} 1480 1600 0 1 {name=l143 lab=VDD}
T {weak keeper} 1550 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 1600 0 0 {name=M11 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 1570 0 1 {name=l144 lab=mk}
C {lab_pin.sym} 1860 1600 0 0 {name=l145 lab=mkb}
C {lab_pin.sym} 1900 1630 0 1 {name=l146 lab=VSS}
C {lab_pin.sym} 1900 1600 0 1 {name=l147 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 1860 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1830 0 1 {name=l148 lab=mk}
C {lab_pin.sym} 180 1860 0 0 {name=l149 lab=rst}
C {lab_pin.sym} 220 1890 0 1 {name=l150 lab=VSS}
C {lab_pin.sym} 220 1860 0 1 {name=l151 lab=VSS}
T {cleared in reset} 290 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 1860 0 0 {name=M13 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 1830 0 1 {name=l152 lab=VDD}
C {lab_pin.sym} 600 1860 0 0 {name=l153 lab=e4}
C {lab_pin.sym} 640 1890 0 1 {name=l154 lab=mk}
C {lab_pin.sym} 640 1860 0 1 {name=l155 lab=VDD}
T {set once mod4 falls} 710 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1860 0 0 {name=M14 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1830 0 1 {name=l156 lab=VDD}
C {lab_pin.sym} 1020 1860 0 0 {name=l157 lab=e4}
C {lab_pin.sym} 1060 1890 0 1 {name=l158 lab=o1}
C {lab_pin.sym} 1060 1860 0 1 {name=l159 lab=VDD}
T {o1 = not (mod4 and mask open)} 1130 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 1860 0 0 {name=M15 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 1830 0 1 {name=l160 lab=VDD}
C {lab_pin.sym} 1440 1860 0 0 {name=l161 lab=mk}
C {lab_pin.sym} 1480 1890 0 1 {name=l162 lab=o1}
C {lab_pin.sym} 1480 1860 0 1 {name=l163 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1880 1860 0 0 {name=M16 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 1830 0 1 {name=l164 lab=o1}
C {lab_pin.sym} 1860 1860 0 0 {name=l165 lab=e4}
C {lab_pin.sym} 1900 1890 0 1 {name=l166 lab=k2}
C {lab_pin.sym} 1900 1860 0 1 {name=l167 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 2120 0 0 {name=M17 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2090 0 1 {name=l168 lab=k2}
C {lab_pin.sym} 180 2120 0 0 {name=l169 lab=mk}
C {lab_pin.sym} 220 2150 0 1 {name=l170 lab=VSS}
C {lab_pin.sym} 220 2120 0 1 {name=l171 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 620 2120 0 0 {name=M18 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 2090 0 1 {name=l172 lab=VDD}
C {lab_pin.sym} 600 2120 0 0 {name=l173 lab=pext}
C {lab_pin.sym} 640 2150 0 1 {name=l174 lab=pextb}
C {lab_pin.sym} 640 2120 0 1 {name=l175 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1040 2120 0 0 {name=M19 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 2090 0 1 {name=l176 lab=pextb}
C {lab_pin.sym} 1020 2120 0 0 {name=l177 lab=pext}
C {lab_pin.sym} 1060 2150 0 1 {name=l178 lab=VSS}
C {lab_pin.sym} 1060 2120 0 1 {name=l179 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1460 2120 0 0 {name=M20 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 2090 0 1 {name=l180 lab=VDD}
C {lab_pin.sym} 1440 2120 0 0 {name=l181 lab=o1}
C {lab_pin.sym} 1480 2150 0 1 {name=l182 lab=out}
C {lab_pin.sym} 1480 2120 0 1 {name=l183 lab=VDD}
T {out = not (o1 and (not pext or not mod3)): mod3 with pext, else mod4} 1550 2110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 2120 0 0 {name=M21 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 2090 0 1 {name=l184 lab=VDD}
C {lab_pin.sym} 1860 2120 0 0 {name=l185 lab=pextb}
C {lab_pin.sym} 1900 2150 0 1 {name=l186 lab=k3}
C {lab_pin.sym} 1900 2120 0 1 {name=l187 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 2380 0 0 {name=M22 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2350 0 1 {name=l188 lab=k3}
C {lab_pin.sym} 180 2380 0 0 {name=l189 lab=e3b}
C {lab_pin.sym} 220 2410 0 1 {name=l190 lab=out}
C {lab_pin.sym} 220 2380 0 1 {name=l191 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 620 2380 0 0 {name=M23 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 2350 0 1 {name=l192 lab=out}
C {lab_pin.sym} 600 2380 0 0 {name=l193 lab=o1}
C {lab_pin.sym} 640 2410 0 1 {name=l194 lab=k4}
C {lab_pin.sym} 640 2380 0 1 {name=l195 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 2380 0 0 {name=M24 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 2350 0 1 {name=l196 lab=k4}
C {lab_pin.sym} 1020 2380 0 0 {name=l197 lab=pextb}
C {lab_pin.sym} 1060 2410 0 1 {name=l198 lab=VSS}
C {lab_pin.sym} 1060 2380 0 1 {name=l199 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1460 2380 0 0 {name=M25 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 2350 0 1 {name=l200 lab=k4}
C {lab_pin.sym} 1440 2380 0 0 {name=l201 lab=e3b}
C {lab_pin.sym} 1480 2410 0 1 {name=l202 lab=VSS}
C {lab_pin.sym} 1480 2380 0 1 {name=l203 lab=VSS}
