slateladder routed sequencer's current in READY as kit transistors

.include ../build/flow/wake_sequencer.cdl
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLIES
* The sequencer has a VDDL source of its own, so its current is read apart from the chip's logic.
vsequencer vddl_sequencer 0 {vdd_logic}
vlogic vddl_logic 0 {vdd_logic}

* CLOCK, RESET, ENABLE, RANGE AND CODE
* RST_N is released at 12.5 ns, inside the first high phase of CLK, and EN rises at 62.5 ns,
* 12.5 ns after a clock edge.
vclk clk_l 0 pulse(0 {vdd_logic} 0 1n 1n 24n 50n)
vrst rst_l 0 pwl(0 0 12.5n 0 13.5n {vdd_logic})
ven en_l 0 pwl(0 0 62.5n 0 63.5n {vdd_logic})

* KIT CELLS FOR THE CHIP'S LOGIC
xclk   clk_l      0 0 vddl_logic vddl_logic clk   sky130_fd_sc_hd__buf_2
xrst   rst_l      0 0 vddl_logic vddl_logic rst_n sky130_fd_sc_hd__buf_2
xen    en_l       0 0 vddl_logic vddl_logic en    sky130_fd_sc_hd__buf_2
xrange 0          0 0 vddl_logic vddl_logic range sky130_fd_sc_hd__buf_2
xcode3 vddl_logic 0 0 vddl_logic vddl_logic code3 sky130_fd_sc_hd__buf_2
xcode2 vddl_logic 0 0 vddl_logic vddl_logic code2 sky130_fd_sc_hd__buf_2
xcode1 vddl_logic 0 0 vddl_logic vddl_logic code1 sky130_fd_sc_hd__buf_2
xcode0 vddl_logic 0 0 vddl_logic vddl_logic code0 sky130_fd_sc_hd__buf_2

* ROUTED SEQUENCER, CODE 15 IN THE 5 MHZ RANGE
* Ports in write_cdl's order, which the flow checks. The analog level is left out to keep the run
* inside its CPU budget. Its inputs are gates, so in READY, where no output moves, it would draw
* nothing from the sequencer, and each output carries 5 fF in its place.
xseq bias_on clk code0 code1 code2 code3 code_q0 code_q1 code_q2 code_q3 en park range range_q ready rst_n 0
+ vddl_sequencer wake_sequencer
cpark    park    0 5f
cbias_on bias_on 0 5f
cready   ready   0 5f
crange_q range_q 0 5f
ccode_q3 code_q3 0 5f
ccode_q2 code_q2 0 5f
ccode_q1 code_q1 0 5f
ccode_q0 code_q0 0 5f

* SOLVER AND TIME STEP
* KLU halves the run time of the sequencer's transistors, and the trapezoidal rule stays, as in
* the sleep bench. The registers must count here. At a 1 ns step the SETTLE counter skipped
* decrements, and at 0.25 ns the clock gate's latch, clocked straight from CLK, lost its state on
* every rising edge, so the gate never opened. At 0.2 ns both work, and the current is given
* only if PARK and READY change on the RTL's edges.
.option klu

.control
set num_threads=1
save vsequencer#branch v(ready) v(park) v(en)
tran 0.2n 1.9u 0 0.2n

* RTL TIMING
* CODE_Q loads on the fourth edge after the reset, at 0.2 us, where BIAS starts too, since EN
* has passed its synchroniser by then. PARK falls 4 edges later at 0.4 us, and READY rises 24
* edges after that, on the edge at 1.6 us.
meas tran park_time when v(park)=0.9 fall=1
meas tran ready_time when v(ready)=0.9 rise=1
let park_error_ns = (park_time - 0.4u) * 1e9
let ready_error_ns = (ready_time - 1.6u) * 1e9
print park_error_ns ready_error_ns

* CURRENT IN SETTLE AND IN READY
* Whole clock periods: 10 in SETTLE from the 1.0 us edge, and 4 in READY from 1.7 us, two
* edges after READY, once the gate has closed. With the gate closed every period is alike, so
* 4 are enough, and the run stays inside its CPU budget.
meas tran settle_current avg vsequencer#branch from=1.0u to=1.5u
meas tran ready_current avg vsequencer#branch from=1.7u to=1.9u
meas tran ready_low min v(ready) from=1.65u to=1.9u
if abs(park_error_ns) < 5 & abs(ready_error_ns) < 5 & ready_low > 0.9
  let awake_ua = -ready_current * 1e6
  let settle_ua = -settle_current * 1e6
  print awake_ua settle_ua
else
  echo "awake: PARK or READY off the RTL's edge, or READY fell, so no current is given"
end
.endc

.end
