# slateladder

slateladder is a hard macro for a SKY130 sensor-readout chip. It is a third-order Chebyshev-II
anti-alias low-pass filter built as a single-branch transistorized LC ladder: on each side a source
follower is stacked on a floating active inductor (the cross-coupled pairs M2 and M3 around C2), and
one tail current flows through all three. A feedforward capacitor C4 places the stopband zero. A 4-bit
binary-weighted tail mirror tunes every pole and the zero together, to about 5 MHz at code 15. A
power-down mode parks the core at VDD, and a clocked wake-up sequencer brings it back and asserts
READY once the output has settled. A static pin RANGE selects a second reference-current range for
sub-100 kHz readout, in which a shunt diode beside the tail's reference takes 528/533 of IREF, so
every pole and the zero move down together to about 60 kHz at code 15.

```
                VDD (3.3 V)                             VDDL (1.8 V)
                 |                                        |
 INP/INN --[M1 source followers]-- X       CLK, RST_N, EN, RANGE, CODE[3:0]
                 |    C1 across X, C4 from X to Z         |
              [M2 cross pair]-- Y, C2 across Y      wake_sequencer
                 |                                        |  PARK, BIAS_ON, READY, RANGE_Q, CODE_Q[3:0]
              [M3 cross pair]-- Z = OUTP/OUTN, C3         |
                 |                                  level_shifter x2 (PARK, BIAS_ON)
              tail_mirror <-- IREF, RANGE_Q, CODE_Q[3:0]  |
                 |                                  park_switches (X, Y, Z to VDD, VCAS clamp,
                VSS                                                VDDL sense)
```

## Results

The datasheet, doc/datasheet.md, gives the macro's pins, operating conditions, characteristics,
curves and timing. The figures below come from the `.ci/run` on a clean clone of commit 1346bb6
(2026-12-25), in which all six configurations in signoff/ ended in SIGNOFF PASS and the six planted
faults were caught (exit 0 after 3,061 s). In every row the
four analog cells (ladder_core, tail_mirror, park_switches and level_shifter) are simulated from
their drawn layouts, extracted by Magic with capacitance only, with the p-well junctions of
ladder_core_parasitic around the core. The sequencer is co-simulated in d_cosim from its RTL, apart
from the current asleep and the current in READY, where the routed sequencer runs as the kit's
transistors. signoff still marks most rows "met on the schematic", because their benches hold kit
standard cells (the buffers that stand for the chip's logic, and the routed sequencer's cells),
which it simulates from the kit's SPICE netlists. Mismatch rows give the worst of 20 fixed-seed
samples.

