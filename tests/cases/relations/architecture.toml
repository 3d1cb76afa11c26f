# Figures stated in the project's architecture (sections Core, Tuning and
# Budgets), its design review (R1, R3, R10, R14) and doc/vco_core.rst

# SPIRAL
[[case]]
name = "three_turn_spiral_inductance"           # 3 turns, 8 um, 2.1 um, 150 um: about 2.9 nH
relation = "tank.spiral_inductance_wheeler_h"
args = { turns = 3, width_m = 8e-6, spacing_m = 2.1e-6, inner_diameter_m = 150e-6 }
expect = 2.9e-9
rel = 0.01

[[case]]
name = "two_turn_spiral_inductance"            # design review R1: 1.38 nH
relation = "tank.spiral_inductance_wheeler_h"
args = { turns = 2, width_m = 8e-6, spacing_m = 2.1e-6, inner_diameter_m = 150e-6 }
expect = 1.38e-9
rel = 0.005

[[case]]
name = "three_turn_spiral_outer_diameter"       # 206 um
relation = "tank.spiral_outer_diameter_m"
args = { turns = 3, width_m = 8e-6, spacing_m = 2.1e-6, inner_diameter_m = 150e-6 }
expect = 206e-6
abs = 0.5e-6

[[case]]
name = "spiral_rp_ss_hot_lowest_code_low_q"    # about 850 ohm at 4.4 GHz, 125 C, R up by a third
relation = "tank.spiral_parallel_resistance_ohm"
args = { turns = 3, width_m = 8e-6, spacing_m = 2.1e-6, inner_diameter_m = 150e-6, f_hz = 4.4e9, temp_c = 125.0, rscale = 1.3333333333333333 }
expect = 850.0
rel = 0.02

# TUNING
[[case]]
name = "bank_step_bottom_and_top"              # 16 codes, 15 equal steps: 1.24 % and 1.91 %
relation = "tank.tuning_step_pct"
args = { f_low_hz = 4.6e9, f_high_hz = 5.8e9, bits = 4 }
expect = { bottom_pct = 1.24, top_pct = 1.91 }
abs = 0.005

# CORE
[[case]]
name = "core_negative_conductance"             # doc/vco_core.rst: 12.2 mS, 0.71 mS, k 0.53 give 2.87 mS
relation = "classc.negative_conductance_s"
args = { gm_s = 12.2e-3, k = 0.53, gds_s = 0.71e-3 }
expect = 2.87e-3
rel = 0.005

[[case]]
name = "core_loop_gain"                        # doc/vco_core.rst: 2.87 mS with R_p 2.2 kOhm gives 6.3
relation = "classc.startup_loop_gain"
args = { gneg_s = 2.87e-3, r_p_ohm = 2.2e3 }
expect = 6.3
abs = 0.05

# STRESS
[[case]]
name = "stress_ff_cold_regulated"              # 1.32 V, A 0.475 V per side, VREF 0.60 V, k 0.53: 1.45 V gate-drain
relation = "classc.device_stress_v"
args = { vdd_v = 1.32, vbias_v = 0.60, amplitude_per_side_v = 0.475, k = 0.53 }
expect = { gate_drain_v = 1.45, drain_bulk_v = 1.795, largest_v = 1.795, largest = "drain-bulk" }
abs = 0.005

[[case]]
name = "drain_bulk_at_specified_swing"         # VDD + A at least 1.72 V with 0.8 V differential at 1.32 V
relation = "classc.device_stress_v"
args = { vdd_v = 1.32, vbias_v = 0.60, amplitude_per_side_v = 0.40, k = 0.53 }
expect = { drain_bulk_v = 1.72, largest = "drain-bulk" }
abs = 1e-9

[[case]]
name = "gate_drain_k_053_within_soa"           # review R3: k at most 0.54 with VREF 0.45 V holds 1.6 V
relation = "classc.device_stress_v"
args = { vdd_v = 1.32, vbias_v = 0.45, amplitude_per_side_v = 0.475, k = 0.53 }
below = { gate_drain_v = 1.6 }

[[case]]
name = "gate_drain_k_055_past_soa"
relation = "classc.device_stress_v"
args = { vdd_v = 1.32, vbias_v = 0.45, amplitude_per_side_v = 0.475, k = 0.55 }
above = { gate_drain_v = 1.6 }

# Per-side capacitance of the band. The design review (R10) states 502 to
# 798 fF per side for 4.6 to 5.8 GHz. With 2.9 nH the calculation gives
# 519 to 826 fF per side (260 to 413 fF differential); 502 to 798 fF is
# the per-side figure for 3.0 nH.
[band]
l_h = 2.9e-9
f_low_hz = 4.6e9
f_high_hz = 5.8e9
c_side_low_f = 798e-15                          # at f_low, stated
c_side_high_f = 502e-15                         # at f_high, stated
c_side_centre_f = 640e-15                       # at 5.2 GHz, stated "about 640 fF per side"
f_centre_hz = 5.2e9
rel = 0.01
