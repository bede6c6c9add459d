slateladder wake-up at code 15 with the sequencer

.param range=0
.include common/macro.spice
.include ../cells/wake_sequencer.spice
.include common/channel.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLIES AND REFERENCE
* The macro's VDD and VDDL have sources of their own. The logic's VDDL and the reference current
* are fed apart, so the macro's own current can be read asleep.
vdd vdd 0 {vdd}
vddl vddl 0 {vdd_logic}
vlogic vddl_logic 0 {vdd_logic}
vref vref 0 {vdd}
iref vref iref 5u

* CODE, CLOCK, RESET AND ENABLE
vrange range_l 0 {range*vdd_logic}
vcode3 code3_l 0 {vdd_logic}
vcode2 code2_l 0 {vdd_logic}
vcode1 code1_l 0 {vdd_logic}
vcode0 code0_l 0 {vdd_logic}
* The clock is a 20 MHz sine from 0 to VDDL. It crosses the sequencer bridge's 0.9 V threshold
* rising at 0, 50 ns and so on, as the 1 ns edges of a square clock did, and it sets no breakpoints,
* where each of a square clock's four corners a period cut the time step. Through a kit buffer the
* square clock cost about 40 time points a period, and the low range's run at tt took about 5 times
* longer (616 s against 126 s of one core, copies of this deck). The bridge sees every edge while
* each half period holds a time point, which the step bounds here (at most 5 ns) give.
vclk clk_l 0 sin({vdd_logic/2} {vdd_logic/2} 20meg)
vrst rst_l 0 pwl(0 0 0.2u 0 0.201u {vdd_logic})
* EN rises 12.5 ns after a clock edge, clear of both edges.
ven en_l 0 pwl(0 0 1.0125u 0 1.0135u {vdd_logic})

* SOURCE, 1 KOHM PER SIDE, +100 MV DIFFERENTIAL
vcm cm 0 {vdd-0.5}
vinp in_p cm 50m
vinn in_n cm -50m
rsp in_p inp 1k
rsn in_n inn 1k

* CHANNEL AT CODE 15
xch inp inn outp outn ready iref clk_l rst_l en_l range_l code3_l code2_l code1_l code0_l vdd vddl vddl_logic 0 channel
clp outp 0 1p
cln outn 0 1p
cready ready 0 5f

* RUN LENGTH
* The low range's settle count at code 15 puts READY about 118 us after EN, so its run stops about
* 15 us later and takes its final values and power over the last 5 us, at a coarser step bound.
* The 5 MHz range runs to 4 us after EN.
.csparam stop_time = {range > 0.5 ? 134u : 5u}
.csparam final_from = {range > 0.5 ? 129u : 4.5u}
.csparam power_from = {range > 0.5 ? 129u : 4u}
.csparam max_step = {range > 0.5 ? 5n : 1n}

* SIMULATOR
* Device bypass, which ngspice leaves off unless asked, lets a device whose terminal voltages moved
* less than the convergence tolerances keep its last currents and charges. The drawn tail's 528
* shunt fingers sit still through nearly all of the low-range run, which with bypass took 1.6 times
* less CPU at tt, and KLU about 10% less again. The wake-up, power and settling figures moved by
* at most 0.8%; distortion and start-up error, which bypass moved by up to 5.5 dB and 0.06 points,
* keep every device evaluated in their own benches.
.option bypass=1 klu

.control
set num_threads=1
save v(outp) v(outn) v(ready) v(xch.en) v(vdd) v(vddl) v(vddl_logic) v(vref) vdd#branch vddl#branch
+ vlogic#branch vref#branch
tran 1n $&stop_time 0 $&max_step

let diff = v(outp) - v(outn)
let common = (v(outp) + v(outn)) / 2
meas tran diff_final avg diff from=$&final_from to=$&stop_time
meas tran cm_final avg common from=$&final_from to=$&stop_time
let diff_out = abs(diff - diff_final) - 0.01 * abs(diff_final)
let cm_out = abs(common - cm_final) - 0.01 * abs(cm_final)
meas tran en_time when v(xch.en)=0.9 rise=1
meas tran ready_time when v(ready)=0.9 rise=1
meas tran diff_time when diff_out=0 cross=last
meas tran cm_time when cm_out=0 cross=last
let macro_power = -(v(vdd) * vdd#branch + v(vddl) * vddl#branch)
let supply_power = macro_power - v(vref) * vref#branch - v(vddl_logic) * vlogic#branch
meas tran power avg supply_power from=$&power_from to=$&stop_time

* SLEEP CURRENT
* CODE_Q takes code 15 at 0.35 us, so the window holds the parked macro at code 15 until EN rises.
let macro_current = -(vdd#branch + vddl#branch)
meas tran sleep_current avg macro_current from=0.6u to=1u

let ready_us = (ready_time - en_time) * 1e6
let diff_settle_us = (diff_time - en_time) * 1e6
let cm_settle_us = (cm_time - en_time) * 1e6
let wake_us = max(ready_us, max(diff_settle_us, cm_settle_us))
let power_mw = power * 1e3
let power_uw = power * 1e6
let output_cm_v = cm_final
let output_diff_mv = diff_final * 1e3
let sleep_ua = sleep_current * 1e6
print wake_us ready_us diff_settle_us cm_settle_us power_mw power_uw output_cm_v output_diff_mv sleep_ua
.endc

.end
