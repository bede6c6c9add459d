# Design notes

Failures met while building slateladder, each with its cause, its fix and the run that showed it.
"CI run" is the `.ci/run` on a clean clone of commit bc10230. Runs named as scratch decks were made
while designing and are not kept.

## Filter core

- **The pw2dn junctions broke the operating point.** With the kit's pw2dn diode on X, Y and Z the
  core settled at a wrong, asymmetric operating point (KCL off by about 10 uA per node) and f-3dB
  read 3.6 MHz instead of 4.56 MHz. The kit's subcircuit gives the diode a series resistance that
  ngspice reads as 9e-12 ohm. The wrapper now carries its own level-1 pw2dn model with the kit's
  junction figures and no series resistance. It matches the kit diode at 1.5 pA leakage and 35.8 fF
  at 1.5 V reverse for area=100p pj=40u. (Run: scratch AC decks of the core alone on an ideal 30 uA
  tail at tt.)
- **f-3dB fell to 4.44 MHz with the finished tail.** The first capacitor sizes were set on an ideal
  30 uA tail. The mirror gives 29.1 uA at tt, and its compliance fix moved f-3dB down further.
  Shrinking C1 to C4 by 3.5% in area brought tt back to 4.61 MHz. The slow, hot, high-C crossing had
  read 3.53 MHz, within 30 kHz of the limit, and now reads 3.60 MHz. (Runs:
  `signoff sim signoff/slateladder.toml ac --corner tt` and `signoff sim benches/crossings.toml ac
  --corner ss_hot_high_c`, before and after the change.)
- **Output common mode below the planned range at ss_cold.** At code 15 the output sits at 1.22 V
  at tt, 0.86 V at ss_cold and 1.55 V at ff_hot, against the planned 1.45, 0.9 to 1.05 and 1.85 V.
  The lvt thresholds are higher than the plan's estimate. The tail keeps about 0.6 V over its 0.26 V
  compliance at ss_cold, so nothing was changed. (Runs: output_cm_v of the wake bench in the CI run,
  and compliance_v of the tail_mirror bench at ss_cold.)
- **The pw2dn diodes confuse a DC sweep.** In a `.dc` sweep of a deck with ladder_core_parasitic, X
  settles at VDD and OUTP at 3.0 V for any input. The operating points of `.op`, `.ac` and `.tran`
  are right, as the 1.2 V output common mode and the f-3dB of the CI run show. The tail_mirror bench
  measures its compliance on a second copy of the mirror that sinks into a source, and no bench
  sweeps the core in DC. The cause was not found. (Run: scratch DC decks at tt.)

## Power-down and bias

These figures come from the block benches (benches/park_switches.sp, tail_mirror.sp and
level_shifter.sp) under `signoff sim` at the corner named, before and after each change.

- **X rose 0.6 V above VDD at park entry.** OUTP rose about 2 V through its strong park switch and
  lifted X through C4, while the 0.42 um X switch could not hold it. The p-well diode clamped X and
  the transient aborted with "timestep too small" at all three corners. An 8 um X switch brings the
  overshoot to about 0.2 V.
- **The code inverters kicked CODEB 77 mV above VDDL.** At ff_hot that is 1.97 V, over the 1.95 V
  limit. A minimum inverter drives an almost unloaded node, and its input-to-drain coupling lifts the
  output on a fast rising input. MOS capacitors of about 35 fF on CODEB and CODE_Q bring it to 24 mV.
  Loading the switch gates instead pulled the gate lines below VSS through charge injection. The
  stress bench had shown the same node at 1.959 V at ff_hot before the change.
- **Tail compliance reached 0.48 V at ff_hot.** The VCAS diode left up to 0.57 V across the mirror
  units. Widening it to 0.8/4 gives 0.26 to 0.40 V over the three corners.
- **The level shifter kicked its input inverter 42 mV above VDDL at ff_hot.** The 3.3 V drain swing
  coupled back into INB. Wider pull-downs (6 um) and a minimum inverter bring it to 20 mV.
- **The macro drew 9.3 uA from VDD asleep.** The cascode-bias branches of tail_mirror ran in
  SLEEP: the sink branch drew 2 uA and its PMOS copy pushed another 2 uA into the VCAS clamp. BIAS_H
  now opens a series switch in the sink branch and pulls BIASP to VDD, and SLEEP_H forces BIAS_H low
  while VDDL is absent. The wake bench reads 0.295 uA at tt (sleep_ua, IREF excluded), nearly all of
  it in the VDDL sense, against 4.33 uA with the old cells on the same deck. VCAS still settles
  inside the 4-cycle BIAS state, reaching 0.9 V 57 ns after BIAS_ON rises. (Runs: the wake bench
  at tt with the old and the new cells, and the tail_mirror and park_switches benches at the three
  corners.)
- **VBN dips on a code step.** Steering gate lines onto VBN shares their charge with the reference
  diode. On a step from code 1 to 15 VBN dips to about 0.2 V and the tail is back within 1% after 118
  to 186 ns, well inside the 24-cycle settle count. Nothing was changed.

## Layout

The core is drawn by layout/ladder_core.tcl (`make layout`). The runs named here are
`signoff run signoff/ladder_core.toml`, `signoff extract signoff/ladder_core.toml ladder_core` and
`signoff sim` of the ac bench on the extracted core, before and after each change.

- **The MIM plates were too large for the generator.** C1, C2 and C4 were single plates of 58.9, 52
  and 38.3 um, while Magic's generator draws at most 30 um a side and netgen compares merged MIM
  devices by W and L. Every capacitor is now a count of one square unit (C1 and C2 five and four
  units per antiparallel half, C3 one, C4 two per side). The counts change the ratios of C1, C2 and
  C4 to C3 by +2%, +4.6% and -3.8% against the old plates, and f-3dB at tt, on the schematic with the old wire-load
  estimate, was trimmed back to 4.60 MHz with a 26.2 um unit.
