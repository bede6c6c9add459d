sequencer wake-up at code 15, RTL co-simulated with Icarus through d_cosim

.include ../cells/wake_sequencer.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLY
vddl vddl 0 {vdd_logic}

* CLOCK
vclk clk_in 0 pulse(0 {vdd_logic} 0 1n 1n 24n 50n)
xclk clk_in 0 0 vddl vddl clk sky130_fd_sc_hd__buf_2

* RESET AND ENABLE
* EN rises 12.5 ns after a clock edge, well clear of both edges.
vrst rst_in 0 pwl(0 0 0.2u 0 0.201u {vdd_logic})
xrst rst_in 0 0 vddl vddl rst_n sky130_fd_sc_hd__buf_2
ven en_in 0 pwl(0 0 1.0125u 0 1.0135u {vdd_logic})
xen en_in 0 0 vddl vddl en sky130_fd_sc_hd__buf_2

* SEQUENCER AT CODE 15
xseq clk rst_n en 0 vddl vddl vddl vddl park bias_on ready range_q code_q3 code_q2 code_q1 code_q0 vddl 0 sequencer

* LEVEL SHIFTER INPUT LOADS
cpark park 0 10f
cbias_on bias_on 0 10f
cready ready 0 10f

.control
set num_threads=1
save v(clk) v(en) v(park) v(bias_on) v(ready)
tran 0.1n 3u 0 1n

* PARK falls once, after the wake starts, so its search begins at 1 us.
meas tran ready_delay trig v(en) val=0.9 rise=1 targ v(ready) val=0.9 rise=1
meas tran park_delay trig v(en) val=0.9 rise=1 targ v(park) val=0.9 fall=1 td=1u

* A failed measure leaves no vector, so these lines stop the run with an error.
let ready_us = ready_delay * 1e6
let park_release_us = park_delay * 1e6
print ready_us
print park_release_us
.endc

.end
