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

All figures below come from the transistor schematic (no layout is extracted yet), from one
`signoff run signoff/slateladder.toml` by `.ci/run` on a clean clone of commit bc10230
(2026-12-23). Mismatch rows give the worst of 20 fixed-seed samples.
The verdict of that run is SIGNOFF OPEN: every binding row that has a bench is met, and the model and
the sequencer's flow are on the pending list.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| f-3dB at code 15 | 3.5 to 6.5 MHz | 4.61 MHz | 4.57 MHz | 4.73 MHz |
| f-3dB at code 15 over code 1 | at least 3 | 12.0 | 11.4 | 12.5 |
| attenuation at 4 times f-3dB | at least 20 dB | 29.7 dB | 29.6 dB | 29.7 dB |
| differential PSRR, DC to 1 MHz, worst of 20 | at least 35 dB | 89.8 dB | 89.6 dB | 89.2 dB |
| HD3, 200 mVpp at f-3dB/10 | at most -45 dBc (stretch -50) | -82.3 dBc | -82.7 dBc | -78.3 dBc |
| wake-up, EN to READY and output within 1% | at most 3 us | 1.54 us | 1.54 us | 1.54 us |
| largest 1.8 V terminal voltage | at most 1.95 V | 1.83 V | 1.80 V | 1.91 V |
| power at code 15 | at most 0.7 mW (tt) | 0.223 mW | | |
| 0.5 MHz over 21 MHz after READY | at least 20 dB | 30.1 dB | 30.1 dB | 30.0 dB |
| step overshoot, worst of 20 | at most 25% | 9.5% | 9.5% | 9.3% |
| output error at READY, code 1 | at most 1% | 0.52% | 0.54% | 0.08% |
| input-referred noise, 1 kHz to f-3dB (stretch, estimated from .noise) | at most 80 uVrms (tt) | 44.8 uV at 27 C, 49.7 uV at 85 C | | |
| sequencer bench failures | 0 | 0 | | |
| model f-3dB against the transistors | at most 5% | not built | | |
| sequencer setup and hold slack, route violations | at least 0 ns, 0 | not built | | |

The output common mode at code 15 (output_cm_v of the wake bench) is 1.22 V at tt, 0.86 V at
ss_cold and 1.55 V at ff_hot. At the five corner crossings outside CI (`make crossings`, recorded in
doc/crossings.md) f-3dB at code 15 lies between 3.60 MHz (ss, 85 C, high C) and 6.07 MHz (ff,
-40 C, low C).

## Set-up and use

The project needs the chip tools of this machine (ngspice 45 with d_cosim, Icarus Verilog, xschem)
and the SKY130 PDK under `PDK_ROOT`. It also needs `signoff`, the sign-off command, installed on the
machine. `signoff run` judges every figure against the specification, and its last line is the
verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the
pending list, signoff/pending.

On a fresh machine, two commands do all the set-up:

| Command | What it does |
|---|---|
| `make setup signoff` | installs the Python packages, netlists the top level, compiles the sequencer and runs `signoff run` on each configuration in signoff/ (the main job) |
| `make setup test` | installs the Python packages and runs the tests: the measurement package's tests and the sequencer's self-checking bench |

While designing, one bench is run at one corner with
`signoff sim signoff/slateladder.toml BENCH --corner tt`. `make crossings` runs the shortest benches at
the corner crossings outside CI and records them in doc/crossings.md.

## Layout of the project

| Path | Contents |
|---|---|
| cells/ | leaf cells as SPICE subcircuits: ladder_core, tail_mirror, park_switches, level_shifter, and the ladder_core_parasitic wrapper that adds the p-well junctions and wire loads |
| xschem/ | top-level schematic slateladder.sch and the leaf cells' symbols |
| rtl/ | wake_sequencer in SystemVerilog, its self-checking testbench and its d_cosim wrapper |
| benches/ | ngspice decks and command benches, one for each row of the specification |
| measure/ | Python measurements: HD3 by FFT, tone amplitudes, the terminal-voltage scan and the noise summation |
| tests/ | tests of the measurement code, and planted faults in tests/faults/ |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review table, design notes and corner crossings |

## Ports

| Port | Direction | Domain | Notes |
|---|---|---|---|
| INP, INN | in | 3.3 V analog | common mode VDD - 0.5 V at all times, including power-down |
| OUTP, OUTN | out | 3.3 V analog | load 1 pF per side; held at VDD in power-down |
| IREF | in | 3.3 V analog | 5 uA sunk from a source on VDD |
| CODE[3:0] | in | 1.8 V | static; 15 is the top code |
| CLK | in | 1.8 V | 20 MHz |
| RST_N, EN | in | 1.8 V | asynchronous |
| READY | out | 1.8 V | output settled to 1% |
| VDD, VDDL, VSS | supply | | 3.3 V, 1.8 V, ground |

The Python packages come from PyPI and are pinned in requirements.txt.