- **The generators drew broken cells under `units microns`.** The transistor and MIM cells came out
  tiny, with "Mcon width must be at least 0.17um". The script now makes the cells before it switches
  units.
- **The ac deck failed in the core's own configuration.** signoff/ladder_core.toml lists only
  ladder_core, so tail_mirror was an unknown subcircuit. The deck now includes the other leaf cells
  itself, and signoff/slateladder.toml drops those copies, with unchanged figures.
- **Magic counts metal4 over each MIM plate as wiring.** With the top contact over the whole plate
  the extraction added about 58 fF per unit between the plates (585 fF across C1), 4.2% of the
  unit, on top of the MIM device, and f-3dB at tt fell from 4.60 to 4.39 MHz. The capacitor plate
  shields metal4 from metal3 there, so this is mostly counted twice. The top contact now covers
  the west 30% of each plate, which brings C1's extra to 201 fF.
- **The extracted load is lighter than the estimate.** On the final layout the extraction gives
  77, 65 and 47 fF to VSS on X, Y and OUT against the 146, 118 and 99 fF of the old estimate, plus
  13 to 14 fF to VDD on each node (mostly the p-well islands' linear junction capacitance) and 27 fF
  from X to Y of the same side. The wrapper keeps its pw2dn diodes, with the drawn island areas,
  for the forward bias at park entry, so about 6 to 8 fF a node is counted twice.
- **The planted M3 fault patched only the schematic.** Once the rows simulate the extracted core,
  a schematic edit alone no longer reaches the simulation and only breaks the match. The fault now
  wires M3P's gates to YP in the schematic and in the layout script alike. On a patched copy LVS
  matched and f-3dB read 93 MHz at tt. (Runs: `signoff extract signoff/ladder_core.toml` and
  `signoff sim signoff/slateladder.toml ac --corner tt` on the copy. The schematic-only case was
  reasoned from how signoff picks the netlist, not run.)
- **The crossings were re-centred on the extracted core.** With the 26.2 um unit the extracted
  core gave 4.39 MHz at tt, 3.45 MHz at the slow crossing (ss, 85 C, high C) and 5.79 MHz at the fast
  one (ff, -40 C, low C), below the limit at the slow end. A 25.75 um unit with the reduced top
  contact gives 4.69, 3.66 and 6.19 MHz, inside the 3.64 to 6.24 MHz that keeps 4% margin at both
  ends. (Runs: `signoff sim benches/crossings.toml ac --corner ss_hot_high_c,ff_cold_low_c` and
  `signoff sim signoff/slateladder.toml ac --corner tt`.)
- **The C4 quad leaves a small wiring difference between the sides.** The lower units of the quad keep
  the 180 degree rotation, because a unit flipped top to bottom would put its metal4 stub in line with
  the upper unit's and short XP to XN. The extracted XP to OUTP wiring is 59.84 fF against 60.63 fF for
  XN to OUTN (60.67 and 60.70 fF before), and the worst PSRR of 20 samples at ff_hot fell from 90.7 to
  89.3 dB while f-3dB did not move. (Runs: `signoff run signoff/ladder_core.toml`, and
  `signoff sim signoff/slateladder.toml psrr --corner ff_hot --samples 20` on the new and the old GDS.)
- **The M3 fault patch had drifted.** Its layout hunk applied with a 2-line offset, and it was
  regenerated against the current script. (Run: `patch --dry-run -p1`.)

## Drawn tail, park switches and level shifter

These come from each block's own configuration (`signoff run signoff/tail_mirror.toml`,
`park_switches.toml`, `level_shifter.toml`) and from `signoff sim` of the block benches on a copy of
the whole-circuit configuration with the drawn cell added, before and after each change.

- **Via enclosures failed DRC in both new scripts.** Magic cuts vias on a fixed grid, so a via drawn
  at the minimum size on a metal stub that ended at the via centre broke the metal2 and metal3
  enclosure rules (m2.5, via2.4a, via2.5), over 2,000 errors in the first tail run. Every via now
  sits on a pad wider than the rules and every stub runs 0.25 um past it.
- **A thin n-well sat 0.63 um from thick-oxide diffusion.** The code inverters' n-wells were too close
  to the tail cascodes, against 0.825 um (hvi.5 with nsd/psd.5). The thin-oxide band was raised by
  0.7 um. In park_switches a 1 um gap between two n-wells broke nwell.2a and nwell.8, and a bridging
  n-well closed it.
- **Wiring raised the code-edge kick in the tail.** With the CODE_Q and CODEB tracks side by side the
  extraction gave 1.8 fF between them, about ten times the inverter's own gate-drain capacitance,
  and logic_v18 read 1.944 V at ff_hot against 1.905 V on the schematic. VSS and VDDL tracks between
  CODE_Q, CODEB and the gate lines cut the coupling to 0.32 fF and logic_v18 to 1.904 V.
- **The level shifter's input tracks coupled its Miller kick.** IN and INB ran as parallel metal3
  tracks with 1.5 fF between them, and max_v18 of the extracted shifter read 1.968 V at ff_hot.
  Shorter tracks 1.5 um apart give 0.48 fF and 1.927 V.
- **A kit buffer's inner node changes its name.** In a kind-analog configuration signoff extracts the
  kit buffers of a deck and names their inner node a_27_47 instead of a_27_47#, so the probe voided
  the tail and level shifter benches. Those two benches no longer probe the buffers' inner node, and
  their logic_v18 and max_v18 cover the buffers' pins only. The stress bench still scans every 1.8 V
  device of the macro, buffers included.
