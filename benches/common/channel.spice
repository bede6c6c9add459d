.subckt channel INP INN OUTP OUTN READY CLK_L RST_L EN_L VDD VDDL VSS code=15

* CODE PINS
* Static pins, each from a kit buffer on VDDL
vcode3 code3_l VSS {floor(code/8)*vdd_logic}
vcode2 code2_l VSS {(floor(code/4)-2*floor(code/8))*vdd_logic}
vcode1 code1_l VSS {(floor(code/2)-2*floor(code/4))*vdd_logic}
vcode0 code0_l VSS {(code-2*floor(code/2))*vdd_logic}
xcode3 code3_l VSS VSS VDDL VDDL code3 sky130_fd_sc_hd__buf_2
xcode2 code2_l VSS VSS VDDL VDDL code2 sky130_fd_sc_hd__buf_2
xcode1 code1_l VSS VSS VDDL VDDL code1 sky130_fd_sc_hd__buf_2
xcode0 code0_l VSS VSS VDDL VDDL code0 sky130_fd_sc_hd__buf_2

* CLOCK, RESET AND ENABLE
xclk CLK_L VSS VSS VDDL VDDL clk sky130_fd_sc_hd__buf_2
xrst RST_L VSS VSS VDDL VDDL rst_n sky130_fd_sc_hd__buf_2
xen EN_L VSS VSS VDDL VDDL en sky130_fd_sc_hd__buf_2

* SEQUENCER AND MACRO
xseq clk rst_n en code3 code2 code1 code0 park bias_on READY code_q3 code_q2 code_q1 code_q0 VDDL VSS sequencer
iref VDD iref 5u
xdut INP INN OUTP OUTN iref park bias_on code_q0 code_q1 code_q2 code_q3 VDD VDDL VSS slateladder

.ends channel
