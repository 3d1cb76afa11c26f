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
B 5 -142.5 -82.5 -137.5 -77.5 {name=VDD dir=inout}
B 5 -142.5 -42.5 -137.5 -37.5 {name=VDDA dir=inout}
B 5 -142.5 -2.5 -137.5 2.5 {name=VREF dir=in}
B 5 -142.5 37.5 -137.5 42.5 {name=PON dir=in}
B 5 137.5 -82.5 142.5 -77.5 {name=VDDT dir=inout}
B 5 137.5 -42.5 142.5 -37.5 {name=VSENSE dir=in}
B 5 137.5 77.5 142.5 82.5 {name=VSS dir=inout}
T {@symname} -40 -10 0 0 0.3 0.3 {}
T {@name} 100 -120 0 0 0.2 0.2 {}
T {VDD} -115 -86 0 0 0.15 0.15 {}
T {VDDA} -115 -46 0 0 0.15 0.15 {}
T {VREF} -115 -6 0 0 0.15 0.15 {}
T {PON} -115 34 0 0 0.15 0.15 {}
T {VDDT} 85 -86 0 0 0.15 0.15 {}
T {VSENSE} 85 -46 0 0 0.15 0.15 {}
T {VSS} 95 74 0 0 0.15 0.15 {}
