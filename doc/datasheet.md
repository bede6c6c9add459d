# slateladder datasheet

slateladder is a third-order Chebyshev-II low-pass filter for the anti-alias stage of a SKY130
sensor-readout channel. Each side is one branch of transistors: a source follower drives a floating
active inductor made of two cross-coupled pairs, and one tail current flows through all three. A
4-bit tail code tunes every pole and the stopband zero together, up to about 4.7 MHz at code 15. A
second reference-current range, chosen by the static pin RANGE, moves every pole and the zero down
by a factor of about 78, to about 60 kHz at code 15, for sub-100 kHz readout. A
clocked sequencer parks the core at VDD in power-down and brings it back in a fixed number of clock
cycles, and READY tells the chip when the output has settled.

## Features

- Third-order inverse Chebyshev response with 30 dB stopband and a notch near 2.5 times f-3dB
- f-3dB of 4.69 MHz at code 15 (tt), tuned over 0.39 to 4.69 MHz by a 4-bit binary tail code
- A low range for sub-100 kHz readout, 60.0 kHz at code 15 and 4.29 kHz at code 1 (tt), from the same IREF
- 0.22 mW at code 15 from 3.3 V and 1.8 V, with the reference current
- Differential PSRR above 89 dB (71 dB in the low range) from DC to 1 MHz, input common mode held fixed, worst of 20 mismatch samples
- HD3 of -78 dBc or better at 200 mVpp differential and f-3dB/10
- Power-down with every core node parked at VDD, and wake-up to READY in 1.54 us at code 15
- Parks itself while the 1.8 V supply is absent
- 0.27 uA at most asleep with the clock running, the sequencer included
- Every analog cell drawn: core of 27,066 um² with every capacitor built from one MIM unit, and 9,772 um² for the tail with its low-range shunt, the park switches and two level shifters

## Block diagram

```
            VDD (3.3 V)                           VDDL (1.8 V)
             |                                      |
 INP/INN --[M1 followers]-- X          CLK, RST_N, EN, RANGE, CODE[3:0]
             |   C1 across X, C4 X to Z             |
          [M2 cross pair]-- Y, C2 across Y      wake_sequencer --> READY
             |                              PARK, BIAS_ON, RANGE_Q, CODE_Q[3:0]
          [M3 cross pair]-- Z = OUTP/OUTN, C3   level shifters (3.3 V)
             |                                      |
          tail_mirror <-- IREF, RANGE_Q,        park switches, VDDL sense
             |            CODE_Q[3:0]
             |
            VSS
```

## Pins

| Pin | Direction | Domain | Description |
|---|---|---|---|
| INP, INN | in | 3.3 V analog | differential input, common mode VDD - 0.5 V at all times |
| OUTP, OUTN | out | 3.3 V analog | differential output, held at VDD in power-down |
| IREF | in | 3.3 V analog | reference current of 5 uA, sunk into the macro from a source on VDD |
| CLK | in | 1.8 V | 20 MHz clock of the sequencer |
| RST_N | in | 1.8 V | asynchronous reset, active low, of any length |
| EN | in | 1.8 V | enable, asynchronous |
| CODE[3:0] | in | 1.8 V | tail code, 15 is the top code and 0 is power-down |
| RANGE | in | 1.8 V | static range select, low for the 5 MHz range and high for the low range |
| READY | out | 1.8 V | high while the output is settled to 1%, except as noted under Power-down and wake-up |
| VDD | supply | | 3.3 V filter supply |
| VDDL | supply | | 1.8 V logic supply |
| VSS | supply | | ground |

## Absolute maximum ratings

The macro was simulated up to the limits below and no further. Beyond them the 1.8 V devices of the
core and the sequencer are not shown to stay under their 1.95 V terminal limit.

| Parameter | Maximum |
|---|---|
| VDD | 3.465 V |
| VDDL | 1.89 V |
| Voltage between two terminals of a 1.8 V device, VDD applied before VDDL | 1.95 V (1.93 V reached in the level shifters at ss, -40 C, VDDL 1.89 V, and 1.92 V in the whole macro at ff, 85 C) |

## Recommended operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDD | 3.135 | 3.3 | 3.465 | V |
| VDDL | 1.71 | 1.8 | 1.89 | V |
| Temperature | -40 | 27 | 85 | C |
| Input common mode | | VDD - 0.5 | | V |
| IREF | | 5 | | uA |
| CLK frequency | | 20 | | MHz |
| Source impedance, each side | | 1 | | kOhm |
| Output load, each side | | 1 | | pF |

