v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -80 100 80 {}
B 5 117.5 -62.5 122.5 -57.5 {name=XP dir=inout}
L 4 100 -60 120 -60 {}
T {XP} 95 -66 0 1 0.2 0.2 {}
B 5 117.5 -42.5 122.5 -37.5 {name=XN dir=inout}
L 4 100 -40 120 -40 {}
T {XN} 95 -46 0 1 0.2 0.2 {}
B 5 117.5 -22.5 122.5 -17.5 {name=YP dir=inout}
L 4 100 -20 120 -20 {}
T {YP} 95 -26 0 1 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=YN dir=inout}
L 4 100 0 120 0 {}
T {YN} 95 -6 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=OUTP dir=inout}
L 4 100 20 120 20 {}
T {OUTP} 95 14 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=OUTN dir=inout}
L 4 100 40 120 40 {}
T {OUTN} 95 34 0 1 0.2 0.2 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=VCAS dir=inout}
L 4 -120 -60 -100 -60 {}
T {VCAS} -95 -66 0 0 0.2 0.2 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=PARKB_H dir=in}
L 4 -120 -40 -100 -40 {}
T {PARKB_H} -95 -46 0 0 0.2 0.2 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=BIASB_H dir=in}
L 4 -120 -20 -100 -20 {}
T {BIASB_H} -95 -26 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=BIAS_H dir=in}
L 4 -120 0 -100 0 {}
T {BIAS_H} -95 -6 0 0 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=SLEEP_H dir=out}
L 4 100 60 120 60 {}
T {SLEEP_H} 95 54 0 1 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=VDDL dir=inout}
L 4 -120 20 -100 20 {}
T {VDDL} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=VDD dir=inout}
L 4 -120 40 -100 40 {}
T {VDD} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=VSS dir=inout}
L 4 -120 60 -100 60 {}
T {VSS} -95 54 0 0 0.2 0.2 {}
T {@symname} -90 -105 0 0 0.3 0.3 {}
T {@name} -90 85 0 0 0.25 0.25 {}
