* sikspreadclock top: the loop and the kit standard cells that carry the logic's outputs to it

.subckt sikspreadclock VDD VSS VDDD refin clkout en_bias_l en_reg_l hold_l preset_l b3_l b2_l b1_l b0_l trim1_l trim0_l
+ p3_l p2_l p1_l p0_l pext_l mmd_rst_l clk_ref clk_div inwin vtune vreg
xloop VDD VSS refin clkout en_bias en_reg hold preset b3 b2 b1 b0 trim1 trim0 p3 p2 p1 p0 pext rstn clk_ref clk_div inwin
+ vtune vreg loop

* MODULUS
xmodulus VDDD VSS p3_l p2_l p1_l p0_l pext_l p3 p2 p1 p0 pext modulus_drive
cw_modulus1 p3 VSS 15f
cw_modulus2 p2 VSS 15f
cw_modulus3 p1 VSS 15f
cw_modulus4 p0 VSS 15f
cw_modulus5 pext VSS 15f

* CONTROL AND BANK
xbuf_en_bias en_bias_l VSS VSS VDDD VDDD en_bias sky130_fd_sc_hd__buf_2
xbuf_en_reg en_reg_l VSS VSS VDDD VDDD en_reg sky130_fd_sc_hd__buf_2
xbuf_hold hold_l VSS VSS VDDD VDDD hold sky130_fd_sc_hd__buf_2
xbuf_preset preset_l VSS VSS VDDD VDDD preset sky130_fd_sc_hd__buf_2
* the logic's mmd_rst is high while the divider is held, and the divider's rstn is low then
xinv_rstn mmd_rst_l VSS VSS VDDD VDDD rstn sky130_fd_sc_hd__inv_2
xbuf_b3 b3_l VSS VSS VDDD VDDD b3 sky130_fd_sc_hd__buf_2
xbuf_b2 b2_l VSS VSS VDDD VDDD b2 sky130_fd_sc_hd__buf_2
xbuf_b1 b1_l VSS VSS VDDD VDDD b1 sky130_fd_sc_hd__buf_2
xbuf_b0 b0_l VSS VSS VDDD VDDD b0 sky130_fd_sc_hd__buf_2
xbuf_trim1 trim1_l VSS VSS VDDD VDDD trim1 sky130_fd_sc_hd__buf_2
xbuf_trim0 trim0_l VSS VSS VDDD VDDD trim0 sky130_fd_sc_hd__buf_2
cw_control1 hold VSS 20f
cw_control2 preset VSS 20f
cw_control3 rstn VSS 20f
cw_control4 en_bias VSS 20f
cw_control5 en_reg VSS 20f

* LOGIC INPUTS (clock pins of the logic's flops and their wires)
cw_logic1 clk_ref VSS 10f
cw_logic2 clk_div VSS 10f
cw_logic3 inwin VSS 5f
.ends sikspreadclock