## Electrical characteristics

Unless noted, code 15, the conditions above, and the three sign-off corners tt (3.3 V, 1.8 V,
27 C), ss_cold (ss, 3.135 V, 1.71 V, -40 C, high R and C) and ff_hot (ff, 3.465 V, 1.89 V, 85 C,
low R and C). Typ is tt, and min and max are taken over the three corners. "Extracted" means that
ladder_core, tail_mirror, park_switches and level_shifter are simulated from their drawn layouts
with capacitance extracted by Magic. Every figure comes from the `.ci/run` on a clean clone of
commit 1346bb6 (all six configurations in signoff/ SIGNOFF PASS) unless its source names another run.

| Parameter | Conditions | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| f-3dB | code 15 | 4.69 | 4.69 | 4.76 | MHz | extracted |
| f-3dB at the corner crossings | code 15, five crossings outside CI | 3.71 | | 6.09 | MHz | extracted, `make crossings` |
| f-3dB | code 1 | 0.38 | 0.39 | 0.414 | MHz | extracted |
| f-3dB ratio, code 15 over code 1 | | 11.4 | 12 | 12.5 | | extracted |
| Notch frequency | code 15 | 11.8 | 11.8 | 12 | MHz | extracted, model bench |
| Attenuation at 4 times f-3dB | code 15 | 30.1 | 30.2 | 30.2 | dB | extracted |
| Step overshoot | 20 mV step, worst of 20 mismatch samples | 9.79 | 9.9 | 9.97 | % | extracted |
| DC gain | differential | -0.66 | -0.61 | -0.59 | dB | extracted |
| Output common mode | 100 mV differential input | 0.856 | 1.22 | 1.55 | V | extracted (wake bench) |
| Differential PSRR | DC to 1 MHz, input common mode held fixed, worst of 20 mismatch samples | 89.7 | 90 | | dB | extracted |
| HD3 | 200 mVpp differential at f-3dB/10 | -82.6 | -82.2 | -78.2 | dBc | extracted |
| Input-referred noise | 1 kHz to f-3dB, tt, 27 C | | 47.8 | | uVrms | extracted, estimated from .noise |
| Input-referred noise | 1 kHz to f-3dB, tt, 85 C | | 53.1 | | uVrms | extracted, estimated from .noise |
| Power | code 15, all supplies and IREF, sequencer co-simulated, no clock driver | | 0.2217 | | mW | extracted (wake bench) |
| Power with the sequencer | the above plus the routed sequencer's current in READY from VDDL | | 0.2220 | | mW | extracted (wake bench) and routed sequencer as transistors (awake bench) |
| Wake-up time | EN to READY and output within 1%, code 15 | 1.54 | 1.54 | 1.54 | us | extracted with the sequencer |
| Output error when READY rises | code 1 | 0.062 | 0.36 | 0.69 | % | extracted with the sequencer |
| Time to READY | EN to READY, code 1 | 7.34 | 7.34 | 7.34 | us | extracted with the sequencer |
| Current asleep, CLK running | whole macro from VDD and VDDL, EN low, CLK at 20 MHz, IREF excluded | 0.172 | 0.184 | 0.267 | uA | extracted, routed sequencer as transistors (sleep bench) |
| Current asleep, CLK stopped | the same with CLK held low | 0.016 | 0.031 | 0.1 | uA | extracted, routed sequencer as transistors (sleep bench) |
| Current asleep, analog part | VDD and VDDL of the analog level alone | 0.013 | 0.027 | 0.068 | uA | extracted (wake bench) |
| Sequencer current in READY | VDDL, CLK at 20 MHz, code 15, 5 MHz range | | 0.158 | | uA | routed sequencer as transistors (awake bench) |
| VDDL sense release | VDDL rising slowly | 1.11 | 1.16 | 1.22 | V | extracted (park_switches bench) |
| Model f-3dB against the extracted core | code 15, card of the corner's process | 0.24 | 0.36 | 0.52 | % | model bench |

In the low range (RANGE high):

