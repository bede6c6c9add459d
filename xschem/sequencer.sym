v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -100 100 120 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=CLK dir=in}
L 4 -120 -80 -100 -80 {}
T {CLK} -95 -86 0 0 0.2 0.2 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=RST_N dir=in}
L 4 -120 -60 -100 -60 {}
T {RST_N} -95 -66 0 0 0.2 0.2 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=EN dir=in}
L 4 -120 -40 -100 -40 {}
T {EN} -95 -46 0 0 0.2 0.2 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=RANGE dir=in}
L 4 -120 -20 -100 -20 {}
T {RANGE} -95 -26 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=CODE3 dir=in}
L 4 -120 0 -100 0 {}
T {CODE3} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=CODE2 dir=in}
L 4 -120 20 -100 20 {}
T {CODE2} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=CODE1 dir=in}
L 4 -120 40 -100 40 {}
T {CODE1} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=CODE0 dir=in}
L 4 -120 60 -100 60 {}
T {CODE0} -95 54 0 0 0.2 0.2 {}
B 5 117.5 -82.5 122.5 -77.5 {name=PARK dir=out}
L 4 120 -80 100 -80 {}
T {PARK} 95 -86 0 1 0.2 0.2 {}
B 5 117.5 -62.5 122.5 -57.5 {name=BIAS_ON dir=out}
L 4 120 -60 100 -60 {}
T {BIAS_ON} 95 -66 0 1 0.2 0.2 {}
B 5 117.5 -42.5 122.5 -37.5 {name=READY dir=out}
L 4 120 -40 100 -40 {}
T {READY} 95 -46 0 1 0.2 0.2 {}
B 5 117.5 -22.5 122.5 -17.5 {name=RANGE_Q dir=out}
L 4 120 -20 100 -20 {}
T {RANGE_Q} 95 -26 0 1 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=CODE_Q3 dir=out}
L 4 120 0 100 0 {}
T {CODE_Q3} 95 -6 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=CODE_Q2 dir=out}
L 4 120 20 100 20 {}
T {CODE_Q2} 95 14 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=CODE_Q1 dir=out}
L 4 120 40 100 40 {}
T {CODE_Q1} 95 34 0 1 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=CODE_Q0 dir=out}
L 4 120 60 100 60 {}
T {CODE_Q0} 95 54 0 1 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=VDDL dir=inout}
L 4 -120 80 -100 80 {}
T {VDDL} -95 74 0 0 0.2 0.2 {}
B 5 -122.5 97.5 -117.5 102.5 {name=VSS dir=inout}
L 4 -120 100 -100 100 {}
T {VSS} -95 94 0 0 0.2 0.2 {}
T {@symname} -90 -125 0 0 0.3 0.3 {}
T {@name} -90 125 0 0 0.25 0.25 {}
