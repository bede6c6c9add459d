slateladder ac response at codes 15 and 1

.param range=0
.include common/macro.spice
.include ../cells/tail_mirror.spice
.include ../cells/park_switches.spice
.include ../cells/level_shifter.spice
.include common/controls.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vddl vddl 0 {vdd_logic}
iref15 vdd iref15 5u
iref1 vdd iref1 5u

* SOURCE, 1 KOHM PER SIDE
vcm cm 0 {vdd-0.5}
vinp in_p cm dc 0 ac 0.5
vinn in_n cm dc 0 ac 0.5 180
rsp in_p inp 1k
rsn in_n inn 1k

* CODE 15
xctl15 park15 bias15 rq15 c15_3 c15_2 c15_1 c15_0 vddl 0 static_controls code=15 range={range}
xdut15 inp inn outp15 outn15 iref15 park15 bias15 c15_0 c15_1 c15_2 c15_3 rq15 vdd vddl 0 slateladder_analog
cl15p outp15 0 1p
cl15n outn15 0 1p

* CODE 1
xctl1 park1 bias1 rq1 c1_3 c1_2 c1_1 c1_0 vddl 0 static_controls code=1 range={range}
xdut1 inp inn outp1 outn1 iref1 park1 bias1 c1_0 c1_1 c1_2 c1_3 rq1 vdd vddl 0 slateladder_analog
cl1p outp1 0 1p
cl1n outn1 0 1p

.csparam start_freq = {range > 0.5 ? 10 : 1k}

.control
set num_threads=1
op
print v(outp15) v(outp1) v(xdut15.xp) v(xdut15.yp)

* The low range's code 1 cuts off near 5 kHz, so its sweep starts at 10 Hz to keep the reference
* gain flat.
ac dec 50 $&start_freq 1g

let g15 = vdb(outp15, outn15)
let g1 = vdb(outp1, outn1)
let ref15 = g15[0]
let ref1 = g1[0]
let cut15 = ref15 - 3
let cut1 = ref1 - 3
meas ac f15 when g15 = cut15 fall=1
meas ac f1 when g1 = cut1 fall=1
meas ac top15 max g15
let f4 = 4 * f15
meas ac g4 find g15 at=f4
let f3db_mhz = f15 / 1e6
let f3db_khz = f15 / 1e3
let f3db_code1_mhz = f1 / 1e6
let f3db_ratio = f15 / f1
let atten_4x_db = ref15 - g4
let peaking_db = top15 - ref15
let dc_gain_db = ref15
print f3db_mhz f3db_khz f3db_code1_mhz f3db_ratio atten_4x_db peaking_db dc_gain_db
.endc

.end