- **The VDDL sense drew 0.5 uA at ff_hot.** Its l=8 pull-up fought the sense NMOS whenever VDDL was
  present. The kit bins thick PMOS only up to l=20 (l=40 gave "could not find a valid modelname"),
  so the pull-up is now four l=20 devices in series, which cuts the current to 0.044 uA at ff_hot.
  With the NMOS at l=1 the trip point fell to 0.72 V at ff_hot, and at l=8 it is back near 1.1 V.
  (Runs: a DC sweep of the sense alone in the three corners for l=1, 4 and 8 and for four and six
  devices in series, then the park_switches bench.)
- **SLEEP_H dipped low at power-up with the weak sense.** The 4 x l=20 pull-up lags the 1 us VDD ramp
  at ss_cold, so SLEEP_H fell for 80 ns and sleep_trip_v read 0. A w=2 l=2 PMOS gate capacitor from
  SENSE to VDD makes SENSE follow VDD, and SLEEP_H stays high for ramps from 20 ns to 2.5 us.
- **Figures that moved when the three cells were drawn.** These are not failures, and each stays
  within its limit. The worst 1.8 V terminal voltage is now the level shifter's BIAS_ON input
  inverter (drain to source, 1.9205 V at ff_hot, against 1.9136 V on the core before), and the
  level shifter bench's max_v18 reads 1.937 V at the ff, -40 C, low C crossing. PSRR, worst of 20,
  fell from 89.3 to 86.8 dB at ff_hot. With the tail netlisted as drawn, its code-15 current moved by
  +1.5% at ss, 85 C, high C and by -1.9% at ff, -40 C, low C, and f-3dB at ss_cold rose from 4.65 to
  4.72 MHz. The crossings narrowed to 3.71 to 6.09 MHz. The tail's units are now single fingers with
  the drawn junction areas, and which of those changes moves the current was not isolated. (Runs:
  the CI run on e15ffb9 against the one on 73ec764, and `make crossings`.)
- **The level shifter's inverter output undershot VSS when cold.** With 0.2 ns edges into the
  buffers, as the sequencer's own gates give them, INB fell 81 mV below VSS at ss, -40 C, VDD
  3.465 V and VDDL 1.89 V. Falling IN coupled onto INB through the inverter's overlap and 0.48 fF of
  wire while the inverter's NMOS turned off and its small PMOS was not yet on, so that PMOS saw
  1.971 V (1.962 V at tt and 1.950 V at ff, at the same temperature and supplies). No CI corner paired
  -40 C with VDDL at 1.89 V, and the bench's 1 ns edges hid part of the kick. A wider inverter PMOS
  (0.84 um) still left 1.959 V. A 17 fF PMOS capacitor on INB alone cut the undershoot to 38 mV, but
  the buffers' own outputs then set the figure, undershooting VSS by 62 mV on their rising edges
  (1.953 V across the buffer's pull-up). A second one on IN brings the drawn and extracted shifter
  to 1.933 V at ss, 1.931 V at tt and 1.927 V at ff, and the PARK release delay at ss_cold from 3.53
  to 3.89 ns. An NMOS capacitor on IN took another 9 mV off the falling edges, but was left out
  because it would need a VSS bar of its own beside the n-well. The cell grew from 11.2 x 17.3 to
  13.7 x 18.8 um. (Runs: `signoff sim signoff/level_shifter.toml level_shifter` at its six corners
  before and after, scratch copies of its ss, -40 C run with the devices added to the extracted
  shifter, and `signoff sim signoff/slateladder.toml stress stress_range` after, which read 1.83,
  1.82 and 1.92 V and 1.83, 1.76 and 1.91 V at tt, ss_cold and ff_hot.)

## Simulation

- **Transient aborted at a clock edge.** The d_cosim wake-up deck stopped with "timestep too small"
  at 2.575 us, at a clock edge after READY rose. Bounding the transient's largest step to 1 ns lets
  every co-simulated deck run through. All decks with the sequencer use `tran 1n STOP 0 1n`. (Run:
  `signoff sim signoff/slateladder.toml cosim --corner tt`.)
- **Trapezoidal ringing reads as overshoot.** At a 0.1 ns step the code logic showed a false 1.948 V
  at tt, against 1.847 V at a 5 ps step. The tail_mirror bench checks its code edges at 5 ps. (Run:
  scratch decks at tt.)
- **The stress bench's drivers did not converge at a 1 ns step.** At ff_hot they read 1.953, 1.983
  and 1.958 V at a largest step of 1, 0.2 and 0.1 ns, while the design held at 1.909 to 1.912 V. The
  stress bench now runs at 0.2 ns, which takes about 140 s a corner against 48 s. The drivers still
  move with the step and stay printed apart. (Runs: the stress bench at the three corners.)
- **A copied run deck lost its sequencer.** A run deck copied out of a signoff run folder without
  its cosim link to the .vvp gave only the warning "mismatched XSPICE/co-simulator input counts:
  7/0", and the outputs never moved. Such a deck must be copied with the link, and that warning read
  as a failure. (Run: a wake deck run by hand at tt.)
- **A deck run by hand without signoff's .spiceinit is wrong.** Without `ngbehavior=hsa` the kit's
  models gave 42.7 uA at code 15 instead of 29.6 uA. Decks copied out of a signoff run folder must be
  run in that folder. (Run: a tail_mirror run deck at tt, run by hand.)
- **The hd3 window came out a hair short.** The first whole `signoff run` stopped the hd3 bench with
  "only 4.00 periods ... 4 needed", because the transient ended a rounding error before the fourth
  period. The run now lasts a quarter period longer than the window.
- **A broken core gave the ac bench nothing to measure.** With the planted M3 wiring fault f-3dB moved
  to 93 MHz, past the end of the 100 MHz sweep, and the bench stopped on a failed measure instead of
  printing a missed row. The sweep now runs to 1 GHz. (Run: `signoff sim ... ac --corner tt` on a
  patched copy.)

## Measurement

These failures were shown by the measurement package's tests.

- **spicelib hung on ASCII raw files.** spicelib 1.6.4 loops forever on an ASCII raw file with a
  second plot (a `.noise` run writes two) or with text after the values. Every bench writes binary
  raw files, ngspice's default, and measure/raw.py refuses an ASCII file with an error rather than
  hand it to spicelib.
- **The noise sum counted a device twice.** Generators were grouped by name prefix, so the total of a
  resistor `r1_a` was taken as a generator of `r1`. A name with generators of its own is now a device.
- **The terminal save list failed on every bench.** The netlist reader did not expand
  `.include $PDK_ROOT/...` as ngspice does. Include paths now have environment variables expanded.
- **ngspice skips a line that it can't read.** A malformed instance line gives only a warning and the
  run goes on without it. The command benches fail on any such warning.

## Top level

- **xschem stopped the build with exit code 10.** Its netlister checks pin directions and reported VCAS
  as undriven and X, Y and Z as shorted outputs, because every shared analog node had been drawn as
  an input or an output pin. The shared nodes are now inout pins on every symbol, and the Makefile
  stops on any xschem error. (Run: the first `.ci/run` on a clean clone.)
- **A stimulus buffer of the stress bench reads 1.98 V at ff_hot.** The stress run's stimulus
  buffers are kit buf_2 cells driven by ideal 1 ns edges, and the clock buffer's first stage
  overshoots VDDL by 60 to 90 mV, depending on the time step (1.953 V at 1 ns, 1.983 V at 0.2 ns). These buffers stand for the chip's logic and are not part of the
  macro. The stress run prints them as driver_max_v, apart from max_v of the sequencer and the macro.
  Nothing in the macro was changed. (Runs: the stress bench of the CI run at 1 ns, and at ff_hot at
  0.2 ns.)
- **The sequencer's bridges drove 1.8 V onto an absent VDDL.** dac_bridge levels are fixed numbers,
  so before VDDL ramped the output buffers saw 1.8 V on their inputs with their rail at 0 (1.803 V
  at ss_cold), and at ss_cold they sat 90 mV above the 1.71 V rail. The bridges now give 0 or 1, and
  a behavioural source scales each by v(VDDL) ahead of the kit buffers. Before the ramp the
  sequencer's devices now see at most 0.31 V at ss_cold. (Run: the stress bench at ss_cold.)
## Model

- **OpenVAF rejected `root` and `branch` as names.** They are Verilog-AMS keywords. OpenVAF gave parse
  errors and then panicked. The functions and variables were renamed (square_root, limited_current).
- **The extraction lists about half the core's fingers with drain and source exchanged** (for example
  `X1 OUTP YN YP OUTP`), and the fit stopped with "source yp fits no ladder device". It now takes the
  terminal tied to the body as the source, computes VGS and VDS from node voltages, and gives that
  source the larger intrinsic gate capacitance.
