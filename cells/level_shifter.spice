.subckt level_shifter IN OUT OUTB VDDL VDD VSS

* INPUT INVERTER ON VDDL
xinvp INB IN VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xinvn INB IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* PULL-DOWNS
* Sized for about 10 times the pull-up current with 1.71 V of gate drive at ss_cold.
xpdb OUTB IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xpd OUT INB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5

* CROSS-COUPLED PULL-UPS
* Kept weak and long, so the SLEEP_H pull-down in park_switches can flip the latch through OUTB.
xpub OUTB OUT VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xpu OUT OUTB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84

.ends level_shifter