| Parameter | Conditions | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| f-3dB | code 15 | 58.7 | 60 | 64.3 | kHz | extracted |
| f-3dB at the corner crossings | code 15, five crossings outside CI | 46.1 | | 82.6 | kHz | extracted, `make crossings` |
| f-3dB | code 1 | 0.00413 | 0.00429 | 0.00469 | MHz | extracted |
| f-3dB ratio, code 15 over code 1 | | 13.7 | 14 | 14.2 | | extracted |
| Attenuation at 4 times f-3dB | code 15 | 29.8 | 29.9 | 29.9 | dB | extracted |
| Output common mode | 100 mV differential input | 1.33 | 1.79 | 2.21 | V | extracted (wake bench) |
| Differential PSRR | DC to 1 MHz, input common mode held fixed, worst of 20 mismatch samples | 71.8 | 72.2 | | dB | extracted |
| HD3 | 200 mVpp differential at f-3dB/10 | -75 | -73.1 | -61.2 | dBc | extracted |
| Input-referred noise | 1 kHz to f-3dB, tt, 27 C | | 41.2 | | uVrms | extracted, estimated from .noise |
| Input-referred noise | 1 kHz to f-3dB, tt, 85 C | | 45.5 | | uVrms | extracted, estimated from .noise |
| Power | code 15, all supplies and IREF, sequencer co-simulated, no clock driver | | 24.6 | | uW | extracted (wake bench) |
| Power with the sequencer | the above plus the routed sequencer's current in READY | | 24.9 | | uW | extracted (wake bench) and routed sequencer as transistors (awake bench, 5 MHz range) |
| Wake-up time | EN to READY and output within 1%, code 15 | 117.8 | 117.8 | 117.8 | us | extracted with the sequencer |
| Output error when READY rises | code 1 | 0.02 | 0.073 | 0.12 | % | model with the sequencer (model bench) |
| Model f-3dB against the extracted core | code 15, card of the corner's process | 0.4 | 0.57 | 0.85 | % | model bench |

The current asleep is measured on the whole macro, the routed sequencer written as the kit's
transistors, in a transient averaged over 20 whole clock periods. With CLK running, most of it is
the clock gate's own clock pin (0.16 to 0.19 uA), and the rest is the VDDL sense and leakage. A chip
that stops CLK while the macro sleeps draws the lower figure.

## Curves

All curves are at tt and come from `make datasheet-plots` (benches/datasheet_plots.py), which runs
the curves bench of benches/datasheet.toml and the noise bench, and reads the table of `make spectra`.
The curves bench runs once in each range. They were drawn on commit 119d0a1, whose tree held
changes to the documentation only, with every analog cell extracted and the response and f-3dB
curves with the committed typical card, after `make spectra` on the same tree.

![Response at codes 1, 4, 8 and 15](datasheet/response.png)

![f-3dB against code](datasheet/f3db_code.png)

![Response at codes 1, 4, 8 and 15, low range](datasheet/response_low.png)

![f-3dB against code, low range](datasheet/f3db_code_low.png)

![HD3 and HD5 against amplitude, model, extrapolated above 400 mVpp](datasheet/distortion.png)

![Input-referred noise density](datasheet/noise.png)

![PSRR against frequency](datasheet/psrr.png)

![Wake-up at code 15](datasheet/wake.png)

The PSRR curve is for nominal devices. The specification's figure is the worst of 20 mismatch
samples, which is 89.7 dB at worst and given in the table above.

## Power-down and wake-up

The sequencer runs from CLK on VDDL. EN passes two flip-flops, and RANGE and CODE are synchronised
as one 5-bit vector, which is accepted after two equal samples and drives RANGE_Q and CODE_Q. EN
low or RST_N low force the SLEEP outputs at once, whatever the clock does. CODE 0 is accepted like
any other code, so it forces SLEEP a few cycles later, and only while CLK runs. While EN is low,
and in READY, a clock gate stops every flip-flop once any change of RANGE or CODE has passed through
to RANGE_Q and CODE_Q, so CLK may keep running. The gate's latch is cleared by RST_N, so every output
is known after a reset of any length, with or without clock edges during it.

| State | PARK | BIAS_ON | READY | Leaves when |
|---|---|---|---|---|
| SLEEP | 1 | 0 | 0 | EN high and CODE_Q not 0 |
| BIAS | 1 | 1 | 0 | after 4 cycles, while the cascode bias settles with the core parked |
| SETTLE | 0 | 1 | 0 | after the settle count of CODE_Q |
| READY | 0 | 1 | 1 | a new CODE or RANGE: READY falls on the edge that loads it, then SETTLE again |

