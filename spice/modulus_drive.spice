* modulus_drive
.subckt modulus_drive VDD VSS in3 in2 in1 in0 inext out3 out2 out1 out0 outext
Xbuf3 in3 VSS VSS VDD VDD out3 sky130_fd_sc_hd__buf_2
Xbuf2 in2 VSS VSS VDD VDD out2 sky130_fd_sc_hd__buf_2
Xbuf1 in1 VSS VSS VDD VDD out1 sky130_fd_sc_hd__buf_2
Xbuf0 in0 VSS VSS VDD VDD out0 sky130_fd_sc_hd__buf_2
Xbufext inext VSS VSS VDD VDD outext sky130_fd_sc_hd__buf_2
.ends modulus_drive
