v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 -400 0 1 {name=p1 lab=VDD}
C {iopin.sym} 40 -360 0 1 {name=p2 lab=VSS}
C {ipin.sym} 40 -320 0 0 {name=p3 lab=ck}
C {ipin.sym} 40 -280 0 0 {name=p4 lab=modinb}
C {ipin.sym} 40 -240 0 0 {name=p5 lab=p1}
C {ipin.sym} 40 -200 0 0 {name=p6 lab=p0}
C {ipin.sym} 40 -160 0 0 {name=p7 lab=rst}
C {ipin.sym} 40 -120 0 0 {name=p8 lab=rstn}
C {opin.sym} 40 -80 0 0 {name=p9 lab=q}
C {opin.sym} 40 -40 0 0 {name=p10 lab=qb}
C {opin.sym} 40 0 0 0 {name=p11 lab=e}
C {opin.sym} 40 40 0 0 {name=p12 lab=mp}
C {opin.sym} 40 80 0 0 {name=p13 lab=mn}
C {sky130_fd_pr/pfet_01v8.sym} 200 300 0 0 {name=M1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 270 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 180 300 0 0 {name=l2 lab=modinb}
C {lab_pin.sym} 220 330 0 1 {name=l3 lab=a1}
C {lab_pin.sym} 220 300 0 1 {name=l4 lab=VDD}
T {e' = nor(modinb, q, e) while ck is low} 290 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 300 0 0 {name=M2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 270 0 1 {name=l5 lab=a1}
C {lab_pin.sym} 600 300 0 0 {name=l6 lab=q}
C {lab_pin.sym} 640 330 0 1 {name=l7 lab=a2}
C {lab_pin.sym} 640 300 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1040 300 0 0 {name=M3 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 270 0 1 {name=l9 lab=a2}
C {lab_pin.sym} 1020 300 0 0 {name=l10 lab=e}
C {lab_pin.sym} 1060 330 0 1 {name=l11 lab=a3}
C {lab_pin.sym} 1060 300 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1460 300 0 0 {name=M4 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 270 0 1 {name=l13 lab=a3}
C {lab_pin.sym} 1440 300 0 0 {name=l14 lab=ck}
C {lab_pin.sym} 1480 330 0 1 {name=l15 lab=xe}
C {lab_pin.sym} 1480 300 0 1 {name=l16 lab=VDD}
T {clock device next to x, so no charge sharing while ck is high} 1550 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 300 0 0 {name=M5 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 270 0 1 {name=l17 lab=xe}
C {lab_pin.sym} 1860 300 0 0 {name=l18 lab=modinb}
C {lab_pin.sym} 1900 330 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1900 300 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2300 300 0 0 {name=M6 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 270 0 1 {name=l21 lab=xe}
C {lab_pin.sym} 2280 300 0 0 {name=l22 lab=q}
C {lab_pin.sym} 2320 330 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 2320 300 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 560 0 0 {name=M7 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 530 0 1 {name=l25 lab=xe}
C {lab_pin.sym} 180 560 0 0 {name=l26 lab=e}
C {lab_pin.sym} 220 590 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 220 560 0 1 {name=l28 lab=VSS}
C {mmd/mmd_tspc.sym} 620 560 0 0 {name=x1}
C {lab_pin.sym} 770 530 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 770 550 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 470 530 0 0 {name=l31 lab=ck}
C {lab_pin.sym} 470 550 0 0 {name=l32 lab=xe}
C {lab_pin.sym} 770 570 0 1 {name=l33 lab=ye}
C {lab_pin.sym} 770 590 0 1 {name=l34 lab=e}
T {e, the modulus to the first cell} 560 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 560 0 0 {name=M8 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 530 0 1 {name=l35 lab=ye}
C {lab_pin.sym} 1020 560 0 0 {name=l36 lab=rst}
C {lab_pin.sym} 1060 590 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 1060 560 0 1 {name=l38 lab=VSS}
T {reset to e = 1, which opens the p1 and p0 latches} 1130 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 560 0 0 {name=M9 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 530 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 1440 560 0 0 {name=l40 lab=q}
C {lab_pin.sym} 1480 590 0 1 {name=l41 lab=b1}
C {lab_pin.sym} 1480 560 0 1 {name=l42 lab=VDD}
T {q' = not (q or e' and p1)} 1550 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 560 0 0 {name=M10 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 530 0 1 {name=l43 lab=b1}
C {lab_pin.sym} 1860 560 0 0 {name=l44 lab=xe}
C {lab_pin.sym} 1900 590 0 1 {name=l45 lab=b2}
C {lab_pin.sym} 1900 560 0 1 {name=l46 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2300 560 0 0 {name=M11 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 530 0 1 {name=l47 lab=b1}
C {lab_pin.sym} 2280 560 0 0 {name=l48 lab=p1}
C {lab_pin.sym} 2320 590 0 1 {name=l49 lab=b2}
C {lab_pin.sym} 2320 560 0 1 {name=l50 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 820 0 0 {name=M12 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 790 0 1 {name=l51 lab=b2}
C {lab_pin.sym} 180 820 0 0 {name=l52 lab=ck}
C {lab_pin.sym} 220 850 0 1 {name=l53 lab=xq}
C {lab_pin.sym} 220 820 0 1 {name=l54 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 620 820 0 0 {name=M13 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 790 0 1 {name=l55 lab=xq}
C {lab_pin.sym} 600 820 0 0 {name=l56 lab=q}
C {lab_pin.sym} 640 850 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} 640 820 0 1 {name=l58 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 820 0 0 {name=M14 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 790 0 1 {name=l59 lab=xq}
C {lab_pin.sym} 1020 820 0 0 {name=l60 lab=xe}
C {lab_pin.sym} 1060 850 0 1 {name=l61 lab=b3}
C {lab_pin.sym} 1060 820 0 1 {name=l62 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1460 820 0 0 {name=M15 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 790 0 1 {name=l63 lab=b3}
C {lab_pin.sym} 1440 820 0 0 {name=l64 lab=p1}
C {lab_pin.sym} 1480 850 0 1 {name=l65 lab=VSS}
C {lab_pin.sym} 1480 820 0 1 {name=l66 lab=VSS}
C {mmd/mmd_tspc.sym} 1880 820 0 0 {name=x2}
C {lab_pin.sym} 2030 790 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 2030 810 0 1 {name=l68 lab=VSS}
C {lab_pin.sym} 1730 790 0 0 {name=l69 lab=ck}
C {lab_pin.sym} 1730 810 0 0 {name=l70 lab=xq}
C {lab_pin.sym} 2030 830 0 1 {name=l71 lab=yq}
C {lab_pin.sym} 2030 850 0 1 {name=l72 lab=q}
T {q, high one input period an output period} 1820 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 820 0 0 {name=M16 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 790 0 1 {name=l73 lab=xq}
C {lab_pin.sym} 2280 820 0 0 {name=l74 lab=rst}
C {lab_pin.sym} 2320 850 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 2320 820 0 1 {name=l76 lab=VSS}
T {reset to q = 0, so the next clock is held high} 2390 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1080 0 0 {name=M17 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1050 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 180 1080 0 0 {name=l78 lab=rstn}
C {lab_pin.sym} 220 1110 0 1 {name=l79 lab=yq}
C {lab_pin.sym} 220 1080 0 1 {name=l80 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 620 1080 0 0 {name=M18 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 1050 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 600 1080 0 0 {name=l82 lab=xe}
C {lab_pin.sym} 640 1110 0 1 {name=l83 lab=c1}
C {lab_pin.sym} 640 1080 0 1 {name=l84 lab=VDD}
T {not m' = nand(e', p0)} 710 1070 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1080 0 0 {name=M19 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1050 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 1020 1080 0 0 {name=l86 lab=p0}
C {lab_pin.sym} 1060 1110 0 1 {name=l87 lab=c1}
C {lab_pin.sym} 1060 1080 0 1 {name=l88 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1460 1080 0 0 {name=M20 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 1050 0 1 {name=l89 lab=c1}
C {lab_pin.sym} 1440 1080 0 0 {name=l90 lab=ck}
C {lab_pin.sym} 1480 1110 0 1 {name=l91 lab=xm}
C {lab_pin.sym} 1480 1080 0 1 {name=l92 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1880 1080 0 0 {name=M21 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 1050 0 1 {name=l93 lab=xm}
C {lab_pin.sym} 1860 1080 0 0 {name=l94 lab=xe}
C {lab_pin.sym} 1900 1110 0 1 {name=l95 lab=c2}
C {lab_pin.sym} 1900 1080 0 1 {name=l96 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1080 0 0 {name=M22 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 1050 0 1 {name=l97 lab=c2}
C {lab_pin.sym} 2280 1080 0 0 {name=l98 lab=p0}
C {lab_pin.sym} 2320 1110 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 2320 1080 0 1 {name=l100 lab=VSS}
C {mmd/mmd_tspc.sym} 200 1340 0 0 {name=x3}
C {lab_pin.sym} 350 1310 0 1 {name=l101 lab=VDD}
C {lab_pin.sym} 350 1330 0 1 {name=l102 lab=VSS}
C {lab_pin.sym} 50 1310 0 0 {name=l103 lab=ck}
C {lab_pin.sym} 50 1330 0 0 {name=l104 lab=xm}
C {lab_pin.sym} 350 1350 0 1 {name=l105 lab=ym}
C {lab_pin.sym} 350 1370 0 1 {name=l106 lab=mb}
T {not m} 140 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 1340 0 0 {name=M23 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 1310 0 1 {name=l107 lab=ym}
C {lab_pin.sym} 600 1340 0 0 {name=l108 lab=rst}
C {lab_pin.sym} 640 1370 0 1 {name=l109 lab=VSS}
C {lab_pin.sym} 640 1340 0 1 {name=l110 lab=VSS}
T {reset to m = 0} 710 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1340 0 0 {name=M24 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1310 0 1 {name=l111 lab=VDD}
C {lab_pin.sym} 1020 1340 0 0 {name=l112 lab=q}
C {lab_pin.sym} 1060 1370 0 1 {name=l113 lab=qb}
C {lab_pin.sym} 1060 1340 0 1 {name=l114 lab=VDD}
T {clocks the third cell on the falling edge of q} 1130 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 1340 0 0 {name=M25 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 1310 0 1 {name=l115 lab=qb}
C {lab_pin.sym} 1440 1340 0 0 {name=l116 lab=q}
C {lab_pin.sym} 1480 1370 0 1 {name=l117 lab=VSS}
C {lab_pin.sym} 1480 1340 0 1 {name=l118 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1880 1340 0 0 {name=M26 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 1310 0 1 {name=l119 lab=VDD}
C {lab_pin.sym} 1860 1340 0 0 {name=l120 lab=mb}
C {lab_pin.sym} 1900 1370 0 1 {name=l121 lab=m}
C {lab_pin.sym} 1900 1340 0 1 {name=l122 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1340 0 0 {name=M27 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 1310 0 1 {name=l123 lab=m}
C {lab_pin.sym} 2280 1340 0 0 {name=l124 lab=mb}
C {lab_pin.sym} 2320 1370 0 1 {name=l125 lab=VSS}
C {lab_pin.sym} 2320 1340 0 1 {name=l126 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 1600 0 0 {name=M28 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1570 0 1 {name=l127 lab=VDD}
C {lab_pin.sym} 180 1600 0 0 {name=l128 lab=m}
C {lab_pin.sym} 220 1630 0 1 {name=l129 lab=mp}
C {lab_pin.sym} 220 1600 0 1 {name=l130 lab=VSS}
T {NMOS pull-up: high level VDD - Vt for the lower CML pair} 290 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 1600 0 0 {name=M29 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 1570 0 1 {name=l131 lab=mp}
C {lab_pin.sym} 600 1600 0 0 {name=l132 lab=mb}
C {lab_pin.sym} 640 1630 0 1 {name=l133 lab=VSS}
C {lab_pin.sym} 640 1600 0 1 {name=l134 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1600 0 0 {name=M30 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1570 0 1 {name=l135 lab=VDD}
C {lab_pin.sym} 1020 1600 0 0 {name=l136 lab=mb}
C {lab_pin.sym} 1060 1630 0 1 {name=l137 lab=mn}
C {lab_pin.sym} 1060 1600 0 1 {name=l138 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1460 1600 0 0 {name=M31 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 1570 0 1 {name=l139 lab=mn}
C {lab_pin.sym} 1440 1600 0 0 {name=l140 lab=m}
C {lab_pin.sym} 1480 1630 0 1 {name=l141 lab=VSS}
C {lab_pin.sym} 1480 1600 0 1 {name=l142 lab=VSS}
