v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 -520 0 1 {name=p1 lab=VDD}
C {iopin.sym} 40 -480 0 1 {name=p2 lab=VSS}
C {ipin.sym} 40 -440 0 1 {name=p3 lab=ref}
C {ipin.sym} 40 -400 0 1 {name=p4 lab=div}
C {ipin.sym} 40 -360 0 1 {name=p5 lab=hold}
C {ipin.sym} 40 -320 0 1 {name=p6 lab=ib}
C {opin.sym} 40 -280 0 0 {name=p7 lab=up}
C {opin.sym} 40 -240 0 0 {name=p8 lab=upb}
C {opin.sym} 40 -200 0 0 {name=p9 lab=dn}
C {opin.sym} 40 -160 0 0 {name=p10 lab=dnb}
C {opin.sym} 40 -120 0 0 {name=p11 lab=upc}
C {opin.sym} 40 -80 0 0 {name=p12 lab=dnc}
C {sky130_fd_pr/res_high_po.sym} 200 100 0 0 {name=RSh W=2.85 L=10.49 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 70 0 1 {name=l1 lab=vsh}
C {lab_pin.sym} 200 130 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 180 100 0 0 {name=l3 lab=VSS}
T {carries every CML current, so all levels sit 0.3 V below VDD and the converters idle at about 1 uA} 260 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 100 0 0 {name=CSh model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 560 70 0 1 {name=l4 lab=vsh}
C {lab_pin.sym} 560 130 0 1 {name=l5 lab=VSS}
T {0.2 pF against the latch edges} 620 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 100 0 0 {name=MB0 L=1 W=2 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 70 0 1 {name=l6 lab=ib}
C {lab_pin.sym} 900 100 0 0 {name=l7 lab=ib}
C {lab_pin.sym} 940 130 0 1 {name=l8 lab=VSS}
C {lab_pin.sym} 940 100 0 1 {name=l9 lab=VSS}
T {ib diode, 20 uA; tails are 40 uA at W 4} 980 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 100 0 0 {name=MIrp L=0.15 W=2 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 70 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 1260 100 0 0 {name=l11 lab=ref}
C {lab_pin.sym} 1300 130 0 1 {name=l12 lab=refb}
C {lab_pin.sym} 1300 100 0 1 {name=l13 lab=VDD}
T {ref and refb drive the clock pairs at full swing as switches} 1340 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 100 0 0 {name=MIrn L=0.15 W=1 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 70 0 1 {name=l14 lab=refb}
C {lab_pin.sym} 1620 100 0 0 {name=l15 lab=ref}
C {lab_pin.sym} 1660 130 0 1 {name=l16 lab=VSS}
C {lab_pin.sym} 1660 100 0 1 {name=l17 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 100 0 0 {name=MIdp L=0.15 W=2 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 70 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 1980 100 0 0 {name=l19 lab=div}
C {lab_pin.sym} 2020 130 0 1 {name=l20 lab=divb}
C {lab_pin.sym} 2020 100 0 1 {name=l21 lab=VDD}
T {div inverter} 2060 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2360 100 0 0 {name=MIdn L=0.15 W=1 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 70 0 1 {name=l22 lab=divb}
C {lab_pin.sym} 2340 100 0 0 {name=l23 lab=div}
C {lab_pin.sym} 2380 130 0 1 {name=l24 lab=VSS}
C {lab_pin.sym} 2380 100 0 1 {name=l25 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2720 100 0 0 {name=Mumc L=0.15 W=2 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2740 70 0 1 {name=l26 lab=qumb}
C {lab_pin.sym} 2700 100 0 0 {name=l27 lab=refb}
C {lab_pin.sym} 2740 130 0 1 {name=l28 lab=um_t}
C {lab_pin.sym} 2740 100 0 1 {name=l29 lab=VSS}
T {master sets while its clock is low (data tied high)} 2780 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 280 0 0 {name=Mumk L=0.15 W=2 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 250 0 1 {name=l30 lab=um_h}
C {lab_pin.sym} 180 280 0 0 {name=l31 lab=ref}
C {lab_pin.sym} 220 310 0 1 {name=l32 lab=um_t}
C {lab_pin.sym} 220 280 0 1 {name=l33 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 560 280 0 0 {name=Mumh1 L=0.15 W=2 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 250 0 1 {name=l34 lab=qumb}
C {lab_pin.sym} 540 280 0 0 {name=l35 lab=qum}
C {lab_pin.sym} 580 310 0 1 {name=l36 lab=um_h}
C {lab_pin.sym} 580 280 0 1 {name=l37 lab=VSS}
T {master hold pair} 620 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 280 0 0 {name=Mumh2 L=0.15 W=2 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 250 0 1 {name=l38 lab=qum}
C {lab_pin.sym} 900 280 0 0 {name=l39 lab=qumb}
C {lab_pin.sym} 940 310 0 1 {name=l40 lab=um_h}
C {lab_pin.sym} 940 280 0 1 {name=l41 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1280 280 0 0 {name=Mumr L=0.15 W=3 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 250 0 1 {name=l42 lab=qum}
C {lab_pin.sym} 1260 280 0 0 {name=l43 lab=rst}
C {lab_pin.sym} 1300 310 0 1 {name=l44 lab=um_h}
C {lab_pin.sym} 1300 280 0 1 {name=l45 lab=VSS}
T {rst beside the hold pair: clears the master while its clock is high, lets it set while low} 1340 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 280 0 0 {name=Mumt L=1 W=4 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 250 0 1 {name=l46 lab=um_t}
C {lab_pin.sym} 1620 280 0 0 {name=l47 lab=ib}
C {lab_pin.sym} 1660 310 0 1 {name=l48 lab=VSS}
C {lab_pin.sym} 1660 280 0 1 {name=l49 lab=VSS}
T {latch tail, 40 uA} 1700 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 280 0 0 {name=Rump W=0.35 L=14.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 250 0 1 {name=l50 lab=qum}
C {lab_pin.sym} 2000 310 0 1 {name=l51 lab=vsh}
C {lab_pin.sym} 1980 280 0 0 {name=l52 lab=VSS}
T {15 kOhm: 0.6 V swing at 40 uA} 2060 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2360 280 0 0 {name=Rumn W=0.35 L=14.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2360 250 0 1 {name=l53 lab=qumb}
C {lab_pin.sym} 2360 310 0 1 {name=l54 lab=vsh}
C {lab_pin.sym} 2340 280 0 0 {name=l55 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2720 280 0 0 {name=Musc L=0.15 W=2 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2740 250 0 1 {name=l56 lab=us_d}
C {lab_pin.sym} 2700 280 0 0 {name=l57 lab=ref}
C {lab_pin.sym} 2740 310 0 1 {name=l58 lab=us_t}
C {lab_pin.sym} 2740 280 0 1 {name=l59 lab=VSS}
T {slave tracks while its clock is high} 2780 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 460 0 0 {name=Musk L=0.15 W=2 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 430 0 1 {name=l60 lab=us_h}
C {lab_pin.sym} 180 460 0 0 {name=l61 lab=refb}
C {lab_pin.sym} 220 490 0 1 {name=l62 lab=us_t}
C {lab_pin.sym} 220 460 0 1 {name=l63 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 560 460 0 0 {name=Musd1 L=0.15 W=2 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 430 0 1 {name=l64 lab=qub}
C {lab_pin.sym} 540 460 0 0 {name=l65 lab=qum}
C {lab_pin.sym} 580 490 0 1 {name=l66 lab=us_d}
C {lab_pin.sym} 580 460 0 1 {name=l67 lab=VSS}
T {slave track pair} 620 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 460 0 0 {name=Musd2 L=0.15 W=2 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 430 0 1 {name=l68 lab=qu}
C {lab_pin.sym} 900 460 0 0 {name=l69 lab=qumb}
C {lab_pin.sym} 940 490 0 1 {name=l70 lab=us_d}
C {lab_pin.sym} 940 460 0 1 {name=l71 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1280 460 0 0 {name=Mush1 L=0.15 W=2 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 430 0 1 {name=l72 lab=qub}
C {lab_pin.sym} 1260 460 0 0 {name=l73 lab=qu}
C {lab_pin.sym} 1300 490 0 1 {name=l74 lab=us_h}
C {lab_pin.sym} 1300 460 0 1 {name=l75 lab=VSS}
T {slave hold pair} 1340 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 460 0 0 {name=Mush2 L=0.15 W=2 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 430 0 1 {name=l76 lab=qu}
C {lab_pin.sym} 1620 460 0 0 {name=l77 lab=qub}
C {lab_pin.sym} 1660 490 0 1 {name=l78 lab=us_h}
C {lab_pin.sym} 1660 460 0 1 {name=l79 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 460 0 0 {name=Musr L=0.15 W=3 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 430 0 1 {name=l80 lab=qu}
C {lab_pin.sym} 1980 460 0 0 {name=l81 lab=rst}
C {lab_pin.sym} 2020 490 0 1 {name=l82 lab=us_h}
C {lab_pin.sym} 2020 460 0 1 {name=l83 lab=VSS}
T {rst beside both pairs: its full-swing gate overrides the CML gates in either phase} 2060 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2360 460 0 0 {name=Musx L=0.15 W=3 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 430 0 1 {name=l84 lab=qu}
C {lab_pin.sym} 2340 460 0 0 {name=l85 lab=rst}
C {lab_pin.sym} 2380 490 0 1 {name=l86 lab=us_d}
C {lab_pin.sym} 2380 460 0 1 {name=l87 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2720 460 0 0 {name=Must L=1 W=4 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2740 430 0 1 {name=l88 lab=us_t}
C {lab_pin.sym} 2700 460 0 0 {name=l89 lab=ib}
C {lab_pin.sym} 2740 490 0 1 {name=l90 lab=VSS}
C {lab_pin.sym} 2740 460 0 1 {name=l91 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 640 0 0 {name=Rusp W=0.35 L=14.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 610 0 1 {name=l92 lab=qu}
C {lab_pin.sym} 200 670 0 1 {name=l93 lab=vsh}
C {lab_pin.sym} 180 640 0 0 {name=l94 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 560 640 0 0 {name=Rusn W=0.35 L=14.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 560 610 0 1 {name=l95 lab=qub}
C {lab_pin.sym} 560 670 0 1 {name=l96 lab=vsh}
C {lab_pin.sym} 540 640 0 0 {name=l97 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 920 640 0 0 {name=Mdmc L=0.15 W=2 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 610 0 1 {name=l98 lab=qdmb}
C {lab_pin.sym} 900 640 0 0 {name=l99 lab=divb}
C {lab_pin.sym} 940 670 0 1 {name=l100 lab=dm_t}
C {lab_pin.sym} 940 640 0 1 {name=l101 lab=VSS}
T {master sets while its clock is low (data tied high)} 980 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 640 0 0 {name=Mdmk L=0.15 W=2 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 610 0 1 {name=l102 lab=dm_h}
C {lab_pin.sym} 1260 640 0 0 {name=l103 lab=div}
C {lab_pin.sym} 1300 670 0 1 {name=l104 lab=dm_t}
C {lab_pin.sym} 1300 640 0 1 {name=l105 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1640 640 0 0 {name=Mdmh1 L=0.15 W=2 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 610 0 1 {name=l106 lab=qdmb}
C {lab_pin.sym} 1620 640 0 0 {name=l107 lab=qdm}
C {lab_pin.sym} 1660 670 0 1 {name=l108 lab=dm_h}
C {lab_pin.sym} 1660 640 0 1 {name=l109 lab=VSS}
T {master hold pair} 1700 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 640 0 0 {name=Mdmh2 L=0.15 W=2 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 610 0 1 {name=l110 lab=qdm}
C {lab_pin.sym} 1980 640 0 0 {name=l111 lab=qdmb}
C {lab_pin.sym} 2020 670 0 1 {name=l112 lab=dm_h}
C {lab_pin.sym} 2020 640 0 1 {name=l113 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2360 640 0 0 {name=Mdmr L=0.15 W=3 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 610 0 1 {name=l114 lab=qdm}
C {lab_pin.sym} 2340 640 0 0 {name=l115 lab=rst}
C {lab_pin.sym} 2380 670 0 1 {name=l116 lab=dm_h}
C {lab_pin.sym} 2380 640 0 1 {name=l117 lab=VSS}
T {rst beside the hold pair: clears the master while its clock is high, lets it set while low} 2420 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2720 640 0 0 {name=Mdmt L=1 W=4 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2740 610 0 1 {name=l118 lab=dm_t}
C {lab_pin.sym} 2700 640 0 0 {name=l119 lab=ib}
C {lab_pin.sym} 2740 670 0 1 {name=l120 lab=VSS}
C {lab_pin.sym} 2740 640 0 1 {name=l121 lab=VSS}
T {latch tail, 40 uA} 2780 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 820 0 0 {name=Rdmp W=0.35 L=14.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 790 0 1 {name=l122 lab=qdm}
C {lab_pin.sym} 200 850 0 1 {name=l123 lab=vsh}
C {lab_pin.sym} 180 820 0 0 {name=l124 lab=VSS}
T {15 kOhm: 0.6 V swing at 40 uA} 260 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 560 820 0 0 {name=Rdmn W=0.35 L=14.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 560 790 0 1 {name=l125 lab=qdmb}
C {lab_pin.sym} 560 850 0 1 {name=l126 lab=vsh}
C {lab_pin.sym} 540 820 0 0 {name=l127 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 920 820 0 0 {name=Mdsc L=0.15 W=2 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 790 0 1 {name=l128 lab=ds_d}
C {lab_pin.sym} 900 820 0 0 {name=l129 lab=div}
C {lab_pin.sym} 940 850 0 1 {name=l130 lab=ds_t}
C {lab_pin.sym} 940 820 0 1 {name=l131 lab=VSS}
T {slave tracks while its clock is high} 980 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 820 0 0 {name=Mdsk L=0.15 W=2 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 790 0 1 {name=l132 lab=ds_h}
C {lab_pin.sym} 1260 820 0 0 {name=l133 lab=divb}
C {lab_pin.sym} 1300 850 0 1 {name=l134 lab=ds_t}
C {lab_pin.sym} 1300 820 0 1 {name=l135 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1640 820 0 0 {name=Mdsd1 L=0.15 W=2 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 790 0 1 {name=l136 lab=qdb}
C {lab_pin.sym} 1620 820 0 0 {name=l137 lab=qdm}
C {lab_pin.sym} 1660 850 0 1 {name=l138 lab=ds_d}
C {lab_pin.sym} 1660 820 0 1 {name=l139 lab=VSS}
T {slave track pair} 1700 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 820 0 0 {name=Mdsd2 L=0.15 W=2 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 790 0 1 {name=l140 lab=qd}
C {lab_pin.sym} 1980 820 0 0 {name=l141 lab=qdmb}
C {lab_pin.sym} 2020 850 0 1 {name=l142 lab=ds_d}
C {lab_pin.sym} 2020 820 0 1 {name=l143 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2360 820 0 0 {name=Mdsh1 L=0.15 W=2 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 790 0 1 {name=l144 lab=qdb}
C {lab_pin.sym} 2340 820 0 0 {name=l145 lab=qd}
C {lab_pin.sym} 2380 850 0 1 {name=l146 lab=ds_h}
C {lab_pin.sym} 2380 820 0 1 {name=l147 lab=VSS}
T {slave hold pair} 2420 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2720 820 0 0 {name=Mdsh2 L=0.15 W=2 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2740 790 0 1 {name=l148 lab=qd}
C {lab_pin.sym} 2700 820 0 0 {name=l149 lab=qdb}
C {lab_pin.sym} 2740 850 0 1 {name=l150 lab=ds_h}
C {lab_pin.sym} 2740 820 0 1 {name=l151 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 1000 0 0 {name=Mdsr L=0.15 W=3 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 970 0 1 {name=l152 lab=qd}
C {lab_pin.sym} 180 1000 0 0 {name=l153 lab=rst}
C {lab_pin.sym} 220 1030 0 1 {name=l154 lab=ds_h}
C {lab_pin.sym} 220 1000 0 1 {name=l155 lab=VSS}
T {rst beside both pairs: its full-swing gate overrides the CML gates in either phase} 260 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 1000 0 0 {name=Mdsx L=0.15 W=3 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 970 0 1 {name=l156 lab=qd}
C {lab_pin.sym} 540 1000 0 0 {name=l157 lab=rst}
C {lab_pin.sym} 580 1030 0 1 {name=l158 lab=ds_d}
C {lab_pin.sym} 580 1000 0 1 {name=l159 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 920 1000 0 0 {name=Mdst L=1 W=4 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 970 0 1 {name=l160 lab=ds_t}
C {lab_pin.sym} 900 1000 0 0 {name=l161 lab=ib}
C {lab_pin.sym} 940 1030 0 1 {name=l162 lab=VSS}
C {lab_pin.sym} 940 1000 0 1 {name=l163 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1280 1000 0 0 {name=Rdsp W=0.35 L=14.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1280 970 0 1 {name=l164 lab=qd}
C {lab_pin.sym} 1280 1030 0 1 {name=l165 lab=vsh}
C {lab_pin.sym} 1260 1000 0 0 {name=l166 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1640 1000 0 0 {name=Rdsn W=0.35 L=14.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1640 970 0 1 {name=l167 lab=qdb}
C {lab_pin.sym} 1640 1030 0 1 {name=l168 lab=vsh}
C {lab_pin.sym} 1620 1000 0 0 {name=l169 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1000 0 0 {name=MA1 L=0.15 W=2 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 970 0 1 {name=l170 lab=and_x}
C {lab_pin.sym} 1980 1000 0 0 {name=l171 lab=qub}
C {lab_pin.sym} 2020 1030 0 1 {name=l172 lab=and_t}
C {lab_pin.sym} 2020 1000 0 1 {name=l173 lab=VSS}
T {single-level AND against vcm: either flip-flop clear keeps the current in and_x} 2060 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2360 1000 0 0 {name=MA2 L=0.15 W=2 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 970 0 1 {name=l174 lab=and_x}
C {lab_pin.sym} 2340 1000 0 0 {name=l175 lab=qdb}
C {lab_pin.sym} 2380 1030 0 1 {name=l176 lab=and_t}
C {lab_pin.sym} 2380 1000 0 1 {name=l177 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2720 1000 0 0 {name=MA3 L=0.15 W=2 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2740 970 0 1 {name=l178 lab=and_y}
C {lab_pin.sym} 2700 1000 0 0 {name=l179 lab=vcm}
C {lab_pin.sym} 2740 1030 0 1 {name=l180 lab=and_t}
C {lab_pin.sym} 2740 1000 0 1 {name=l181 lab=VSS}
T {both set: the reference side takes the current and and_y falls} 2780 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1180 0 0 {name=MAt L=1 W=4 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1150 0 1 {name=l182 lab=and_t}
C {lab_pin.sym} 180 1180 0 0 {name=l183 lab=ib}
C {lab_pin.sym} 220 1210 0 1 {name=l184 lab=VSS}
C {lab_pin.sym} 220 1180 0 1 {name=l185 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 560 1180 0 0 {name=RAx W=0.35 L=14.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 560 1150 0 1 {name=l186 lab=and_x}
C {lab_pin.sym} 560 1210 0 1 {name=l187 lab=vsh}
C {lab_pin.sym} 540 1180 0 0 {name=l188 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 920 1180 0 0 {name=RAy W=0.35 L=14.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 920 1150 0 1 {name=l189 lab=and_y}
C {lab_pin.sym} 920 1210 0 1 {name=l190 lab=vsh}
C {lab_pin.sym} 900 1180 0 0 {name=l191 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1180 0 0 {name=MAr L=1 W=2.0 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 1150 0 1 {name=l192 lab=vcm}
C {lab_pin.sym} 1260 1180 0 0 {name=l193 lab=ib}
C {lab_pin.sym} 1300 1210 0 1 {name=l194 lab=VSS}
C {lab_pin.sym} 1300 1180 0 1 {name=l195 lab=VSS}
T {20 uA into the load value puts vcm at mid-swing} 1340 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1640 1180 0 0 {name=RAr W=0.35 L=14.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1640 1150 0 1 {name=l196 lab=vcm}
C {lab_pin.sym} 1640 1210 0 1 {name=l197 lab=vsh}
C {lab_pin.sym} 1620 1180 0 0 {name=l198 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 1180 0 0 {name=MCa1 L=0.35 W=3 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 1150 0 1 {name=l199 lab=VDD}
C {lab_pin.sym} 1980 1180 0 0 {name=l200 lab=and_y}
C {lab_pin.sym} 2020 1210 0 1 {name=l201 lab=ca_n}
C {lab_pin.sym} 2020 1180 0 1 {name=l202 lab=VDD}
T {low-threshold PMOS converter; its diode side conducts only while the input is asserted} 2060 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2360 1180 0 0 {name=MCa2 L=0.35 W=3 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2380 1150 0 1 {name=l203 lab=VDD}
C {lab_pin.sym} 2340 1180 0 0 {name=l204 lab=and_x}
C {lab_pin.sym} 2380 1210 0 1 {name=l205 lab=ca_o}
C {lab_pin.sym} 2380 1180 0 1 {name=l206 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2720 1180 0 0 {name=MCa3 L=0.15 W=1 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2740 1150 0 1 {name=l207 lab=ca_n}
C {lab_pin.sym} 2700 1180 0 0 {name=l208 lab=ca_n}
C {lab_pin.sym} 2740 1210 0 1 {name=l209 lab=VSS}
C {lab_pin.sym} 2740 1180 0 1 {name=l210 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 1360 0 0 {name=MCa4 L=0.15 W=3 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1330 0 1 {name=l211 lab=ca_o}
C {lab_pin.sym} 180 1360 0 0 {name=l212 lab=ca_n}
C {lab_pin.sym} 220 1390 0 1 {name=l213 lab=VSS}
C {lab_pin.sym} 220 1360 0 1 {name=l214 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 1360 0 0 {name=MCu1 L=0.35 W=3 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 1330 0 1 {name=l215 lab=VDD}
C {lab_pin.sym} 540 1360 0 0 {name=l216 lab=qub}
C {lab_pin.sym} 580 1390 0 1 {name=l217 lab=cu_n}
C {lab_pin.sym} 580 1360 0 1 {name=l218 lab=VDD}
T {low-threshold PMOS converter; its diode side conducts only while the input is asserted} 620 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 1360 0 0 {name=MCu2 L=0.35 W=3 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 940 1330 0 1 {name=l219 lab=VDD}
C {lab_pin.sym} 900 1360 0 0 {name=l220 lab=qu}
C {lab_pin.sym} 940 1390 0 1 {name=l221 lab=cu_o}
C {lab_pin.sym} 940 1360 0 1 {name=l222 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1360 0 0 {name=MCu3 L=0.15 W=1 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 1330 0 1 {name=l223 lab=cu_n}
C {lab_pin.sym} 1260 1360 0 0 {name=l224 lab=cu_n}
C {lab_pin.sym} 1300 1390 0 1 {name=l225 lab=VSS}
C {lab_pin.sym} 1300 1360 0 1 {name=l226 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1640 1360 0 0 {name=MCu4 L=0.15 W=2 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 1330 0 1 {name=l227 lab=cu_o}
C {lab_pin.sym} 1620 1360 0 0 {name=l228 lab=cu_n}
C {lab_pin.sym} 1660 1390 0 1 {name=l229 lab=VSS}
C {lab_pin.sym} 1660 1360 0 1 {name=l230 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1360 0 0 {name=MCu5 L=0.15 W=1 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1330 0 1 {name=l231 lab=cu_n}
C {lab_pin.sym} 1980 1360 0 0 {name=l232 lab=rst}
C {lab_pin.sym} 2020 1390 0 1 {name=l233 lab=VSS}
C {lab_pin.sym} 2020 1360 0 1 {name=l234 lab=VSS}
T {rst empties the mirror, so both pulses end on the same edge} 2060 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2360 1360 0 0 {name=MCd1 L=0.35 W=3 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2380 1330 0 1 {name=l235 lab=VDD}
C {lab_pin.sym} 2340 1360 0 0 {name=l236 lab=qdb}
C {lab_pin.sym} 2380 1390 0 1 {name=l237 lab=cd_n}
C {lab_pin.sym} 2380 1360 0 1 {name=l238 lab=VDD}
T {low-threshold PMOS converter; its diode side conducts only while the input is asserted} 2420 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2720 1360 0 0 {name=MCd2 L=0.35 W=3 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2740 1330 0 1 {name=l239 lab=VDD}
C {lab_pin.sym} 2700 1360 0 0 {name=l240 lab=qd}
C {lab_pin.sym} 2740 1390 0 1 {name=l241 lab=cd_o}
C {lab_pin.sym} 2740 1360 0 1 {name=l242 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 1540 0 0 {name=MCd3 L=0.15 W=1 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1510 0 1 {name=l243 lab=cd_n}
C {lab_pin.sym} 180 1540 0 0 {name=l244 lab=cd_n}
C {lab_pin.sym} 220 1570 0 1 {name=l245 lab=VSS}
C {lab_pin.sym} 220 1540 0 1 {name=l246 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 560 1540 0 0 {name=MCd4 L=0.15 W=2 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 1510 0 1 {name=l247 lab=cd_o}
C {lab_pin.sym} 540 1540 0 0 {name=l248 lab=cd_n}
C {lab_pin.sym} 580 1570 0 1 {name=l249 lab=VSS}
C {lab_pin.sym} 580 1540 0 1 {name=l250 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 920 1540 0 0 {name=MCd5 L=0.15 W=1 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 1510 0 1 {name=l251 lab=cd_n}
C {lab_pin.sym} 900 1540 0 0 {name=l252 lab=rst}
C {lab_pin.sym} 940 1570 0 1 {name=l253 lab=VSS}
C {lab_pin.sym} 940 1540 0 1 {name=l254 lab=VSS}
T {rst empties the mirror, so both pulses end on the same edge} 980 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 1540 0 0 {name=MHp L=0.15 W=1 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 1510 0 1 {name=l255 lab=VDD}
C {lab_pin.sym} 1260 1540 0 0 {name=l256 lab=hold}
C {lab_pin.sym} 1300 1570 0 1 {name=l257 lab=holdb}
C {lab_pin.sym} 1300 1540 0 1 {name=l258 lab=VDD}
T {hold inverter} 1340 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 1540 0 0 {name=MHn L=0.15 W=0.5 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 1510 0 1 {name=l259 lab=holdb}
C {lab_pin.sym} 1620 1540 0 0 {name=l260 lab=hold}
C {lab_pin.sym} 1660 1570 0 1 {name=l261 lab=VSS}
C {lab_pin.sym} 1660 1540 0 1 {name=l262 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1540 0 0 {name=MNa L=0.15 W=3 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1510 0 1 {name=l263 lab=VDD}
C {lab_pin.sym} 1980 1540 0 0 {name=l264 lab=ca_o}
C {lab_pin.sym} 2020 1570 0 1 {name=l265 lab=rst}
C {lab_pin.sym} 2020 1540 0 1 {name=l266 lab=VDD}
T {rst = NAND(ca_o, holdb), so hold forces the reset} 2060 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2360 1540 0 0 {name=MNb L=0.15 W=3 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 1510 0 1 {name=l267 lab=VDD}
C {lab_pin.sym} 2340 1540 0 0 {name=l268 lab=holdb}
C {lab_pin.sym} 2380 1570 0 1 {name=l269 lab=rst}
C {lab_pin.sym} 2380 1540 0 1 {name=l270 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2720 1540 0 0 {name=MNc L=0.15 W=4 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2740 1510 0 1 {name=l271 lab=rst}
C {lab_pin.sym} 2700 1540 0 0 {name=l272 lab=ca_o}
C {lab_pin.sym} 2740 1570 0 1 {name=l273 lab=rst_m}
C {lab_pin.sym} 2740 1540 0 1 {name=l274 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 1720 0 0 {name=MNd L=0.15 W=4 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1690 0 1 {name=l275 lab=rst_m}
C {lab_pin.sym} 180 1720 0 0 {name=l276 lab=holdb}
C {lab_pin.sym} 220 1750 0 1 {name=l277 lab=VSS}
C {lab_pin.sym} 220 1720 0 1 {name=l278 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 560 1720 0 0 {name=MIu1p L=0.15 W=4 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 1690 0 1 {name=l279 lab=VDD}
C {lab_pin.sym} 540 1720 0 0 {name=l280 lab=cu_o}
C {lab_pin.sym} 580 1750 0 1 {name=l281 lab=upc}
C {lab_pin.sym} 580 1720 0 1 {name=l282 lab=VDD}
T {CMOS copy for the lock window, also drives the taper} 620 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 1720 0 0 {name=MIu1n L=0.15 W=2 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 1690 0 1 {name=l283 lab=upc}
C {lab_pin.sym} 900 1720 0 0 {name=l284 lab=cu_o}
C {lab_pin.sym} 940 1750 0 1 {name=l285 lab=VSS}
C {lab_pin.sym} 940 1720 0 1 {name=l286 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1280 1720 0 0 {name=MIu2p L=0.15 W=3 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 1690 0 1 {name=l287 lab=VDD}
C {lab_pin.sym} 1260 1720 0 0 {name=l288 lab=upc}
C {lab_pin.sym} 1300 1750 0 1 {name=l289 lab=u_b}
C {lab_pin.sym} 1300 1720 0 1 {name=l290 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1640 1720 0 0 {name=MIu2n L=0.15 W=1.5 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 1690 0 1 {name=l291 lab=u_b}
C {lab_pin.sym} 1620 1720 0 0 {name=l292 lab=upc}
C {lab_pin.sym} 1660 1750 0 1 {name=l293 lab=VSS}
C {lab_pin.sym} 1660 1720 0 1 {name=l294 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1720 0 0 {name=MOupp L=0.15 W=3 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1690 0 1 {name=l295 lab=VDD}
C {lab_pin.sym} 1980 1720 0 0 {name=l296 lab=u_b}
C {lab_pin.sym} 2020 1750 0 1 {name=l297 lab=up}
C {lab_pin.sym} 2020 1720 0 1 {name=l298 lab=VDD}
T {up and upb drivers; low level on the PMOS rail} 2060 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2360 1720 0 0 {name=MOupn L=0.15 W=2 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 1690 0 1 {name=l299 lab=up}
C {lab_pin.sym} 2340 1720 0 0 {name=l300 lab=u_b}
C {lab_pin.sym} 2380 1750 0 1 {name=l301 lab=vlp}
C {lab_pin.sym} 2380 1720 0 1 {name=l302 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2720 1720 0 0 {name=MOupbp L=0.15 W=3 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2740 1690 0 1 {name=l303 lab=VDD}
C {lab_pin.sym} 2700 1720 0 0 {name=l304 lab=upc}
C {lab_pin.sym} 2740 1750 0 1 {name=l305 lab=upb}
C {lab_pin.sym} 2740 1720 0 1 {name=l306 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 1900 0 0 {name=MOupbn L=0.15 W=2 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1870 0 1 {name=l307 lab=upb}
C {lab_pin.sym} 180 1900 0 0 {name=l308 lab=upc}
C {lab_pin.sym} 220 1930 0 1 {name=l309 lab=vlp}
C {lab_pin.sym} 220 1900 0 1 {name=l310 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 560 1900 0 0 {name=MId1p L=0.15 W=4 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 1870 0 1 {name=l311 lab=VDD}
C {lab_pin.sym} 540 1900 0 0 {name=l312 lab=cd_o}
C {lab_pin.sym} 580 1930 0 1 {name=l313 lab=dnc}
C {lab_pin.sym} 580 1900 0 1 {name=l314 lab=VDD}
T {CMOS copy for the lock window, also drives the taper} 620 1940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 1900 0 0 {name=MId1n L=0.15 W=2 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 1870 0 1 {name=l315 lab=dnc}
C {lab_pin.sym} 900 1900 0 0 {name=l316 lab=cd_o}
C {lab_pin.sym} 940 1930 0 1 {name=l317 lab=VSS}
C {lab_pin.sym} 940 1900 0 1 {name=l318 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1280 1900 0 0 {name=MId2p L=0.15 W=3 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 1870 0 1 {name=l319 lab=VDD}
C {lab_pin.sym} 1260 1900 0 0 {name=l320 lab=dnc}
C {lab_pin.sym} 1300 1930 0 1 {name=l321 lab=d_b}
C {lab_pin.sym} 1300 1900 0 1 {name=l322 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1640 1900 0 0 {name=MId2n L=0.15 W=1.5 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 1870 0 1 {name=l323 lab=d_b}
C {lab_pin.sym} 1620 1900 0 0 {name=l324 lab=dnc}
C {lab_pin.sym} 1660 1930 0 1 {name=l325 lab=VSS}
C {lab_pin.sym} 1660 1900 0 1 {name=l326 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1900 0 0 {name=MOdnp L=0.15 W=10 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1870 0 1 {name=l327 lab=vhn}
C {lab_pin.sym} 1980 1900 0 0 {name=l328 lab=d_b}
C {lab_pin.sym} 2020 1930 0 1 {name=l329 lab=dn}
C {lab_pin.sym} 2020 1900 0 1 {name=l330 lab=vhn}
T {dn and dnb drivers; high level on the NMOS rail, well on its source} 2060 1940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2360 1900 0 0 {name=MOdnn L=0.15 W=2 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 1870 0 1 {name=l331 lab=dn}
C {lab_pin.sym} 2340 1900 0 0 {name=l332 lab=d_b}
C {lab_pin.sym} 2380 1930 0 1 {name=l333 lab=VSS}
C {lab_pin.sym} 2380 1900 0 1 {name=l334 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2720 1900 0 0 {name=MOdnbp L=0.15 W=10 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2740 1870 0 1 {name=l335 lab=vhn}
C {lab_pin.sym} 2700 1900 0 0 {name=l336 lab=dnc}
C {lab_pin.sym} 2740 1930 0 1 {name=l337 lab=dnb}
C {lab_pin.sym} 2740 1900 0 1 {name=l338 lab=vhn}
C {sky130_fd_pr/nfet_01v8.sym} 200 2080 0 0 {name=MOdnbn L=0.15 W=2 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2050 0 1 {name=l339 lab=dnb}
C {lab_pin.sym} 180 2080 0 0 {name=l340 lab=dnc}
C {lab_pin.sym} 220 2110 0 1 {name=l341 lab=VSS}
C {lab_pin.sym} 220 2080 0 1 {name=l342 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 560 2080 0 0 {name=RRn1 W=1.41 L=78.02 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 560 2050 0 1 {name=l343 lab=vhn}
C {lab_pin.sym} 560 2110 0 1 {name=l344 lab=VDD}
C {lab_pin.sym} 540 2080 0 0 {name=l345 lab=VSS}
T {NMOS rail feed, about 35 uA} 620 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 2080 0 0 {name=MRn L=0.25 W=5.6 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 2050 0 1 {name=l346 lab=vhn}
C {lab_pin.sym} 900 2080 0 0 {name=l347 lab=vhn}
C {lab_pin.sym} 940 2110 0 1 {name=l348 lab=vhn_s}
C {lab_pin.sym} 940 2080 0 1 {name=l349 lab=VSS}
T {half of the pump NMOS switch at half its current} 980 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1280 2080 0 0 {name=RRn2 W=1.41 L=38.53 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1280 2050 0 1 {name=l350 lab=vhn_s}
C {lab_pin.sym} 1280 2110 0 1 {name=l351 lab=VSS}
C {lab_pin.sym} 1260 2080 0 0 {name=l352 lab=VSS}
T {sets the pump NMOS tail near 0.3 V} 1340 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 2080 0 0 {name=CRn model=cap_mim_m3_1 W=30 L=30 MF=2 spiceprefix=X}
C {lab_pin.sym} 1640 2050 0 1 {name=l353 lab=vhn}
C {lab_pin.sym} 1640 2110 0 1 {name=l354 lab=VSS}
T {3.6 pF on each rail through a driver edge} 1700 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 2080 0 0 {name=RRp1 W=1.41 L=27.25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 2050 0 1 {name=l355 lab=VDD}
C {lab_pin.sym} 2000 2110 0 1 {name=l356 lab=vlp_s}
C {lab_pin.sym} 1980 2080 0 0 {name=l357 lab=VSS}
T {sets the pump PMOS tail near VDD - 0.22 V} 2060 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2360 2080 0 0 {name=MRp L=0.2 W=7 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 2050 0 1 {name=l358 lab=vlp_s}
C {lab_pin.sym} 2340 2080 0 0 {name=l359 lab=vlp}
C {lab_pin.sym} 2380 2110 0 1 {name=l360 lab=vlp}
C {lab_pin.sym} 2380 2080 0 1 {name=l361 lab=VDD}
T {half of the pump PMOS switch at half its current} 2420 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2720 2080 0 0 {name=RRp2 W=1.41 L=55.46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2720 2050 0 1 {name=l362 lab=vlp}
C {lab_pin.sym} 2720 2110 0 1 {name=l363 lab=VSS}
C {lab_pin.sym} 2700 2080 0 0 {name=l364 lab=VSS}
T {PMOS rail load, about 35 uA} 2780 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 2260 0 0 {name=CRp model=cap_mim_m3_1 W=30 L=30 MF=2 spiceprefix=X}
C {lab_pin.sym} 200 2230 0 1 {name=l365 lab=vlp}
C {lab_pin.sym} 200 2290 0 1 {name=l366 lab=VSS}
