# slateladder

slateladder is a hard macro for a SKY130 sensor-readout chip. It is a third-order Chebyshev-II
anti-alias low-pass filter built as a single-branch transistorized LC ladder: on each side a source
follower is stacked on a floating active inductor (the cross-coupled pairs M2 and M3 around C2), and
one tail current flows through all three. A feedforward capacitor C4 places the stopband zero. A 4-bit
binary-weighted tail mirror tunes every pole and the zero together, to about 5 MHz at code 15. A
power-down mode parks the core at VDD, and a clocked wake-up sequencer brings it back and asserts
READY once the output has settled.

```
                VDD (3.3 V)                             VDDL (1.8 V)
                 |                                        |
 INP/INN --[M1 source followers]-- X             CLK, RST_N, EN, CODE[3:0]
                 |    C1 across X, C4 from X to Z         |
              [M2 cross pair]-- Y, C2 across Y      wake_sequencer
                 |                                        |  PARK, BIAS_ON, READY, CODE_Q[3:0]
              [M3 cross pair]-- Z = OUTP/OUTN, C3         |
                 |                                  level_shifter x2 (PARK, BIAS_ON)
              tail_mirror <-- IREF, CODE_Q[3:0]           |
                 |                                  park_switches (X, Y, Z to VDD, VCAS clamp,
                VSS                                                VDDL sense)
```

## Results

The datasheet, doc/datasheet.md, gives the macro's pins, operating conditions, characteristics,
curves and timing. The figures below come from one `signoff run signoff/slateladder.toml` on a clean
clone of commit 73ec764 (2026-12-23), whose verdict was SIGNOFF PASS. In
every row the filter core ladder_core is simulated from its drawn layout, extracted by Magic with
capacitance only, with the p-well junctions of ladder_core_parasitic around it. tail_mirror,
park_switches, level_shifter and the kit buffers are schematics, because they are not drawn, so
signoff marks each row "met on the schematic". The sequencer is co-simulated in d_cosim from its RTL.
Mismatch rows give the worst of 20 fixed-seed samples.

| Row | Limit | Source | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| f-3dB at code 15 | 3.5 to 6.5 MHz | extracted | 4.69 MHz | 4.65 MHz | 4.83 MHz |
| f-3dB at code 15 over code 1 | at least 3 | extracted | 12.0 | 11.4 | 12.5 |
| attenuation at 4 times f-3dB | at least 20 dB | extracted | 30.2 dB | 30.1 dB | 30.2 dB |
| differential PSRR, DC to 1 MHz, worst of 20 | at least 35 dB | extracted | 89.8 dB | 89.8 dB | 89.3 dB |
| HD3, 200 mVpp at f-3dB/10 | at most -45 dBc (stretch -50) | extracted | -82.2 dBc | -82.6 dBc | -78.2 dBc |
| wake-up, EN to READY and output within 1% | at most 3 us | extracted, sequencer | 1.54 us | 1.54 us | 1.54 us |
| largest 1.8 V terminal voltage | at most 1.95 V | extracted, sequencer | 1.83 V | 1.78 V | 1.91 V |
| power at code 15 | at most 0.7 mW (tt) | extracted | 0.223 mW | | |
| current asleep, IREF excluded | at most 1 uA | extracted | 0.295 uA | 0.147 uA | 0.532 uA |
| 0.5 MHz over 21 MHz after READY | at least 20 dB | extracted, sequencer | 30.4 dB | 30.5 dB | 30.4 dB |
| step overshoot, worst of 20 | at most 25% | extracted | 9.9% | 10.0% | 9.8% |
| output error at READY, code 1 | at most 1% | extracted, sequencer | 0.36% | 0.68% | 0.01% |
| input-referred noise, 1 kHz to f-3dB (stretch, estimated from .noise) | at most 80 uVrms (tt) | extracted | 47.8 uV at 27 C, 53.1 uV at 85 C | | |
| model f-3dB against the transistors, code 15 | at most 5% | model, extracted | 0.61% | 0.75% | 0.52% |
| model f-3dB at code 15 over code 1 | at least 3 | model | 12.1 | 11.5 | 12.6 |
| sequencer bench failures (Icarus and around the model) | 0 | RTL, model | 0 | | |
| routed sequencer bench failures, unit delays | 0 | gate level | 0 | | |
| sequencer setup and hold slack, slow and fast, 5% derate | at least 0 ns | routed | 37.6 ns, 0.16 ns | | |
| routing, DRC and antenna violations of the sequencer | 0 | routed | 0 | | |

Power is taken from every supply of the wake bench over the last microsecond, the reference current
and the logic's buffers included. Asleep, IREF keeps flowing into the reference diode, so VBN is
already settled at wake-up, and the current asleep is the macro's own from VDD and VDDL besides it.
Nearly all of it is the VDDL sense. The co-simulated sequencer draws no current, so its leakage is
left out of that figure. Its Liberty gives 0.48 nA at tt and 1.2 uA at ff, 100 C, 1.95 V, and the
datasheet adds it as an estimate. The noise figure integrates the input-referred density: each
device's output noise density is divided by the gain at its own frequency before it is integrated.

The output common mode at code 15 (output_cm_v of the wake bench) is 1.22 V at tt, 0.86 V at
ss_cold and 1.55 V at ff_hot. At the five corner crossings outside CI (`make crossings`, recorded in
doc/crossings.md) f-3dB at code 15 on the extracted core lies between 3.66 MHz (ss, 85 C, high C)
and 6.19 MHz (ff, -40 C, low C), inside the 3.64 to 6.24 MHz that keeps 4% margin at both ends.
`make mismatch` runs psrr and step at tt with 200 samples and records them in doc/mismatch.md.

## Model

