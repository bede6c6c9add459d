.subckt channel INP INN OUTP OUTN READY IREF CLK_L RST_L EN_L RANGE_L CODE_L3 CODE_L2 CODE_L1 CODE_L0 VDD VDDL VDDL_LOGIC VSS

* KIT BUFFERS FOR THE CHIP'S LOGIC
* They stand for the logic that drives the macro and have their own VDDL_LOGIC, so a bench can
* take the macro's VDDL current apart. Benches that need no split tie it to VDDL.
xclk   CLK_L   VSS VSS VDDL_LOGIC VDDL_LOGIC clk   sky130_fd_sc_hd__buf_2
xrst   RST_L   VSS VSS VDDL_LOGIC VDDL_LOGIC rst_n sky130_fd_sc_hd__buf_2
xen    EN_L    VSS VSS VDDL_LOGIC VDDL_LOGIC en    sky130_fd_sc_hd__buf_2
xrange RANGE_L VSS VSS VDDL_LOGIC VDDL_LOGIC range sky130_fd_sc_hd__buf_2
xcode3 CODE_L3 VSS VSS VDDL_LOGIC VDDL_LOGIC code3 sky130_fd_sc_hd__buf_2
xcode2 CODE_L2 VSS VSS VDDL_LOGIC VDDL_LOGIC code2 sky130_fd_sc_hd__buf_2
xcode1 CODE_L1 VSS VSS VDDL_LOGIC VDDL_LOGIC code1 sky130_fd_sc_hd__buf_2
xcode0 CODE_L0 VSS VSS VDDL_LOGIC VDDL_LOGIC code0 sky130_fd_sc_hd__buf_2

* MACRO
xdut INP INN OUTP OUTN IREF clk rst_n en range code3 code2 code1 code0 READY VDD VDDL VSS slateladder

.ends channel
