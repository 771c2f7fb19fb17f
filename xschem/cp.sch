v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 -480 0 1 {name=p1 lab=VDD}
C {iopin.sym} 40 -440 0 1 {name=p2 lab=VSS}
C {ipin.sym} 40 -400 0 1 {name=p3 lab=up}
C {ipin.sym} 40 -360 0 1 {name=p4 lab=upb}
C {ipin.sym} 40 -320 0 1 {name=p5 lab=dn}
C {ipin.sym} 40 -280 0 1 {name=p6 lab=dnb}
C {ipin.sym} 40 -240 0 1 {name=p7 lab=ib}
C {ipin.sym} 40 -200 0 1 {name=p8 lab=preset}
C {ipin.sym} 40 -160 0 1 {name=p11 lab=trim1}
C {ipin.sym} 40 -120 0 1 {name=p12 lab=trim0}
C {ipin.sym} 40 -80 0 1 {name=p9 lab=vmid}
C {opin.sym} 40 -40 0 0 {name=p10 lab=out}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=MNb L=4 W=20 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l1 lab=xn}
C {lab_pin.sym} 180 100 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 220 130 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 220 100 0 1 {name=l4 lab=VSS}
T {ib diode; two units of 10 uA, L 4 for matching} 260 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 100 0 0 {name=MNb1 L=0.25 W=3.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 70 0 1 {name=l5 lab=ib}
C {lab_pin.sym} 540 100 0 0 {name=l6 lab=dn}
C {lab_pin.sym} 580 130 0 1 {name=l7 lab=xn}
C {lab_pin.sym} 580 100 0 1 {name=l8 lab=VSS}
T {switch replica at 2/7: whichever of dn, dnb is high holds the diode drain at the tail level} 620 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 100 0 0 {name=MNb2 L=0.25 W=3.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 70 0 1 {name=l9 lab=ib}
C {lab_pin.sym} 900 100 0 0 {name=l10 lab=dnb}
C {lab_pin.sym} 940 130 0 1 {name=l11 lab=xn}
C {lab_pin.sym} 940 100 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1280 100 0 0 {name=MNs L=4 W=20 nf=1 mult=7 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 70 0 1 {name=l13 lab=tn}
C {lab_pin.sym} 1260 100 0 0 {name=l14 lab=ib}
C {lab_pin.sym} 1300 130 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1300 100 0 1 {name=l16 lab=VSS}
T {Idn = 3.5 ib = 70 uA; mult sets Icp} 1340 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 100 0 0 {name=MNo L=0.25 W=5.6 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 70 0 1 {name=l17 lab=out}
C {lab_pin.sym} 1620 100 0 0 {name=l18 lab=dn}
C {lab_pin.sym} 1660 130 0 1 {name=l19 lab=tn}
C {lab_pin.sym} 1660 100 0 1 {name=l20 lab=VSS}
T {NMOS pair; the on side is saturated and cascodes the source} 1700 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 100 0 0 {name=MNd L=0.25 W=5.6 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 70 0 1 {name=l21 lab=dum}
C {lab_pin.sym} 1980 100 0 0 {name=l22 lab=dnb}
C {lab_pin.sym} 2020 130 0 1 {name=l23 lab=tn}
C {lab_pin.sym} 2020 100 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2360 100 0 0 {name=MNx L=0.25 W=5.6 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 70 0 1 {name=l25 lab=dum}
C {lab_pin.sym} 2340 100 0 0 {name=l26 lab=preset}
C {lab_pin.sym} 2380 130 0 1 {name=l27 lab=tn}
C {lab_pin.sym} 2380 100 0 1 {name=l28 lab=VSS}
T {preset at VDD takes Idn from a gate at the rail level} 2420 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2720 100 0 0 {name=MNm L=4 W=20 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2740 70 0 1 {name=l29 lab=yn}
C {lab_pin.sym} 2700 100 0 0 {name=l30 lab=ib}
C {lab_pin.sym} 2740 130 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 2740 100 0 1 {name=l32 lab=VSS}
T {40 uA reference for the PMOS diode} 2780 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 280 0 0 {name=MNm1 L=0.25 W=6.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 250 0 1 {name=l33 lab=gp}
C {lab_pin.sym} 180 280 0 0 {name=l34 lab=dn}
C {lab_pin.sym} 220 310 0 1 {name=l35 lab=yn}
C {lab_pin.sym} 220 280 0 1 {name=l36 lab=VSS}
T {switch replica at 4/7} 260 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 280 0 0 {name=MNm2 L=0.25 W=6.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 250 0 1 {name=l37 lab=gp}
C {lab_pin.sym} 540 280 0 0 {name=l38 lab=dnb}
C {lab_pin.sym} 580 310 0 1 {name=l39 lab=yn}
C {lab_pin.sym} 580 280 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 920 280 0 0 {name=MPb L=2 W=70 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 250 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 900 280 0 0 {name=l42 lab=gp}
C {lab_pin.sym} 940 310 0 1 {name=l43 lab=xp}
C {lab_pin.sym} 940 280 0 1 {name=l44 lab=VDD}
T {PMOS diode, four units of 10 uA, L 2 for matching} 980 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 280 0 0 {name=MPb1 L=0.2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 250 0 1 {name=l45 lab=xp}
C {lab_pin.sym} 1260 280 0 0 {name=l46 lab=up}
C {lab_pin.sym} 1300 310 0 1 {name=l47 lab=gp}
C {lab_pin.sym} 1300 280 0 1 {name=l48 lab=VDD}
T {switch replica at 4/7} 1340 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 280 0 0 {name=MPb2 L=0.2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 250 0 1 {name=l49 lab=xp}
C {lab_pin.sym} 1620 280 0 0 {name=l50 lab=upb}
C {lab_pin.sym} 1660 310 0 1 {name=l51 lab=gp}
C {lab_pin.sym} 1660 280 0 1 {name=l52 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2000 280 0 0 {name=MPs L=2 W=70 nf=1 mult=7 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 250 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 1980 280 0 0 {name=l54 lab=gp}
C {lab_pin.sym} 2020 310 0 1 {name=l55 lab=tp}
C {lab_pin.sym} 2020 280 0 1 {name=l56 lab=VDD}
T {Iup = 70 uA; wide for drain headroom at 1.71 V and 1.4 V out} 2060 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2360 280 0 0 {name=MPo L=0.2 W=7 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 250 0 1 {name=l57 lab=tp}
C {lab_pin.sym} 2340 280 0 0 {name=l58 lab=upb}
C {lab_pin.sym} 2380 310 0 1 {name=l59 lab=out}
C {lab_pin.sym} 2380 280 0 1 {name=l60 lab=VDD}
T {PMOS pair; the on side is saturated and cascodes the source} 2420 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2720 280 0 0 {name=MPd L=0.2 W=7 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2740 250 0 1 {name=l61 lab=tp}
C {lab_pin.sym} 2700 280 0 0 {name=l62 lab=up}
C {lab_pin.sym} 2740 310 0 1 {name=l63 lab=dum}
C {lab_pin.sym} 2740 280 0 1 {name=l64 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 460 0 0 {name=MPx L=0.2 W=7 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 430 0 1 {name=l65 lab=tp}
C {lab_pin.sym} 180 460 0 0 {name=l66 lab=presetb}
C {lab_pin.sym} 220 490 0 1 {name=l67 lab=dum}
C {lab_pin.sym} 220 460 0 1 {name=l68 lab=VDD}
T {preset at 0 V takes Iup from a gate at the rail level} 260 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 460 0 0 {name=MI1p L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 430 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 540 460 0 0 {name=l70 lab=preset}
C {lab_pin.sym} 580 490 0 1 {name=l71 lab=presetb}
C {lab_pin.sym} 580 460 0 1 {name=l72 lab=VDD}
T {preset inverter} 620 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 460 0 0 {name=MI1n L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 430 0 1 {name=l73 lab=presetb}
C {lab_pin.sym} 900 460 0 0 {name=l74 lab=preset}
C {lab_pin.sym} 940 490 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 940 460 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 460 0 0 {name=MFn1 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1300 430 0 1 {name=l77 lab=fn_d}
C {lab_pin.sym} 1260 460 0 0 {name=l78 lab=out}
C {lab_pin.sym} 1300 490 0 1 {name=l79 lab=fn_s}
C {lab_pin.sym} 1300 460 0 1 {name=l80 lab=VSS}
T {NMOS half, works above 0.6 V} 1340 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1640 460 0 0 {name=MFn2 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1660 430 0 1 {name=l81 lab=dum}
C {lab_pin.sym} 1620 460 0 0 {name=l82 lab=dum}
C {lab_pin.sym} 1660 490 0 1 {name=l83 lab=fn_s}
C {lab_pin.sym} 1660 460 0 1 {name=l84 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 460 0 0 {name=MFn3 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 430 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 1980 460 0 0 {name=l86 lab=fn_d}
C {lab_pin.sym} 2020 490 0 1 {name=l87 lab=fn_d}
C {lab_pin.sym} 2020 460 0 1 {name=l88 lab=VDD}
T {low-threshold mirror leaves the input pair headroom at 1.4 V} 2060 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2360 460 0 0 {name=MFn4 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2380 430 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 2340 460 0 0 {name=l90 lab=fn_d}
C {lab_pin.sym} 2380 490 0 1 {name=l91 lab=dum}
C {lab_pin.sym} 2380 460 0 1 {name=l92 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2720 460 0 0 {name=MFn5 L=4 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2740 430 0 1 {name=l93 lab=fn_s}
C {lab_pin.sym} 2700 460 0 0 {name=l94 lab=ib}
C {lab_pin.sym} 2740 490 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 2740 460 0 1 {name=l96 lab=VSS}
T {10 uA} 2780 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 640 0 0 {name=MFp1 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 610 0 1 {name=l97 lab=fp_s}
C {lab_pin.sym} 180 640 0 0 {name=l98 lab=out}
C {lab_pin.sym} 220 670 0 1 {name=l99 lab=fp_d}
C {lab_pin.sym} 220 640 0 1 {name=l100 lab=VDD}
T {PMOS half, works below 1.0 V} 260 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 640 0 0 {name=MFp2 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 610 0 1 {name=l101 lab=fp_s}
C {lab_pin.sym} 540 640 0 0 {name=l102 lab=dum}
C {lab_pin.sym} 580 670 0 1 {name=l103 lab=dum}
C {lab_pin.sym} 580 640 0 1 {name=l104 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 920 640 0 0 {name=MFp3 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 610 0 1 {name=l105 lab=fp_d}
C {lab_pin.sym} 900 640 0 0 {name=l106 lab=fp_d}
C {lab_pin.sym} 940 670 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 940 640 0 1 {name=l108 lab=VSS}
T {NMOS mirror} 980 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 640 0 0 {name=MFp4 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 610 0 1 {name=l109 lab=dum}
C {lab_pin.sym} 1260 640 0 0 {name=l110 lab=fp_d}
C {lab_pin.sym} 1300 670 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 1300 640 0 1 {name=l112 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1640 640 0 0 {name=MFp5 L=2 W=70 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 610 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} 1620 640 0 0 {name=l114 lab=gp}
C {lab_pin.sym} 1660 670 0 1 {name=l115 lab=fp_s}
C {lab_pin.sym} 1660 640 0 1 {name=l116 lab=VDD}
T {10 uA} 1700 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 640 0 0 {name=MV1 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 610 0 1 {name=l117 lab=vb_d}
C {lab_pin.sym} 1980 640 0 0 {name=l118 lab=out}
C {lab_pin.sym} 2020 670 0 1 {name=l119 lab=vb_s}
C {lab_pin.sym} 2020 640 0 1 {name=l120 lab=VSS}
T {vmid buffer input pair; low threshold for 0.9 V} 2060 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2360 640 0 0 {name=MV2 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2380 610 0 1 {name=l121 lab=vb_x}
C {lab_pin.sym} 2340 640 0 0 {name=l122 lab=vmid}
C {lab_pin.sym} 2380 670 0 1 {name=l123 lab=vb_s}
C {lab_pin.sym} 2380 640 0 1 {name=l124 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2720 640 0 0 {name=MV3 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2740 610 0 1 {name=l125 lab=VDD}
C {lab_pin.sym} 2700 640 0 0 {name=l126 lab=vb_d}
C {lab_pin.sym} 2740 670 0 1 {name=l127 lab=vb_d}
C {lab_pin.sym} 2740 640 0 1 {name=l128 lab=VDD}
T {first-stage mirror} 2780 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 820 0 0 {name=MV4 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 790 0 1 {name=l129 lab=VDD}
C {lab_pin.sym} 180 820 0 0 {name=l130 lab=vb_d}
C {lab_pin.sym} 220 850 0 1 {name=l131 lab=vb_x}
C {lab_pin.sym} 220 820 0 1 {name=l132 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 560 820 0 0 {name=MV5 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 790 0 1 {name=l133 lab=vb_s}
C {lab_pin.sym} 540 820 0 0 {name=l134 lab=preset}
C {lab_pin.sym} 580 850 0 1 {name=l135 lab=vb_e}
C {lab_pin.sym} 580 820 0 1 {name=l136 lab=VSS}
T {enable} 620 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 820 0 0 {name=MV6 L=4 W=20 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 790 0 1 {name=l137 lab=vb_e}
C {lab_pin.sym} 900 820 0 0 {name=l138 lab=ib}
C {lab_pin.sym} 940 850 0 1 {name=l139 lab=VSS}
C {lab_pin.sym} 940 820 0 1 {name=l140 lab=VSS}
T {20 uA first-stage tail} 980 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 820 0 0 {name=MV9 L=0.5 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1300 790 0 1 {name=l141 lab=VDD}
C {lab_pin.sym} 1260 820 0 0 {name=l142 lab=vb_x}
C {lab_pin.sym} 1300 850 0 1 {name=l143 lab=vb_o}
C {lab_pin.sym} 1300 820 0 1 {name=l144 lab=VDD}
T {output stage sources up to about 400 uA, for the 100 uA that R1 draws from a discharged C1} 1340 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 820 0 0 {name=MV10 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 790 0 1 {name=l145 lab=vb_o}
C {lab_pin.sym} 1620 820 0 0 {name=l146 lab=preset}
C {lab_pin.sym} 1660 850 0 1 {name=l147 lab=vb_f}
C {lab_pin.sym} 1660 820 0 1 {name=l148 lab=VSS}
T {enable} 1700 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 820 0 0 {name=MV11 L=4 W=20 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 790 0 1 {name=l149 lab=vb_f}
C {lab_pin.sym} 1980 820 0 0 {name=l150 lab=ib}
C {lab_pin.sym} 2020 850 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} 2020 820 0 1 {name=l152 lab=VSS}
T {40 uA pull-down} 2060 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2360 820 0 0 {name=MV12 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 790 0 1 {name=l153 lab=VDD}
C {lab_pin.sym} 2340 820 0 0 {name=l154 lab=preset}
C {lab_pin.sym} 2380 850 0 1 {name=l155 lab=vb_x}
C {lab_pin.sym} 2380 820 0 1 {name=l156 lab=VDD}
T {holds the output stage off while preset is low} 2420 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2720 820 0 0 {name=CV1 model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {lab_pin.sym} 2720 790 0 1 {name=l157 lab=vb_x}
C {lab_pin.sym} 2720 850 0 1 {name=l158 lab=vb_o}
T {3.2 pF Miller capacitor against the 7.6 pF of C2} 2780 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1000 0 0 {name=MV7 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 970 0 1 {name=l159 lab=out}
C {lab_pin.sym} 180 1000 0 0 {name=l160 lab=preset}
C {lab_pin.sym} 220 1030 0 1 {name=l161 lab=vb_o}
C {lab_pin.sym} 220 1000 0 1 {name=l162 lab=VSS}
T {transmission gate to the filter} 260 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 1000 0 0 {name=MV8 L=0.15 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 970 0 1 {name=l163 lab=vb_o}
C {lab_pin.sym} 540 1000 0 0 {name=l164 lab=presetb}
C {lab_pin.sym} 580 1030 0 1 {name=l165 lab=out}
C {lab_pin.sym} 580 1000 0 1 {name=l166 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 920 1000 0 0 {name=MV13 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 970 0 1 {name=l167 lab=vb_o}
C {lab_pin.sym} 900 1000 0 0 {name=l168 lab=presetb}
C {lab_pin.sym} 940 1030 0 1 {name=l169 lab=dum}
C {lab_pin.sym} 940 1000 0 1 {name=l170 lab=VSS}
T {holds the idle buffer output at dum, which follows out, so the off gate leaks little} 980 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1180 0 0 {name=MT0p L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1150 0 1 {name=l171 lab=VDD}
C {lab_pin.sym} 180 1180 0 0 {name=l172 lab=trim0}
C {lab_pin.sym} 220 1210 0 1 {name=l173 lab=trim0b}
C {lab_pin.sym} 220 1180 0 1 {name=l174 lab=VDD}
T {trim inverters} 260 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 1180 0 0 {name=MT0n L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 1150 0 1 {name=l175 lab=trim0b}
C {lab_pin.sym} 540 1180 0 0 {name=l176 lab=trim0}
C {lab_pin.sym} 580 1210 0 1 {name=l177 lab=VSS}
C {lab_pin.sym} 580 1180 0 1 {name=l178 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 920 1180 0 0 {name=MT1p L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 1150 0 1 {name=l179 lab=VDD}
C {lab_pin.sym} 900 1180 0 0 {name=l180 lab=trim1}
C {lab_pin.sym} 940 1210 0 1 {name=l181 lab=trim1b}
C {lab_pin.sym} 940 1180 0 1 {name=l182 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1180 0 0 {name=MT1n L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 1150 0 1 {name=l183 lab=trim1b}
C {lab_pin.sym} 1260 1180 0 0 {name=l184 lab=trim1}
C {lab_pin.sym} 1300 1210 0 1 {name=l185 lab=VSS}
C {lab_pin.sym} 1300 1180 0 1 {name=l186 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1640 1180 0 0 {name=MNg0 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 1150 0 1 {name=l187 lab=gn0}
C {lab_pin.sym} 1620 1180 0 0 {name=l188 lab=trim0}
C {lab_pin.sym} 1660 1210 0 1 {name=l189 lab=ib}
C {lab_pin.sym} 1660 1180 0 1 {name=l190 lab=VSS}
T {segment 0: ib to its source gates while trim0 is high} 1700 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1180 0 0 {name=MNz0 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1150 0 1 {name=l191 lab=gn0}
C {lab_pin.sym} 1980 1180 0 0 {name=l192 lab=trim0b}
C {lab_pin.sym} 2020 1210 0 1 {name=l193 lab=VSS}
C {lab_pin.sym} 2020 1180 0 1 {name=l194 lab=VSS}
T {holds the segment off} 2060 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2360 1180 0 0 {name=MNs0 L=4 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 1150 0 1 {name=l195 lab=tn0}
C {lab_pin.sym} 2340 1180 0 0 {name=l196 lab=gn0}
C {lab_pin.sym} 2380 1210 0 1 {name=l197 lab=VSS}
C {lab_pin.sym} 2380 1180 0 1 {name=l198 lab=VSS}
T {10 uA, 1 unit of MNs} 2420 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2720 1180 0 0 {name=MNo0 L=0.25 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2740 1150 0 1 {name=l199 lab=out}
C {lab_pin.sym} 2700 1180 0 0 {name=l200 lab=dn}
C {lab_pin.sym} 2740 1210 0 1 {name=l201 lab=tn0}
C {lab_pin.sym} 2740 1180 0 1 {name=l202 lab=VSS}
T {own tail and pair at the main pair's density, so tn stays put} 2780 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1360 0 0 {name=MNd0 L=0.25 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1330 0 1 {name=l203 lab=dum}
C {lab_pin.sym} 180 1360 0 0 {name=l204 lab=dnb}
C {lab_pin.sym} 220 1390 0 1 {name=l205 lab=tn0}
C {lab_pin.sym} 220 1360 0 1 {name=l206 lab=VSS}
T {dummy side} 260 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 1360 0 0 {name=MNx0 L=0.25 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 1330 0 1 {name=l207 lab=dum}
C {lab_pin.sym} 540 1360 0 0 {name=l208 lab=preset}
C {lab_pin.sym} 580 1390 0 1 {name=l209 lab=tn0}
C {lab_pin.sym} 580 1360 0 1 {name=l210 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 920 1360 0 0 {name=MNq0 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 1330 0 1 {name=l211 lab=gp0}
C {lab_pin.sym} 900 1360 0 0 {name=l212 lab=trim0}
C {lab_pin.sym} 940 1390 0 1 {name=l213 lab=gp}
C {lab_pin.sym} 940 1360 0 1 {name=l214 lab=VSS}
T {NMOS pass, because gp sits near 0.7 V} 980 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 1360 0 0 {name=MPz0 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 1330 0 1 {name=l215 lab=VDD}
C {lab_pin.sym} 1260 1360 0 0 {name=l216 lab=trim0}
C {lab_pin.sym} 1300 1390 0 1 {name=l217 lab=gp0}
C {lab_pin.sym} 1300 1360 0 1 {name=l218 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1640 1360 0 0 {name=MPs0 L=2 W=70 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 1330 0 1 {name=l219 lab=VDD}
C {lab_pin.sym} 1620 1360 0 0 {name=l220 lab=gp0}
C {lab_pin.sym} 1660 1390 0 1 {name=l221 lab=tp0}
C {lab_pin.sym} 1660 1360 0 1 {name=l222 lab=VDD}
T {10 uA, 1 unit of MPs} 1700 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1360 0 0 {name=MPo0 L=0.2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1330 0 1 {name=l223 lab=tp0}
C {lab_pin.sym} 1980 1360 0 0 {name=l224 lab=upb}
C {lab_pin.sym} 2020 1390 0 1 {name=l225 lab=out}
C {lab_pin.sym} 2020 1360 0 1 {name=l226 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2360 1360 0 0 {name=MPd0 L=0.2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 1330 0 1 {name=l227 lab=tp0}
C {lab_pin.sym} 2340 1360 0 0 {name=l228 lab=up}
C {lab_pin.sym} 2380 1390 0 1 {name=l229 lab=dum}
C {lab_pin.sym} 2380 1360 0 1 {name=l230 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2720 1360 0 0 {name=MPx0 L=0.2 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2740 1330 0 1 {name=l231 lab=tp0}
C {lab_pin.sym} 2700 1360 0 0 {name=l232 lab=presetb}
C {lab_pin.sym} 2740 1390 0 1 {name=l233 lab=dum}
C {lab_pin.sym} 2740 1360 0 1 {name=l234 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 1540 0 0 {name=MNg1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1510 0 1 {name=l235 lab=gn1}
C {lab_pin.sym} 180 1540 0 0 {name=l236 lab=trim1}
C {lab_pin.sym} 220 1570 0 1 {name=l237 lab=ib}
C {lab_pin.sym} 220 1540 0 1 {name=l238 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 560 1540 0 0 {name=MNz1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 1510 0 1 {name=l239 lab=gn1}
C {lab_pin.sym} 540 1540 0 0 {name=l240 lab=trim1b}
C {lab_pin.sym} 580 1570 0 1 {name=l241 lab=VSS}
C {lab_pin.sym} 580 1540 0 1 {name=l242 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 920 1540 0 0 {name=MNs1 L=4 W=20 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 1510 0 1 {name=l243 lab=tn1}
C {lab_pin.sym} 900 1540 0 0 {name=l244 lab=gn1}
C {lab_pin.sym} 940 1570 0 1 {name=l245 lab=VSS}
C {lab_pin.sym} 940 1540 0 1 {name=l246 lab=VSS}
T {20 uA, 2 units of MNs} 980 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1540 0 0 {name=MNo1 L=0.25 W=1.6 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 1510 0 1 {name=l247 lab=out}
C {lab_pin.sym} 1260 1540 0 0 {name=l248 lab=dn}
C {lab_pin.sym} 1300 1570 0 1 {name=l249 lab=tn1}
C {lab_pin.sym} 1300 1540 0 1 {name=l250 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1640 1540 0 0 {name=MNd1 L=0.25 W=1.6 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 1510 0 1 {name=l251 lab=dum}
C {lab_pin.sym} 1620 1540 0 0 {name=l252 lab=dnb}
C {lab_pin.sym} 1660 1570 0 1 {name=l253 lab=tn1}
C {lab_pin.sym} 1660 1540 0 1 {name=l254 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1540 0 0 {name=MNx1 L=0.25 W=1.6 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1510 0 1 {name=l255 lab=dum}
C {lab_pin.sym} 1980 1540 0 0 {name=l256 lab=preset}
C {lab_pin.sym} 2020 1570 0 1 {name=l257 lab=tn1}
C {lab_pin.sym} 2020 1540 0 1 {name=l258 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2360 1540 0 0 {name=MNq1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 1510 0 1 {name=l259 lab=gp1}
C {lab_pin.sym} 2340 1540 0 0 {name=l260 lab=trim1}
C {lab_pin.sym} 2380 1570 0 1 {name=l261 lab=gp}
C {lab_pin.sym} 2380 1540 0 1 {name=l262 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2720 1540 0 0 {name=MPz1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2740 1510 0 1 {name=l263 lab=VDD}
C {lab_pin.sym} 2700 1540 0 0 {name=l264 lab=trim1}
C {lab_pin.sym} 2740 1570 0 1 {name=l265 lab=gp1}
C {lab_pin.sym} 2740 1540 0 1 {name=l266 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 1720 0 0 {name=MPs1 L=2 W=70 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1690 0 1 {name=l267 lab=VDD}
C {lab_pin.sym} 180 1720 0 0 {name=l268 lab=gp1}
C {lab_pin.sym} 220 1750 0 1 {name=l269 lab=tp1}
C {lab_pin.sym} 220 1720 0 1 {name=l270 lab=VDD}
T {20 uA, 2 units of MPs} 260 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 1720 0 0 {name=MPo1 L=0.2 W=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 1690 0 1 {name=l271 lab=tp1}
C {lab_pin.sym} 540 1720 0 0 {name=l272 lab=upb}
C {lab_pin.sym} 580 1750 0 1 {name=l273 lab=out}
C {lab_pin.sym} 580 1720 0 1 {name=l274 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 920 1720 0 0 {name=MPd1 L=0.2 W=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 1690 0 1 {name=l275 lab=tp1}
C {lab_pin.sym} 900 1720 0 0 {name=l276 lab=up}
C {lab_pin.sym} 940 1750 0 1 {name=l277 lab=dum}
C {lab_pin.sym} 940 1720 0 1 {name=l278 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1280 1720 0 0 {name=MPx1 L=0.2 W=3 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 1690 0 1 {name=l279 lab=tp1}
C {lab_pin.sym} 1260 1720 0 0 {name=l280 lab=presetb}
C {lab_pin.sym} 1300 1750 0 1 {name=l281 lab=dum}
C {lab_pin.sym} 1300 1720 0 1 {name=l282 lab=VDD}
