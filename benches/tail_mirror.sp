tail mirror currents at codes 15 and 1, compliance, bias current, sleep and 1.8 V terminal stress

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../cells/ladder_core_parasitic.spice
.include ../cells/ladder_core.spice
.include ../cells/park_switches.spice
.include ../cells/level_shifter.spice

* SUPPLIES
* VDDL is removed from 5.5 us to 6 us with VDD still up, so SLEEP_H alone holds the macro parked.
vdd vdd 0 {vdd}
vddl vddl 0 pwl(0 {vdd_logic} 5.5u {vdd_logic} 6u 0)

* SEQUENCER OUTPUTS
* Code 15 until 1 us, code 1 until 3 us, code 15 until 4.5 us, then parked with BIAS_ON low
* and code 0.
vpark park_in 0 pwl(0 0 4.5u 0 4.501u {vdd_logic})
vbias bias_in 0 pwl(0 {vdd_logic} 4.5u {vdd_logic} 4.501u 0)
vcodel code_low 0 pwl(0 {vdd_logic} 4.5u {vdd_logic} 4.501u 0)
vcodeh code_high 0 pwl(0 {vdd_logic} 1u {vdd_logic} 1.001u 0 3u 0 3.001u {vdd_logic} 4.5u {vdd_logic} 4.501u 0)
xbufpark park_in 0 0 vddl vddl park sky130_fd_sc_hd__buf_2
xbufbias bias_in 0 0 vddl vddl bias_on sky130_fd_sc_hd__buf_2
xbufcode0 code_low 0 0 vddl vddl code_q0 sky130_fd_sc_hd__buf_2
xbufcode1 code_high 0 0 vddl vddl code_q1 sky130_fd_sc_hd__buf_2
xbufcode2 code_high 0 0 vddl vddl code_q2 sky130_fd_sc_hd__buf_2
xbufcode3 code_high 0 0 vddl vddl code_q3 sky130_fd_sc_hd__buf_2
xbufrange 0 0 0 vddl vddl range_q sky130_fd_sc_hd__buf_2

* REFERENCE CURRENT
iref vdd iref 5u

* DEVICE UNDER TEST
* vbias_supply carries the supply current of the tail cell, which is all bias.
vbias_supply vdd vdd_tail 0
vtailp outp tailp 0
vtailn outn tailn 0
xtail tailp tailn iref vcas code_q0 code_q1 code_q2 code_q3 range_q bias_h sleep_h vddl vdd_tail 0 tail_mirror

* PARK AND CLAMPS
xlspark park park_h parkb_h vddl vdd 0 level_shifter
xlsbias bias_on bias_h biasb_h vddl vdd 0 level_shifter
xsw xp xn yp yn outp outn vcas parkb_h biasb_h bias_h sleep_h vddl vdd 0 park_switches

* CORE AND LOAD
xcore inp inn xp xn yp yn outp outn vdd 0 ladder_core_parasitic
vinp inp 0 {vdd-0.5}
vinn inn 0 {vdd-0.5}
cloadp outp 0 1p
cloadn outn 0 1p

* COPY INTO A SOURCE
* The core's pw2dn diodes give a false DC operating point (X at VDD), so the code currents and
* the compliance are taken in DC from a second copy that sinks from vcomp. Its VCAS has no clamp
* and its bias is always on, so the transient also shows that the SLEEP_H gate pull-downs alone
* cut the tail. Its codes and RANGE toggle at 2 ns and 8 ns for the fine-step edge run, and its
* DC values are altered per code and range.
irefc vdd irefc 5u
vcomp comp 0 1
vcompp comp compp 0
vcompn comp compn 0
vcodec0 codec_in0 0 dc {vdd_logic} pwl(0 {vdd_logic} 2n {vdd_logic} 3n 0 8n 0 9n {vdd_logic})
vcodec1 codec_in1 0 dc {vdd_logic} pwl(0 {vdd_logic} 2n {vdd_logic} 3n 0 8n 0 9n {vdd_logic})
vcodec2 codec_in2 0 dc {vdd_logic} pwl(0 {vdd_logic} 2n {vdd_logic} 3n 0 8n 0 9n {vdd_logic})
vcodec3 codec_in3 0 dc {vdd_logic} pwl(0 {vdd_logic} 2n {vdd_logic} 3n 0 8n 0 9n {vdd_logic})
xbufcodec0 codec_in0 0 0 vddl vddl codec_q0 sky130_fd_sc_hd__buf_2
xbufcodec1 codec_in1 0 0 vddl vddl codec_q1 sky130_fd_sc_hd__buf_2
xbufcodec2 codec_in2 0 0 vddl vddl codec_q2 sky130_fd_sc_hd__buf_2
xbufcodec3 codec_in3 0 0 vddl vddl codec_q3 sky130_fd_sc_hd__buf_2
vrangec rangec_in 0 dc 0 pwl(0 0 2n 0 3n {vdd_logic} 8n {vdd_logic} 9n 0)
xbufrangec rangec_in 0 0 vddl vddl rangec_q sky130_fd_sc_hd__buf_2
vsupplyc vdd vdd_tailc 0
xtailc compp compn irefc vcasc codec_q0 codec_q1 codec_q2 codec_q3 rangec_q vdd sleep_h vddl vdd_tailc 0 tail_mirror

