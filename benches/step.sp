slateladder differential step response at code 15

.param range=0
* The low range runs about 78 times slower, so its step comes later and its run is longer.
.param step_at={range > 0.5 ? 10u : 1u}
.csparam step_at={step_at}
.csparam before_from={range > 0.5 ? 8u : 0.8u}
.csparam after_from={range > 0.5 ? 170u : 2.6u}
.csparam stop_time={range > 0.5 ? 210u : 3u}
.csparam max_step={range > 0.5 ? 50n : 1n}
.include common/macro.spice
.include common/controls.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vddl vddl 0 {vdd_logic}
iref vdd iref 5u

* SOURCE, 1 KOHM PER SIDE
* 20 mV differential step with 1 ns edges, split equally between the sides
vcm cm 0 {vdd-0.5}
vinp in_p cm pwl(0 0 {step_at} 0 {step_at+1n} 10m)
vinn in_n cm pwl(0 0 {step_at} 0 {step_at+1n} -10m)
rsp in_p inp 1k
rsn in_n inn 1k

* MACRO AT CODE 15
xctl park bias_on range_q c3 c2 c1 c0 vddl 0 static_controls code=15 range={range}
xdut inp inn outp outn iref park bias_on c0 c1 c2 c3 range_q vdd vddl 0 slateladder_analog
clp outp 0 1p
cln outn 0 1p

.control
set num_threads=1
save v(outp) v(outn)
tran $&max_step $&stop_time 0 $&max_step
let out = v(outp) - v(outn)
meas tran before avg out from=$&before_from to=$&step_at
meas tran after avg out from=$&after_from to=$&stop_time
meas tran peak max out from=$&step_at to=$&stop_time
let overshoot_pct = 100 * (peak - after) / (after - before)
let step_mv = 1000 * (after - before)
print overshoot_pct step_mv
.endc

.end