- **The notch search took the end of the sweep at code 1.** Past the zero the stopband rises again
  through the feedforward and cross capacitances, so the deepest point was at 100 MHz. The first local
  minimum above f-3dB is taken now.
- **A settling-time helper could never fail.** It took the last point of the record as the final
  value, so an output still moving at the end passed. It now fails when the output is outside the band
  in the last tenth of the record.
- **The model bench's first READY check failed every EN drop.** PARK rose 3.05 ns after EN fell and
  READY fell 3.22 ns after it, and in those 0.17 ns the 1 kOhm park switches of the model moved the
  output by 5 mV. A READY stretch is now judged up to the EN fall, and from there the outputs are
  judged by the latency check. (Run: the sequencer bench around the model at tt, 16 failures before.)
- **The datasheet's response deck first drove 15 copies through one pair of source resistors.** The
  inputs loaded each other and f-3dB at code 15 read 4.78 MHz against 4.69 MHz. Every copy now has its
  own 1 kOhm per side. (Run: `make datasheet-plots`.)

## Sequencer flow

- **The gate-level bench gave 212 failures with the RTL's timing.** The kit's models put UNIT_DELAY on
  the flip-flops, so outputs change 1 ns after an edge, in the checks' own time step. The bench takes
  OUTPUT_LATENCY, 0.01 ns on the RTL and 3 ns at gate level, where 2 ns was the least that passed.
- **The READY check after EN falls failed on the RTL at 0.011 ns.** A delayed copy of EN made an X to 0
  event at time 0 while READY was still X before reset. The copy starts low and follows EN's own
  events only.
- **ORFS reads the SDC's period in ns as ABC_CLOCK_PERIOD_IN_PS**, which would give abc a 50 ps target.
  config.mk sets it to 50000.
- **`sta::cmd_corner` does not exist in this OpenROAD.** The leakage figures use
  `sta::design_power [sta::cmd_scene]`.
- **ss_n40C_1v60 is slower than ss_100C_1v60** (dfrtp_1 clock to Q 0.594 against 0.572 ns), so the cold
  library is the slow corner.
- **The sequencer leaks 1.2 uA at ff, 100 C, 1.95 V in its Liberty**, against 0.48 nA at tt and
  0.14 nA at ss, -40 C. That is five times the earlier estimate and puts the macro's estimated
  current asleep at ff_hot over the plan's 1 uA. The ngspice benches can't see it, because d_cosim draws
  no current. (Run: the flow bench.)
- **The port buffers lost their supplies.** Marking the output buffers dont_touch right after port
  buffering left their power pins unconnected, so the CDL had unconnected supplies on all seven. The
  hook after global placement connects them first. (Run: the first `make flow` with buf_2 ports.)
- **Gear integration flipped the clock gate's latch.** With method=gear at a 0.5 ns step, the kit's
  dlclkp_1 passed every other clock edge with its enable low, and the macro read 9.3 uA asleep instead
  of 0.18 uA. The lone cell did the same. The sleep deck keeps the trapezoidal rule. (Run: the sleep
  deck at tt by hand.)
