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
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=M1 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 270 0 1 {name=l1 lab=sd}
C {lab_pin.sym} 180 300 0 0 {name=l2 lab=ckp}
C {lab_pin.sym} 220 330 0 1 {name=l3 lab=tl}
C {lab_pin.sym} 220 300 0 1 {name=l4 lab=VSS}
T {clock pair, wide for a low overdrive: steers with 0.13 V at the gates} 290 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 300 0 0 {name=M2 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 270 0 1 {name=l5 lab=sh}
C {lab_pin.sym} 600 300 0 0 {name=l6 lab=ckn}
C {lab_pin.sym} 640 330 0 1 {name=l7 lab=tl}
C {lab_pin.sym} 640 300 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 300 0 0 {name=M3 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 270 0 1 {name=l9 lab=qn}
C {lab_pin.sym} 1020 300 0 0 {name=l10 lab=dp}
C {lab_pin.sym} 1060 330 0 1 {name=l11 lab=sd}
C {lab_pin.sym} 1060 300 0 1 {name=l12 lab=VSS}
T {data pair, gain above 2 at 120 uA} 1130 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 300 0 0 {name=M4 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 270 0 1 {name=l13 lab=qp}
C {lab_pin.sym} 1440 300 0 0 {name=l14 lab=dn}
C {lab_pin.sym} 1480 330 0 1 {name=l15 lab=sd}
C {lab_pin.sym} 1480 300 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1880 300 0 0 {name=M5 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 270 0 1 {name=l17 lab=qn}
C {lab_pin.sym} 1860 300 0 0 {name=l18 lab=qp}
C {lab_pin.sym} 1900 330 0 1 {name=l19 lab=sh}
C {lab_pin.sym} 1900 300 0 1 {name=l20 lab=VSS}
T {hold pair, loop gain above 1 without slowing the clock} 1970 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 300 0 0 {name=M6 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 270 0 1 {name=l21 lab=qp}
C {lab_pin.sym} 2280 300 0 0 {name=l22 lab=qn}
C {lab_pin.sym} 2320 330 0 1 {name=l23 lab=sh}
C {lab_pin.sym} 2320 300 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 560 0 0 {name=R1 W=0.35 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 530 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 200 590 0 1 {name=l26 lab=qp}
C {lab_pin.sym} 180 560 0 0 {name=l27 lab=VSS}
T {3.7 kOhm load, 0.45 V swing at 120 uA} 250 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 620 560 0 0 {name=R2 W=0.35 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 620 530 0 1 {name=l28 lab=VDD}
C {lab_pin.sym} 620 590 0 1 {name=l29 lab=qn}
C {lab_pin.sym} 600 560 0 0 {name=l30 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 560 0 0 {name=M7 L=0.5 W=4 nf=1 mult=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 530 0 1 {name=l31 lab=tl}
C {lab_pin.sym} 1020 560 0 0 {name=l32 lab=nb}
C {lab_pin.sym} 1060 590 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} 1060 560 0 1 {name=l34 lab=VSS}
T {tail, 6 units of the ib diode: 120 uA} 1130 550 0 0 0.2 0.2 {}