.control
set num_threads=1
save v(vdd) v(vddl) v(outp) v(outn) v(vcas) v(sleep_h) v(bias_h) i(vtailp) i(vtailn) i(vbias_supply) i(vcompp)
+ v(xtail.dp) v(xtail.dn) v(xtail.vbn) v(xtail.biasn) v(xtail.gate0) v(xtail.gate1) v(xtail.gate2)
+ v(xtail.gate3) v(xtail.shuntg)

* A 2 ns step keeps the extracted run, with the shunt's 528 fingers in both copies, inside its CPU
* budget. Against 0.5 ns it moved code_up_settle_ns by about 1%, and the code edges' kicks come
* from the 5 ps run below.
tran 2n 7u

* RUNNING AT CODE 15 INTO THE CORE
meas tran core_p avg i(vtailp) from=0.5u to=1u
meas tran core_n avg i(vtailn) from=0.5u to=1u
meas tran output_cm avg v(outp) from=0.5u to=1u
meas tran bias_supply avg i(vbias_supply) from=0.5u to=1u
let tail_ua_core = (core_p + core_n) / 2 * 1e6
let output_cm_v = output_cm
print tail_ua_core output_cm_v

* BIAS CURRENT
* IREF is drawn from VDD as well, so it counts.
let bias_ua = bias_supply * 1e6 + 5
print bias_ua

* CODE 1 TO 15
* Switching the gate lines onto VBN shares their charge with the reference diode, so VBN dips
* and the tail recovers at the rate IREF recharges the lines.
meas tran code_up_final avg i(vtailp) from=4.4u to=4.5u
let code_up_error = abs(i(vtailp) / code_up_final - 1)
meas tran code_up_settle when code_up_error=0.01 fall=last from=3u to=4.5u
meas tran vbn_dip min v(xtail.vbn) from=3u to=4.5u
let code_up_settle_ns = (code_up_settle - 3u) * 1e9
let vbn_dip_v = vbn_dip
print code_up_settle_ns vbn_dip_v

* SLEEP
meas tran sleep_p max i(vtailp) from=6.5u to=7u
meas tran sleep_n max i(vtailn) from=6.5u to=7u
meas tran sleep_copy max i(vcompp) from=6.5u to=7u
let sleep_tail_na = (sleep_p + sleep_n + abs(sleep_p - sleep_n)) / 2 * 1e9
let sleep_unclamped_na = sleep_copy * 1e9
print sleep_tail_na sleep_unclamped_na
let gate_high = v(xtail.gate0)
foreach node xtail.gate1 xtail.gate2 xtail.gate3
  let gate_high = (gate_high + v($node) + abs(gate_high - v($node))) / 2
end
meas tran sleep_gate max gate_high from=6.5u to=7u
let sleep_gate_mv = sleep_gate * 1e3
print sleep_gate_mv

* BIAS CURRENT ASLEEP
* IREF is not added here, because the reference keeps it flowing asleep. The first window has
* BIAS_ON low with VDDL present, the second has VDDL absent.
meas tran sleep_bias avg i(vbias_supply) from=5u to=5.5u
meas tran lost_bias avg i(vbias_supply) from=6.5u to=7u
let sleep_bias_na = sleep_bias * 1e9
let lost_bias_na = lost_bias * 1e9
print sleep_bias_na lost_bias_na

* 1.8 V STRESS, POWER-DOWN
* The mirror units, the reference, the shunt and both bias sinks have their terminals among these
* nodes and VSS, so the widest spread at each instant bounds every terminal pair.
let mirror_hi = 0 * v(vddl)
let mirror_lo = 0 * v(vddl)
foreach node xtail.dp xtail.dn xtail.vbn xtail.biasn xtail.gate0 xtail.gate1 xtail.gate2 xtail.gate3 xtail.shuntg
  let mirror_hi = (mirror_hi + v($node) + abs(mirror_hi - v($node))) / 2
  let mirror_lo = (mirror_lo + v($node) - abs(mirror_lo - v($node))) / 2
end
let mirror_v18 = vecmax(mirror_hi - mirror_lo)
print mirror_v18
set mirror_v18 = $&mirror_v18
let logic_high = v(vddl)[0]
set logic_high = $&logic_high
set comp_cm = $&output_cm

