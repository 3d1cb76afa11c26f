* others, extracted by Magic
.subckt others A B VSS
X1 A B cap_cmim l=10u w=10u
X2 A B cap_cmim l=10u w=10u
X3 A B VSS rppd l=28u w=0.5u b=0
X4 A B VSS rppd l=28u w=0.5u b=0
X5 A B VSS inner
X6 A B VSS inner
M7 A B VSS VSS nmos_plain w=2u l=0.13u
M8 A B VSS VSS nmos_plain w=2u l=0.13u
Cw0 A VSS 2.1e-15
Cw1 A VSS 2.1e-15
R0 A B 10
Rfloat0 net_1 0 1e15
.ends others
