v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname nl=@nl nb=@nb"
template="name=x1 nl=6 nb=1"
}
V {}
S {}
E {}
L 4 -60 -10 60 -10 {}
L 4 -60 140 60 140 {}
L 4 -60 -10 -60 140 {}
L 4 60 -10 60 140 {}
B 5 -82.5 7.5 -77.5 12.5 {name=VP dir=inout}
L 4 -80 10 -60 10 {}
T {VP} -55 4 0 0 0.15 0.15 {}
B 5 77.5 27.5 82.5 32.5 {name=VN dir=inout}
L 4 80 30 60 30 {}
T {VN} 55 24 0 1 0.15 0.15 {}
B 5 -82.5 47.5 -77.5 52.5 {name=VCM dir=in}
L 4 -80 50 -60 50 {}
T {VCM} -55 44 0 0 0.15 0.15 {}
B 5 77.5 67.5 82.5 72.5 {name=IB dir=in}
L 4 80 70 60 70 {}
T {IB} 55 64 0 1 0.15 0.15 {}
B 5 -82.5 87.5 -77.5 92.5 {name=VDD dir=inout}
L 4 -80 90 -60 90 {}
T {VDD} -55 84 0 0 0.15 0.15 {}
B 5 77.5 107.5 82.5 112.5 {name=VSS dir=inout}
L 4 80 110 60 110 {}
T {VSS} 55 104 0 1 0.15 0.15 {}
T {@symname} -40 145 0 0 0.2 0.2 {}
T {@name} -40 -30 0 0 0.2 0.2 {}
T {nl=@nl nb=@nb} -40 165 0 0 0.15 0.15 {}