* 1.8 V STRESS, CODE EDGES
* The 5 ps step resolves the Miller kicks of the code buffers and inverters, which a coarser
* step overstates. The code and range switches, inverters and buffers have their terminals
* within one group, VDDL and VSS. The buffers' inner nodes are not probed, because an extracted
* configuration names them without the kit netlist's '#'. The stress bench covers them.
save v(vddl) v(codec_in0) v(codec_q0) v(codec_q1) v(codec_q2) v(codec_q3) v(xtailc.codeb0)
+ v(xtailc.codeb1) v(xtailc.codeb2) v(xtailc.codeb3) v(xtailc.gate0) v(xtailc.gate1) v(xtailc.gate2)
+ v(xtailc.gate3) v(xtailc.vbn) v(rangec_q) v(xtailc.rangeb) v(xtailc.shuntg)
tran 5p 14n
let logic_hi = v(vddl)
let logic_lo = 0 * v(vddl)
foreach node codec_in0 codec_q0 codec_q1 codec_q2 codec_q3 xtailc.codeb0 xtailc.codeb1 xtailc.codeb2 xtailc.codeb3 xtailc.gate0 xtailc.gate1 xtailc.gate2 xtailc.gate3 xtailc.vbn rangec_q xtailc.rangeb xtailc.shuntg
  let logic_hi = (logic_hi + v($node) + abs(logic_hi - v($node))) / 2
  let logic_lo = (logic_lo + v($node) - abs(logic_lo - v($node))) / 2
end
let logic_v18 = vecmax(logic_hi - logic_lo)
let max_v18 = ($mirror_v18 + logic_v18 + abs($mirror_v18 - logic_v18)) / 2
print logic_v18 max_v18

* CODES
* The copy's outputs sit at the core's output common mode. Results are carried across the
* DC analyses in variables, because each analysis starts a new plot.
save all
alter vcomp dc=$comp_cm
op
set code15_p = $&i(vcompp)
set code15_n = $&i(vcompn)
let unit_vds = (v(xtailc.dp) + v(xtailc.dn) - abs(v(xtailc.dp) - v(xtailc.dn))) / 2
set unit_vds = $&unit_vds
alter vcodec1 dc=0
alter vcodec2 dc=0
alter vcodec3 dc=0
op
let tail_ua_code15 = ($code15_p + $code15_n) / 2 * 1e6
let tail_ua_code1 = (i(vcompp) + i(vcompn)) / 2 * 1e6
let mismatch_pct_code15 = abs($code15_p - $code15_n) / ($code15_p + $code15_n) * 200
let mismatch_pct_code1 = abs(i(vcompp) - i(vcompn)) / (i(vcompp) + i(vcompn)) * 200
let unit_vds_v = $unit_vds
print tail_ua_code15 tail_ua_code1 mismatch_pct_code15 mismatch_pct_code1 unit_vds_v

* COMPLIANCE
* Swept down from the output common mode at code 15. ngspice falls back on gmin stepping at every
* point of this sweep, so it takes 10 mV steps, and the crossing is interpolated between them.
alter vcodec1 dc=$logic_high
alter vcodec2 dc=$logic_high
alter vcodec3 dc=$logic_high
dc vcomp $comp_cm 0.1 -10m
let comp_ua = i(vcompp) * 1e6
let target = comp_ua[0] * 0.99
meas dc compliance_v find v(comp) when comp_ua=$&target fall=1

* LOW RANGE
* Taken at the 5 MHz range's output common mode, the lower of the two ranges. The VDS of the
* mirror units is the lower of DP and DN.
alter vcomp dc=$comp_cm
alter vrangec dc=$logic_high
op
set low_p = $&i(vcompp)
set low_n = $&i(vcompn)
let unit_vds_low = (v(xtailc.dp) + v(xtailc.dn) - abs(v(xtailc.dp) - v(xtailc.dn))) / 2
set unit_vds_low = $&unit_vds_low
set vcas_low = $&v(vcasc)
set bias_low = $&i(vsupplyc)
alter vcodec1 dc=0
alter vcodec2 dc=0
alter vcodec3 dc=0
op
let tail_ua_low_code15 = ($low_p + $low_n) / 2 * 1e6
let tail_ua_low_code1 = (i(vcompp) + i(vcompn)) / 2 * 1e6
let low_ratio = tail_ua_low_code15 / tail_ua_low_code1
let unit_vds_low_v = $unit_vds_low
let vcas_low_v = $vcas_low
let bias_low_ua = $bias_low * 1e6
print tail_ua_low_code15 tail_ua_low_code1 low_ratio unit_vds_low_v vcas_low_v bias_low_ua
.endc

.end