| Row | Limit | Source | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| f-3dB at code 15 | 3.5 to 6.5 MHz | extracted | 4.69 MHz | 4.72 MHz | 4.76 MHz |
| f-3dB at code 15 over code 1 | at least 3 | extracted | 12 | 11.4 | 12.5 |
| attenuation at 4 times f-3dB | at least 20 dB | extracted | 30.2 dB | 30.1 dB | 30.2 dB |
| differential PSRR, DC to 1 MHz, input common mode held fixed, worst of 20 | at least 35 dB | extracted | 90 dB | 90.2 dB | 89.7 dB |
| HD3, 200 mVpp at f-3dB/10 | at most -45 dBc (stretch -50) | extracted | -82.2 dBc | -82.6 dBc | -78.2 dBc |
| wake-up, EN to READY and output within 1% | at most 3 us | extracted, sequencer | 1.54 us | 1.54 us | 1.54 us |
| largest 1.8 V terminal voltage, code steps | at most 1.95 V | extracted, sequencer | 1.83 V | 1.82 V | 1.92 V |
| largest 1.8 V terminal voltage, range steps (project row) | at most 1.95 V | extracted, sequencer | 1.83 V | 1.76 V | 1.91 V |
| power at code 15, sequencer co-simulated | at most 0.7 mW (tt) | extracted | 0.222 mW | | |
| current asleep, whole macro, CLK running, IREF excluded | at most 1 uA | extracted, routed sequencer as transistors | 0.184 uA | 0.172 uA | 0.267 uA |
| routed sequencer's current from VDDL in READY (project row, wake_sequencer configuration) | at most 1 uA (tt) | routed sequencer as transistors | 0.158 uA | | |
| VDDL at which the VDDL sense releases | 0.6 to 1.5 V | extracted | 1.16 V | 1.22 V | 1.11 V |
| 0.5 MHz over 21 MHz after READY | at least 20 dB | extracted, sequencer | 30.4 dB | 30.5 dB | 30.4 dB |
| step overshoot, worst of 20 | at most 25% | extracted | 9.9% | 9.97% | 9.79% |
| output error at READY, code 1 | at most 1% | extracted, sequencer | 0.36% | 0.69% | 0.062% |
| input-referred noise, 1 kHz to f-3dB (stretch, estimated from .noise) | at most 80 uVrms (tt) | extracted | 47.8 uV at 27 C, 53.1 uV at 85 C | | |
| model f-3dB against the transistors, code 15 | at most 5% | model, extracted | 0.36% | 0.52% | 0.24% |
| model f-3dB at code 15 over code 1 | at least 3 | model | 12.1 | 11.5 | 12.6 |
| sequencer bench failures (Icarus and around the model) | 0 | RTL, model | 0 | | |
| routed sequencer bench failures, unit delays | 0 | gate level | 0 | | |
| sequencer setup and hold slack, slow and fast, 5% derate | at least 0 ns | routed | 20.1 ns, 0.10 ns | | |
| routing, DRC and antenna violations of the sequencer | 0 | routed | 0 | | |

The low range has project rows of its own in signoff/slateladder.toml, on the same decks with
`range = 1`:

| Row | Limit | Source | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| f-3dB at code 15 | 40 to 100 kHz | extracted | 60 kHz | 64.3 kHz | 58.7 kHz |
| f-3dB at code 15 over code 1 | at least 3 | extracted | 14 | 13.7 | 14.2 |
| attenuation at 4 times f-3dB | at least 20 dB | extracted | 29.9 dB | 29.9 dB | 29.8 dB |
| differential PSRR, DC to 1 MHz, input common mode held fixed, worst of 20 | at least 35 dB | extracted | 72.2 dB | 72.4 dB | 71.8 dB |
| HD3, 200 mVpp at f-3dB/10 | at most -45 dBc | extracted | -73.1 dBc | -75 dBc | -61.2 dBc |
| wake-up, EN to READY and output within 1%, code 15 | at most 200 us | extracted, sequencer | 117.8 us | 117.8 us | 117.8 us |
| input-referred noise, 1 kHz to f-3dB (.noise) | at most 80 uVrms (tt) | extracted | 41.2 uV at 27 C, 45.5 uV at 85 C | | |
| power at code 15, sequencer co-simulated | at most 35 uW (tt) | extracted | 24.6 uW | | |
| model card against the transistors, code 15 | at most 5% | model, extracted | 0.57% | 0.85% | 0.4% |
| model output error at READY, code 1 | at most 1% | model, sequencer | 0.073% | 0.12% | 0.02% |

The model's other project rows hold the committed card of each process against the transistors in
the 5 MHz range (0.36%, 0.52% and 0.24%, at most 5%) and its input-referred noise
against the noise bench's sum (3.2%, 3.6% and 2.9%, at most 10%).

Each drawn block also has a configuration of its own with one row on that block alone, and
level_shifter has a second row on the 1.8 V terminal voltage of the shifters and their buffers, with
0.2 ns edges into the buffers. Its figures come from the same `.ci/run`, where each ended in
SIGNOFF PASS:

| Configuration | Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| ladder_core | f-3dB at code 15 | 3.5 to 6.5 MHz | 4.69 MHz | 4.72 MHz | 4.76 MHz |
| tail_mirror | tail compliance at code 15 | at most 0.45 V | 0.328 V | 0.261 V | 0.394 V |
| park_switches | drop of the parked nodes with the tail flowing | at most 100 mV | 52 mV | 46.6 mV | 54.5 mV |
| level_shifter | PARK release delay | at most 10 ns | 3.54 ns | 3.89 ns | 3.19 ns |
| level_shifter | largest 1.8 V terminal voltage (project row) | at most 1.95 V | 1.84 V | 1.75 V | 1.92 V |

