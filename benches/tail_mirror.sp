tail mirror currents at codes 15 and 1, compliance, bias current, sleep and 1.8 V terminal stress

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../cells/ladder_core_parasitic.spice

* SUPPLIES
* VDDL is removed at 12 us with VDD still up, so SLEEP_H alone holds the macro parked.
vdd vdd 0 {vdd}
vddl vddl 0 pwl(0 {vdd_logic} 12u {vdd_logic} 12.5u 0)

* SEQUENCER OUTPUTS
* Code 15 until 2 us, code 1 until 8 us, then parked with BIAS_ON low and code 0 from 8 us.
vpark park_in 0 pwl(0 0 8u 0 8.001u {vdd_logic})
vbias bias_in 0 pwl(0 {vdd_logic} 8u {vdd_logic} 8.001u 0)
vcode0 code_in0 0 pwl(0 {vdd_logic} 8u {vdd_logic} 8.001u 0)
vcode1 code_in1 0 pwl(0 {vdd_logic} 2u {vdd_logic} 2.001u 0)
vcode2 code_in2 0 pwl(0 {vdd_logic} 2u {vdd_logic} 2.001u 0)
vcode3 code_in3 0 pwl(0 {vdd_logic} 2u {vdd_logic} 2.001u 0)
xbufpark park_in 0 0 vddl vddl park sky130_fd_sc_hd__buf_2
xbufbias bias_in 0 0 vddl vddl bias_on sky130_fd_sc_hd__buf_2
xbufcode0 code_in0 0 0 vddl vddl code_q0 sky130_fd_sc_hd__buf_2
xbufcode1 code_in1 0 0 vddl vddl code_q1 sky130_fd_sc_hd__buf_2
xbufcode2 code_in2 0 0 vddl vddl code_q2 sky130_fd_sc_hd__buf_2
xbufcode3 code_in3 0 0 vddl vddl code_q3 sky130_fd_sc_hd__buf_2

* REFERENCE CURRENT
iref vdd iref 5u

* DEVICE UNDER TEST
* vbias_supply carries the supply current of the tail cell, which is all bias.
vbias_supply vdd vdd_tail 0
vtailp outp tailp 0
vtailn outn tailn 0
xtail tailp tailn iref vcas code_q0 code_q1 code_q2 code_q3 sleep_h vddl vdd_tail 0 tail_mirror

* PARK AND CLAMPS
xlspark park park_h parkb_h vddl vdd 0 level_shifter
xlsbias bias_on bias_h biasb_h vddl vdd 0 level_shifter
xsw xp xn yp yn outp outn vcas parkb_h biasb_h sleep_h vddl vdd 0 park_switches

* CORE AND LOAD
xcore inp inn xp xn yp yn outp outn vdd 0 ladder_core_parasitic
vinp inp 0 {vdd-0.5}
vinn inn 0 {vdd-0.5}
cloadp outp 0 1p
cloadn outn 0 1p

* COMPLIANCE COPY
* The compliance sweep is a DC sweep, and the core's pw2dn diodes give a false DC operating
* point (X at VDD), so a second copy of the cell with its own reference sinks into a source.
irefc vdd irefc 5u
vcomp comp 0 {vdd/2}
vcompp comp compp 0
vcompn comp compn 0
xtailc compp compn irefc vcasc code_q0 code_q1 code_q2 code_q3 sleep_h vddl vdd 0 tail_mirror

