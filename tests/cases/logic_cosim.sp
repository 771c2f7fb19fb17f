loop logic through d_cosim with kit buffers on the divider code
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $REPO/spice/modulus_drive.spice
.param vdd=1.8
.temp 27

* SUPPLY AND CLOCKS
Vdd vdd 0 {vdd}
Vref ref_source 0 PULSE(0 {vdd} 2n 1n 1n 4n 10n)
Rref ref_source clk_ref 50
Cref clk_ref 0 5f
Vdiv div_source 0 PULSE(0 {vdd} 3.3n 80p 80p 4.92n 10n)
Rdiv div_source clk_div 50
Cdiv clk_div 0 5f
Vrst rst_source 0 PWL(0 0 20.5n 0 20.6n {vdd})
Rrst rst_source rst_n 50
Vwin win_source 0 {vdd}
Rwin win_source inwin 50

* LOGIC
* Thresholds at mid-supply so a slow edge never reads as unknown
aadc [clk_ref clk_div rst_n inwin] [d_clk_ref d_clk_div d_rst_n d_inwin] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
alogic [d_clk_ref d_clk_div d_rst_n d_inwin] [d_p3 d_p2 d_p1 d_p0 d_pext d_lock] logic
.model logic d_cosim delay=0.3n simulation="ivlng" sim_args=["$VVP" "+n_int=$N_INT" "+n_frac=$N_FRAC"]
adac [d_p3 d_p2 d_p1 d_p0 d_pext d_lock] [p3 p2 p1 p0 pext lock] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

* DIVIDER CODE DRIVE
* 20 fF stands for the divider's retiming inputs and their wiring
Xdrive vdd 0 p3 p2 p1 p0 pext m3 m2 m1 m0 mext modulus_drive
C3 m3 0 20f
C2 m2 0 20f
C1 m1 0 20f
C0 m0 0 20f
Cext mext 0 20f

.control
set wr_singlescale
set wr_vecnames
tran 20p 420n
wrdata logic_cosim.txt v(clk_ref) v(clk_div) v(m3) v(m2) v(m1) v(m0) v(mext) v(lock)
.endc
.end