The level_shifter configuration also runs both rows at -40 C with VDD at 3.465 V and VDDL at 1.89 V
in each process, where the input inverter's output is kicked furthest below VSS. There the terminal
voltage is 1.931 V (tt), 1.933 V (ss, high R and C) and 1.927 V (ff, low R and C), and the release
delay 2.93, 3.33 and 2.59 ns.

Power is taken from every supply of the wake bench, the reference current and the kit buffers that
stand for the chip's static logic included, over the last microsecond in the 5 MHz range and the
last 5 us in the low range, where it is 23.6 uW at ss_cold and 25.6 uW at ff_hot. CLK comes
straight from its source, with no buffer, so the chip's clock driver is not counted; its buffer
drew 0.39 uW in the 5 MHz range and 0.43 uW in the low range at tt in the runs that had it
(doc/design_notes.md). The wake bench's sequencer is co-simulated and draws
nothing, so the routed sequencer's own current in READY, measured by the awake bench with the
routed block as the kit's transistors at tt (0.158 uA from VDDL, 0.28 uW), is added to it
in the datasheet: 0.2220 mW in the 5 MHz range and 24.9 uW in the low range at tt. Asleep,
IREF keeps flowing into the reference diode, so VBN is already settled at wake-up. The current
asleep comes from the sleep bench, which holds the analog level and the routed sequencer as the
kit's transistors (written from the routed block by OpenROAD's write_cdl), with CLK at 20 MHz,
RST_N high, EN low and CODE 15. It is the macro's own current from VDD and VDDL, averaged over 20
whole clock periods. With CLK stopped it is 0.031, 0.016 and 0.1 uA, and the analog part
(sleep_ua of the wake bench) is 0.027, 0.013 and 0.068 uA, nearly all of it the VDDL sense. The
noise figure integrates the input-referred density: each device's output noise density is divided
by the gain at its own frequency before it is integrated.

The output common mode at code 15 (output_cm_v of the wake bench) is 1.22 V at tt, 0.856 V at
ss_cold and 1.55 V at ff_hot in the 5 MHz range, and 1.79, 1.33 and 2.21 V in the low range. At
the five corner crossings outside CI (`make crossings`, recorded in doc/crossings.md, run whole on
commit 119d0a1, whose tree held changes to the documentation only) f-3dB at code 15 with every analog cell
extracted lies between 3.71 MHz (ss, 85 C, high C) and 6.09 MHz (ff, -40 C, low C) in the 5 MHz
range, and between 46.1 and 82.6 kHz at the same crossings in the low range. `make mismatch` runs
psrr and step at tt with 200 samples and records them in doc/mismatch.md; it was not rerun with the
low-range shunt, so its PSRR of 86.8 dB at worst and overshoot of 9.88 to 9.90% predate it.

The low-range wake-up at code 1 on the transistors (`make startup-low`, outside CI, tt) is recorded
in doc/design_notes.md.

## Low range

In the low range the shunt, 528 fingers of the reference's own size (w = 1 um, l = 2 um), sits beside
the reference with its drains on VBN for good. Its gates are switched between VBN and VSS by a pair
driven from RANGE_Q, with a pull-down on SLEEP_H, so no DC current flows through a switch, and the
reference keeps 5/533 of IREF. The mirror units, the code switches and the array are those of the
5 MHz range, so the binary weighting, the P-to-N matching and the code's effect carry over. A bias
sink mirrored from the shunt's gate is switched in with it and keeps the cascode bias near its
5 MHz value, so the 4-cycle BIAS state serves both ranges. RANGE_Q and its inverse carry the code
lines' MOS capacitors. The tail runs in weak inversion in the low range, so its cut-off falls about
as 1/T at a fixed IREF. The sequencer synchronises RANGE with CODE as one 5-bit vector, a change of
RANGE while awake acts as a code load, and its settle table holds 16 counts for each range.