- **The sleep deck first took 10 minutes of CPU.** A 0.1 ns maximum step on the routed sequencer's
  transistors was over the 600 s budget. One channel, KLU and a 1 ns maximum step bring it under two
  minutes. The running current moves between 0.19 and 0.22 uA at tt for maximum steps of 0.1 to 5 ns,
  and 1 ns gave the highest. (Run: the sleep bench at tt.)
- **Editing the CDL script reran ORFS.** The flow's input list took every Tcl file under flow/. The
  CDL script is now left out of it. (Run: `make -n flow`.)
- **The Liberty leakage overstated the sequencer asleep.** The routed netlist as the kit's transistors
  draws at most 0.043 uA from VDDL at ff_hot with the clock stopped (sleep bench), against 1.22 uA
  from the ff_100C_1v95 Liberty. By hand in ngspice at ff_hot, one dfrtp_1 leaks 0.25 nA and one
  clkbuf_16 1.1 nA. With the clock running, nearly all of the sequencer's current asleep is the clock
  gate's own clock pin, 0.16 to 0.19 uA.

## Clock gate

A latch clock gate at the root of the tree stops every flip-flop while asleep and in READY. It is the
kit's dlrtn_1 latch, transparent while CLK is low and cleared by RST_N, and an and2_1, because the
kit's dlclkp_1 has no clear (R37). Its enable is awake_n (RST_N and EN) outside READY, or code_busy,
which is true while {RANGE, CODE} differs from code_meta or any stage of the code pipeline differs
from the next. The clock tree is built on the gated clock alone. EN and CODE are asynchronous, so the gate can open
or close close to a clock edge and pass a shortened pulse. That pulse can't corrupt a register:

- With EN or RST_N low, the EN synchroniser and the state and count registers are held in their
  asynchronous clear, which no clock pulse can disturb.
- code_busy holds the clock on, synchronously, until the code pipeline has settled. The gate can
  therefore close, or open again at an edge of EN or CODE, only while code_sync, code_last and CODE_Q
  each have D equal to Q.
- When EN rises on the stopped clock, the state register's D is SLEEP, its reset value, and
  en_sync's D is the cleared en_meta, so neither the release nor a shortened pulse changes them.
- The only registers that a shortened first or last pulse can reach with D unequal to Q are en_meta
  and code_meta, the synchronisers' first stages, which are built for it. A disturbed pipeline stage
  would make code_busy true and reopen the gate on the next low phase of CLK.

In READY every register also holds, so the same argument applies there, with a change of CODE or
RANGE reopening the gate through code_busy and EN's fall clearing the state as before. The Icarus
bench and the gate-level bench move EN's rise and fall, a CODE change asleep and a one-period EN
pulse over every offset from 0 to 49 ns after a rising CLK edge in 1 ns steps, offset 0 in the
edge's own time step, and count gated clock edges asleep. They also change CODE and then RANGE in
READY with the gate closed at every 1 ns offset over a clock period, and check that the gate is
closed in READY before each EN fall. A gate forced open gave 200
failures, an enable of awake_n alone 148 and code_busy alone 393 (runs of the Icarus bench on patched
copies). The correct design gives 0.

## Low range, reset and awake current

- **The kit's clock gate held X through a short reset.** dlclkp_1 has no clear, so its latch held X
  from power-up through a reset inside one high phase of CLK, and the registers kept the X at gate
  level (R37). The gate is now a dlrtn_1 latch cleared by RST_N and an and2_1. (Run: the gate-level
  bench in the flow bench.)
- **A register cleared by RST_N and EN stayed X in Icarus.** With EN low from power-up the combined
  clear never has an edge, and Yosys with slang refuses two asynchronous clears. awake_n is written as
  always_comb, which runs once at time 0 after the registers wait on it. (Run: the sequencer bench.)
- **A reset held low from time zero left the code pipeline unknown in the RTL.** The pipeline
  cleared on the falling edge of RST_N, and an RST_N that is low from time zero has none, so in Icarus
  RANGE_Q and CODE_Q stayed X after the release, CODE_Q never loaded and READY never rose after EN.
  Every reset of the bench had started from RST_N high. The routed netlist was not affected, because
  its flip-flops clear on the level of RESET_B. The pipeline now clears on reset_n, an always_comb
  copy of RST_N. The resynthesised block has 330 cells against 312, with 20.1 ns of setup and
  0.105 ns of hold slack. (Runs: the sequencer bench with a third power-up case, 3 failures before
  and none after, and the flow bench.)
- **Buffers on the clock root toggled with the gate closed.** With a separate latch and AND, CTS split
  CLK into two trees and balanced them with eight clkbuf_16 on the ungated side, and the sequencer drew
  15.5 uA in READY. The tree is built on the gated clock alone, and READY draws 0.158 uA. (Run: the
  awake bench at tt, schematic analog cells.)
- **The new latch lost its state at a 0.25 ns step.** Clocked from the sharp bench CLK, the dlrtn_1
  latch lost its state on each rising edge at a 0.25 ns maximum step, so PARK never fell. It holds at
  0.2 and 0.1 ns. The awake deck runs at 0.2 ns and gives a figure only if PARK and READY fall on the
  RTL's edges. (Run: the awake bench at tt.)
- **The range stress at the code run's step was over budget.** The code-step stress run takes 9.2 s of
  CPU per simulated microsecond at its 0.2 ns bound, so a low-range wake-up of about 120 us in the same
  run would have taken over 1,200 s. The range sequence is a bench of its own (stress_range), which
  converges at a 1 ns bound and took 424 s at tt. (Run: the stress_range bench at tt.)
- **The low-range wake-up at a 1 ns step was over budget.** READY at code 15 comes 118 us after EN,
  so the run to 15 us after READY would take about 630 s at 1 ns. At a 5 ns bound it took 297 s, and
  the differential settling time, 45.10 us from EN, agrees with the 44.76 us from PARK's fall (about
  0.3 us after EN) of a run at 1 ns. (Runs: the wake bench at range=1, tt, schematic cells, 5 ns and
  1 ns bounds.)
