.subckt park_switches XP XN YP YN OUTP OUTN VCAS PARKB_H BIASB_H BIAS_H SLEEP_H VDDL VDD VSS

* PARK SWITCHES
* At park entry OUTP rises about 2 V and drags X up through C4, so X needs the widest switch to
* hold it near VDD (0.2 V above it, against 0.6 V and a forward-biased p-well at w=0.42).
* OUTP carries the 30 uA tail while parked in BIAS, with a drop of about 50 mV.
* X is drawn as two fingers with the node on the middle strip, Y and Z as one finger each.
xparkxp XP PARKB_H VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xparkxn XN PARKB_H VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xparkyp YP PARKB_H VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xparkyn YN PARKB_H VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xparkop OUTP PARKB_H VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xparkon OUTN PARKB_H VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* VCAS CLAMPS
xclampb VCAS BIASB_H VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xclamps VCAS SLEEP_H VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* FORCED PARK
* Both shifter latches are flipped to SLEEP, which also turns the cascode bias off.
xforce PARKB_H SLEEP_H VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xforceb BIAS_H SLEEP_H VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VDDL SENSE
* The pull-up is four l=20 devices in series (l=20 is the longest in the kit's bins), which holds
* the sense to 0.044 uA at ff_hot. The NMOS at l=8 keeps the trip point near 1.1 V against it.
* The gate capacitor lifts SENSE with VDD, because the weak pull-up alone lags a 1 us VDD ramp
* and SLEEP_H dips low for 80 ns at ss_cold.
xsensep0 SENSE1 VDDL VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsensep1 SENSE2 VDDL SENSE1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsensep2 SENSE3 VDDL SENSE2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsensep3 SENSE VDDL SENSE3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsensen SENSE VDDL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsensec VDD SENSE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbufp SENSEB SENSE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xbufn SENSEB SENSE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdrvp SLEEP_H SENSEB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrvn SLEEP_H SENSEB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends park_switches
