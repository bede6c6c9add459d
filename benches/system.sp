slateladder function: two tones through the whole channel after ready

.include common/macro.spice
.include ../cells/wake_sequencer.spice
.include common/channel.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vddl vddl 0 {vdd_logic}
iref vdd iref 5u

* CODE, CLOCK, RESET AND ENABLE
vrange range_l 0 0
vcode3 code3_l 0 {vdd_logic}
vcode2 code2_l 0 {vdd_logic}
vcode1 code1_l 0 {vdd_logic}
vcode0 code0_l 0 {vdd_logic}
* The clock is a 20 MHz sine from 0 to VDDL, as in the wake bench.
vclk clk_l 0 sin({vdd_logic/2} {vdd_logic/2} 20meg)
vrst rst_l 0 pwl(0 0 0.2u 0 0.201u {vdd_logic})
* EN rises 12.5 ns after a clock edge, clear of both edges.
ven en_l 0 pwl(0 0 1.0125u 0 1.0135u {vdd_logic})

* SOURCE, 1 KOHM PER SIDE
* Equal 0.5 MHz and 21 MHz tones of 50 mV peak differential each. The 21 MHz tone
* keeps clear of the 20 MHz clock.
vcm cm 0 {vdd-0.5}
vinp in_p low_p sin(0 25m 21meg)
vlowp low_p cm sin(0 25m 0.5meg)
vinn in_n low_n sin(0 -25m 21meg)
vlown low_n cm sin(0 -25m 0.5meg)
rsp in_p inp 1k
rsn in_n inn 1k

* CHANNEL AT CODE 15
xch inp inn outp outn ready iref clk_l rst_l en_l range_l code3_l code2_l code1_l code0_l vdd vddl vddl 0 channel
clp outp 0 1p
cln outn 0 1p
cready ready 0 5f

.control
set num_threads=1
save v(outp) v(outn) v(ready)
tran 1n 8.5u 0 1n
write system.raw v(outp) v(outn) v(ready)
.endc

.end
