slateladder current asleep with the routed sequencer as kit transistors

.include common/macro.spice
.include ../build/flow/wake_sequencer.cdl
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* MACRO WITH THE ROUTED SEQUENCER
* Wired as the top-level schematic wires the sequencer to the analog level.
* The routed subcircuit's ports are in write_cdl's order, which the flow checks.
.subckt macro_routed INP INN OUTP OUTN IREF CLK RST_N EN RANGE CODE3 CODE2 CODE1 CODE0 READY VDD VDDL VSS
xseq BIAS_ON CLK CODE0 CODE1 CODE2 CODE3 CODE_Q0 CODE_Q1 CODE_Q2 CODE_Q3 EN PARK RANGE RANGE_Q READY RST_N VSS
+ VDDL wake_sequencer
xanalog INP INN OUTP OUTN IREF PARK BIAS_ON CODE_Q0 CODE_Q1 CODE_Q2 CODE_Q3 RANGE_Q VDD VDDL VSS slateladder_analog
.ends macro_routed

* SUPPLIES AND REFERENCE
* The macro's VDD and VDDL have sources of their own. The chip's logic and the reference current
* are fed apart, so the macro's own current can be read.
vdd vdd 0 {vdd}
vddl vddl 0 {vdd_logic}
vlogic vddl_logic 0 {vdd_logic}
vref vref 0 {vdd}
iref vref iref 5u

* CLOCK, RESET, ENABLE AND CODE
* RST_N is released at 0.2 us. The chip's clock gate stops CLK low at 1.6125 us,
* mid-way through a low phase, after 20 whole periods with the macro asleep.
vclk clk_l 0 pulse(0 {vdd_logic} 0 1n 1n 24n 50n)
vrun run_l 0 pwl(0 {vdd_logic} 1.6125u {vdd_logic} 1.6135u 0)
vrst rst_l 0 pwl(0 0 0.2u 0 0.201u {vdd_logic})

* KIT CELLS FOR THE CHIP'S LOGIC
xclk   clk_l      run_l 0 0 vddl_logic vddl_logic clk sky130_fd_sc_hd__and2_1
xrst   rst_l      0 0 vddl_logic vddl_logic rst_n sky130_fd_sc_hd__buf_2
xen    0          0 0 vddl_logic vddl_logic en    sky130_fd_sc_hd__buf_2
xrange 0          0 0 vddl_logic vddl_logic range sky130_fd_sc_hd__buf_2
xcode3 vddl_logic 0 0 vddl_logic vddl_logic code3 sky130_fd_sc_hd__buf_2
xcode2 vddl_logic 0 0 vddl_logic vddl_logic code2 sky130_fd_sc_hd__buf_2
xcode1 vddl_logic 0 0 vddl_logic vddl_logic code1 sky130_fd_sc_hd__buf_2
xcode0 vddl_logic 0 0 vddl_logic vddl_logic code0 sky130_fd_sc_hd__buf_2

* SOURCE, 1 KOHM PER SIDE
vcm cm 0 {vdd-0.5}
rsp cm inp 1k
rsn cm inn 1k

* MACRO AT CODE 15 IN THE 5 MHZ RANGE
xdut inp inn outp outn iref clk rst_n en range code3 code2 code1 code0 ready vdd vddl 0 macro_routed
clp outp 0 1p
cln outn 0 1p
cready ready 0 5f

* KLU halves the run time of the sequencer's transistors. The trapezoidal rule stays: with gear
* at a 0.5 ns step the kit's clock gate passed every other edge with its enable low.
.option klu

* TIME STEP
* The step is 1 ns. That is too coarse for the kit's flip-flops to count, but asleep no register
* changes once CODE_Q holds code 15, and the checks below show CODE_Q held and the outputs parked
* over both windows, so the figure stands.
.control
set num_threads=1
save vdd#branch vddl#branch v(xdut.park) v(xdut.bias_on) v(ready) v(xdut.code_q0) v(xdut.code_q3) v(clk)
tran 1n 2.2u 0 1n

* CODE_Q holds 15 from about 0.35 us and the gate closes once the code
* pipeline has settled, so both windows see the parked macro.
meas tran vdd_run avg vdd#branch from=0.6u to=1.6u
meas tran vddl_run avg vddl#branch from=0.6u to=1.6u
meas tran vdd_stop avg vdd#branch from=1.7u to=2.2u
meas tran vddl_stop avg vddl#branch from=1.7u to=2.2u
meas tran park_low min v(xdut.park) from=0.6u to=2.2u
meas tran bias_on_high max v(xdut.bias_on) from=0.6u to=2.2u
meas tran ready_high max v(ready) from=0.6u to=2.2u
meas tran code_q0_low min v(xdut.code_q0) from=0.6u to=2.2u
meas tran code_q3_low min v(xdut.code_q3) from=0.6u to=2.2u
meas tran clk_stopped max v(clk) from=1.7u to=2.2u

let sleep_vdd_ua = -vdd_run * 1e6
let sleep_vddl_ua = -vddl_run * 1e6
let sleep_ua = sleep_vdd_ua + sleep_vddl_ua
let sleep_stopped_vdd_ua = -vdd_stop * 1e6
let sleep_stopped_vddl_ua = -vddl_stop * 1e6
let sleep_stopped_ua = sleep_stopped_vdd_ua + sleep_stopped_vddl_ua
print sleep_ua sleep_vdd_ua sleep_vddl_ua sleep_stopped_ua sleep_stopped_vdd_ua sleep_stopped_vddl_ua
print park_low bias_on_high ready_high code_q0_low code_q3_low clk_stopped
.endc

.end
