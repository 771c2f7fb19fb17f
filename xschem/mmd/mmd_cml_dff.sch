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
C {ipin.sym} 40 -240 0 0 {name=p5 lab=dp}
C {ipin.sym} 40 -200 0 0 {name=p6 lab=dn}
C {ipin.sym} 40 -160 0 0 {name=p7 lab=nb}
C {opin.sym} 40 -120 0 0 {name=p8 lab=qp}
C {opin.sym} 40 -80 0 0 {name=p9 lab=qn}
C {mmd/mmd_cml_latch.sym} 200 300 0 0 {name=x1}
C {lab_pin.sym} 350 260 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 350 280 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} 50 260 0 0 {name=l3 lab=ckn}
C {lab_pin.sym} 50 280 0 0 {name=l4 lab=ckp}
C {lab_pin.sym} 50 300 0 0 {name=l5 lab=dp}
C {lab_pin.sym} 50 320 0 0 {name=l6 lab=dn}
C {lab_pin.sym} 50 340 0 0 {name=l7 lab=nb}
C {lab_pin.sym} 350 300 0 1 {name=l8 lab=mp}
C {lab_pin.sym} 350 320 0 1 {name=l9 lab=mn}
T {master} 140 350 0 0 0.2 0.2 {}
C {mmd/mmd_cml_latch.sym} 620 300 0 0 {name=x2}
C {lab_pin.sym} 770 260 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 770 280 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 470 260 0 0 {name=l12 lab=ckp}
C {lab_pin.sym} 470 280 0 0 {name=l13 lab=ckn}
C {lab_pin.sym} 470 300 0 0 {name=l14 lab=mp}
C {lab_pin.sym} 470 320 0 0 {name=l15 lab=mn}
C {lab_pin.sym} 470 340 0 0 {name=l16 lab=nb}
C {lab_pin.sym} 770 300 0 1 {name=l17 lab=qp}
C {lab_pin.sym} 770 320 0 1 {name=l18 lab=qn}
T {slave} 560 350 0 0 0.2 0.2 {}
