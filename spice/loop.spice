* sikspreadclock loop: every analog block, with estimated wire loads beside each instance drawn only as a schematic (pfd and cp carry their extracted wiring)

.subckt loop VDD VSS refin clkout en_bias en_reg hold preset b3 b2 b1 b0 trim1 trim0 p3 p2 p1 p0 pext rstn
+ clk_ref clk_div inwin vtune vreg

* BIAS AND REGULATOR
xbias VDD VSS en_bias ib_cp ib_pfd ib_mmd ib_outbuf ib_vco ib_ldo ib_lockwin vref vmid bias
cw_bias1 ib_cp VSS 10f
cw_bias9 ib_pfd VSS 10f
cw_bias2 ib_mmd VSS 15f
cw_bias3 ib_outbuf VSS 15f
cw_bias4 ib_vco VSS 15f
cw_bias5 ib_ldo VSS 10f
cw_bias6 ib_lockwin VSS 10f
cw_bias7 vref VSS 10f
cw_bias8 vmid VSS 10f
xldo VDD VSS en_reg vref ib_ldo vreg ldo
cw_ldo vreg VSS 40f

* REFERENCE PATH
xrefbuf VDD VSS refin clk_ref refbuf
cw_refbuf clk_ref VSS 25f

* PHASE DETECTOR, PUMP, FILTER
xpfd VDD VSS clk_ref clk_div hold ib_pfd up upb dn dnb upc dnc pfd
xcp VDD VSS up upb dn dnb ib_cp preset trim1 trim0 vmid cpout cp
xlpf cpout vtune VSS lpf
cw_lpf vtune VSS 30f
xlockwin VDD VSS upc dnc ib_lockwin inwin lockwin
cw_lockwin inwin VSS 15f

* OSCILLATOR AND COIL
xvco vreg VSS vtune b3 b2 b1 b0 lp ln outp outn ib_vco vco
cw_vco1 lp VSS 8f
cw_vco2 ln VSS 8f
cw_vco3 outp VSS 12f
cw_vco4 outn VSS 12f
xcoil lp ln vreg VSS coil

* DIVIDER AND OUTPUT
xmmd VDD VSS outp outn p3 p2 p1 p0 pext rstn ib_mmd clk_div mmd
cw_mmd clk_div VSS 20f
xoutbuf VDD VSS outp outn ib_outbuf clkout outbuf
.ends loop
