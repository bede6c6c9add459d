# Design notes

Failures met while building slateladder, each with its cause and fix.

## Filter core

- **The pw2dn junctions broke the operating point.** With the kit's pw2dn diode on X, Y and Z the
  core settled at a wrong, asymmetric operating point (KCL off by about 10 uA per node) and f-3dB
  read 3.6 MHz instead of 4.56 MHz. The kit's subcircuit gives the diode a series resistance that
  ngspice reads as 9e-12 ohm. The wrapper now carries its own level-1 pw2dn model with the kit's
  junction figures and no series resistance. It matches the kit diode at 1.5 pA leakage and 35.8 fF
  at 1.5 V reverse for area=100p pj=40u.

## Co-simulation

- **Transient aborted at a clock edge.** The d_cosim wake-up deck stopped with "timestep too small"
  at 2.575 us, at a clock edge after READY rose. Bounding the transient's largest step to 1 ns lets
  every co-simulated deck run through. All decks with the sequencer use `tran 1n STOP 0 1n`.
