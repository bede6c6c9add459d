.subckt ladder_core_parasitic INP INN XP XN YP YN OUTP OUTN VDD VSS
XCORE INP INN XP XN YP YN OUTP OUTN VDD VSS ladder_core

* P-WELL TO DEEP N-WELL
* The drawn islands: 4.83 x 9.79 um for M1 and two of 3.25 x 9.79 um for each M2 and M3 source.
* Magic extracts only their linear capacitance (about 6 to 8 fF a node), so the diodes stay here for
* the forward bias at park entry and the bias dependence, and that small part is counted twice.
* The junction figures are the kit's pw2dn ones without its series resistance, which ngspice reads
* as 9e-12 ohm and which then settles the stack at an operating point that breaks KCL by 10 uA.
DXP XP VDD pw2dn area=47.3p pj=29.2u
DXN XN VDD pw2dn area=47.3p pj=29.2u
DYP YP VDD pw2dn area=63.6p pj=52.2u
DYN YN VDD pw2dn area=63.6p pj=52.2u
DZP OUTP VDD pw2dn area=63.6p pj=52.2u
DZN OUTN VDD pw2dn area=63.6p pj=52.2u

.model pw2dn d level=1 cj={sw_pw_dnw_cj} mj=0.33982 pb=0.58758
+ cjsw={3.743e-10*sw_func_pw_dnw_cj} mjsw=0.23357 php=0.5348
+ tlevc=1 cta=0.0016157 ctp=0.0008 tpb=0.0025003 tphp=0.001675 tnom=30
+ js=1.4693e-5 jsw=7.41e-12 n=1.0791 eg=1.17 xti=3
+ bv={16.38/(1+0.3*(sw_func_pw_dnw_cj-1))} ibv=0.00106
.ends ladder_core_parasitic
