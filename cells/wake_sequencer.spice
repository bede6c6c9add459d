.subckt sequencer CLK RST_N EN RANGE CODE3 CODE2 CODE1 CODE0 PARK BIAS_ON READY RANGE_Q CODE_Q3 CODE_Q2 CODE_Q1 CODE_Q0 VDDL VSS

* INPUT BRIDGES
* One threshold at half the rail: a band between in_low and in_high gives X,
* and Icarus takes 0 to X as a clock or reset edge.
ain [%vd(CLK VSS) %vd(RST_N VSS) %vd(EN VSS) %vd(RANGE VSS) %vd(CODE3 VSS) %vd(CODE2 VSS) %vd(CODE1 VSS) %vd(CODE0 VSS)]
+ [clk_d rst_n_d en_d range_d code3_d code2_d code1_d code0_d] sequencer_in
.model sequencer_in adc_bridge in_low=0.9 in_high=0.9

* LOGIC
* One input and one output vector, first node on the most significant bit.
adut [clk_d rst_n_d en_d range_d code3_d code2_d code1_d code0_d]
+ [park_d bias_on_d ready_d range_q_d code_q3_d code_q2_d code_q1_d code_q0_d] sequencer_logic
.model sequencer_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/wake_sequencer_cosim.vvp"]

* OUTPUT BRIDGES
* dac_bridge levels are fixed numbers, so the bridges give 0 or 1 and the scalers below take the
* high level from VDDL. The buffers' inputs then never rise above their rail, also while VDDL is 0.
aout [park_d bias_on_d ready_d range_q_d code_q3_d code_q2_d code_q1_d code_q0_d]
+ [park_u bias_on_u ready_u range_q_u code_q3_u code_q2_u code_q1_u code_q0_u] sequencer_out
.model sequencer_out dac_bridge out_low=0 out_high=1 out_undef=0.5

* OUTPUT LEVELS ON VDDL
bpark    park_a    VSS v = v(park_u) * max(v(VDDL, VSS), 0)
bbias_on bias_on_a VSS v = v(bias_on_u) * max(v(VDDL, VSS), 0)
bready   ready_a   VSS v = v(ready_u) * max(v(VDDL, VSS), 0)
brange_q range_q_a VSS v = v(range_q_u) * max(v(VDDL, VSS), 0)
bcode_q3 code_q3_a VSS v = v(code_q3_u) * max(v(VDDL, VSS), 0)
bcode_q2 code_q2_a VSS v = v(code_q2_u) * max(v(VDDL, VSS), 0)
bcode_q1 code_q1_a VSS v = v(code_q1_u) * max(v(VDDL, VSS), 0)
bcode_q0 code_q0_a VSS v = v(code_q0_u) * max(v(VDDL, VSS), 0)

* OUTPUT BUFFERS
xpark    park_a    VSS VSS VDDL VDDL PARK    sky130_fd_sc_hd__buf_2
xbias_on bias_on_a VSS VSS VDDL VDDL BIAS_ON sky130_fd_sc_hd__buf_2
xready   ready_a   VSS VSS VDDL VDDL READY   sky130_fd_sc_hd__buf_2
xrange_q range_q_a VSS VSS VDDL VDDL RANGE_Q sky130_fd_sc_hd__buf_2
xcode_q3 code_q3_a VSS VSS VDDL VDDL CODE_Q3 sky130_fd_sc_hd__buf_2
xcode_q2 code_q2_a VSS VSS VDDL VDDL CODE_Q2 sky130_fd_sc_hd__buf_2
xcode_q1 code_q1_a VSS VSS VDDL VDDL CODE_Q1 sky130_fd_sc_hd__buf_2
xcode_q0 code_q0_a VSS VSS VDDL VDDL CODE_Q0 sky130_fd_sc_hd__buf_2

.ends sequencer
