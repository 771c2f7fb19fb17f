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
C {ipin.sym} 40 -200 0 0 {name=p6 lab=rst}
C {ipin.sym} 40 -160 0 0 {name=p7 lab=ra}
C {ipin.sym} 40 -120 0 0 {name=p8 lab=rab}
C {ipin.sym} 40 -80 0 0 {name=p9 lab=rb}
C {opin.sym} 40 -40 0 0 {name=p10 lab=q}
C {opin.sym} 40 0 0 0 {name=p11 lab=e}
C {opin.sym} 40 40 0 0 {name=p12 lab=eb}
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
C {mmd/mmd_tspc_rb.sym} 1460 300 0 0 {name=x4}
C {lab_pin.sym} 1610 260 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 1610 280 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 1310 260 0 0 {name=l23 lab=ck}
C {lab_pin.sym} 1310 280 0 0 {name=l24 lab=dq}
C {lab_pin.sym} 1310 300 0 0 {name=l25 lab=rb}
C {lab_pin.sym} 1310 320 0 0 {name=l26 lab=ra}
C {lab_pin.sym} 1310 340 0 0 {name=l27 lab=rab}
C {lab_pin.sym} 1610 300 0 1 {name=l28 lab=qb}
T {reset to q = not p3} 1400 350 0 0 0.2 0.2 {}
C {mmd/mmd_tspc_rb.sym} 1880 300 0 0 {name=x5}
C {lab_pin.sym} 2030 260 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 2030 280 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 1730 260 0 0 {name=l31 lab=ck}
C {lab_pin.sym} 1730 280 0 0 {name=l32 lab=dc}
C {lab_pin.sym} 1730 300 0 0 {name=l33 lab=rb}
C {lab_pin.sym} 1730 320 0 0 {name=l34 lab=ra}
C {lab_pin.sym} 1730 340 0 0 {name=l35 lab=rab}
C {lab_pin.sym} 2030 300 0 1 {name=l36 lab=c}
T {reset to c = p3} 1820 350 0 0 0.2 0.2 {}
C {mmd/mmd_tspc_r1.sym} 2300 300 0 0 {name=x6}
C {lab_pin.sym} 2450 280 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 2450 300 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 2150 280 0 0 {name=l39 lab=ck}
C {lab_pin.sym} 2150 300 0 0 {name=l40 lab=de}
C {lab_pin.sym} 2150 320 0 0 {name=l41 lab=rst}
C {lab_pin.sym} 2450 320 0 1 {name=l42 lab=e}
T {reset to e = 1, the state just after an output edge} 2240 350 0 0 0.2 0.2 {}
C {mmd/mmd_inv2.sym} 200 560 0 0 {name=x7}
C {lab_pin.sym} 350 540 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 350 560 0 1 {name=l44 lab=VSS}
C {lab_pin.sym} 50 540 0 0 {name=l45 lab=qb}
C {lab_pin.sym} 350 580 0 1 {name=l46 lab=q}
T {q clocks the next cell} 140 610 0 0 0.2 0.2 {}
C {mmd/mmd_inv1.sym} 620 560 0 0 {name=x8}
C {lab_pin.sym} 770 540 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 770 560 0 1 {name=l48 lab=VSS}
C {lab_pin.sym} 470 540 0 0 {name=l49 lab=c}
C {lab_pin.sym} 770 580 0 1 {name=l50 lab=cb}
C {mmd/mmd_inv1.sym} 1040 560 0 0 {name=x9}
C {lab_pin.sym} 1190 540 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 1190 560 0 1 {name=l52 lab=VSS}
C {lab_pin.sym} 890 540 0 0 {name=l53 lab=e}
C {lab_pin.sym} 1190 580 0 1 {name=l54 lab=eb}
