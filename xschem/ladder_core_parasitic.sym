v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -70 100 70 {}
B 5 -122.5 -52.5 -117.5 -47.5 {name=INP dir=in}
L 4 -120 -50 -100 -50 {}
T {INP} -95 -56 0 0 0.2 0.2 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=INN dir=in}
L 4 -120 -30 -100 -30 {}
T {INN} -95 -36 0 0 0.2 0.2 {}
B 5 117.5 -52.5 122.5 -47.5 {name=XP dir=inout}
L 4 100 -50 120 -50 {}
T {XP} 95 -56 0 1 0.2 0.2 {}
B 5 117.5 -32.5 122.5 -27.5 {name=XN dir=inout}
L 4 100 -30 120 -30 {}
T {XN} 95 -36 0 1 0.2 0.2 {}
B 5 117.5 -12.5 122.5 -7.5 {name=YP dir=inout}
L 4 100 -10 120 -10 {}
T {YP} 95 -16 0 1 0.2 0.2 {}
B 5 117.5 7.5 122.5 12.5 {name=YN dir=inout}
L 4 100 10 120 10 {}
T {YN} 95 4 0 1 0.2 0.2 {}
B 5 117.5 27.5 122.5 32.5 {name=OUTP dir=inout}
L 4 100 30 120 30 {}
T {OUTP} 95 24 0 1 0.2 0.2 {}
B 5 117.5 47.5 122.5 52.5 {name=OUTN dir=inout}
L 4 100 50 120 50 {}
T {OUTN} 95 44 0 1 0.2 0.2 {}
B 5 -122.5 -12.5 -117.5 -7.5 {name=VDD dir=inout}
L 4 -120 -10 -100 -10 {}
T {VDD} -95 -16 0 0 0.2 0.2 {}
B 5 -122.5 7.5 -117.5 12.5 {name=VSS dir=inout}
L 4 -120 10 -100 10 {}
T {VSS} -95 4 0 0 0.2 0.2 {}
T {@symname} -90 -95 0 0 0.3 0.3 {}
T {@name} -90 75 0 0 0.25 0.25 {}
