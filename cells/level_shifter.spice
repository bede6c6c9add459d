.subckt level_shifter IN OUT OUTB VDDL VDD VSS

* INPUT INVERTER ON VDDL
* Kept narrow because its drain overlap couples the input edge onto INB above VDDL.
xinvp INB IN VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xinvn INB IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* PULL-DOWNS
* Their gate capacitance damps the Miller kick of the 1.8 V edges (overshoot above VDDL about
* 23 mV at ff_hot, against 42 mV at w=2), and they beat the pull-ups by far at 1.71 V.
xpdb OUTB IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
xpd OUT INB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9

* CROSS-COUPLED PULL-UPS
* Kept weak and long, so the SLEEP_H pull-down in park_switches can flip the latch through OUTB.
xpub OUTB OUT VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xpu OUT OUTB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84

.ends level_shifter
