level shifter delays and 1.8 V terminal stress, PARK and BIAS_ON shifters driving the park switches

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../cells/ladder_core.spice
.include ../cells/ladder_core_parasitic.spice
.include ../cells/tail_mirror.spice
.include ../cells/park_switches.spice
.include ../cells/level_shifter.spice

* SUPPLIES
vdd vdd 0 {vdd}
vddl vddl 0 {vdd_logic}

* SEQUENCER OUTPUTS
* BIAS_ON rises at 20 ns and PARK falls at 40 ns, as in a wake-up. Both return at 120 ns,
* as when EN falls, with the core still slewing. The 0.2 ns edges are those that the sequencer's
* own gates give the buffers, and the fastest give the largest kick on the inverters' outputs.
vpark park_in 0 pwl(0 {vdd_logic} 40n {vdd_logic} 40.2n 0 120n 0 120.2n {vdd_logic})
xbufpark park_in 0 0 vddl vddl park sky130_fd_sc_hd__buf_2
vbias bias_in 0 pwl(0 0 20n 0 20.2n {vdd_logic} 120n {vdd_logic} 120.2n 0)
xbufbias bias_in 0 0 vddl vddl bias_on sky130_fd_sc_hd__buf_2

* SHIFTERS
xlspark park park_h parkb_h vddl vdd 0 level_shifter
xlsbias bias_on bias_h biasb_h vddl vdd 0 level_shifter

* LOADS
xsw xp xn yp yn outp outn vcas parkb_h biasb_h bias_h sleep_h vddl vdd 0 park_switches
xcore inp inn xp xn yp yn outp outn vdd 0 ladder_core_parasitic
xtail outp outn iref vcas vddl vddl vddl vddl 0 bias_h sleep_h vddl vdd 0 tail_mirror
vinp inp 0 {vdd-0.5}
vinn inn 0 {vdd-0.5}
iref vdd iref 5u
cloadp outp 0 1p
cloadn outn 0 1p

* KLU gave the same figures to the last printed digit at tt and ss_cold_high_vddl, with 14% less CPU.
.option klu

.control
set num_threads=1
save v(vdd) v(vddl) v(park) v(bias_on) v(parkb_h) v(biasb_h) v(park_h) v(bias_h)
+ v(xlspark.inb) v(xlsbias.inb) v(park_in) v(bias_in)
* The 5 ps step resolves the Miller kicks on the 1.8 V nodes, which a 0.1 ns step overstates.
tran 5p 160n

* DELAYS
let logic_half = v(vddl)[0]/2
let high_half = v(vdd)[0]/2
meas tran park_release trig v(park) val=$&logic_half fall=1 targ v(parkb_h) val=$&high_half rise=1
meas tran park_assert trig v(park) val=$&logic_half rise=1 targ v(parkb_h) val=$&high_half fall=1
meas tran bias_enable trig v(bias_on) val=$&logic_half rise=1 targ v(biasb_h) val=$&high_half fall=1
meas tran bias_disable trig v(bias_on) val=$&logic_half fall=1 targ v(biasb_h) val=$&high_half rise=1
let park_release_ns = park_release * 1e9
let park_assert_ns = park_assert * 1e9
let bias_enable_ns = bias_enable * 1e9
let bias_disable_ns = bias_disable * 1e9
print park_release_ns park_assert_ns bias_enable_ns bias_disable_ns

* SETTLED LEVELS
meas tran parkb_low max v(parkb_h) from=140n to=160n
meas tran parkb_high min v(parkb_h) from=60n to=120n
let parkb_low_mv = parkb_low * 1e3
let parkb_high_drop_mv = (v(vdd)[0] - parkb_high) * 1e3
print parkb_low_mv parkb_high_drop_mv

* 1.8 V STRESS
* Every 1.8 V terminal of a shifter's inverter and every pin of its buffer is among that shifter's
* nodes, VDDL and VSS, so the widest spread between them at each instant bounds those pairs. No
* device joins the PARK side to the BIAS_ON side, whose edges come together when EN falls, so each
* side is bounded alone. The buffers' inner node is left to the stress bench, because it is named
* a_27_47# in the kit's netlist and a_27_47 where signoff extracts the kit cell, and a missing
* vector fails the run.
let hi = v(vddl)
let lo = 0 * v(vddl)
foreach node park park_in xlspark.inb
  let hi = (hi + v($node) + abs(hi - v($node))) / 2
  let lo = (lo + v($node) - abs(lo - v($node))) / 2
end
let park_v18 = vecmax(hi - lo)
let hi = v(vddl)
let lo = 0 * v(vddl)
foreach node bias_on bias_in xlsbias.inb
  let hi = (hi + v($node) + abs(hi - v($node))) / 2
  let lo = (lo + v($node) - abs(lo - v($node))) / 2
end
let bias_v18 = vecmax(hi - lo)
let max_v18 = (park_v18 + bias_v18 + abs(park_v18 - bias_v18)) / 2
print park_v18 bias_v18 max_v18
.endc

.end
