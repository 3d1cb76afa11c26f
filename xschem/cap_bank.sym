v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -140 120 -140 {}
L 4 -120 140 120 140 {}
L 4 -120 -140 -120 140 {}
L 4 120 -140 120 140 {}
L 4 120 -120 140 -120 {}
L 4 120 -80 140 -80 {}
L 4 -140 -120 -120 -120 {}
L 4 -140 -80 -120 -80 {}
L 4 -140 -40 -120 -40 {}
L 4 -140 0 -120 0 {}
L 4 -140 40 -120 40 {}
L 4 120 40 140 40 {}
L 4 120 80 140 80 {}
L 4 120 120 140 120 {}
B 5 137.5 -122.5 142.5 -117.5 {name=VP dir=inout}
B 5 137.5 -82.5 142.5 -77.5 {name=VN dir=inout}
B 5 -142.5 -122.5 -137.5 -117.5 {name=VTUNE dir=in}
B 5 -142.5 -82.5 -137.5 -77.5 {name=B0 dir=in}
B 5 -142.5 -42.5 -137.5 -37.5 {name=B1 dir=in}
B 5 -142.5 -2.5 -137.5 2.5 {name=B2 dir=in}
B 5 -142.5 37.5 -137.5 42.5 {name=B3 dir=in}
B 5 137.5 77.5 142.5 82.5 {name=VDDA dir=inout}
B 5 137.5 37.5 142.5 42.5 {name=VDD dir=inout}
B 5 137.5 117.5 142.5 122.5 {name=VSS dir=inout}
T {@symname} -50 -10 0 0 0.3 0.3 {}
T {@name} 100 -160 0 0 0.2 0.2 {}
T {VP} 95 -126 0 0 0.15 0.15 {}
T {VN} 95 -86 0 0 0.15 0.15 {}
T {VTUNE} -115 -126 0 0 0.15 0.15 {}
T {B0} -115 -86 0 0 0.15 0.15 {}
T {B1} -115 -46 0 0 0.15 0.15 {}
T {B2} -115 -6 0 0 0.15 0.15 {}
T {B3} -115 34 0 0 0.15 0.15 {}
T {VDDA} 80 74 0 0 0.15 0.15 {}
T {VDD} 90 34 0 0 0.15 0.15 {}
T {VSS} 90 114 0 0 0.15 0.15 {}
