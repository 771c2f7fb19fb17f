v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 -200 0 1 {name=p1 lab=in}
C {opin.sym} 40 -160 0 0 {name=p2 lab=vtune}
C {iopin.sym} 40 -120 0 1 {name=p3 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 100 0 0 {name=R1 W=1 L=27.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 70 0 1 {name=l1 lab=in}
C {lab_pin.sym} 200 130 0 1 {name=l2 lab=nz}
C {lab_pin.sym} 180 100 0 0 {name=l3 lab=VSS}
T {R1 9.2 kOhm, zero about ten times below crossover} 260 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 100 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=165 spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l4 lab=nz}
C {lab_pin.sym} 620 130 0 1 {name=l5 lab=VSS}
T {C1 300 pF as 165 units of 30 x 30 um} 680 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 100 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=31.35 MF=4 spiceprefix=X}
C {lab_pin.sym} 1040 70 0 1 {name=l6 lab=in}
C {lab_pin.sym} 1040 130 0 1 {name=l7 lab=VSS}
T {C2 7.6 pF} 1100 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 300 0 0 {name=R3 W=1 L=21.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 270 0 1 {name=l8 lab=in}
C {lab_pin.sym} 200 330 0 1 {name=l9 lab=vtune}
C {lab_pin.sym} 180 300 0 0 {name=l10 lab=VSS}
T {R3 7.4 kOhm} 260 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 300 0 0 {name=C3 model=cap_mim_m3_1 W=27.2 L=27.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l11 lab=vtune}
C {lab_pin.sym} 620 330 0 1 {name=l12 lab=VSS}
T {C3 1.5 pF} 680 340 0 0 0.2 0.2 {}
