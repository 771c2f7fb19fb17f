v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 -400 0 1 {name=p1 lab=VDD}
C {iopin.sym} 40 -360 0 1 {name=p2 lab=VSS}
C {ipin.sym} 40 -320 0 0 {name=p3 lab=d}
C {ipin.sym} 40 -280 0 0 {name=p4 lab=men}
C {ipin.sym} 40 -240 0 0 {name=p5 lab=menb}
C {ipin.sym} 40 -200 0 0 {name=p6 lab=sen}
C {ipin.sym} 40 -160 0 0 {name=p7 lab=senb}
C {opin.sym} 40 -120 0 0 {name=p8 lab=q}
C {mmd/mmd_slatch.sym} 200 300 0 0 {name=x1}
C {lab_pin.sym} 350 280 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 350 300 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} 50 280 0 0 {name=l3 lab=d}
C {lab_pin.sym} 50 300 0 0 {name=l4 lab=men}
C {lab_pin.sym} 50 320 0 0 {name=l5 lab=menb}
C {lab_pin.sym} 350 320 0 1 {name=l6 lab=m}
T {master} 140 350 0 0 0.2 0.2 {}
C {mmd/mmd_slatch.sym} 620 300 0 0 {name=x2}
C {lab_pin.sym} 770 280 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 770 300 0 1 {name=l8 lab=VSS}
C {lab_pin.sym} 470 280 0 0 {name=l9 lab=m}
C {lab_pin.sym} 470 300 0 0 {name=l10 lab=sen}
C {lab_pin.sym} 470 320 0 0 {name=l11 lab=senb}
C {lab_pin.sym} 770 320 0 1 {name=l12 lab=q}
T {slave} 560 350 0 0 0.2 0.2 {}