| CODE_Q | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| SETTLE cycles, 5 MHz range | 140 | 100 | 80 | 64 | 56 | 48 | 44 | 40 | 36 | 32 | 30 | 28 | 26 | 25 | 24 |
| SETTLE cycles, low range | 13670 | 9770 | 7820 | 6250 | 5470 | 4690 | 4300 | 3910 | 3520 | 3130 | 2930 | 2740 | 2540 | 2450 | 2350 |

The low range's counts are those of the 5 MHz range times 97.6, the ratio of the settling times at
code 15 in the two ranges on the wake bench at tt, rounded up to 10 cycles.

At code 15 READY rises 1.54 us after EN, with the output already within 1% of its final value
0.82 us after EN (wake bench at tt). At code 1 READY rises 7.34 us after EN, when the output is
within 0.36% of its final value (startup bench at tt). At code 1 in the 5 MHz range, at slow
process, 85 C and low VDD, READY can rise while a die with mismatch is still more than 1% from its
final value. In the low range READY rises 117.8 us after EN at
code 15, with the output within 1% after 37.1 us (wake bench at tt), and the model with the
sequencer is within 0.073% of its final value when READY rises at code 1 (model bench at tt). In power-down, X, Y and Z of both sides sit at VDD, so every core
device sees at most 0.5 V plus the signal. While VDDL is absent the VDDL sense parks the core and
clamps the bias, whatever the level shifters hold.

A change of CODE or RANGE while READY is high restarts SETTLE for the new code and range. The output then slews to the
new operating point at the new tail current, and READY rises again when the count has run out. The
sequencer bench checks these cases around the model at every code (section on verification).

## Layout

Every analog cell is drawn in Magic, netlisted as drawn, and has its own sign-off configuration, in
which DRC is clean in KLayout's deck and in Magic's full rules and LVS matches.

| Cell | Size | Area | Matching |
|---|---|---|---|
| ladder_core | 395 x 68.5 um | 27,066 um² | ABBA columns of M2 and M3, mirrored M1, antiparallel capacitor halves, C4 quad |
| tail_mirror | 102.4 x 73.3 um | 7,491 um² | unit-finger array, every unit on the array's centroid, reference at the centre, end dummies; shunt rows centred on the array's axis |
| park_switches | 47.2 x 36.6 um | 1,764 um² | P and N switches mirrored about one axis in one n-well |
| level_shifter | 13.7 x 18.8 um | 258 um² | pull-ups and pull-downs each a mirrored pair; used twice |

![ladder_core layout](ladder_core_layout.png)

The core's transistors sit in one deep n-well tied to VDD, each in a p-well island of its own tapped
to its source. M2 and M3 are common-centroid ABBA columns. The capacitors are 24 square MIM units of
25.75 um. C1 to C3 are split in antiparallel halves, and the four C4 units form a common-centroid
quad.

![tail_mirror layout](tail_mirror_layout.png)

The tail's mirror units and reference are fingers of one size (w = 1 um, l = 2 um) in two rows. The
two fingers of each unit sit at mirrored places about the array's centre, so every bit of both sides
shares the array's centroid. The thick-oxide cascodes are mirrored about the same axis above the
array, and the thin-oxide code switches lie in a band of their own. The low range's shunt, 528 fingers of the same
size, lies in six rows below the array and six above it, centred on the array's axis.

![park_switches layout](park_switches_layout.png)

![level_shifter layout](level_shifter_layout.png)

The sequencer is routed by the stock OpenROAD flow on sky130_fd_sc_hd (`make flow`, checked by
flow/check_flow.py). It has 330 cells on a 69.92 x 70.72 um die with 4,384 um² of core, a clock
gate at the root of its clock tree, and supplies named VDDL and VSS. Its outputs leave in bit order
on the east edge and its inputs on the west edge, in metal3 every 6.8 um. At 20 MHz with a 5% derate
it has 20.1 ns of setup slack and 0.10 ns of hold slack, the worst of the slow (ss, -40 C, 1.60 V)
and fast (ff, -40 C, 1.95 V) Liberty corners, each timed alone on the extracted parasitics of the
routed layout, with no routing, DRC or antenna violation.

## Application notes

