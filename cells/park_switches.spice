.subckt park_switches XP XN YP YN OUTP OUTN VCAS PARKB_H BIASB_H BIAS_H SLEEP_H VDDL VDD VSS

* PARK SWITCHES
* At park entry OUTP rises about 2 V and drags X up through C4, so X needs the widest switch to
* hold it near VDD (0.2 V above it, against 0.6 V and a forward-biased p-well at w=0.42).
* OUTP carries the 30 uA tail while parked in BIAS, with a drop of about 50 mV.
xparkxp XP PARKB_H VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=4 as=4 pd=17 ps=17
xparkxn XN PARKB_H VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=4 as=4 pd=17 ps=17
xparkyp YP PARKB_H VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xparkyn YN PARKB_H VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xparkop OUTP PARKB_H VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
xparkon OUTN PARKB_H VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9

* VCAS CLAMPS
xclampb VCAS BIASB_H VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
xclamps VCAS SLEEP_H VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84

* FORCED PARK
* Both shifter latches are flipped to SLEEP, which also turns the cascode bias off.
xforce PARKB_H SLEEP_H VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xforceb BIAS_H SLEEP_H VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3

* VDDL SENSE
* The long pull-up sets the trip point near 1 V and draws well under 1 uA while VDDL is present.
xsensep SENSE VDDL VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.21 as=0.21 pd=1.84 ps=1.84
xsensen SENSE VDDL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xbufp SENSEB SENSE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.42 as=0.42 pd=2.68 ps=2.68
xbufn SENSEB SENSE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
xdrvp SLEEP_H SENSEB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xdrvn SLEEP_H SENSEB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3

.ends park_switches
