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

RESULTS_TABLE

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
