.subckt level_shifter IN OUT OUTB VDDL VDD VSS

* INPUT INVERTER ON VDDL
* Minimum width, because its drain overlap couples the input edge onto INB beyond the rails.
xinvp INB IN VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinvn INB IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* MOS CAPACITORS ON VDDL
* About 17 fF each, fully on while the gate is low. They hold IN and INB near VSS when a fast edge
* couples them below it, which would put VDDL plus the undershoot across the inverter's PMOS and
* the pull-up of the buffer that drives IN.
xcapin VDDL IN VDDL VDDL sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcapinb VDDL INB VDDL VDDL sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PULL-DOWNS
* Wide for their gate capacitance, which damps the Miller kick from the 3.3 V drains onto IN and
* INB (20 mV above VDDL at ff_hot, against 42 mV at w=2). They beat the pull-ups by far at 1.71 V.
* Two fingers each, with the drain on the middle strip.
xpdb OUTB IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xpd OUT INB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16

* CROSS-COUPLED PULL-UPS
* Kept weak and long, so the SLEEP_H pull-down in park_switches can flip the latch through OUTB.
xpub OUTB OUT VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpu OUT OUTB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends level_shifter
