slateladder differential supply rejection at code 15

.param range=0
.include common/macro.spice
.include common/controls.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLIES AND REFERENCE
vdd vdd 0 dc {vdd} ac 0
vddl vddl 0 {vdd_logic}
iref vdd iref 5u

* SOURCE, 1 KOHM PER SIDE
vcm cm 0 {vdd-0.5}
vinp in_p cm dc 0 ac 0.5
vinn in_n cm dc 0 ac 0.5 180
rsp in_p inp 1k
rsn in_n inn 1k

* MACRO AT CODE 15
xctl park bias_on range_q c3 c2 c1 c0 vddl 0 static_controls code=15 range={range}
xdut inp inn outp outn iref park bias_on c0 c1 c2 c3 range_q vdd vddl 0 slateladder_analog
clp outp 0 1p
cln outn 0 1p

.control
set num_threads=1

* SIGNAL GAIN
* 1 kHz lies in the passband of both ranges.
ac dec 10 1k 1k
let signal = mag(v(outp) - v(outn))

* SUPPLY TO DIFFERENTIAL OUTPUT
alter vinp acmag=0
alter vinn acmag=0
alter vdd acmag=1
ac dec 20 1 1meg
let supply = mag(v(outp) - v(outn))
let worst = vecmax(supply)
let psrr_db = db(ac1.signal / worst)
let signal_gain_db = db(ac1.signal)
let supply_gain_db = db(worst)
print psrr_db signal_gain_db supply_gain_db
.endc

.end