Every small-signal bench takes the range as a parameter (`range`, 0 or 1), and the rows of the low
range run the same decks with `at = {range = 1}`. The low-range wake-up at code 15 stops 15 us after
READY, and a second stress sequence (stress_range) steps RANGE asleep, wakes in the low range and
steps back to the 5 MHz range. The wake-up at code 1 in the low range runs on the model in CI, at
every corner with its own card, and on the transistors at tt by `make startup-low`.

## Model

model/slateladder.va is an event-free Verilog-A model of the filter, compiled by OpenVAF. It is the
half-circuit ladder written as node equations, with every branch current limited to the tail current
of its code, so that a wake-up slews as the transistors do. The model bench fits its parameters from
block simulations at its own corner (tail currents, operating points and capacitances of the
extracted core, .noise and a short transient for the cubic term) and compares its f-3dB at code 15
with the whole circuit on transistors. `make code-sweep` and `make spectra` run the model at every
code and over amplitude, and record the results in doc/model.md. `make model-card` rewrites the
three cards, model/slateladder_tt.card, slateladder_ss.card and slateladder_ff.card, each fitted at
its own corner (tt, ss_cold, ff_hot) from block simulations of the drawn cells in both ranges. Each
card records its fit temperature (tnom), and the module scales every device's specific current,
threshold and slope factor, and the tail current, from it by exponents fitted at -40, 27 and 85 C.
The model bench also compares the committed card of its corner's process with the transistors in
both ranges, compares the model's input-referred noise (the followers' and the tail's) with the
noise bench's sum, and runs the low range's wake-up at code 1 around the co-simulated sequencer.
The model's ports are `inp inn outp outn park bias_on range_q code_q3 code_q2 code_q1 code_q0 vdd vss`.

## Layout

Every analog cell is drawn by a short Magic script of its own under layout/ (ladder_core.tcl,
tail_mirror.tcl, park_switches.tcl, level_shifter.tcl), which sources the shared drawing procedures
of layout/common.tcl. `make layout` writes build/layout/CELL.gds, and `make layout-CELL` draws one
cell. Each cell is netlisted in cells/ exactly as drawn, fingers and dummies included, and each has
its own configuration in signoff/, which in the CI run above ended in SIGNOFF PASS with no DRC error
in KLayout's deck or Magic's full rules and an LVS match. The PNGs are rendered by `make layout-png`
(layout/layout_png.py, KLayout).

| Cell | Size | Area | Planted fault |
|---|---|---|---|
| ladder_core | 395 x 68.5 um | 27,066 um² | shared_pwell (caught by LVS) |
| tail_mirror | 102.4 x 73.3 um | 7,491 um² | tail_gate_wrong_bit (caught by LVS), shunt_gate_inverted (caught by the row low_f3db) |
| park_switches | 47.2 x 36.6 um | 1,764 um² | |
| level_shifter | 13.7 x 18.8 um, used twice | 258 um² | |

![ladder_core layout](doc/ladder_core_layout.png)

In ladder_core the transistors sit on the left in one deep n-well tied to VDD, with a VSS substrate
tap ring around it. M1P and M1N are mirrored about the axis. M2 and M3 are common-centroid ABBA
columns, and every device has a p-well island of its own, tapped to its source, with n-well between
islands. The capacitors are 24 square MIM units of 25.75 um in two rows. C1 to C3 take ten columns,
with the lower row a 180 degree copy of the upper one and P and N exchanged, so both sides carry the
same plates. The four C4 units form a common-centroid quad in the two east columns. The top contact
of each unit covers 30% of its plate, because Magic counts metal4 over the plate as wiring besides
the MIM device.

![tail_mirror layout](doc/tail_mirror_layout.png)

