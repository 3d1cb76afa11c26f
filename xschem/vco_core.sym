v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -100 120 -100 {}
L 4 -120 100 120 100 {}
L 4 -120 -100 -120 100 {}
L 4 120 -100 120 100 {}
L 4 -140 -80 -120 -80 {}
L 4 -140 -40 -120 -40 {}
L 4 -140 0 -120 0 {}
L 4 -140 40 -120 40 {}
L 4 120 -80 140 -80 {}
L 4 120 -40 140 -40 {}
L 4 120 80 140 80 {}
B 5 -142.5 -82.5 -137.5 -77.5 {name=VCBS dir=in}
B 5 -142.5 -42.5 -137.5 -37.5 {name=IBIAS dir=in}
B 5 -142.5 -2.5 -137.5 2.5 {name=ICTL dir=inout}
B 5 -142.5 37.5 -137.5 42.5 {name=TOFF dir=in}
B 5 137.5 -82.5 142.5 -77.5 {name=VP dir=inout}
B 5 137.5 -42.5 142.5 -37.5 {name=VN dir=inout}
B 5 137.5 77.5 142.5 82.5 {name=VSS dir=inout}
T {@symname} -40 -10 0 0 0.3 0.3 {}
T {@name} 100 -120 0 0 0.2 0.2 {}
T {VCBS} -115 -86 0 0 0.15 0.15 {}
T {IBIAS} -115 -46 0 0 0.15 0.15 {}
T {ICTL} -115 -6 0 0 0.15 0.15 {}
T {TOFF} -115 34 0 0 0.15 0.15 {}
T {VP} 95 -86 0 0 0.15 0.15 {}
T {VN} 95 -46 0 0 0.15 0.15 {}
T {VSS} 90 74 0 0 0.15 0.15 {}
