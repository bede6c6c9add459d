Design review of the plan
=========================

The plan was reviewed against the specification before design work started, by reading and hand
calculation only. A second reading of the state table added R11. R12 to R19 come from a review of the
first whole circuit, in which its netlists were read and run at the corners named. R20 to R22 come
from a review of the drawn core, and R23 to R28 from a review of the plan for the model, the
sequencer's flow and the top level, which synthesised the sequencer and ran its bench on the result.
R29 to R36 come from a review of the model and the routed sequencer, in which both were run at the
corners named. R37 to R39 come from a review of the sequencer's reset and power, which ran the RTL,
the routed netlist and its transistors, and R40 to R46 from a review of the plan for the low range,
by reading and hand calculation. Each row gives the failing case, its severity, the fix or the reason for none, and the test or run that covers it.
"Exists" says whether that test or run is in the project now.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 22 8

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - R1
     - f-3dB leaves 3.5 to 6.5 MHz at the crossings (ff, -40 C, low C reaches 6.4 to 6.9 MHz; ss, 85 C,
       high C about 3.6 MHz), and outright in the narrow-finger bins of nfet_01v8_lvt.
     - serious
     - M1 to M3 at gm/ID near 18 in fingers of 8 um (the wide bin), target 4.6 MHz at tt, later 4.7 MHz
       on the extracted core (R13). A constant-gm bias on a switched-capacitor resistor is the
       remedy beyond the specification.
     - ac bench at tt, ss_cold and ff_hot; ``make crossings`` outside CI, recorded in the corner crossings notes
     - yes
   * - R2
     - CODE reaches the tail before the sequencer: READY stays high for 50 to 150 ns while the output
       common mode moves 0.36 V, and code 0 sent READY back to SETTLE with PARK low.
     - serious
     - The mirror is driven from CODE_Q. A new code is taken after two equal samples, READY falls on
       the edge that loads CODE_Q, and CODE_Q = 0 sends any state to SLEEP.
     - sequencer bench (code 0 and code changes in every state, split multi-bit changes); stress run
       code steps 15, 1, 0, 15
     - yes
   * - R3
     - EN falling inside SETTLE left the timers running, so READY pulsed for a cycle at 1.55 us. An EN
       glitch caught by the first flip-flop did the same.
     - serious
     - EN low leaves any state for SLEEP.
     - sequencer bench (EN low in every state, glitches) and its assertion that READY is never high
       while EN is low
     - yes
   * - R4
     - With the clock stopped, EN falling never reaches the state register and the macro stays awake.
     - moderate
     - EN low clears the synchroniser and the state register asynchronously, like RST_N. Release
       goes through the synchroniser.
     - sequencer bench (clock stopped high and low, then EN or RST_N falls) and its reset test
     - yes
   * - R5
     - VDD up with VDDL at 0 leaves both level shifters undefined and the mirror gates floating.
     - moderate
     - A thick-oxide inverter on VDD senses VDDL and, below 1.11 to 1.22 V over the corners, forces
       PARK, clamps VCAS and pulls the mirror gates to VSS.
     - stress run (VDD first, VDDL ramped at 2 us); park_switches bench, whose release point the row
       sense_trip holds between 0.6 and 1.5 V
     - yes
   * - R6
     - The output common mode was stated as 1.1 V, which needs gm/ID near 11 and gives about 2.9 MHz.
     - moderate
     - The port table and headroom budget use 0.9 to 1.85 V.
     - output_cm_v of the wake bench at every corner
     - yes
   * - R7
     - Interdigitated M1 fingers share one p-well, whose taps short XP to XN.
     - moderate
     - M1P and M1N are mirrored devices in their own p-wells, and every ABBA device of M2 and M3 gets
       its own p-well island.
     - DRC and LVS of ladder_core in signoff/ladder_core.toml; planted layout fault shared_pwell,
       which joins the islands and is caught by LVS
     - yes
   * - R8
     - pw2dn diodes drawn in the core's schematic have no extracted match and fail LVS.
     - moderate
     - The diodes sit in ladder_core_parasitic, around the leaf cell, with the drawn island areas.
       The wrapper's wire-load estimate was dropped once the core was drawn.
     - LVS of ladder_core; extracted X, Y and Z capacitance against the old estimate in the design
       notes
     - yes
   * - R9
     - A fully-on nfet_g5v0d10v5 has negative thermal noise in the kit, so .noise reads low or NaN.
     - moderate
     - irn_uv is summed device by device over the core, the tail and the source resistors. Other
       devices are printed as left out, and a negative or NaN generator in a summed device fails.
     - noise bench; measure tests of the summation with a negative generator
     - yes
   * - R10
     - HD3 is set by the VDS swing of M2 and M3 against their ro, not by the follower.
     - moderate (budget)
     - The budget says so, and L of M2 and M3 is the knob.
     - hd3 bench at every corner
     - yes
   * - R11
     - A code loaded during SETTLE: with the count taken on entry, 15 to 1 on cycle 22 of 24 gives READY
       2 cycles after the tail changed. Compared against the live table, 1 to 15 on cycle 60 of 140
       gives READY at once. A load on the expiry edge raised READY with no later clear.
     - serious
     - Any edge that loads a new nonzero CODE_Q in SETTLE or READY clears READY and restarts the full
       count for the new code, ahead of expiry.
     - sequencer bench (15 to 1 on cycle 22, 1 to 15 on cycle 60, a load on the expiry edge); planted
       fault settle_no_restart
     - yes
   * - R12
     - With EN low at tt the macro drew 9.3 uA from VDD: 5 uA of IREF, about 4 uA in the cascode-bias
       branches of the tail mirror, clamped at VCAS, and 0.3 uA in the VDDL sense.
     - moderate
     - In SLEEP, BIAS_H opens a series switch in the cascode-bias sink branch and pulls BIASP to
       VDD, and SLEEP_H forces BIAS_H low while VDDL is absent. The reference diode keeps IREF
       flowing, so VBN is settled at wake-up, and VCAS settles in the 4-cycle BIAS state.
     - wake bench, sleep_ua (the analog level's own current from VDD and VDDL asleep, IREF excluded)
       at every corner; the sleep bench for the whole macro (R31), held to 1 uA at every corner
     - yes
   * - R13
     - The slow crossing (ss, 85 C, 3.135 V, high C) gave 3.60 MHz, 2.9% above the limit, with the wire
       load still an estimate.
     - moderate
     - The capacitor unit was re-centred on the extracted core so that the lowest and the highest
       crossing both keep at least 4% margin (3.64 to 6.24 MHz).
     - ``make crossings`` on the extracted core, recorded in the corner crossings notes
     - yes
   * - R14
     - C1, C2 and C4 were single plates of 58.9, 52 and 38.3 um, over the 30 um limit of Magic's MIM
       generator, while netgen compares merged MIM devices by W and L.
     - moderate
     - Every capacitor is built from one square unit of 26.2 um, drawn and netlisted alike: C1 and C2
       as 5 and 4 units per antiparallel half, C3 as 1 per half and C4 as 2 per side. f-3dB was
       re-trimmed by the unit side.
     - LVS of ladder_core; ac bench
     - yes
   * - R15
     - EN low from power-up, clock stopped, RST_N pulsed: PARK, BIAS_ON and READY stayed X in Icarus
       until the first clock edge, because RST_N and EN were ANDed into one clear that made no edge.
     - serious
     - RST_N alone clears the state register. EN low clears the EN synchroniser, whose output gates
       every output, so a stopped clock still parks the core.
     - sequencer bench, directed case with EN low from time 0 and SLEEP outputs within 1 ns of RST_N
       falling; it fails on the old sequencer with six failures
     - yes
   * - R16
     - The sequencer's output bridges drove 1.8 V at every corner and while VDDL was still 0, which put
       1.803 V on an unpowered buffer at ss_cold and 90 mV over the rail once VDDL was up.
     - moderate
     - The bridges give 0 or 1, and a behavioural source scales each output by v(VDDL) ahead of the
       kit buffers, so the logic level is VDDL at its corner value and zero while VDDL is absent.
     - stress bench (VDD first, VDDL ramped) at every corner
     - yes
   * - R17
     - irn_uv divided the integrated output noise by the 1 kHz gain, which reads 6.4% low against the
       input-referred density integrated from 1 kHz to f-3dB.
     - minor
     - Each device's output density is divided by the gain at its own frequency before it is
       integrated, the stricter reading.
     - noise bench; measure tests with a gain that falls across the band
     - yes
   * - R18
     - With a 1 ns largest step the stress bench's drivers did not converge at ff_hot (1.953, 1.983 and
       1.958 V at 1, 0.2 and 0.1 ns), while the design held at 1.91 V.
     - minor
     - The stress bench ran at a largest step of 0.2 ns. With device bypass in the deck it converges
       at 1 ns and runs at 0.5 ns, where the design's worst voltage is within 3.2 mV of the 0.2 ns
       run's. The bench's drivers stand for the chip's logic and are printed apart as driver_max_v.
     - stress bench at every corner
     - yes
   * - R19
     - The top-level schematic has PARK, BIAS_ON and CODE_Q as pins, and the macro's pins CLK, RST_N,
       EN, CODE and READY exist only in a bench subcircuit, so a chip that places the macro gets no
       sequencer.
     - moderate
     - xschem/slateladder.sch holds the analog level and the sequencer symbol, whose simulation
       netlist is the d_cosim subcircuit with its bridges and kit output buffers on the macro's VDDL.
       PARK, BIAS_ON and CODE_Q are inner nets, and the bench's channel keeps only the chip-side buffers.
     - wake, startup, stress and system benches at every corner on the top level
     - yes
   * - R20
     - rtl/wake_sequencer.sv.orig, the sequencer before R15, was committed by ``patch`` and reads as a
       second sequencer.
     - minor
     - Deleted. .gitignore keeps ``*.orig``, ``*.rej`` and editor backups out.
     - none needed
     - yes
   * - R21
     - C4P sat at the east end of the upper capacitor row and C4N at the west end of the lower one,
       300 um apart, so a gradient along the strip went wholly into C4P minus C4N.
     - minor
     - The four C4 units form a common-centroid quad in the two east columns (P over N, then N over
       P). C1 to C3 keep their antiparallel halves. The lower units keep the 180 degree rotation,
       which leaves 0.8 fF of wiring difference between the two sides' X to Z.
     - DRC and LVS of the core; ac bench; ``make crossings`` on ac (3.66 to 6.19 MHz); psrr with 20
       samples at ff_hot (89.3 dB, against 90.7 dB before)
     - yes
   * - R22
     - The M2 and M3 columns have no end dummies, which the plan placed there.
     - minor
     - No dummies. Every device sits in a p-well island of its own and of the same size, so the edge
       that a dummy would guard is the island's, and every device has the same one.
     - ``make mismatch`` (200 samples at tt with every analog cell drawn: PSRR 86.8 dB at worst,
       overshoot 9.88 to 9.90%, recorded in the mismatch notes)
     - yes
   * - R23
     - The co-simulation path from EN_L to PARK and READY (two kit buffers, two bridges and d_cosim)
       takes 3 to 3.5 ns, so a 1 ns check in the ngspice bench fails every EN drop of a correct
       design.
     - serious
     - The bench around the model allows a stated latency of 10 ns after EN falls, and a READY
       stretch is judged up to the EN fall. The Icarus bench keeps its 1 ns checks on the RTL.
     - sequencer bench around the model (21 READY stretches, 17 EN drops); a patched copy whose READY
       falls 20 ns late gave 16 failures, run by hand once
     - yes
   * - R24
     - The synthesised sequencer under the unchanged self-checking bench with unit delays gave 212
       failures, the first one in the reset case, because the flip-flop models update exactly in the
       check's own time step.
     - serious
     - The bench takes one output latency, OUTPUT_LATENCY, for the sample after each edge and every
       check after an event: 0.01 ns on the RTL and 3 ns on the routed netlist with unit delays, where
       2 ns was the least that passed.
     - flow bench (gate_failures of the routed netlist); sequencer bench on the RTL
     - yes
   * - R25
     - With PARK, BIAS_ON and CODE_Q driven by the sequencer inside the macro, .op has no clock edge,
       so the small-signal benches would lose their operating point.
     - serious
     - Two schematic levels. slateladder_analog keeps the control pins and serves the ac, psrr, noise,
       step, hd3 and model benches with static controls. slateladder adds the sequencer and serves
       the wake, startup, stress and system benches.
     - every bench at every corner
     - yes
   * - R26
     - A swapped tail bus that gives GATE0 the eight units moves only code 1, and a fault rerun runs
       only its named row, so no figure of the model would move.
     - moderate
     - The model bench prints its own f-3dB ratio of code 15 over code 1, the row model_ratio holds
       it to at least 3, and the planted fault tail_bits_swapped names that row.
     - model bench at every corner; fault tail_bits_swapped (the ratio fell to 1.74 at tt in a
       patched copy)
     - yes
   * - R27
     - A linear model settles a code-2 wake-up in 1.9 us where the transistors need 3.0 us, so a
       settle-table entry short by the slew time would pass the bench around the model.
     - moderate
     - Every branch current of the model is limited smoothly to the tail current of its code, with
       the extracted capacitance on the parked nodes, so a wake-up slews from VDD.
     - ``make code-sweep``: settling after park release at codes 1 and 15 at the three corners,
       within 1.5 to 2.6% of the wake and startup benches' transistors
     - yes
   * - R28
     - d_cosim draws no supply current, so sleep_ua leaves the sequencer's cells out.
     - minor
     - First the datasheet added the routed sequencer's Liberty leakage as an estimate (1.2 uA at ff,
       100 C, 1.95 V). The sleep bench now measures the whole macro with the routed sequencer as the
       kit's transistors (R31), which replaces the estimate. The sequencer then leaks at most
       0.043 uA at ff_hot with the clock stopped.
     - sleep bench (sleep_ua, sleep_stopped_ua); the flow bench still prints the Liberty leakage
     - yes
   * - R29
     - The model card carries temperature only through UT. On the typical process its f-3dB at code
       15 is 6.10 MHz at -40 C and 3.95 MHz at 85 C against 5.35 and 4.19 MHz on the transistors, and
       at ss_cold it reads 31% high.
     - serious
     - Each device's specific current, threshold and slope factor, and the tail current, carry a
       temperature exponent, fitted from block simulations of the tail and of the core on ideal tails
       at -40, 27 and 85 C of one process. One card for each process (tt, ss, ff), written by
       ``make model-card`` and covering both ranges.
     - model bench (card_error_pct and card_error_low_pct, the committed card of the corner's process
       against the transistors, held to 5% by the rows model_card and model_card_low at every corner);
       ``make code-sweep`` at -40, 0, 27, 60 and 85 C, recorded in the model notes
     - yes
   * - R30
     - The model's only noise source is the followers', so it gives 38 uVrms at tt against 47.8 uVrms
       on the transistors.
     - moderate
     - The tail's output noise, fitted from .noise of the tail block at code 15 in each range, joins
       the model, and the followers' own noise sits on M1, M2 and M3.
     - model bench (noise_error_pct against the noise bench's definition, held to 10% by the row
       model_noise at every corner)
     - yes
   * - R31
     - With CLK at 20 MHz and EN low, the routed sequencer's 29 flip-flops and clock tree drew 17.6 uA
       from VDDL at tt as the kit's transistors, against 0.30 uA given as the current asleep.
     - serious
     - A kit clock gate (dlclkp) at the root of the clock tree, opened by EN. It is opened by RST_N and EN and held open,
       synchronously, until the code pipeline has settled, so a shortened pulse reaches no register
       but the synchronisers' first stages. The VDDL sense was cut from 0.51 to 0.044 uA at ff_hot.
       The macro asleep with CLK running draws 0.22, 0.18 and 0.27 uA at tt, ss_cold and ff_hot, of
       which the clock gate's clock pin takes 0.16 to 0.19 uA.
     - sleep bench (the whole macro asleep, with the routed sequencer as the kit's transistors and
       CLK running, at every corner, held to 1 uA by the row sleep_current); Icarus and gate-level
       benches with EN edges at every phase of CLK
     - yes
   * - R32
     - The routed sequencer's 1.8 V grid is named VDD, so in the macro it would merge with the 3.3 V
       VDD by name or float.
     - serious
     - The flow names the block's supplies VDDL and VSS, and checks the DEF's supply nets and the
       GDS labels after routing.
     - flow bench; the macro's LVS with VDD, VDDL and VSS each one net follows with the assembly
     - yes
   * - R33
     - The sequencer's pins fall where the placer puts them, on two edges and out of bit order, so
       straps on fixed tracks can't meet them.
     - moderate
     - On a fixed 69.92 x 70.72 um die, IO constraints put the seven outputs in bit
       order on the east edge (CODE_Q0 to CODE_Q3, READY, BIAS_ON, PARK from the bottom) and the
       seven inputs on the west edge, in metal3 every 6.8 um from y = 14.62 um.
     - flow bench (fails when a pin is off its place)
     - yes
   * - R34
     - slateladder_analog instantiates ladder_core_parasitic, whose six pw2dn diodes Magic extracts
       only as linear capacitance, so LVS of the assembled level would report six extra devices.
     - moderate
     - Not fixed yet. An LVS netlist of the analog level built on ladder_core belongs to the assembly
       of the analog level, which is the next step.
     - none yet; the analog level has no layout
     - no
   * - R35
     - Temperature exponents scaled from a fixed 27 C would apply the temperature twice to cards
       fitted at -40 or 85 C.
     - serious
     - Every card records its fit temperature (tnom), and the module scales from it.
     - tests of the model fit (a card evaluated at its own tnom reproduces its fit in both ranges, and
       one at 85 C scales from tnom, not from 27 C); model bench rows model_card and model_card_low
     - yes
   * - R36
     - The routed block drives its outputs through clkdlybuf4s15_1 cells while the co-simulation
       wrapper uses buf_2, so the stress row judges drivers that aren't in the layout.
     - minor
     - The flow buffers the ports with buf_2, the wrapper's cell, and keeps those
       buffers out of repair. The flow bench checks each output's driver in the routed netlist
       against the wrapper.
     - flow bench (checks the routed output drivers); stress bench
     - yes
   * - R37
     - EN low from power-up and a reset before any clock edge, or a 10 ns reset inside one high phase
       of CLK at gate level, left PARK, BIAS_ON and READY unknown, because the state register was
       cleared only on an edge of RST_N and EN together and the kit's clock gate has no clear.
     - moderate
     - awake_n, the state register's clear, is written so that a clear low from power-up holds in
       simulation, and the clock gate is a latch that RST_N clears (dlrtn_1) with an AND, so its
       enable is known through any reset.
     - sequencer bench and the gate-level bench in the flow bench, both with the two resets of the
       failing case, checked for X and Z on every output every 1 ns to 3.49 us
     - yes
   * - R38
     - The power row leaves out the routed sequencer, which drew 19.5 uA from VDDL awake with the clock
       running, because the clock gate stayed open in READY.
     - moderate
     - The clock gate also closes in READY once the code pipeline has settled, and the clock tree is
       built on the gated clock alone. The datasheet adds the sequencer's current in READY to the wake
       bench's power in both ranges.
     - awake bench (the routed sequencer as kit transistors, current from VDDL over whole clock
       periods in READY, held to 1 uA at tt by the row awake_current of the wake_sequencer
       configuration); Icarus and gate-level benches
       with CODE, RANGE and EN events in READY at every phase of CLK
     - yes
   * - R39
     - At a 1 ns step the routed sequencer as transistors skipped counts and never reached READY.
     - minor
     - The awake deck runs at a 0.2 ns step and gives its figure only if PARK and READY fall on the
       RTL's edges. The sleep deck keeps its 1 ns step, which its comment explains.
     - awake bench (edge checks); sleep bench
     - yes
   * - R40
     - A series switch in the low-range shunt would drop about 15 mV and move the split from 1/100 to
       1/64 at tt.
     - serious
     - The shunt's drains sit on VBN for good, and its gates are switched between VBN and VSS by a
       pair driven from RANGE_Q, with a pull-down on SLEEP_H.
     - tail bench (low-range currents); ac rows low_f3db, low_f3db_ratio at every corner; planted
       fault shunt_gate_inverted
     - yes
   * - R41
     - A low-range power row with the routed sequencer as transistors would take about 2,400 s.
     - serious
     - The low-range power row takes the co-simulated wake bench, and the sequencer's current in READY
       is measured once, in the 5 MHz range, by the awake bench.
     - rows power_low (wake bench at range=1, tt) and awake_current
     - yes
   * - R42
     - The cascode bias follows VBN down to about 20 nA in the low range, so VCAS would settle in
       about 6 us against the 4-cycle BIAS state.
     - moderate
     - A bias sink mirrored from the shunt's gate is switched in with the shunt and keeps the bias near
       its 5 MHz value.
     - tail bench (unit VDS and VCAS in the low range, run at ss_cold); wake_low row
     - yes
   * - R43
     - The plan's 70 kHz target put the fast crossing at 102 kHz.
     - moderate
     - The shunt targets about 61 kHz at code 15 and tt.
     - ac rows at every corner; ``make crossings`` in both ranges, recorded in the corner crossings
       notes
     - yes
   * - R44
     - RANGE_Q without damping could kick to about 1.97 V at ff_hot, and the stress sequence never
       toggled RANGE.
     - moderate
     - RANGE_Q and its inverse carry the code lines' MOS capacitors, and a second stress sequence
       steps RANGE asleep, wakes in the low range and steps to the 5 MHz range.
     - stress_range bench, held to 1.95 V by the row stress_range at every corner
     - yes
   * - R45
     - A low-range wake-up run to three times its READY time would cost about 630 s a corner.
     - minor
     - The low-range wake-up stops 15 us after READY and runs at a 5 ns step bound.
     - wake bench at range=1 (rows wake_low and power_low)
     - yes
   * - R46
     - The plan estimated the low range's HD3 penalty at 4 dB, against 7.4 dB by the square law.
     - minor
     - The estimate is corrected. The low range still keeps a wide margin to -45 dBc.
     - hd3 bench at range=1 (row low_hd3) at every corner
     - yes

   * - R47
     - A 0.2 ns PARK or BIAS_ON edge at -40 C with VDDL at 1.89 V took the shifter's inverter to
       1.971 V.
     - minor
     - PMOS capacitors on IN and INB.
     - row shifter_v18 in the level_shifter configuration, at six corners
     - yes
   * - R48
     - RST_N held low from time zero left RANGE_Q and CODE_Q unknown in the RTL, and READY never rose.
     - minor
     - The code pipeline clears on an always_comb copy of RST_N.
     - sequencer bench (reset held from power-up); flow bench
     - yes
