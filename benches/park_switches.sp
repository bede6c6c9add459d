park switches and VDDL sense: VDD up with VDDL absent, VDDL ramp, parked with the tail running, wake and park entry

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../cells/ladder_core.spice
.include ../cells/ladder_core_parasitic.spice
.include ../cells/tail_mirror.spice
.include ../cells/park_switches.spice
.include ../cells/level_shifter.spice

* SUPPLIES
* VDD rises at 0.5 us and VDDL ramps from 4 us to 14 us, slowly enough that the sense trips
* quasi-statically. VDDL is lost again from 25 us to 26 us with the core awake.
vdd vdd 0 pwl(0 0 0.5u 0 1.5u {vdd})
vddl vddl 0 pwl(0 0 4u 0 14u {vdd_logic} 25u {vdd_logic} 26u 0)

* SEQUENCER OUTPUTS
* PARK and CODE_Q = 15 follow VDDL, as under reset. BIAS_ON rises at 16 us with the core still
* parked, PARK falls at 18 us, and both return at 22 us, as when EN falls. The core wakes again
* at 23 us and is awake when VDDL goes, so SLEEP_H must flip the PARK shifter against its pull-up.
vpark park_in 0 pwl(0 0 4u 0 14u {vdd_logic} 18u {vdd_logic} 18.001u 0 22u 0 22.001u {vdd_logic}
+ 23u {vdd_logic} 23.001u 0)
vbias bias_in 0 pwl(0 0 16u 0 16.001u {vdd_logic} 22u {vdd_logic} 22.001u 0 23u 0 23.001u {vdd_logic})
xbufpark park_in 0 0 vddl vddl park sky130_fd_sc_hd__buf_2
xbufbias bias_in 0 0 vddl vddl bias_on sky130_fd_sc_hd__buf_2
xbufcode0 vddl 0 0 vddl vddl code_q0 sky130_fd_sc_hd__buf_2
xbufcode1 vddl 0 0 vddl vddl code_q1 sky130_fd_sc_hd__buf_2
xbufcode2 vddl 0 0 vddl vddl code_q2 sky130_fd_sc_hd__buf_2
xbufcode3 vddl 0 0 vddl vddl code_q3 sky130_fd_sc_hd__buf_2
xbufrange 0 0 0 vddl vddl range_q sky130_fd_sc_hd__buf_2

* SHIFTERS
xlspark park park_h parkb_h vddl vdd 0 level_shifter
xlsbias bias_on bias_h biasb_h vddl vdd 0 level_shifter

* DEVICE UNDER TEST
* vsense carries the supply of the park switches and the VDDL sense alone.
vsense vdd vdd_park 0
xsw xp xn yp yn outp outn vcas parkb_h biasb_h bias_h sleep_h vddl vdd_park 0 park_switches

* CORE, TAIL AND LOAD
xcore inp inn xp xn yp yn outp outn vdd 0 ladder_core_parasitic
vtailp outp tailp 0
vtailn outn tailn 0
* vtail_supply carries the tail cell's own bias current, IREF apart.
vtail_supply vdd vdd_tail 0
xtail tailp tailn iref vcas code_q0 code_q1 code_q2 code_q3 range_q bias_h sleep_h vddl vdd_tail 0 tail_mirror
vinp inp 0 pwl(0 0 0.5u 0 1.5u {vdd-0.5})
vinn inn 0 pwl(0 0 0.5u 0 1.5u {vdd-0.5})
iref vdd iref pwl(0 0 0.5u 0 1.5u 5u)
cloadp outp 0 1p
cloadn outn 0 1p

.control
set num_threads=1
save v(vdd) v(vddl) v(sleep_h) v(parkb_h) v(bias_h) v(vcas) v(xp) v(xn) v(yp) v(yn) v(outp) v(outn)
+ i(vtailp) i(vtailn) i(vsense) i(vtail_supply)
tran 2n 28u

let vdd_final = v(vdd)[length(v(vdd)) - 1]
let high_half = vdd_final / 2

* VDDL ABSENT
meas tran sleep_high min v(sleep_h) from=2u to=4u
meas tran parkb_sleep max v(parkb_h) from=2u to=4u
meas tran vcas_sleep max v(vcas) from=2u to=4u
meas tran tail_sleep max i(vtailp) from=2u to=4u
let sleep_high_drop_mv = (vdd_final - sleep_high) * 1e3
let parkb_sleep_mv = parkb_sleep * 1e3
let vcas_sleep_mv = vcas_sleep * 1e3
meas tran bias_h_sleep max v(bias_h) from=2u to=4u
meas tran bias_sleep avg i(vtail_supply) from=2u to=4u
let tail_sleep_na = tail_sleep * 1e9
let bias_h_sleep_mv = bias_h_sleep * 1e3
let bias_sleep_na = bias_sleep * 1e9
print sleep_high_drop_mv parkb_sleep_mv vcas_sleep_mv tail_sleep_na bias_h_sleep_mv bias_sleep_na

* SENSE TRIP
meas tran sleep_trip_v find v(vddl) when v(sleep_h)=$&high_half fall=1

* PARKED WITH THE TAIL RUNNING
let core_low = v(xp)
foreach node xn yp yn outp outn
  let core_low = (core_low + v($node) - abs(core_low - v($node))) / 2
end
meas tran park_low min core_low from=17.5u to=18u
meas tran tail_parked avg i(vtailp) from=17.5u to=18u
let park_drop_mv = (vdd_final - park_low) * 1e3
let tail_parked_ua = tail_parked * 1e6
print park_drop_mv tail_parked_ua

* SENSE CURRENT WITH VDDL PRESENT
meas tran sense avg i(vsense) from=21u to=22u
let sense_ua = sense * 1e6
print sense_ua

* PARK ENTRY
* X is pushed above VDD through C4 while OUTP is still rising, and must not forward-bias its p-well.
let core_high = v(xp)
foreach node xn yp yn outp outn
  let core_high = (core_high + v($node) + abs(core_high - v($node))) / 2
end
meas tran park_high max core_high from=22u to=23u
let park_overshoot_mv = (park_high - vdd_final) * 1e3
let m2_vds = v(xp) - v(yp)
let m3_vds = v(yp) - v(outp)
meas tran m2_vds_max max m2_vds from=22u to=23u
meas tran m3_vds_max max m3_vds from=22u to=23u
print park_overshoot_mv

* VDDL LOST WHILE AWAKE
meas tran parkb_loss max v(parkb_h) from=27.5u to=28u
meas tran vcas_loss max v(vcas) from=27.5u to=28u
meas tran loss_low min core_low from=27.5u to=28u
let parkb_loss_mv = parkb_loss * 1e3
let vcas_loss_mv = vcas_loss * 1e3
meas tran bias_loss avg i(vtail_supply) from=27.5u to=28u
let loss_drop_mv = (vdd_final - loss_low) * 1e3
let bias_loss_na = bias_loss * 1e9
print parkb_loss_mv vcas_loss_mv loss_drop_mv bias_loss_na
.endc

.end
