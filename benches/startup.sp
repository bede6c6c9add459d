slateladder wake-up at code 1 with the sequencer

.param range=0
.include common/macro.spice
.include ../cells/wake_sequencer.spice
.include common/channel.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vddl vddl 0 {vdd_logic}
iref vdd iref 5u

* CODE, CLOCK, RESET AND ENABLE
vrange range_l 0 {range*vdd_logic}
vcode3 code3_l 0 0
vcode2 code2_l 0 0
vcode1 code1_l 0 0
vcode0 code0_l 0 {vdd_logic}
* The clock is a 20 MHz sine from 0 to VDDL, as in the wake bench.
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

* CHANNEL AT CODE 1
xch inp inn outp outn ready iref clk_l rst_l en_l range_l code3_l code2_l code1_l code0_l vdd vddl vddl 0 channel
clp outp 0 1p
cln outn 0 1p
cready ready 0 5f

* RUN LENGTH
* The settle count of code 1 in the low range puts READY about 685 us after EN, so that run goes to
* 740 us at a coarser step bound and takes its final values over the last 20 us. It runs outside CI
* (make startup-low).
.csparam stop_time = {range > 0.5 ? 740u : 14u}
.csparam final_from = {range > 0.5 ? 720u : 13u}
.csparam max_step = {range > 0.5 ? 5n : 1n}

.control
set num_threads=1
save v(outp) v(outn) v(ready) v(xch.en)
tran 1n $&stop_time 0 $&max_step

let diff = v(outp) - v(outn)
let common = (v(outp) + v(outn)) / 2
meas tran diff_final avg diff from=$&final_from to=$&stop_time
meas tran cm_final avg common from=$&final_from to=$&stop_time
meas tran en_time when v(xch.en)=0.9 rise=1
meas tran ready_time when v(ready)=0.9 rise=1
meas tran diff_ready find diff at=ready_time
meas tran cm_ready find common at=ready_time
let diff_out = abs(diff - diff_final) - 0.01 * abs(diff_final)
meas tran diff_time when diff_out=0 cross=last

let diff_error_pct = 100 * abs(diff_ready - diff_final) / abs(diff_final)
let cm_error_pct = 100 * abs(cm_ready - cm_final) / abs(cm_final)
let ready_error_pct = max(diff_error_pct, cm_error_pct)
let ready_us = (ready_time - en_time) * 1e6
let diff_settle_us = (diff_time - en_time) * 1e6
print ready_error_pct diff_error_pct cm_error_pct ready_us diff_settle_us
.endc

.end
