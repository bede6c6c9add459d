v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -50 100 50 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=IN dir=in}
L 4 -120 -30 -100 -30 {}
T {IN} -95 -36 0 0 0.2 0.2 {}
B 5 117.5 -32.5 122.5 -27.5 {name=OUT dir=out}
L 4 100 -30 120 -30 {}
T {OUT} 95 -36 0 1 0.2 0.2 {}
B 5 117.5 -12.5 122.5 -7.5 {name=OUTB dir=out}
L 4 100 -10 120 -10 {}
T {OUTB} 95 -16 0 1 0.2 0.2 {}
B 5 -122.5 -12.5 -117.5 -7.5 {name=VDDL dir=inout}
L 4 -120 -10 -100 -10 {}
T {VDDL} -95 -16 0 0 0.2 0.2 {}
B 5 -122.5 7.5 -117.5 12.5 {name=VDD dir=inout}
L 4 -120 10 -100 10 {}
T {VDD} -95 4 0 0 0.2 0.2 {}
B 5 -122.5 27.5 -117.5 32.5 {name=VSS dir=inout}
L 4 -120 30 -100 30 {}
T {VSS} -95 24 0 0 0.2 0.2 {}
T {@symname} -90 -75 0 0 0.3 0.3 {}
T {@name} -90 55 0 0 0.25 0.25 {}
