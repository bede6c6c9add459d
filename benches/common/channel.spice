.subckt channel INP INN OUTP OUTN READY IREF CLK_L RST_L EN_L RANGE_L CODE_L3 CODE_L2 CODE_L1 CODE_L0 VDD VDDL VDDL_LOGIC VSS

* KIT BUFFERS FOR THE CHIP'S LOGIC
* They stand for the logic that drives the macro and have their own VDDL_LOGIC, so a bench can
* take the macro's VDDL current apart. Benches that need no split tie it to VDDL.
* CLK has no buffer. In these benches it reaches only the co-simulated sequencer's input bridge,
* which reads which side of 0.9 V it is on at each time point, and a square clock through a kit
* buffer cost about 40 time points a clock period. The benches drive CLK_L with a sine of the
* clock's frequency (see the wake bench). The sleep and awake benches, whose routed sequencer is kit transistors,
* keep a kit gate on their clock.
xrst   RST_L   VSS VSS VDDL_LOGIC VDDL_LOGIC rst_n sky130_fd_sc_hd__buf_2
xen    EN_L    VSS VSS VDDL_LOGIC VDDL_LOGIC en    sky130_fd_sc_hd__buf_2
xrange RANGE_L VSS VSS VDDL_LOGIC VDDL_LOGIC range sky130_fd_sc_hd__buf_2
xcode3 CODE_L3 VSS VSS VDDL_LOGIC VDDL_LOGIC code3 sky130_fd_sc_hd__buf_2
xcode2 CODE_L2 VSS VSS VDDL_LOGIC VDDL_LOGIC code2 sky130_fd_sc_hd__buf_2
xcode1 CODE_L1 VSS VSS VDDL_LOGIC VDDL_LOGIC code1 sky130_fd_sc_hd__buf_2
xcode0 CODE_L0 VSS VSS VDDL_LOGIC VDDL_LOGIC code0 sky130_fd_sc_hd__buf_2

* MACRO
xdut INP INN OUTP OUTN IREF CLK_L rst_n en range code3 code2 code1 code0 READY VDD VDDL VSS slateladder

.ends channel
