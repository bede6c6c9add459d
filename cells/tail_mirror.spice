.subckt tail_mirror OUTP OUTN IREF VCAS CODE_Q0 CODE_Q1 CODE_Q2 CODE_Q3 BIAS_H SLEEP_H VDDL VDD VSS

* REFERENCE
* The thick diode above VBN gives the bias sink a cascode gate that holds its drain near VBN.
xref VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2 nf=5 ad=1.45 as=1.45 pd=10.6 ps=10.6
xrefcas IREF IREF VBN VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 ad=2.5 as=2.5 pd=11 ps=11

* CASCODE BIAS
* BIAS_H low opens the sink branch and pulls BIASP to VDD, so both branches are off asleep and
* the VCAS clamp carries no current. park_switches forces BIAS_H low while VDDL is absent.
xbiassink BIASN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbiasen BIASE BIAS_H BIASN VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xbiascas BIASP IREF BIASE VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1 as=1 pd=5 ps=5
xbiasdiode BIASP BIASP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.5 as=0.5 pd=3 ps=3
xbiasoff BIASP BIAS_H VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
xbiassource VCAS BIASP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.5 as=0.5 pd=3 ps=3
* Sized for 0.28 to 0.43 V across the mirror units at code 15 over the corners, which keeps the
* compliance at 0.26 to 0.40 V. At w=0.42 the units got up to 0.57 V and the compliance 0.48 V.
xvcas VCAS VCAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.8 l=4 ad=0.4 as=0.4 pd=2.6 ps=2.6

* TAIL CASCODES
xcasp OUTP VCAS DP VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=20 as=20 pd=81 ps=81
xcasn OUTN VCAS DN VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=20 as=20 pd=81 ps=81

* MIRROR UNITS, OUTP
xup0_0 DP GATE0 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xup1_0 DP GATE1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xup1_1 DP GATE1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xup2_0 DP GATE2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xup2_1 DP GATE2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xup2_2 DP GATE2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xup2_3 DP GATE2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xup3_0 DP GATE3 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xup3_1 DP GATE3 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xup3_2 DP GATE3 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xup3_3 DP GATE3 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xup3_4 DP GATE3 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xup3_5 DP GATE3 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xup3_6 DP GATE3 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xup3_7 DP GATE3 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* MIRROR UNITS, OUTN
xun0_0 DN GATE0 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xun1_0 DN GATE1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xun1_1 DN GATE1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xun2_0 DN GATE2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xun2_1 DN GATE2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xun2_2 DN GATE2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xun2_3 DN GATE2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xun3_0 DN GATE3 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xun3_1 DN GATE3 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xun3_2 DN GATE3 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xun3_3 DN GATE3 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xun3_4 DN GATE3 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xun3_5 DN GATE3 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xun3_6 DN GATE3 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xun3_7 DN GATE3 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CODE SWITCHES
* Minimum inverters, and MOS capacitors of about 35 fF on CODE_Q and CODEB. These damp the Miller
* kicks of the buffer and the inverter, which put CODEB 77 mV above VDDL at ff_hot without them.
* Loading the switch gates instead drove the gate lines 0.12 V below VSS when the switches toggled.
xinvp0 CODEB0 CODE_Q0 VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinvn0 CODEB0 CODE_Q0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xon0 GATE0 CODE_Q0 VBN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff0 GATE0 CODEB0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcapq0 VSS CODE_Q0 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcapb0 VSS CODEB0 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinvp1 CODEB1 CODE_Q1 VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinvn1 CODEB1 CODE_Q1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xon1 GATE1 CODE_Q1 VBN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff1 GATE1 CODEB1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcapq1 VSS CODE_Q1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcapb1 VSS CODEB1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinvp2 CODEB2 CODE_Q2 VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinvn2 CODEB2 CODE_Q2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xon2 GATE2 CODE_Q2 VBN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff2 GATE2 CODEB2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcapq2 VSS CODE_Q2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcapb2 VSS CODEB2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinvp3 CODEB3 CODE_Q3 VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinvn3 CODEB3 CODE_Q3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xon3 GATE3 CODE_Q3 VBN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff3 GATE3 CODEB3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcapq3 VSS CODE_Q3 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcapb3 VSS CODEB3 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* SLEEP PULL-DOWNS
* With VDDL absent both code switches are off, so these hold the gate lines at VSS.
xsleep0 GATE0 SLEEP_H VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
xsleep1 GATE1 SLEEP_H VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
xsleep2 GATE2 SLEEP_H VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
xsleep3 GATE3 SLEEP_H VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84

.ends tail_mirror