- **The benches failed on a fresh machine without the Python packages.** python3 there had no
  spicelib, and the system's python3 may be externally managed, where pip refuses to install. make
  setup now builds build/venv, and make and .ci/run put its bin/ first on PATH. (Run: make setup with
  an externally managed python3 3.13, then make pytest.)
- **A shunt of wide fingers moved the split with process.** Fingers of 5.25 um sit in another width
  bin of the kit's model than the reference's 1 um fingers, so the low range's crossings spread from
  40.1 to 99.2 kHz. The shunt is 528 fingers of the reference's own size, and the crossings lie
  between 46.1 and 82.6 kHz. (Runs: the ac bench at the five crossings, range=1, extracted.)
- **One multi-finger instance simulated unlike the drawn fingers.** A single nf = 44 instance in the
  netlist gave 43.0 and 95.0 kHz at the two extreme crossings against 46.9 and 84.4 kHz with the
  fingers drawn. Each shunt row is listed finger by finger, as drawn. (Runs: the ac bench at the
  crossings, schematic against extracted.)
- **The bias enable gave NaN noise in the low range.** The kit gave the fully-on thick-oxide xbiasen
  at l = 0.5 negative channel noise with the low range's bias, so the noise sum failed. At l = 2 its
  noise stays positive, and its drop under the cascode is a few mV. (Run: the noise bench at range=1,
  tt.)
- **The tail bench outgrew its budget with the shunt.** Its compliance sweep falls back on gmin
  stepping at every point, and each iteration costs about 7 ms with the shunt, so a corner took 10
  to 15 minutes. The sweep takes 10 mV steps, which moved the compliance by at most 0.15 mV, and the
  long transient a 2 ns step, which moved code_up_settle_ns by about 1%. (Run: signoff run of the
  tail configuration, about 260 s a corner.)
- **Two spacing errors in the shunt's drawing.** The top track of the shunt row next to the array
  crossed the array's VBN track, which LVS caught, and the SHUNTG riser broke the metal4 spacing to
  the DN riser. A 1 um gap separates the shunt rows from the array and the thick-oxide strip, and the
  riser moved 2 um. (Runs: signoff run of the tail configuration.)
- **The model's noise read 10.7% low.** A white plus 1/f fit of the whole core's input-referred noise
  missed the rise near f-3dB, which comes from M2 and M3. The followers' own noise sits on M1, M2 and
  M3, and the error is 3.1% at tt. (Run: the model bench at tt, schematic cells.)
- **The typical card read 4.2% high at -40 C.** With a constant slope factor the card missed the
  temperature trend of weak inversion. A temperature exponent on each slope factor takes it to 1.4%.
  (Run: benches/code_sweep.py --temperature-only, schematic cells.)
- **The model's low-range start-up cost too much in CI.** With every control input through a kit
  buffer the 800 us run cost 0.8 s per simulated microsecond. With the clock alone through a kit
  buffer it costs 0.44 s per microsecond, about 350 s a run. (Run: the model bench at tt.)
