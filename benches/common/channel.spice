.subckt channel INP INN OUTP OUTN READY IREF CLK_L RST_L EN_L CODE_L3 CODE_L2 CODE_L1 CODE_L0 VDD VDDL VSS

* KIT BUFFERS ON VDDL
xclk   CLK_L   VSS VSS VDDL VDDL clk   sky130_fd_sc_hd__buf_2
xrst   RST_L   VSS VSS VDDL VDDL rst_n sky130_fd_sc_hd__buf_2
xen    EN_L    VSS VSS VDDL VDDL en    sky130_fd_sc_hd__buf_2
xcode3 CODE_L3 VSS VSS VDDL VDDL code3 sky130_fd_sc_hd__buf_2
xcode2 CODE_L2 VSS VSS VDDL VDDL code2 sky130_fd_sc_hd__buf_2
xcode1 CODE_L1 VSS VSS VDDL VDDL code1 sky130_fd_sc_hd__buf_2
xcode0 CODE_L0 VSS VSS VDDL VDDL code0 sky130_fd_sc_hd__buf_2

* SEQUENCER AND MACRO
xseq clk rst_n en code3 code2 code1 code0 park bias_on READY code_q3 code_q2 code_q1 code_q0 VDDL VSS sequencer
xdut INP INN OUTP OUTN IREF park bias_on code_q0 code_q1 code_q2 code_q3 VDD VDDL VSS slateladder

.ends channel
