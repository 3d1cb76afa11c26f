[table_row]
f0_hz = 19.7e9
pn_dbc_hz = "-106.33 dBc/Hz"
offset_hz = 1e6
power_w = 3.8e-3
tuning_pct = 13.1
area_mm2 = 0.064
fom_dbc_hz = -186.4
fom_t_dbc_hz = -188.8
fom_a_dbc_hz = -198.3
tolerance_db = 0.1