model/slateladder.va is an event-free Verilog-A model of the filter, compiled by OpenVAF. It is the
half-circuit ladder written as node equations, with every branch current limited to the tail current
of its code, so that a wake-up slews as the transistors do. The model bench fits its parameters from
block simulations at its own corner (tail currents, operating points and capacitances of the
extracted core, .noise and a short transient for the cubic term) and compares its f-3dB at code 15
with the whole circuit on transistors. `make code-sweep` and `make spectra` run the model at every
code and over amplitude, and record the results in doc/model.md. `make model-card` rewrites the
typical card model/slateladder_tt.card that the sequencer bench uses.

## Layout

ladder_core is drawn by layout/ladder_core.tcl, a Magic script run by `make layout`, which writes
build/layout/ladder_core.gds. `signoff run signoff/ladder_core.toml` on the same clone ended in
SIGNOFF PASS, with no DRC error in KLayout's deck or Magic's full rules, an LVS match, f-3dB of
4.69, 4.65 and 4.83 MHz at tt, ss_cold and ff_hot, and the planted layout fault caught by LVS. The
core takes 27,066 um².

![ladder_core layout](doc/ladder_core_layout.png)

The transistors sit on the left in one deep n-well tied to VDD, with a VSS substrate tap ring
around it. M1P and M1N are mirrored about the axis. M2 and M3 are common-centroid ABBA columns, and
every device has a p-well island of its own, tapped to its source, with n-well between islands.
The capacitors are 24 square MIM units of 25.75 um in two rows. C1 to C3 take ten columns, with the
lower row a 180 degree copy of the upper one and P and N exchanged, so both sides carry the same
plates. The four C4 units form a common-centroid quad in the two east columns. The top contact of
each unit covers 30% of its plate, because Magic counts metal4 over the plate as wiring besides the
MIM device. The PNG is rendered by `make layout-png` (layout/layout_png.py, KLayout).

The sequencer is routed by the stock OpenROAD flow of ORFS on sky130_fd_sc_hd (`make flow`, run by
the flow bench through flow/run_flow.py, in build/flow). It has 188 cells on 4,324 um² of core, and
its routed netlist passes the self-checking bench in Icarus with the kit's cell models and unit
delays.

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
| `make setup signoff` | installs the Python packages, netlists the top level, compiles the sequencer and the model, draws the core and runs `signoff run` on each configuration in signoff/ (the main job), which also routes the sequencer |
| `make setup test` | installs the Python packages and runs the tests: the measurement package's tests and the sequencer's self-checking bench |

While designing, one bench is run at one corner with
`signoff sim signoff/slateladder.toml BENCH --corner tt`. These targets run outside CI and record
their results:

| Target | Records |
|---|---|
| `make crossings` | the shortest benches at the corner crossings, in doc/crossings.md |
| `make mismatch` | 200 mismatch samples of psrr and step, in doc/mismatch.md |
| `make code-sweep` | the model at every code and corner, and its wake-up settling, in doc/model.md |
| `make spectra` | the model's long spectra at code 15, in doc/model.md |
| `make model-card` | the typical model card, model/slateladder_tt.card |
| `make datasheet-plots` | the datasheet's curves, in doc/datasheet/ (after `make spectra`) |
| `make flow` | the routed sequencer, in build/flow |

## Layout of the project

| Path | Contents |
|---|---|
| cells/ | leaf cells as SPICE subcircuits: ladder_core, tail_mirror, park_switches, level_shifter, and the ladder_core_parasitic wrapper that adds the p-well junctions; wake_sequencer.spice is the sequencer's co-simulation netlist (d_cosim, bridges and kit output buffers), not a sign-off leaf cell |
| layout/ | the Magic script that draws ladder_core, and the PNG renderer |
| xschem/ | the top level slateladder.sch (analog level and sequencer), the analog level slateladder_analog.sch and the symbols |
| rtl/ | wake_sequencer in SystemVerilog, its self-checking testbench and its d_cosim wrapper |
| model/ | the Verilog-A model, its typical card and its make targets |
| flow/ | the sequencer's ORFS configuration, SDC and flow script |
| benches/ | ngspice decks and command benches, one for each row of the specification, and the runs outside CI |
| measure/ | Python measurements: HD3 by FFT, tone amplitudes, the terminal-voltage scan, the noise summation, the sequencing checks and the model fit |
| tests/ | tests of the measurement code, and planted faults in tests/faults/ |
| signoff/ | the sign-off configurations of the macro and of the drawn core, the locked limits and the pending list |
| doc/ | datasheet and its curves, model notes, design review table, design notes, corner crossings, mismatch samples and the layout PNG |

## Ports

| Port | Direction | Domain | Notes |
|---|---|---|---|
| INP, INN | in | 3.3 V analog | common mode VDD - 0.5 V at all times, including power-down |
| OUTP, OUTN | out | 3.3 V analog | load 1 pF per side; held at VDD in power-down |
| IREF | in | 3.3 V analog | 5 uA sunk from a source on VDD, also asleep |
| CODE[3:0] | in | 1.8 V | static; 15 is the top code |
| CLK | in | 1.8 V | 20 MHz |
| RST_N, EN | in | 1.8 V | asynchronous |
| READY | out | 1.8 V | output settled to 1% |
| VDD, VDDL, VSS | supply | | 3.3 V, 1.8 V, ground |

These are the ports of the top level, xschem/slateladder.sch, which holds the analog level
slateladder_analog and the sequencer. PARK, BIAS_ON and CODE_Q[3:0] are inner nets, and the
sequencer with its output buffers runs on the macro's VDDL. The small-signal and model benches use
slateladder_analog, whose control pins they hold at their awake levels. The wake, startup, stress and
system benches use slateladder.

The Python packages come from PyPI and are pinned in requirements.txt.