- **The drawn shunt made every whole-circuit transient about five times slower.** Each of its 528
  fingers is a device of its own in the extracted netlist, about four times the rest of the analog
  level, so the 5 MHz wake-up at tt took about 160 s against about 24 s before, and the low-range
  wake-up and the range stress at a 1 ns bound did not finish in signoff's 30 minutes in a signoff
  run that shared the machine with other work (signoff run on commit ff7e13b, an earlier commit of
  this work that is not in the repository's history, 4,365 s of wall time and 14,823 s of CPU). Both benches now have an hour, the range stress runs at a 5 ns bound like the
  low-range wake-up, and the whole of CI takes longer than the 30 minutes aimed at. A shunt with
  fewer devices needs either fingers in another width bin of the kit's model, which moved the split
  with process (above), or a second divider stage, which has not been designed.
- **The curves bench ran out of memory.** With the kit's continuous models each copy of
  slateladder_analog takes about 600 MB in ngspice, and fifteen copies in one deck passed 8 GB. The
  response runs three codes to an ngspice run. (Run: the curves bench at tt, range 1.)
- **The code sweep asked for figures that the model bench no longer prints.** Its names are
  corrected, and it fails up front on a missing figure. The full sweep was stopped after 1,681 s of
  CPU, because `signoff sim wake` also runs the low-range rows; its settling comparison now holds the
  wake and startup runs to the 5 MHz range, which has not been run yet. (Run: benches/code_sweep.py
  at tt.)
- **HD3 of the low range at ff_hot is -61 dBc**, against -73 dBc at tt and the plan's estimate of
  about -70 dBc. Its cause has not been traced yet. It keeps 16 dB to the -45 dBc row. (Runs: signoff
  run on commit ff7e13b, not in the history; the same -61.2 dBc in the `.ci/run` of 4757875.)
- **The low range's start-up at code 1 on the transistors did not finish.** Run by `make
  startup-low`'s command at tt on the drawn cells, an 800 us run ran out of signoff's 60 minutes,
  and a 740 us run was stopped unfinished after 104 minutes of CPU on a machine shared with other
  runs, so no figure was recorded. The same case on the model with the co-simulated sequencer, in
  the model bench, leaves 0.07% of error at READY at tt and at most 0.12% at the three corners.

- **A shunt of fewer devices tracked the reference worse.** Each drawn finger is a device of its
  own in the extracted netlist, and the split needs about 533 reference-sized fingers on VBN in all,
  so only wider fingers cut the count. A DC split of 5 uA between the reference's five fingers and
  a shunt of the same total width, at tt 27 C and at ss and ff at -40 and 85 C, gave IREF over the
  reference's current of 106.6 at every corner with 1 um fingers, 101.8 to 111.9 with 1.25 um
  fingers (the same width bin), 93.0 to 121.3 with 2.5 um and 112.1 to 153.4 with 10 um fingers.
  The shunt keeps the reference's own fingers. (Runs: a DC deck of the two devices on the kit's
  continuous models, outside the repository.)
- **The shunt is most of every low-range transient.** The low-range wake-up deck at tt with the 528
  shunt fingers taken out of the extracted tail ran 4.8 times faster over its first 30 us, with the
  same time points, about 790 a microsecond, nearly all of them at the 20 MHz clock's edges. A
  looser step bound (20 ns) ran no faster, slower clock edges (2 ns) took 2% more points and Gear
  integration 32% more. (Runs: copies of the wake bench's low-range deck at tt, stopped at 12 or 30 us.)
- **Device bypass moved distortion.** With bypass for every simulation of the configuration the
  CPU of the low-range wake-up fell 1.6 times and its figures moved by at most 0.8%, but HD3 moved
  from -82.2 to -86.2 dBc at tt and from -82.6 to -88.1 dBc at ss_cold, and the output error at
  READY by up to 0.06 points. Bypass and KLU are now options of the wake and stress decks alone,
  whose figures moved by at most 0.2% and 3.4 mV; KLU took about 10% more off the wake-up. (Runs:
  signoff run of commit b63cd00, and of the same with bypass in the configuration, compared
  figure by figure.)
- **A bench of the model's start-up alone gave no figure.** Split out of the model bench so that
  the planted tail fault would not rerun it, it read only the signoff header, and signoff refuses a
  command's figures when it never reads $SIGNOFF_NETLIST. It is back in the model bench. (Run:
  signoff run with the split bench.)
- **CI took 56 minutes.** The `.ci/run` on a clean clone of commit 4757875, with bypass in the wake
  and stress decks, the long low-range rows first and the five configurations side by side, ended
  green after 3,349 s: 2,052 s of slateladder's rows and then 1,146 s of its planted faults, most of
  them the tail fault's rerun of the whole model bench with its 800 us start-up at three corners.
  The low-range wake-ups and range stress runs could not start before about 900 s, once the rows
  of the specification's own file had taken the cores, and each took 660 to 890 s. The code stress
  run is now bounded at 0.5 ns and the single blocks' configurations run at a lower priority. The
  planted tail fault still names the model's ratio (R26), so it reruns the model bench. (Runs:
  .ci/run of 4757875; the stress bench at 0.5 and 1 ns at the three corners.)
- **Configurations side by side ran the machine out of memory.** The `.ci/run` of 80e02f4, with
  the single blocks' configurations at a lower priority beside slateladder's, failed after 2,635 s:
  the kernel killed the model bench's fit at ss_cold, so the model rows had no value there and the
  tail fault's row failed without the fault. Its other rows passed, the code stress at 0.5 ns among
  them (1.85, 1.79 and 1.92 V). `.ci/run` then ran the four single blocks first and slateladder
  alone after them, and the CI run of commit 387626f in that order passed in 2,952 s. Once the tail
  fit was made small (below), the configurations went back side by side. (Runs: .ci/run of 80e02f4;
  CI of 387626f.)
- **A short bench of the model's ratio ran the machine out of memory.** Each fit of the tail holds
  about 5.1 GB in ngspice (fit_tail_-40c.sp, measured alone), and a model_ratio bench that fitted
  again beside the model bench put up to six fits at once on the 24 GB machine, so the kernel
  killed three of them and the model rows gave no value. The bench is gone. Naming the ac bench's
  f-3dB ratio in the tail fault instead would have left the model's response to the swap (R26)
  unchecked in CI, so the fault keeps the model's row. (Run: .ci/run of 7f5f5f1, which failed.)
- **Scanning the range stress in the wake run ran out of memory.** The wake bench's low-range run
  also stepped RANGE asleep and back to the 5 MHz range, saved every node and scanned the 1.8 V
  devices in a post script, in place of the stress_range run. At tt alone it gave the same wake-up
  figures and 1.834 V, but each run held 2.6 GB or more, and in CI it shared the machine's memory
  with the model fits below when the kernel killed three of them. The range stress is again a run
  of its own, which saves only the 1.8 V devices' terminals. (Runs: signoff sim of the wake bench at
  tt; .ci/run of 7f5f5f1, which failed.)
- **The clock's edges set the time step of every co-simulated run.** The benches drove CLK with a
  square clock of 1 ns edges through a kit buffer. Each of the clock's four corners a period is a
  breakpoint that cuts the time step, and the buffer's own fast edges cut it again, so the runs took
  about 40 time points a clock period whatever the analog circuit did: the low-range wake-up at tt
  took 104,703 points and 616 s of one core. With a 20 MHz sine from 0 to VDDL straight into CLK it
  took 27,011 points and 126 s. The co-simulated sequencer's input bridge reads only which side of
  0.9 V the clock is on at each time point, and the sine crosses 0.9 V where the square clock did.
  A sine into the kit buffer took 351 s, drew 1.6 uW more in the buffer's slow input stage, and
  twice printed the Icarus shim's "time reversal" warning at READY, where ngspice took back an
  analog step after the Verilog side had advanced. So CLK now has no buffer in the benches' channel,
  and the wake, startup, system and stress benches and the model's start-up drive it with the sine.
  The figures at tt moved little:
  - the wake-up went from 117.840 to 117.842 us in the low range and from 1.5401 to 1.5399 us in the
    5 MHz range;
  - the start-up's READY moved by 0.5 ns, and the two-tone selectivity did not move;
  - the range stress went from 1.845 to 1.837 V;
  - the model's start-up at code 1 in the low range took 46 s in place of 422 s, with the same error.

  The power figures no longer count the chip's clock driver. The buffer that stood for it drew
  0.39 uW in the 5 MHz range and 0.43 uW in the low range at tt, and the wake bench took it in with
  the logic's other buffers. The sleep and awake benches, whose routed sequencer is kit
  transistors, keep a kit gate on their clock. (Runs: copies of the wake bench's low-range deck at
  tt, and of the model bench's start-up deck, from the `.ci/run` of 4757875, alone on the machine
  with up to five others; signoff sim of the wake, startup, system, stress_range and model benches
  at tt.)
- **Each fit of the tail held 5.1 GB.** The fit put ten copies of tail_mirror, one for each code
  and range, into one operating point. Each kit transistor is a subcircuit whose instance
  parameters give it a model of its own, and each copy holds the drawn shunt's 528 fingers. One copy
  whose code and range lines are altered between ten operating points holds 0.53 GB and takes 3 s
  of one core in place of 36 s, with the same currents to within 1e-8. The model bench at tt now
  takes 118 s, so the planted tail fault's rerun of it is short, and the five configurations run
  side by side in CI again, with the single blocks' at a lower priority. (Runs: fit_tail_+27c.sp of
  the `.ci/run` of 4757875 and its one-copy form, each alone; signoff sim of the model bench at tt.)
- **The code stress at ss_cold rose by 38 mV without the clock buffer.** In the `.ci/run` of
  5101be3 the code-step stress at ss_cold read 1.821 V, against 1.783 V with the clock through a
  kit buffer at 0.2 ns and 1.79 V at 0.5 ns. The worst device is now the READY buffer's PMOS as READY
  rises at 14.2 us: its output dips to -0.111 V at the 0.5 ns bound and to -0.065 V at 0.2 ns, so
  the coarser time points around the output bridge's 1 ns ramp overstate the dip. A square clock
  straight into CLK gave the same 1.821 V, so the sine is not the cause; with the buffer the clock
  edge's breakpoints had fallen near READY's edge. The run stays at 0.5 ns, whose figure is the
  higher one. (Runs: `.ci/run` of 5101be3; signoff sim of the stress bench at ss_cold with a square
  clock; the same deck at 0.2 ns with only READY read; `.ci/run` of 80e02f4.)
- **CI took 31.4 minutes, the awake run last.** The `.ci/run` of 5101be3, with the sine clock, the
  one-copy tail fit and the configurations side by side, ended green after 1,885 s: 161 s to set
  up, test and build, 1,497 s of slateladder's rows and 225 s of its planted faults. Every run but
  one had ended by 1,203 s. The awake bench's run, about 13 minutes of one core, could start only at
  720 s, once the runs of the specification's own rows had all started, since signoff starts runs in
  the order of the rows and the locked file's rows go first. Its row now has a configuration of its
  own, wake_sequencer, which starts with the others; alone it took 493 s. Device bypass left the
  awake run's time as it was (720 s both ways), and a tighter truncation error at a 1 ns bound took
  634 s and moved the current in SETTLE by 9%. (Runs: `.ci/run` of 5101be3; copies of its awake deck
  with bypass and with trtol = 1; signoff run of signoff/wake_sequencer.toml.)
- **CI took 16.9 minutes with the awake row apart.** The `.ci/run` on a clean clone of 119d0a1
  ended green after 1,015 s: six configurations at SIGNOFF PASS, six planted faults caught, and
  every figure equal to the run of 5101be3. slateladder's rows took 736 s and its faults 162 s;
  wake_sequencer's one run took 592 s beside them. Its runs were also shorter than in the run of
  5101be3 (the code stress 238 against 390 s, the low-range wake-up 170 against 260 s). Nothing
  else of this project ran beside either run, and the cause of that difference was not found, so
  CI's time may vary by as much on this machine. At the peak, with the sleep bench's three
  runs (2.8 GB each), the awake run and the drawn blocks' runs, 20 of the machine's 23 GB were in
  use, and nothing was killed. (Run: `.ci/run` of 119d0a1.)
- **The drawn blocks' runs timed out at a lower priority.** The `.ci/run` of c8cb96e, with the level
  shifter's three cold corners added, failed after 2,624 s: every run of the level_shifter,
  park_switches and tail_mirror decks was stopped at signoff's 30 minutes. Those configurations start
  at nice 10, and slateladder's rows, which took 2,076 s there against 736 s in the run of 119d0a1,
  held the cores. The machine was slower than in that run: the awake deck alone at tt took 780 s
  (726 s on the block routed before the reset change) against 493 s. With every configuration at
  the normal priority, the run of f9a4434 ended green after 3,412 s with 373 minutes of user CPU,
  against 285 minutes in the run of c8cb96e. The lower priority stays, and those three decks and the
  awake deck (1,302 s of its 30 minutes in the run of c8cb96e) allow an hour. The run of 1346bb6
  ended green after 3,061 s with 354 minutes of user CPU: slateladder's rows took 2,237 s, its faults
  491 s and the level shifter's six runs 2,580 s. KLU cut the level shifter deck from about 393 to
  336 s a run with the same figures. (Runs: `.ci/run` of c8cb96e, f9a4434 and 1346bb6; the awake
  bench alone at tt on both routed blocks; the level shifter deck at two corners with and without
  KLU and device bypass.)
- **The whole code sweep had stopped running.** `make code-sweep` held its transistor wake-up runs
  to the 5 MHz range with `--at range=0`, which also put the low range's power row on the 5 MHz
  range's run, where it missed its 35 uW limit, so signoff sim exited non-zero and the sweep
  stopped before it wrote anything. Its sections of the model notes had not been rerun since the low
  range came in. The sweep now runs the wake and startup benches in both ranges, as signoff sim
  does by default, and reads the run that the corner alone names; with the sine clock the low
  range's runs cost minutes, not the 18 CPU minutes that the range=0 hold was there to save. On
  504a3da the sweep got through its model and wake-up runs at tt in 9 minutes and was then stopped
  for time at ss_cold, so the code sweep, model bench and wake-up settling sections of the model
  notes still come from earlier commits, as they say. (Runs: `make code-sweep` on 119d0a1, which
  failed; `make code-sweep` on 504a3da, stopped after tt.)
