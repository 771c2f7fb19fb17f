v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 -400 0 1 {name=p1 lab=VDD}
C {iopin.sym} 40 -360 0 1 {name=p2 lab=VSS}
C {ipin.sym} 40 -320 0 0 {name=p3 lab=ckp}
C {ipin.sym} 40 -280 0 0 {name=p4 lab=ckn}
C {ipin.sym} 40 -240 0 0 {name=p5 lab=mp}
C {ipin.sym} 40 -200 0 0 {name=p6 lab=mn}
C {ipin.sym} 40 -160 0 0 {name=p7 lab=nb}
C {opin.sym} 40 -120 0 0 {name=p8 lab=qp}
C {opin.sym} 40 -80 0 0 {name=p9 lab=qn}
C {mmd/mmd_cml_dff.sym} 200 300 0 0 {name=x1}
C {lab_pin.sym} 350 260 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 350 280 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} 50 260 0 0 {name=l3 lab=ckp}
C {lab_pin.sym} 50 280 0 0 {name=l4 lab=ckn}
C {lab_pin.sym} 50 300 0 0 {name=l5 lab=dqp}
C {lab_pin.sym} 50 320 0 0 {name=l6 lab=dqn}
C {lab_pin.sym} 50 340 0 0 {name=l7 lab=nb}
C {lab_pin.sym} 350 300 0 1 {name=l8 lab=qp}
C {lab_pin.sym} 350 320 0 1 {name=l9 lab=qn}
T {q: high one input period per output period} 140 350 0 0 0.2 0.2 {}
C {mmd/mmd_cml_dff.sym} 620 300 0 0 {name=x2}
C {lab_pin.sym} 770 260 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 770 280 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 470 260 0 0 {name=l12 lab=ckp}
C {lab_pin.sym} 470 280 0 0 {name=l13 lab=ckn}
C {lab_pin.sym} 470 300 0 0 {name=l14 lab=qp}
C {lab_pin.sym} 470 320 0 0 {name=l15 lab=qn}
C {lab_pin.sym} 470 340 0 0 {name=l16 lab=nb}
C {lab_pin.sym} 770 300 0 1 {name=l17 lab=sp}
C {lab_pin.sym} 770 320 0 1 {name=l18 lab=sn}
T {s: q one period late, marks the decision state} 560 350 0 0 0.2 0.2 {}
C {mmd/mmd_cml_gate.sym} 1040 300 0 0 {name=x3}
C {lab_pin.sym} 1190 240 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 1190 260 0 1 {name=l20 lab=VSS}
C {lab_pin.sym} 890 240 0 0 {name=l21 lab=qp}
C {lab_pin.sym} 890 260 0 0 {name=l22 lab=qn}
C {lab_pin.sym} 890 280 0 0 {name=l23 lab=sp}
C {lab_pin.sym} 890 300 0 0 {name=l24 lab=mp}
C {lab_pin.sym} 890 320 0 0 {name=l25 lab=mn}
C {lab_pin.sym} 890 340 0 0 {name=l26 lab=vref}
C {lab_pin.sym} 890 360 0 0 {name=l27 lab=nb}
C {lab_pin.sym} 1190 280 0 1 {name=l28 lab=dqp}
C {lab_pin.sym} 1190 300 0 1 {name=l29 lab=dqn}
T {the stuck state q = s = 0 always leaves} 980 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1460 300 0 0 {name=R1 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1460 270 0 1 {name=l30 lab=qp}
C {lab_pin.sym} 1460 330 0 1 {name=l31 lab=vref}
C {lab_pin.sym} 1440 300 0 0 {name=l32 lab=VSS}
T {mid-swing reference from the q outputs, light load} 1510 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1880 300 0 0 {name=R2 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1880 270 0 1 {name=l33 lab=qn}
C {lab_pin.sym} 1880 330 0 1 {name=l34 lab=vref}
C {lab_pin.sym} 1860 300 0 0 {name=l35 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 300 0 0 {name=C1 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2300 270 0 1 {name=l36 lab=vref}
C {lab_pin.sym} 2300 330 0 1 {name=l37 lab=VSS}
T {holds the reference through q edges} 2350 290 0 0 0.2 0.2 {}
