v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 -400 0 1 {name=p1 lab=VDD}
C {iopin.sym} 40 -360 0 1 {name=p2 lab=VSS}
C {ipin.sym} 40 -320 0 0 {name=p3 lab=ck}
C {ipin.sym} 40 -280 0 0 {name=p4 lab=modin}
C {ipin.sym} 40 -240 0 0 {name=p5 lab=p}
C {ipin.sym} 40 -200 0 0 {name=p6 lab=p0}
C {ipin.sym} 40 -160 0 0 {name=p7 lab=rst}
C {ipin.sym} 40 -120 0 0 {name=p8 lab=rstn}
C {opin.sym} 40 -80 0 0 {name=p9 lab=q}
C {opin.sym} 40 -40 0 0 {name=p10 lab=e}
C {opin.sym} 40 0 0 0 {name=p11 lab=eb}
C {opin.sym} 40 40 0 0 {name=p12 lab=mp}
C {opin.sym} 40 80 0 0 {name=p13 lab=mn}
C {mmd/mmd_aoi31.sym} 200 300 0 0 {name=x1}
C {lab_pin.sym} 350 270 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 350 290 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} 50 270 0 0 {name=l3 lab=q}
C {lab_pin.sym} 50 290 0 0 {name=l4 lab=modin}
C {lab_pin.sym} 50 310 0 0 {name=l5 lab=cb}
C {lab_pin.sym} 50 330 0 0 {name=l6 lab=p}
C {lab_pin.sym} 350 310 0 1 {name=l7 lab=dq}
T {q' = not q and not (modin and not c and p)} 140 350 0 0 0.2 0.2 {}
C {mmd/mmd_nand4.sym} 620 300 0 0 {name=x2}
C {lab_pin.sym} 770 270 0 1 {name=l8 lab=VDD}
C {lab_pin.sym} 770 290 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} 470 270 0 0 {name=l10 lab=modin}
C {lab_pin.sym} 470 290 0 0 {name=l11 lab=qb}
C {lab_pin.sym} 470 310 0 0 {name=l12 lab=cb}
C {lab_pin.sym} 470 330 0 0 {name=l13 lab=p}
C {lab_pin.sym} 770 310 0 1 {name=l14 lab=dc}
T {c' = modin and not q and not c and p} 560 350 0 0 0.2 0.2 {}
C {mmd/mmd_nand3.sym} 1040 300 0 0 {name=x3}
C {lab_pin.sym} 1190 280 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 1190 300 0 1 {name=l16 lab=VSS}
C {lab_pin.sym} 890 280 0 0 {name=l17 lab=modin}
C {lab_pin.sym} 890 300 0 0 {name=l18 lab=qb}
C {lab_pin.sym} 890 320 0 0 {name=l19 lab=cb}
C {lab_pin.sym} 1190 320 0 1 {name=l20 lab=de}
T {e' = modin and not q and not c} 980 350 0 0 0.2 0.2 {}
C {mmd/mmd_tspc_r0.sym} 1460 300 0 0 {name=x4}
C {lab_pin.sym} 1610 270 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 1610 290 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 1310 270 0 0 {name=l23 lab=ck}
C {lab_pin.sym} 1310 290 0 0 {name=l24 lab=dq}
C {lab_pin.sym} 1310 310 0 0 {name=l25 lab=rst}
C {lab_pin.sym} 1310 330 0 0 {name=l26 lab=rstn}
C {lab_pin.sym} 1610 310 0 1 {name=l27 lab=qb}
T {holds not q, reset to q = 1} 1400 350 0 0 0.2 0.2 {}
C {mmd/mmd_tspc_r0.sym} 1880 300 0 0 {name=x5}
C {lab_pin.sym} 2030 270 0 1 {name=l28 lab=VDD}
C {lab_pin.sym} 2030 290 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 1730 270 0 0 {name=l30 lab=ck}
C {lab_pin.sym} 1730 290 0 0 {name=l31 lab=dc}
C {lab_pin.sym} 1730 310 0 0 {name=l32 lab=rst}
C {lab_pin.sym} 1730 330 0 0 {name=l33 lab=rstn}
C {lab_pin.sym} 2030 310 0 1 {name=l34 lab=c}
T {holds c, reset to 0} 1820 350 0 0 0.2 0.2 {}
C {mmd/mmd_tspc_r0.sym} 2300 300 0 0 {name=x6}
C {lab_pin.sym} 2450 270 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 2450 290 0 1 {name=l36 lab=VSS}
C {lab_pin.sym} 2150 270 0 0 {name=l37 lab=ck}
C {lab_pin.sym} 2150 290 0 0 {name=l38 lab=de}
C {lab_pin.sym} 2150 310 0 0 {name=l39 lab=rst}
C {lab_pin.sym} 2150 330 0 0 {name=l40 lab=rstn}
C {lab_pin.sym} 2450 310 0 1 {name=l41 lab=e}
T {holds e, the modulus output, reset to 0} 2240 350 0 0 0.2 0.2 {}
C {mmd/mmd_inv2.sym} 200 560 0 0 {name=x7}
C {lab_pin.sym} 350 540 0 1 {name=l42 lab=VDD}
C {lab_pin.sym} 350 560 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 50 540 0 0 {name=l44 lab=qb}
C {lab_pin.sym} 350 580 0 1 {name=l45 lab=q}
T {q clocks the next cell} 140 610 0 0 0.2 0.2 {}
C {mmd/mmd_inv1.sym} 620 560 0 0 {name=x8}
C {lab_pin.sym} 770 540 0 1 {name=l46 lab=VDD}
C {lab_pin.sym} 770 560 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 470 540 0 0 {name=l48 lab=c}
C {lab_pin.sym} 770 580 0 1 {name=l49 lab=cb}
C {mmd/mmd_inv1.sym} 1040 560 0 0 {name=x9}
C {lab_pin.sym} 1190 540 0 1 {name=l50 lab=VDD}
C {lab_pin.sym} 1190 560 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 890 540 0 0 {name=l52 lab=e}
C {lab_pin.sym} 1190 580 0 1 {name=l53 lab=eb}
C {mmd/mmd_nand4.sym} 1460 560 0 0 {name=x10}
C {lab_pin.sym} 1610 530 0 1 {name=l54 lab=VDD}
C {lab_pin.sym} 1610 550 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1310 530 0 0 {name=l56 lab=modin}
C {lab_pin.sym} 1310 550 0 0 {name=l57 lab=qb}
C {lab_pin.sym} 1310 570 0 0 {name=l58 lab=cb}
C {lab_pin.sym} 1310 590 0 0 {name=l59 lab=p0}
C {lab_pin.sym} 1610 570 0 1 {name=l60 lab=dm}
T {m' = e' and p0, the first cell's modulus} 1400 610 0 0 0.2 0.2 {}
C {mmd/mmd_tspc_r0.sym} 1880 560 0 0 {name=x11}
C {lab_pin.sym} 2030 530 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 2030 550 0 1 {name=l62 lab=VSS}
C {lab_pin.sym} 1730 530 0 0 {name=l63 lab=ck}
C {lab_pin.sym} 1730 550 0 0 {name=l64 lab=dm}
C {lab_pin.sym} 1730 570 0 0 {name=l65 lab=rst}
C {lab_pin.sym} 1730 590 0 0 {name=l66 lab=rstn}
C {lab_pin.sym} 2030 570 0 1 {name=l67 lab=m}
C {mmd/mmd_inv1.sym} 2300 560 0 0 {name=x12}
C {lab_pin.sym} 2450 540 0 1 {name=l68 lab=VDD}
C {lab_pin.sym} 2450 560 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} 2150 540 0 0 {name=l70 lab=m}
C {lab_pin.sym} 2450 580 0 1 {name=l71 lab=mb}
C {sky130_fd_pr/nfet_01v8.sym} 200 820 0 0 {name=M1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 790 0 1 {name=l72 lab=VDD}
C {lab_pin.sym} 180 820 0 0 {name=l73 lab=m}
C {lab_pin.sym} 220 850 0 1 {name=l74 lab=mp}
C {lab_pin.sym} 220 820 0 1 {name=l75 lab=VSS}
T {NMOS pull-up: high level VDD - Vt for the lower CML pair} 290 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 820 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 790 0 1 {name=l76 lab=mp}
C {lab_pin.sym} 600 820 0 0 {name=l77 lab=mb}
C {lab_pin.sym} 640 850 0 1 {name=l78 lab=VSS}
C {lab_pin.sym} 640 820 0 1 {name=l79 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 820 0 0 {name=M3 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 790 0 1 {name=l80 lab=VDD}
C {lab_pin.sym} 1020 820 0 0 {name=l81 lab=mb}
C {lab_pin.sym} 1060 850 0 1 {name=l82 lab=mn}
C {lab_pin.sym} 1060 820 0 1 {name=l83 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1460 820 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 790 0 1 {name=l84 lab=mn}
C {lab_pin.sym} 1440 820 0 0 {name=l85 lab=m}
C {lab_pin.sym} 1480 850 0 1 {name=l86 lab=VSS}
C {lab_pin.sym} 1480 820 0 1 {name=l87 lab=VSS}
