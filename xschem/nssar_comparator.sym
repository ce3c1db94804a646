v {xschem version=3.4.8RC file_version=1.2}
G {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -10 100 -10 {}
L 4 -100 110 100 110 {}
L 4 -100 -10 -100 110 {}
L 4 100 -10 100 110 {}
L 7 -120 10 -100 10 {}
B 5 -122.5 7.5 -117.5 12.5 {name=DACP dir=in}
T {DACP} -95 4 0 0 0.2 0.2 {}
L 7 -120 30 -100 30 {}
B 5 -122.5 27.5 -117.5 32.5 {name=DACN dir=in}
T {DACN} -95 24 0 0 0.2 0.2 {}
L 7 -120 50 -100 50 {}
B 5 -122.5 47.5 -117.5 52.5 {name=INTP dir=in}
T {INTP} -95 44 0 0 0.2 0.2 {}
L 7 -120 70 -100 70 {}
B 5 -122.5 67.5 -117.5 72.5 {name=INTN dir=in}
T {INTN} -95 64 0 0 0.2 0.2 {}
L 7 -120 90 -100 90 {}
B 5 -122.5 87.5 -117.5 92.5 {name=CLKC dir=in}
T {CLKC} -95 84 0 0 0.2 0.2 {}
L 7 100 10 120 10 {}
B 5 117.5 7.5 122.5 12.5 {name=OUT dir=out}
T {OUT} 95 4 0 1 0.2 0.2 {}
L 7 100 30 120 30 {}
B 5 117.5 27.5 122.5 32.5 {name=VDD dir=inout}
T {VDD} 95 24 0 1 0.2 0.2 {}
L 7 100 50 120 50 {}
B 5 117.5 47.5 122.5 52.5 {name=VSS dir=inout}
T {VSS} 95 44 0 1 0.2 0.2 {}
T {@symname} -60 115 0 0 0.25 0.25 {}
T {@name} -95 -30 0 0 0.25 0.25 {}
