.subckt ladder_core INP INN XP XN YP YN OUTP OUTN VDD

* SOURCE FOLLOWERS
* 4 x 8 um fingers at L 0.5 um: gm/ID near 20 at 30 uA, in the wide bin with the lowest mobility exponent
XM1P VDD INP XP XP sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=36.6 ps=36.6
XM1N VDD INN XN XN sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=36.6 ps=36.6

* ACTIVE INDUCTOR
* M2 and M3 match M1 so gmL tracks gm1 at every code
XM2P XP XN YP YP sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=36.6 ps=36.6
XM2N XN XP YN YN sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=36.6 ps=36.6
XM3P YP YN OUTP OUTP sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=36.6 ps=36.6
XM3N YN YP OUTN OUTN sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=36.6 ps=36.6

* LADDER CAPACITORS
* Set for 4.6 MHz at tt on the 29 uA tail, so the slow and fast crossings land near 3.6 and 6.1 MHz
* C1, C2 and C3 are differential, split into antiparallel halves so both sides carry the same bottom plate
XC1A XP XN sky130_fd_pr__cap_mim_m3_1 w=58.9 l=58.9 m=1
XC1B XN XP sky130_fd_pr__cap_mim_m3_1 w=58.9 l=58.9 m=1
XC2A YP YN sky130_fd_pr__cap_mim_m3_1 w=52 l=52 m=1
XC2B YN YP sky130_fd_pr__cap_mim_m3_1 w=52 l=52 m=1
XC3A OUTP OUTN sky130_fd_pr__cap_mim_m3_1 w=26.5 l=26.5 m=1
XC3B OUTN OUTP sky130_fd_pr__cap_mim_m3_1 w=26.5 l=26.5 m=1

* STOPBAND ZERO
XC4P XP OUTP sky130_fd_pr__cap_mim_m3_1 w=38.3 l=38.3 m=1
XC4N XN OUTN sky130_fd_pr__cap_mim_m3_1 w=38.3 l=38.3 m=1

.ends ladder_core
