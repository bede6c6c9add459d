.subckt static_controls PARK BIAS_ON RANGE_Q CODE_Q3 CODE_Q2 CODE_Q1 CODE_Q0 VDDL VSS park=0 bias_on=1 code=15 range=0

* LEVELS
vpark park_l VSS {park*vdd_logic}
vbias bias_l VSS {bias_on*vdd_logic}
vrange range_l VSS {range*vdd_logic}
vcode3 code3_l VSS {floor(code/8)*vdd_logic}
vcode2 code2_l VSS {(floor(code/4)-2*floor(code/8))*vdd_logic}
vcode1 code1_l VSS {(floor(code/2)-2*floor(code/4))*vdd_logic}
vcode0 code0_l VSS {(code-2*floor(code/2))*vdd_logic}

* KIT BUFFERS ON VDDL
xpark  park_l  VSS VSS VDDL VDDL PARK    sky130_fd_sc_hd__buf_2
xbias  bias_l  VSS VSS VDDL VDDL BIAS_ON sky130_fd_sc_hd__buf_2
xrange range_l VSS VSS VDDL VDDL RANGE_Q sky130_fd_sc_hd__buf_2
xcode3 code3_l VSS VSS VDDL VDDL CODE_Q3 sky130_fd_sc_hd__buf_2
xcode2 code2_l VSS VSS VDDL VDDL CODE_Q2 sky130_fd_sc_hd__buf_2
xcode1 code1_l VSS VSS VDDL VDDL CODE_Q1 sky130_fd_sc_hd__buf_2
xcode0 code0_l VSS VSS VDDL VDDL CODE_Q0 sky130_fd_sc_hd__buf_2

.ends static_controls
