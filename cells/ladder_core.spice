.subckt ladder_core INP INN XP XN YP YN OUTP OUTN VDD VSS

* SOURCE FOLLOWERS
* 4 x 8 um fingers at L 0.5 um: gm/ID near 20 at 30 uA, in the wide bin with the lowest mobility exponent
* M1P and M1N are mirrored, each in its own p-well island tied to its source
XM1P VDD INP XP XP sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
XM1N VDD INN XN XN sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74

* ACTIVE INDUCTOR
* M2 and M3 match M1 so gmL tracks gm1 at every code. Each is drawn as two 2-finger halves of a
* common-centroid ABBA row, and each half sits in its own p-well island.
XM2PA XP XN YP YP sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XM2PB XP XN YP YP sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XM2NA XN XP YN YN sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XM2NB XN XP YN YN sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XM3PA YP YN OUTP OUTP sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XM3PB YP YN OUTP OUTP sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XM3NA YN YP OUTN OUTN sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XM3NB YN YP OUTN OUTN sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* LADDER CAPACITORS
* Every capacitor is built from one square MIM unit, so the unit counts set the ratios.
* C1, C2 and C3 are differential, split into antiparallel halves so both sides carry the same bottom plate
XC1A0 XP XN sky130_fd_pr__cap_mim_m3_1 w=25.75 l=25.75
XC1A1 XP XN sky130_fd_pr__cap_mim_m3_1 w=25.75 l=25.75
XC1A2 XP XN sky130_fd_pr__cap_mim_m3_1 w=25.75 l=25.75
XC1A3 XP XN sky130_fd_pr__cap_mim_m3_1 w=25.75 l=25.75
XC1A4 XP XN sky130_fd_pr__cap_mim_m3_1 w=25.75 l=25.75
XC1B0 XN XP sky130_fd_pr__cap_mim_m3_1 w=25.75 l=25.75
XC1B1 XN XP sky130_fd_pr__cap_mim_m3_1 w=25.75 l=25.75
XC1B2 XN XP sky130_fd_pr__cap_mim_m3_1 w=25.75 l=25.75
XC1B3 XN XP sky130_fd_pr__cap_mim_m3_1 w=25.75 l=25.75
XC1B4 XN XP sky130_fd_pr__cap_mim_m3_1 w=25.75 l=25.75
XC2A0 YP YN sky130_fd_pr__cap_mim_m3_1 w=25.75 l=25.75
XC2A1 YP YN sky130_fd_pr__cap_mim_m3_1 w=25.75 l=25.75
XC2A2 YP YN sky130_fd_pr__cap_mim_m3_1 w=25.75 l=25.75
XC2A3 YP YN sky130_fd_pr__cap_mim_m3_1 w=25.75 l=25.75
XC2B0 YN YP sky130_fd_pr__cap_mim_m3_1 w=25.75 l=25.75
XC2B1 YN YP sky130_fd_pr__cap_mim_m3_1 w=25.75 l=25.75
XC2B2 YN YP sky130_fd_pr__cap_mim_m3_1 w=25.75 l=25.75
XC2B3 YN YP sky130_fd_pr__cap_mim_m3_1 w=25.75 l=25.75
XC3A0 OUTP OUTN sky130_fd_pr__cap_mim_m3_1 w=25.75 l=25.75
XC3B0 OUTN OUTP sky130_fd_pr__cap_mim_m3_1 w=25.75 l=25.75

* STOPBAND ZERO
XC4P0 XP OUTP sky130_fd_pr__cap_mim_m3_1 w=25.75 l=25.75
XC4P1 XP OUTP sky130_fd_pr__cap_mim_m3_1 w=25.75 l=25.75
XC4N0 XN OUTN sky130_fd_pr__cap_mim_m3_1 w=25.75 l=25.75
XC4N1 XN OUTN sky130_fd_pr__cap_mim_m3_1 w=25.75 l=25.75

.ends ladder_core
