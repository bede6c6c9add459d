.subckt ladder_core_parasitic INP INN XP XN YP YN OUTP OUTN VDD VSS
XCORE INP INN XP XN YP YN OUTP OUTN VDD VSS ladder_core

* P-WELL TO DEEP N-WELL
* One p-well island per source node, about 10 x 10 um with its tap ring. The junction figures are the
* kit's pw2dn ones without its series resistance, which ngspice reads as 9e-12 ohm and which then
* settles the stack at an operating point that breaks KCL by 10 uA.
DXP XP VDD pw2dn area=100p pj=40u
DXN XN VDD pw2dn area=100p pj=40u
DYP YP VDD pw2dn area=100p pj=40u
DYN YN VDD pw2dn area=100p pj=40u
DZP OUTP VDD pw2dn area=100p pj=40u
DZN OUTN VDD pw2dn area=100p pj=40u

* WIRE LOAD ESTIMATE
* metal3 bottom plates at about 0.035 fF/um2 to the substrate, plus 20 fF of routing per node
CWXP XP VSS 146f
CWXN XN VSS 146f
CWYP YP VSS 118f
CWYN YN VSS 118f
CWZP OUTP VSS 99f
CWZN OUTN VSS 99f
.model pw2dn d level=1 cj={sw_pw_dnw_cj} mj=0.33982 pb=0.58758
+ cjsw={3.743e-10*sw_func_pw_dnw_cj} mjsw=0.23357 php=0.5348
+ tlevc=1 cta=0.0016157 ctp=0.0008 tpb=0.0025003 tphp=0.001675 tnom=30
+ js=1.4693e-5 jsw=7.41e-12 n=1.0791 eg=1.17 xti=3
+ bv={16.38/(1+0.3*(sw_func_pw_dnw_cj-1))} ibv=0.00106
.ends ladder_core_parasitic
