v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -130 100 150 {}
B 5 -122.5 -112.5 -117.5 -107.5 {name=INP dir=in}
L 4 -120 -110 -100 -110 {}
T {INP} -95 -116 0 0 0.2 0.2 {}
B 5 -122.5 -92.5 -117.5 -87.5 {name=INN dir=in}
L 4 -120 -90 -100 -90 {}
T {INN} -95 -96 0 0 0.2 0.2 {}
B 5 117.5 -112.5 122.5 -107.5 {name=OUTP dir=out}
L 4 120 -110 100 -110 {}
T {OUTP} 95 -116 0 1 0.2 0.2 {}
B 5 117.5 -92.5 122.5 -87.5 {name=OUTN dir=out}
L 4 120 -90 100 -90 {}
T {OUTN} 95 -96 0 1 0.2 0.2 {}
B 5 -122.5 -72.5 -117.5 -67.5 {name=IREF dir=in}
L 4 -120 -70 -100 -70 {}
T {IREF} -95 -76 0 0 0.2 0.2 {}
B 5 -122.5 -52.5 -117.5 -47.5 {name=PARK dir=in}
L 4 -120 -50 -100 -50 {}
T {PARK} -95 -56 0 0 0.2 0.2 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=BIAS_ON dir=in}
L 4 -120 -30 -100 -30 {}
T {BIAS_ON} -95 -36 0 0 0.2 0.2 {}
B 5 -122.5 -12.5 -117.5 -7.5 {name=CODE_Q0 dir=in}
L 4 -120 -10 -100 -10 {}
T {CODE_Q0} -95 -16 0 0 0.2 0.2 {}
B 5 -122.5 7.5 -117.5 12.5 {name=CODE_Q1 dir=in}
L 4 -120 10 -100 10 {}
T {CODE_Q1} -95 4 0 0 0.2 0.2 {}
B 5 -122.5 27.5 -117.5 32.5 {name=CODE_Q2 dir=in}
L 4 -120 30 -100 30 {}
T {CODE_Q2} -95 24 0 0 0.2 0.2 {}
B 5 -122.5 47.5 -117.5 52.5 {name=CODE_Q3 dir=in}
L 4 -120 50 -100 50 {}
T {CODE_Q3} -95 44 0 0 0.2 0.2 {}
B 5 -122.5 67.5 -117.5 72.5 {name=RANGE_Q dir=in}
L 4 -120 70 -100 70 {}
T {RANGE_Q} -95 64 0 0 0.2 0.2 {}
B 5 -122.5 87.5 -117.5 92.5 {name=VDD dir=inout}
L 4 -120 90 -100 90 {}
T {VDD} -95 84 0 0 0.2 0.2 {}
B 5 -122.5 107.5 -117.5 112.5 {name=VDDL dir=inout}
L 4 -120 110 -100 110 {}
T {VDDL} -95 104 0 0 0.2 0.2 {}
B 5 -122.5 127.5 -117.5 132.5 {name=VSS dir=inout}
L 4 -120 130 -100 130 {}
T {VSS} -95 124 0 0 0.2 0.2 {}
T {@symname} -90 -155 0 0 0.3 0.3 {}
T {@name} -90 155 0 0 0.25 0.25 {}