.control
set num_threads=1
save v(vdd) v(vddl) v(outp) v(outn) v(vcas) v(sleep_h) i(vtailp) i(vtailn) i(vbias_supply)
+ v(xtail.dp) v(xtail.dn) v(xtail.vbn) v(xtail.biasn) v(xtail.gate0) v(xtail.gate1) v(xtail.gate2)
+ v(xtail.gate3) v(xtail.codeb0) v(xtail.codeb1) v(xtail.codeb2) v(xtail.codeb3)
+ v(code_q0) v(code_q1) v(code_q2) v(code_q3) v(code_in0) v(code_in1) v(code_in2) v(code_in3)
+ v(xbufcode0.a_27_47#) v(xbufcode1.a_27_47#) v(xbufcode2.a_27_47#) v(xbufcode3.a_27_47#)
+ v(comp) i(vcompp)
tran 2n 14u

* CODES
meas tran code15_p avg i(vtailp) from=1.5u to=2u
meas tran code15_n avg i(vtailn) from=1.5u to=2u
meas tran code1_p avg i(vtailp) from=7.5u to=8u
meas tran code1_n avg i(vtailn) from=7.5u to=8u
meas tran output_cm avg v(outp) from=1.5u to=2u
let tail_ua_code15 = (code15_p + code15_n) / 2 * 1e6
let tail_ua_code1 = (code1_p + code1_n) / 2 * 1e6
let mismatch_pct_code15 = abs(code15_p - code15_n) / (code15_p + code15_n) * 200
let mismatch_pct_code1 = abs(code1_p - code1_n) / (code1_p + code1_n) * 200
let output_cm_v = output_cm
print tail_ua_code15 tail_ua_code1 mismatch_pct_code15 mismatch_pct_code1 output_cm_v

* BIAS CURRENT
* IREF is drawn from VDD as well, so it counts.
meas tran bias_supply avg i(vbias_supply) from=1.5u to=2u
let bias_ua = bias_supply * 1e6 + 5
print bias_ua

* SLEEP
meas tran sleep_p max i(vtailp) from=13.5u to=14u
meas tran sleep_n max i(vtailn) from=13.5u to=14u
let sleep_tail_na = (sleep_p + sleep_n + abs(sleep_p - sleep_n)) / 2 * 1e9
print sleep_tail_na
let gate_high = v(xtail.gate0)
foreach node xtail.gate1 xtail.gate2 xtail.gate3
  let gate_high = (gate_high + v($node) + abs(gate_high - v($node))) / 2
end
meas tran sleep_gate max gate_high from=13.5u to=14u
let sleep_gate_mv = sleep_gate * 1e3
print sleep_gate_mv

* 1.8 V STRESS
* Each 1.8 V device has its terminals within one of these groups, so the widest spread
* inside a group at each instant bounds every terminal pair of its devices.
let mirror_hi = 0 * v(vddl)
let mirror_lo = 0 * v(vddl)
foreach node xtail.dp xtail.dn xtail.vbn xtail.biasn xtail.gate0 xtail.gate1 xtail.gate2 xtail.gate3 code_q0 code_q1 code_q2 code_q3
  let mirror_hi = (mirror_hi + v($node) + abs(mirror_hi - v($node))) / 2
  let mirror_lo = (mirror_lo + v($node) - abs(mirror_lo - v($node))) / 2
end
let logic_hi = v(vddl)
let logic_lo = 0 * v(vddl)
foreach node xtail.codeb0 xtail.codeb1 xtail.codeb2 xtail.codeb3 code_q0 code_q1 code_q2 code_q3 code_in0 code_in1 code_in2 code_in3 xbufcode0.a_27_47# xbufcode1.a_27_47# xbufcode2.a_27_47# xbufcode3.a_27_47#
  let logic_hi = (logic_hi + v($node) + abs(logic_hi - v($node))) / 2
  let logic_lo = (logic_lo + v($node) - abs(logic_lo - v($node))) / 2
end
let mirror_v18 = vecmax(mirror_hi - mirror_lo)
let logic_v18 = vecmax(logic_hi - logic_lo)
let max_v18 = (mirror_v18 + logic_v18 + abs(mirror_v18 - logic_v18)) / 2
print mirror_v18 logic_v18 max_v18

* COMPLIANCE
* Swept down from VDD/2 at the code 15 operating point of t = 0.
let comp_start = v(vdd)[0] / 2
dc vcomp $&comp_start 0.1 -2m
let comp_ua = i(vcompp) * 1e6
let target = comp_ua[0] * 0.99
meas dc compliance_v find v(comp) when comp_ua=$&target fall=1
.endc

.end