tail_mirror draws the 30 mirror units and the reference from one unit finger (w = 1 um, l = 2 um) in
a two-row array of 35 positions a row. The reference's five fingers sit at the centre. The two
fingers of each unit sit at mirrored positions about the array's centre, so every unit of every bit,
P and N alike, has the array's centroid. The bits are spread over the positions in the order
3 2 3 1 3 2 3 0 3 2 3 1 3 2 3, and a dummy with its gate on VSS ends each row. The gate lines, VBN
and the two drains run as straight metal3 tracks over the rows. Above the array, the thick-oxide
band holds the two cascodes, mirrored about the array's axis, with the cascode bias on one side and
the VCAS diode and sleep pull-downs on the other. The thin-oxide band on top holds the code switches
with their inverters and MOS capacitors, with VSS and VDDL tracks between the code lines. The
low-range shunt's 528 fingers, of the same unit size, lie in six rows of 44 below the array and six
above it, all centred on its axis, so the shunt's centroid falls on the reference's. Only the channel
length and the finger are matched to the reference; the shunt's fingers are not interleaved with it.
A thin-oxide strip holds the RANGE_Q inverter, its MOS capacitors, the shunt's gate pair and the
low-range bias sink.

![park_switches layout](doc/park_switches_layout.png)

In park_switches the P switches of X, Y and Z sit in one column and the N switches are mirrored in
the next, about the array's axis, so both sides carry the same switch capacitance. Every PMOS, the
VDDL sense's pull-up stack of four l = 20 um devices included, shares one n-well on VDD. The sense's
NMOS, the forced-park pull-downs and the VCAS clamps sit in a row apart, below the switches.

![level_shifter layout](doc/level_shifter_layout.png)

level_shifter draws the two pull-ups as a mirrored pair in one n-well over the two pull-downs,
also mirrored, and keeps its thin-oxide input inverter on VDDL clear of the thick-oxide marker. Two
PMOS capacitors on VDDL, one on IN and one on INB, share the inverter's n-well and hold both nodes
near VSS when a fast edge couples them below it.

The sequencer is routed by the stock OpenROAD flow of ORFS on sky130_fd_sc_hd. `make flow` (part of
`make all`) builds it in build/flow and writes it as kit cells by write_cdl, and the flow bench
(flow/check_flow.py) times and checks the result. It has 330 cells on a fixed 69.92 x 70.72 um die
with 4,384 um² of core. A clock gate at the root of its clock tree, a kit latch (dlrtn_1) that RST_N
clears and an and2_1, stops every flip-flop while EN is low and in READY, once the code pipeline has
settled, and the clock tree is built on the gated clock alone. Its supplies are named VDDL and VSS.
The eight outputs leave in the order of the co-simulation vectors on the east edge and the eight
inputs on the west edge, in metal3 every 6.8 um, with RANGE and RANGE_Q at y = 41.82 um, and the
outputs are driven by buf_2 cells, as in the co-simulation wrapper. The flow bench fails on a pin off its place, a supply of another
name or another output cell. The routed netlist passes the self-checking bench in Icarus with the
kit's cell models and unit delays.

## Set-up and use

The project needs the chip tools of this machine (ngspice 45 with d_cosim, Icarus Verilog, xschem,
Magic, netgen, KLayout, OpenVAF, Yosys with read_slang, OpenROAD and OpenROAD-flow-scripts under
`FLOW_HOME`) and the SKY130 PDK under `PDK_ROOT`. It also needs `signoff`, the sign-off command, installed on the
machine. `signoff run` judges every figure against the specification, and its last line is the
verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the
pending list, signoff/pending.

On a fresh machine, two commands do all the set-up:

| Command | What it does |
|---|---|
| `make setup signoff` | installs the Python packages, netlists the top level, compiles the sequencer and the model, draws the four analog cells, routes the sequencer and runs `signoff run` on each configuration in signoff/ (the main job) |
| `make setup test` | installs the Python packages and runs the tests: the measurement package's tests and the sequencer's self-checking bench |

`.ci/run` installs what a fresh machine lacks, runs `make setup` and `make test`, builds everything
with `make all`, then runs `signoff run` on every configuration in signoff/ side by side, the drawn
blocks' at a lower priority, and prints each log whole. On a clean clone with an empty HOME on this
machine's 8 cores it ended green in 51 minutes (3,061 s, commit 1346bb6), over the 30 minutes that
the project requires. CI had taken 16.9 minutes on commit 119d0a1, before the level shifter's
three cold corners, in a session where the awake deck alone took 493 s at tt, against 780 s in this
one; doc/design_notes.md gives what sets that time.

