slateladder differential step response at code 15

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
vinp in_p cm pwl(0 0 1u 0 1.001u 10m)
vinn in_n cm pwl(0 0 1u 0 1.001u -10m)
rsp in_p inp 1k
rsn in_n inn 1k

* MACRO AT CODE 15
xctl park bias_on c3 c2 c1 c0 vddl 0 static_controls code=15
xdut inp inn outp outn iref park bias_on c0 c1 c2 c3 vdd vddl 0 slateladder_analog
clp outp 0 1p
cln outn 0 1p

.control
set num_threads=1
save v(outp) v(outn)
tran 1n 3u 0 1n
let out = v(outp) - v(outn)
meas tran before avg out from=0.8u to=1u
meas tran after avg out from=2.6u to=3u
meas tran peak max out from=1u to=3u
let overshoot_pct = 100 * (peak - after) / (after - before)
let step_mv = 1000 * (after - before)
print overshoot_pct step_mv
.endc

.end