- **IREF.** The reference diode keeps IREF flowing in power-down, so the bias is settled when EN
  rises. The IREF pin sits 1.48 V below VDD at tt (operating point of the ac bench), which is the
  headroom that the current source on VDD has. f-3dB follows IREF in proportion, so its accuracy and
  temperature coefficient go straight into the cut-off.
- **Input.** Hold the input common mode at VDD - 0.5 V, also in power-down, because the followers'
  gates see it when the core is parked. A common mode derived from VDD brings the supply ripple to
  the inputs, and less of it is rejected. The response is specified with 1 kOhm source impedance per
  side, which is part of the first pole.
- **Output.** The output common mode moves with corner from 0.86 to 1.55 V (1.33 to 2.21 V in the
  low range), so the next stage must
  accept that range. The load of 1 pF per side is part of C3, and a larger load lowers f-3dB and the
  notch.
- **Clock and codes.** The settle table is counted in cycles of a 20 MHz clock. A slower clock only
  lengthens the wake-up. A faster one shortens SETTLE below the settling of the output. A new CODE is
  taken after two equal samples, so a change caught between its bits never reaches the tail. Treat
  READY as valid only while EN is high.
- **Range.** RANGE is static, like CODE. A change while awake acts as a code load, so READY falls
  and SETTLE runs the new range's count. In the low range the tail runs in weak inversion, so f-3dB
  falls about as 1/T at a fixed IREF, while in the 5 MHz range f-3dB at code 15 falls from 5.34 MHz
  at -40 C to 4.19 MHz at 85 C (tt, temperature sweep in the model notes). The low range's wake-up
  takes about 118 us at code 15 and 685 us at code 1.
- **Supplies.** VDD may rise before VDDL. The macro stays parked until VDDL is present and RST_N has
  been released. If VDDL rises first, hold RST_N or EN low until VDD is up, because the sequencer
  otherwise counts without VDD and READY can rise before the core is powered.

## Verification

| Check | Run | Result |
|---|---|---|
| Every row of the specification and the project's rows, three corners | `signoff run signoff/slateladder.toml` | SIGNOFF PASS |
| DRC, LVS and f-3dB of the drawn core | `signoff run signoff/ladder_core.toml` | SIGNOFF PASS |
| DRC, LVS and compliance of the drawn tail | `signoff run signoff/tail_mirror.toml` | SIGNOFF PASS |
| DRC, LVS and parked drop of the drawn park switches | `signoff run signoff/park_switches.toml` | SIGNOFF PASS |
| DRC, LVS, release delay and 1.8 V terminal voltage of the drawn level shifter, also at -40 C with VDD and VDDL high | `signoff run signoff/level_shifter.toml` | SIGNOFF PASS |
| Self-checking bench and reset test of the RTL in Icarus | sequencer bench | 0 failures |
| The same bench around the Verilog-A model in ngspice, wake-up at every code, code changes and EN drops | sequencer bench | 0 failures in 21 READY stretches |
| The same bench on the routed netlist with unit delays | flow bench | 0 failures |
| Pin places, supply names and output cells of the routed sequencer | flow bench | 0 off place, 0 wrong names, 0 wrong cells |
| Model against the extracted core at every code, tt, 5 MHz range | `make code-sweep` on commit e15ffb9, before the low range (not rerun) | f-3dB within 0.7% |
| Model wake-up settling against the transistors, codes 1 and 15, 5 MHz range | `make code-sweep` on commit e15ffb9, before the low range (not rerun) | within 1.5 to 2.6% |
| Model against the extracted core at every code, tt, both ranges | the datasheet's curves bench on commit 119d0a1 (`make datasheet-plots`) | f-3dB within 0.36% (5 MHz range) and 1.73% (low range, at code 1) |
| Planted faults (three in circuits, two in layouts, one in the logic) | the `signoff run`s | six of six caught |
| Resets of 0.5 ns before any clock edge and of 10 ns inside a high phase of CLK, and one held low from power-up with CLK running, EN low from power-up | sequencer and flow benches | no X or Z on any output |
| CODE and RANGE changes in READY with the clock gate closed, at every 1 ns offset over a clock period | sequencer and flow benches | 0 failures |
| Typical card against the extracted core at -40, 0, 27, 60 and 85 C, codes 1 and 15, both ranges | `make code-sweep` (temperature sweep) | within 3.2% |
| EN edges at every offset from a CLK edge, 0 to 49 ns in 1 ns steps, on the RTL and the routed netlist | sequencer and flow benches | 0 failures |
