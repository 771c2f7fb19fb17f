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
T {N = 16 + 8 p3 + 4 p2 + 2 p1 + p0, or 8 + 4 p2 + 2 p1 + p0 with pext; p is retimed on the falling edge of mod2} 40 -560 0 0 0.2 0.2 {}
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
T {with C5 and the gates, halves the tank swing} 1930 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 560 0 0 {name=C4 model=cap_mim_m3_1 W=4.5 L=4.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 530 0 1 {name=l14 lab=inn}
C {lab_pin.sym} 200 590 0 1 {name=l15 lab=ckn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 560 0 0 {name=C5 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 620 530 0 1 {name=l16 lab=ckp}
C {lab_pin.sym} 620 590 0 1 {name=l17 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 560 0 0 {name=C6 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 530 0 1 {name=l18 lab=ckn}
C {lab_pin.sym} 1040 590 0 1 {name=l19 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1460 560 0 0 {name=R2 W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1460 530 0 1 {name=l20 lab=ckp}
C {lab_pin.sym} 1460 590 0 1 {name=l21 lab=ib}
C {lab_pin.sym} 1440 560 0 0 {name=l22 lab=VSS}
T {bias feed, high against the 1 kOhm of C3 at 2.5 GHz} 1510 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1880 560 0 0 {name=R3 W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1880 530 0 1 {name=l23 lab=ckn}
C {lab_pin.sym} 1880 590 0 1 {name=l24 lab=ib}
C {lab_pin.sym} 1860 560 0 0 {name=l25 lab=VSS}
C {mmd/mmd_cml_cell.sym} 200 820 0 0 {name=x1}
C {lab_pin.sym} 350 780 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} 350 800 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 50 780 0 0 {name=l28 lab=ckp}
C {lab_pin.sym} 50 800 0 0 {name=l29 lab=ckn}
C {lab_pin.sym} 50 820 0 0 {name=l30 lab=m1p}
C {lab_pin.sym} 50 840 0 0 {name=l31 lab=m1n}
C {lab_pin.sym} 50 860 0 0 {name=l32 lab=nb}
C {lab_pin.sym} 350 820 0 1 {name=l33 lab=q1p}
C {lab_pin.sym} 350 840 0 1 {name=l34 lab=q1n}
T {first 2/3 cell at the input rate} 140 870 0 0 0.2 0.2 {}
C {mmd/mmd_cml2cmos.sym} 620 820 0 0 {name=x2}
C {lab_pin.sym} 770 800 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 770 820 0 1 {name=l36 lab=VSS}
C {lab_pin.sym} 470 800 0 0 {name=l37 lab=q1p}
C {lab_pin.sym} 470 820 0 0 {name=l38 lab=q1n}
C {lab_pin.sym} 470 840 0 0 {name=l39 lab=nb}
C {lab_pin.sym} 770 840 0 1 {name=l40 lab=c1}
C {mmd/mmd_nand2x4.sym} 1040 820 0 0 {name=x3}
C {lab_pin.sym} 1190 800 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 1190 820 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 890 800 0 0 {name=l43 lab=c1}
C {lab_pin.sym} 890 820 0 0 {name=l44 lab=rstn}
C {lab_pin.sym} 1190 840 0 1 {name=l45 lab=ck2}
T {ck2 = q1 or rst: held high in reset} 980 870 0 0 0.2 0.2 {}
C {mmd/mmd_inv1.sym} 1460 820 0 0 {name=x4}
C {lab_pin.sym} 1610 800 0 1 {name=l46 lab=VDD}
C {lab_pin.sym} 1610 820 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1310 800 0 0 {name=l48 lab=rstn}
C {lab_pin.sym} 1610 840 0 1 {name=l49 lab=rst}
C {mmd/mmd_cell2.sym} 1880 820 0 0 {name=x5}
C {lab_pin.sym} 2030 760 0 1 {name=l50 lab=VDD}
C {lab_pin.sym} 2030 780 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 1730 760 0 0 {name=l52 lab=ck2}
C {lab_pin.sym} 1730 780 0 0 {name=l53 lab=e3}
C {lab_pin.sym} 1730 800 0 0 {name=l54 lab=p1r}
C {lab_pin.sym} 1730 820 0 0 {name=l55 lab=p0r}
C {lab_pin.sym} 1730 840 0 0 {name=l56 lab=rst}
C {lab_pin.sym} 1730 860 0 0 {name=l57 lab=rstn}
C {lab_pin.sym} 2030 800 0 1 {name=l58 lab=q2}
C {lab_pin.sym} 2030 820 0 1 {name=l59 lab=e2}
C {lab_pin.sym} 2030 840 0 1 {name=l60 lab=e2b}
C {lab_pin.sym} 2030 860 0 1 {name=l61 lab=m1p}
C {lab_pin.sym} 2030 880 0 1 {name=l62 lab=m1n}
C {mmd/mmd_inv2.sym} 200 1080 0 0 {name=x6}
C {lab_pin.sym} 350 1060 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 350 1080 0 1 {name=l64 lab=VSS}
C {lab_pin.sym} 50 1060 0 0 {name=l65 lab=q2}
C {lab_pin.sym} 350 1100 0 1 {name=l66 lab=ck3b}
C {mmd/mmd_inv4.sym} 620 1080 0 0 {name=x7}
C {lab_pin.sym} 770 1060 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 770 1080 0 1 {name=l68 lab=VSS}
C {lab_pin.sym} 470 1060 0 0 {name=l69 lab=ck3b}
C {lab_pin.sym} 770 1100 0 1 {name=l70 lab=ck3}
C {mmd/mmd_cell3.sym} 1040 1080 0 0 {name=x8}
C {lab_pin.sym} 1190 1040 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 1190 1060 0 1 {name=l72 lab=VSS}
C {lab_pin.sym} 890 1040 0 0 {name=l73 lab=ck3}
C {lab_pin.sym} 890 1060 0 0 {name=l74 lab=mod3}
C {lab_pin.sym} 890 1080 0 0 {name=l75 lab=p2r}
C {lab_pin.sym} 890 1100 0 0 {name=l76 lab=rst}
C {lab_pin.sym} 890 1120 0 0 {name=l77 lab=rstn}
C {lab_pin.sym} 1190 1080 0 1 {name=l78 lab=q3}
C {lab_pin.sym} 1190 1100 0 1 {name=l79 lab=e3}
C {lab_pin.sym} 1190 1120 0 1 {name=l80 lab=e3b}
C {mmd/mmd_nand2.sym} 1460 1080 0 0 {name=x9}
C {lab_pin.sym} 1610 1060 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 1610 1080 0 1 {name=l82 lab=VSS}
C {lab_pin.sym} 1310 1060 0 0 {name=l83 lab=e4b}
C {lab_pin.sym} 1310 1080 0 0 {name=l84 lab=pextrb}
C {lab_pin.sym} 1610 1100 0 1 {name=l85 lab=mod3}
T {mod3 = mod4 or pext} 1400 1130 0 0 0.2 0.2 {}
C {mmd/mmd_inv2.sym} 1880 1080 0 0 {name=x10}
C {lab_pin.sym} 2030 1060 0 1 {name=l86 lab=VDD}
C {lab_pin.sym} 2030 1080 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 1730 1060 0 0 {name=l88 lab=q3}
C {lab_pin.sym} 2030 1100 0 1 {name=l89 lab=ck4b}
C {mmd/mmd_inv4.sym} 200 1340 0 0 {name=x11}
C {lab_pin.sym} 350 1320 0 1 {name=l90 lab=VDD}
C {lab_pin.sym} 350 1340 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 50 1320 0 0 {name=l92 lab=ck4b}
C {lab_pin.sym} 350 1360 0 1 {name=l93 lab=ck4}
C {mmd/mmd_cell4.sym} 620 1340 0 0 {name=x12}
C {lab_pin.sym} 770 1280 0 1 {name=l94 lab=VDD}
C {lab_pin.sym} 770 1300 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 470 1280 0 0 {name=l96 lab=ck4}
C {lab_pin.sym} 470 1300 0 0 {name=l97 lab=VDD}
C {lab_pin.sym} 470 1320 0 0 {name=l98 lab=p3r}
C {lab_pin.sym} 470 1340 0 0 {name=l99 lab=rst}
C {lab_pin.sym} 470 1360 0 0 {name=l100 lab=ra}
C {lab_pin.sym} 470 1380 0 0 {name=l101 lab=rab}
C {lab_pin.sym} 470 1400 0 0 {name=l102 lab=rb}
C {lab_pin.sym} 770 1320 0 1 {name=l103 lab=q4}
C {lab_pin.sym} 770 1340 0 1 {name=l104 lab=e4}
C {lab_pin.sym} 770 1360 0 1 {name=l105 lab=e4b}
C {mmd/mmd_nor2.sym} 1040 1340 0 0 {name=x13}
C {lab_pin.sym} 1190 1320 0 1 {name=l106 lab=VDD}
C {lab_pin.sym} 1190 1340 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 890 1320 0 0 {name=l108 lab=rstn}
C {lab_pin.sym} 890 1340 0 0 {name=l109 lab=p3r}
C {lab_pin.sym} 1190 1360 0 1 {name=l110 lab=ra}
T {ra = rst and not p3} 980 1390 0 0 0.2 0.2 {}
C {mmd/mmd_inv1.sym} 1460 1340 0 0 {name=x14}
C {lab_pin.sym} 1610 1320 0 1 {name=l111 lab=VDD}
C {lab_pin.sym} 1610 1340 0 1 {name=l112 lab=VSS}
C {lab_pin.sym} 1310 1320 0 0 {name=l113 lab=ra}
C {lab_pin.sym} 1610 1360 0 1 {name=l114 lab=rab}
C {mmd/mmd_inv1.sym} 1880 1340 0 0 {name=x15}
C {lab_pin.sym} 2030 1320 0 1 {name=l115 lab=VDD}
C {lab_pin.sym} 2030 1340 0 1 {name=l116 lab=VSS}
C {lab_pin.sym} 1730 1320 0 0 {name=l117 lab=p3r}
C {lab_pin.sym} 2030 1360 0 1 {name=l118 lab=p3rb}
C {mmd/mmd_nor2.sym} 200 1600 0 0 {name=x16}
C {lab_pin.sym} 350 1580 0 1 {name=l119 lab=VDD}
C {lab_pin.sym} 350 1600 0 1 {name=l120 lab=VSS}
C {lab_pin.sym} 50 1580 0 0 {name=l121 lab=rstn}
C {lab_pin.sym} 50 1600 0 0 {name=l122 lab=p3rb}
C {lab_pin.sym} 350 1620 0 1 {name=l123 lab=rb}
T {rb = rst and p3} 140 1650 0 0 0.2 0.2 {}
C {mmd/mmd_nand2.sym} 620 1600 0 0 {name=x17}
C {lab_pin.sym} 770 1580 0 1 {name=l124 lab=VDD}
C {lab_pin.sym} 770 1600 0 1 {name=l125 lab=VSS}
C {lab_pin.sym} 470 1580 0 0 {name=l126 lab=e2b}
C {lab_pin.sym} 470 1600 0 0 {name=l127 lab=rstn}
C {lab_pin.sym} 770 1620 0 1 {name=l128 lab=men}
T {master open while mod2 is high or in reset} 560 1650 0 0 0.2 0.2 {}
C {mmd/mmd_inv1.sym} 1040 1600 0 0 {name=x18}
C {lab_pin.sym} 1190 1580 0 1 {name=l129 lab=VDD}
C {lab_pin.sym} 1190 1600 0 1 {name=l130 lab=VSS}
C {lab_pin.sym} 890 1580 0 0 {name=l131 lab=men}
C {lab_pin.sym} 1190 1620 0 1 {name=l132 lab=menb}
C {mmd/mmd_nand2.sym} 1460 1600 0 0 {name=x19}
C {lab_pin.sym} 1610 1580 0 1 {name=l133 lab=VDD}
C {lab_pin.sym} 1610 1600 0 1 {name=l134 lab=VSS}
C {lab_pin.sym} 1310 1580 0 0 {name=l135 lab=e2}
C {lab_pin.sym} 1310 1600 0 0 {name=l136 lab=rstn}
C {lab_pin.sym} 1610 1620 0 1 {name=l137 lab=sen}
T {slave open while mod2 is low or in reset} 1400 1650 0 0 0.2 0.2 {}
C {mmd/mmd_inv1.sym} 1880 1600 0 0 {name=x20}
C {lab_pin.sym} 2030 1580 0 1 {name=l138 lab=VDD}
C {lab_pin.sym} 2030 1600 0 1 {name=l139 lab=VSS}
C {lab_pin.sym} 1730 1580 0 0 {name=l140 lab=sen}
C {lab_pin.sym} 2030 1620 0 1 {name=l141 lab=senb}
C {mmd/mmd_sdff.sym} 200 1860 0 0 {name=x21}
C {lab_pin.sym} 350 1820 0 1 {name=l142 lab=VDD}
C {lab_pin.sym} 350 1840 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 50 1820 0 0 {name=l144 lab=p0}
C {lab_pin.sym} 50 1840 0 0 {name=l145 lab=men}
C {lab_pin.sym} 50 1860 0 0 {name=l146 lab=menb}
C {lab_pin.sym} 50 1880 0 0 {name=l147 lab=sen}
C {lab_pin.sym} 50 1900 0 0 {name=l148 lab=senb}
C {lab_pin.sym} 350 1860 0 1 {name=l149 lab=p0r}
T {p register} 140 1910 0 0 0.2 0.2 {}
C {mmd/mmd_sdff.sym} 620 1860 0 0 {name=x22}
C {lab_pin.sym} 770 1820 0 1 {name=l150 lab=VDD}
C {lab_pin.sym} 770 1840 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} 470 1820 0 0 {name=l152 lab=p1}
C {lab_pin.sym} 470 1840 0 0 {name=l153 lab=men}
C {lab_pin.sym} 470 1860 0 0 {name=l154 lab=menb}
C {lab_pin.sym} 470 1880 0 0 {name=l155 lab=sen}
C {lab_pin.sym} 470 1900 0 0 {name=l156 lab=senb}
C {lab_pin.sym} 770 1860 0 1 {name=l157 lab=p1r}
C {mmd/mmd_sdff.sym} 1040 1860 0 0 {name=x23}
C {lab_pin.sym} 1190 1820 0 1 {name=l158 lab=VDD}
C {lab_pin.sym} 1190 1840 0 1 {name=l159 lab=VSS}
C {lab_pin.sym} 890 1820 0 0 {name=l160 lab=p2}
C {lab_pin.sym} 890 1840 0 0 {name=l161 lab=men}
C {lab_pin.sym} 890 1860 0 0 {name=l162 lab=menb}
C {lab_pin.sym} 890 1880 0 0 {name=l163 lab=sen}
C {lab_pin.sym} 890 1900 0 0 {name=l164 lab=senb}
C {lab_pin.sym} 1190 1860 0 1 {name=l165 lab=p2r}
C {mmd/mmd_sdff.sym} 1460 1860 0 0 {name=x24}
C {lab_pin.sym} 1610 1820 0 1 {name=l166 lab=VDD}
C {lab_pin.sym} 1610 1840 0 1 {name=l167 lab=VSS}
C {lab_pin.sym} 1310 1820 0 0 {name=l168 lab=p3}
C {lab_pin.sym} 1310 1840 0 0 {name=l169 lab=men}
C {lab_pin.sym} 1310 1860 0 0 {name=l170 lab=menb}
C {lab_pin.sym} 1310 1880 0 0 {name=l171 lab=sen}
C {lab_pin.sym} 1310 1900 0 0 {name=l172 lab=senb}
C {lab_pin.sym} 1610 1860 0 1 {name=l173 lab=p3r}
C {mmd/mmd_sdff.sym} 1880 1860 0 0 {name=x25}
C {lab_pin.sym} 2030 1820 0 1 {name=l174 lab=VDD}
C {lab_pin.sym} 2030 1840 0 1 {name=l175 lab=VSS}
C {lab_pin.sym} 1730 1820 0 0 {name=l176 lab=pext}
C {lab_pin.sym} 1730 1840 0 0 {name=l177 lab=men}
C {lab_pin.sym} 1730 1860 0 0 {name=l178 lab=menb}
C {lab_pin.sym} 1730 1880 0 0 {name=l179 lab=sen}
C {lab_pin.sym} 1730 1900 0 0 {name=l180 lab=senb}
C {lab_pin.sym} 2030 1860 0 1 {name=l181 lab=pextr}
C {mmd/mmd_inv1.sym} 200 2120 0 0 {name=x26}
C {lab_pin.sym} 350 2100 0 1 {name=l182 lab=VDD}
C {lab_pin.sym} 350 2120 0 1 {name=l183 lab=VSS}
C {lab_pin.sym} 50 2100 0 0 {name=l184 lab=pextr}
C {lab_pin.sym} 350 2140 0 1 {name=l185 lab=pextrb}
C {mmd/mmd_nor2.sym} 620 2120 0 0 {name=x27}
C {lab_pin.sym} 770 2100 0 1 {name=l186 lab=VDD}
C {lab_pin.sym} 770 2120 0 1 {name=l187 lab=VSS}
C {lab_pin.sym} 470 2100 0 0 {name=l188 lab=e4}
C {lab_pin.sym} 470 2120 0 0 {name=l189 lab=rst}
C {lab_pin.sym} 770 2140 0 1 {name=l190 lab=mclr}
T {clears the mask when mod4 falls} 560 2170 0 0 0.2 0.2 {}
C {mmd/mmd_nor2.sym} 1040 2120 0 0 {name=x28}
C {lab_pin.sym} 1190 2100 0 1 {name=l191 lab=VDD}
C {lab_pin.sym} 1190 2120 0 1 {name=l192 lab=VSS}
C {lab_pin.sym} 890 2100 0 0 {name=l193 lab=mclr}
C {lab_pin.sym} 890 2120 0 0 {name=l194 lab=maskb}
C {lab_pin.sym} 1190 2140 0 1 {name=l195 lab=mask}
T {mask: hides the mod4 pulse that reset leaves} 980 2170 0 0 0.2 0.2 {}
C {mmd/mmd_nor2.sym} 1460 2120 0 0 {name=x29}
C {lab_pin.sym} 1610 2100 0 1 {name=l196 lab=VDD}
C {lab_pin.sym} 1610 2120 0 1 {name=l197 lab=VSS}
C {lab_pin.sym} 1310 2100 0 0 {name=l198 lab=rst}
C {lab_pin.sym} 1310 2120 0 0 {name=l199 lab=mask}
C {lab_pin.sym} 1610 2140 0 1 {name=l200 lab=maskb}
C {mmd/mmd_nand2.sym} 1880 2120 0 0 {name=x30}
C {lab_pin.sym} 2030 2100 0 1 {name=l201 lab=VDD}
C {lab_pin.sym} 2030 2120 0 1 {name=l202 lab=VSS}
C {lab_pin.sym} 1730 2100 0 0 {name=l203 lab=e3}
C {lab_pin.sym} 1730 2120 0 0 {name=l204 lab=pextr}
C {lab_pin.sym} 2030 2140 0 1 {name=l205 lab=o1}
T {output: mod3 with pext, else mod4} 1820 2170 0 0 0.2 0.2 {}
C {mmd/mmd_nand3.sym} 200 2380 0 0 {name=x31}
C {lab_pin.sym} 350 2360 0 1 {name=l206 lab=VDD}
C {lab_pin.sym} 350 2380 0 1 {name=l207 lab=VSS}
C {lab_pin.sym} 50 2360 0 0 {name=l208 lab=e4}
C {lab_pin.sym} 50 2380 0 0 {name=l209 lab=maskb}
C {lab_pin.sym} 50 2400 0 0 {name=l210 lab=pextrb}
C {lab_pin.sym} 350 2400 0 1 {name=l211 lab=o2}
C {mmd/mmd_nand2.sym} 620 2380 0 0 {name=x32}
C {lab_pin.sym} 770 2360 0 1 {name=l212 lab=VDD}
C {lab_pin.sym} 770 2380 0 1 {name=l213 lab=VSS}
C {lab_pin.sym} 470 2360 0 0 {name=l214 lab=o1}
C {lab_pin.sym} 470 2380 0 0 {name=l215 lab=o2}
C {lab_pin.sym} 770 2400 0 1 {name=l216 lab=o3}
C {mmd/mmd_inv2.sym} 1040 2380 0 0 {name=x33}
C {lab_pin.sym} 1190 2360 0 1 {name=l217 lab=VDD}
C {lab_pin.sym} 1190 2380 0 1 {name=l218 lab=VSS}
C {lab_pin.sym} 890 2360 0 0 {name=l219 lab=o3}
C {lab_pin.sym} 1190 2400 0 1 {name=l220 lab=o4}
C {mmd/mmd_inv4.sym} 1460 2380 0 0 {name=x34}
C {lab_pin.sym} 1610 2360 0 1 {name=l221 lab=VDD}
C {lab_pin.sym} 1610 2380 0 1 {name=l222 lab=VSS}
C {lab_pin.sym} 1310 2360 0 0 {name=l223 lab=o4}
C {lab_pin.sym} 1610 2400 0 1 {name=l224 lab=out}
T {drives the pfd and the logic} 1400 2430 0 0 0.2 0.2 {}
