Design review of the plan
=========================

The plan was reviewed against the specification before design work started, by reading and hand
calculation only. A second reading of the state table added R11. Each row gives the failing case, its
severity, the fix or the reason for none, and the test or run that covers it. "Exists" says whether
that test or run is in the project now.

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
     - M1 to M3 at gm/ID near 18 in fingers of 8 um (the wide bin), target 4.6 MHz at tt. A
       constant-gm bias on a switched-capacitor resistor is the remedy beyond the specification.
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
     - A thick-oxide inverter on VDD senses VDDL and, below about 1 V, forces PARK, clamps VCAS and
       pulls the mirror gates to VSS.
     - stress run (VDD first, VDDL ramped at 2 us); park_switches bench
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
     - DRC and LVS of ladder_core
     - no (not drawn yet)
   * - R8
     - pw2dn diodes drawn in the core's schematic have no extracted match and fail LVS.
     - moderate
     - The diodes and the wire-load estimate sit in ladder_core_parasitic, around the leaf cell.
     - LVS of ladder_core; extracted X, Y and Z capacitance against the wrapper
     - no (not drawn yet)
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