While designing, one bench is run at one corner with
`signoff sim signoff/slateladder.toml BENCH --corner tt`, after `. build/venv/bin/activate`, and in the
low range with `--at range=1`. These targets run outside CI and record
their results:

| Target | Records |
|---|---|
| `make crossings` | the shortest benches at the corner crossings, in doc/crossings.md |
| `make mismatch` | 200 mismatch samples of psrr and step, in doc/mismatch.md |
| `make code-sweep` | the model at every code and corner, and its wake-up settling, in doc/model.md |
| `make spectra` | the model's long spectra at code 15, in doc/model.md |
| `make model-card` | the model cards of the tt, ss and ff processes, model/slateladder_*.card |
| `make startup-low` | the wake-up at code 1 in the low range on the drawn cells at tt, recorded in doc/design_notes.md |
| `make datasheet-plots` | the datasheet's curves, in doc/datasheet/ (after `make spectra`) |

## Layout of the project

| Path | Contents |
|---|---|
| cells/ | leaf cells as SPICE subcircuits: ladder_core, tail_mirror, park_switches, level_shifter, and the ladder_core_parasitic wrapper that adds the p-well junctions; wake_sequencer.spice is the sequencer's co-simulation netlist (d_cosim, bridges and kit output buffers), not a sign-off leaf cell |
| layout/ | the Magic scripts that draw the four analog cells, their shared procedures and the PNG renderer |
| xschem/ | the top level slateladder.sch (analog level and sequencer), the analog level slateladder_analog.sch and the symbols |
| rtl/ | wake_sequencer in SystemVerilog, its self-checking testbench and its d_cosim wrapper |
| model/ | the Verilog-A model, its typical card and its make targets |
| flow/ | the sequencer's ORFS configuration, SDC, supply grid, pin places, port-buffer hook, CDL writer and the check of the routed result |
| benches/ | ngspice decks and command benches, one for each row, and the runs outside CI |
| measure/ | Python measurements: HD3 by FFT, tone amplitudes, the terminal-voltage scan, the noise summation, the sequencing checks and the model fit |
| tests/ | tests of the measurement code and of the routed-result checks, and planted faults in tests/faults/ |
| signoff/ | the sign-off configurations of the macro and of the four drawn cells, the locked limits and the pending list |
| doc/ | datasheet and its curves, model notes, design review table, design notes, corner crossings, mismatch samples and the layout PNGs |

## Ports

| Port | Direction | Domain | Notes |
|---|---|---|---|
| INP, INN | in | 3.3 V analog | common mode VDD - 0.5 V at all times, including power-down |
| OUTP, OUTN | out | 3.3 V analog | load 1 pF per side; held at VDD in power-down |
| IREF | in | 3.3 V analog | 5 uA sunk from a source on VDD, also asleep |
| CODE[3:0] | in | 1.8 V | static; 15 is the top code |
| RANGE | in | 1.8 V | static; low for the 5 MHz range, high for the low range |
| CLK | in | 1.8 V | 20 MHz |
| RST_N, EN | in | 1.8 V | asynchronous |
| READY | out | 1.8 V | output settled to 1%, except as noted under Power-down and wake-up in the datasheet |
| VDD, VDDL, VSS | supply | | 3.3 V, 1.8 V, ground |

These are the ports of the top level, xschem/slateladder.sch, which holds the analog level
slateladder_analog and the sequencer. PARK, BIAS_ON, RANGE_Q and CODE_Q[3:0] are inner nets, and the
sequencer with its output buffers runs on the macro's VDDL. The small-signal and model benches use
slateladder_analog, whose control pins they hold at their awake levels. The wake, startup, stress and
system benches use slateladder.

The Python packages come from PyPI and are pinned in requirements.txt. `make setup` installs them into a
virtual environment under build/venv, made with the system's site packages visible, so it also works
where python3 is externally managed (PEP 668). Every make target, and the benches' own python3
commands under signoff, take that environment first on PATH; `.ci/run` does the same.
