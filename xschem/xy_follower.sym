v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -20 100 -20 100 100 -100 100 -100 -20 {}
L 7 -120 0 -100 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=T5 dir=in}
T {T5} -95 -6 0 0 0.2 0.2 {}
L 7 -120 20 -100 20 {}
B 5 -122.5 17.5 -117.5 22.5 {name=YG dir=in}
T {YG} -95 14 0 0 0.2 0.2 {}
L 7 100 0 120 0 {}
B 5 117.5 -2.5 122.5 2.5 {name=X dir=inout}
T {X} 95 -6 0 1 0.2 0.2 {}
L 7 100 20 120 20 {}
B 5 117.5 17.5 122.5 22.5 {name=Y dir=inout}
T {Y} 95 14 0 1 0.2 0.2 {}
L 7 100 40 120 40 {}
B 5 117.5 37.5 122.5 42.5 {name=VCM dir=in}
T {VCM} 95 34 0 1 0.2 0.2 {}
L 7 100 60 120 60 {}
B 5 117.5 57.5 122.5 62.5 {name=VDD dir=inout}
T {VDD} 95 54 0 1 0.2 0.2 {}
L 7 100 80 120 80 {}
B 5 117.5 77.5 122.5 82.5 {name=VSS dir=inout}
T {VSS} 95 74 0 1 0.2 0.2 {}
T {@symname} -100 105 0 0 0.3 0.3 {}
T {@name} -100 -45 0 0 0.3 0.3 {}
