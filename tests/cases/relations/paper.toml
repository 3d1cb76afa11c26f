# "A Low-Power Class-C Voltage-Controlled Oscillator with Robust Start-Up and
# Compact High-Q Capacitor Array", Section IV and Table I (this work's column)

[[case]]
name = "paper_tuning_range"
relation = "tank.tuning_range_pct"
args = { f_low_hz = 19.3e9, f_high_hz = 22.0e9 }
expect = 13.1                                   # the paper rounds to 0.1 %
abs = 0.05

# Table I, this work. The test chains fom, fom_t and fom_a on this row.
[table_row]
f0_hz = 19.7e9
pn_dbc_hz = -106.33
offset_hz = 1e6
power_w = 3.8e-3
tuning_pct = 13.1
area_mm2 = 0.064
fom_dbc_hz = -186.4
fom_t_dbc_hz = -188.8
fom_a_dbc_hz = -198.3
tolerance_db = 0.1
