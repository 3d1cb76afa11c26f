# Calculations written out for each relation. Spiral geometry:
# n 3, w 8 um, s 2.1 um, d 150 um, so d_out 206.4 um, d_avg 178.2 um,
# fill 56.4/356.4 = 0.15825 and centre line 8 (sqrt 2 - 1) (3 x 158 + 6 x 10.1) um
# = 1771.5 um. Skin depth sqrt(0.011 x 3e-6 / (pi 5.2e9 mu0)) = 1.2679 um,
# t/2delta 1.1831, skin factor 1.1831 / (1 - exp(-1.1831)) = 1.7056.

# SPIRAL
[[case]]
name = "current_sheet_three_turns"             # mu0 9 178.2e-6 x 1.07/2 = 1.0782 nH; ln(2.29/0.15825) + 0.19 x 0.15825^2 = 2.6770
relation = "tank.spiral_inductance_current_sheet_h"
args = { turns = 3, width_m = 8e-6, spacing_m = 2.1e-6, inner_diameter_m = 150e-6 }
expect = 2.8864e-9
rel = 1e-3

[[case]]
name = "current_sheet_two_turns"               # d_avg 168.1 um, fill 0.10767: 0.45205 nH x 3.0595
relation = "tank.spiral_inductance_current_sheet_h"
args = { turns = 2, width_m = 8e-6, spacing_m = 2.1e-6, inner_diameter_m = 150e-6 }
expect = 1.3831e-9
rel = 1e-3

[[case]]
name = "wheeler_three_turns"                   # 2.25 mu0 9 178.2e-6 / (1 + 3.55 x 0.15825) = 4.5346 nH / 1.5618
relation = "tank.spiral_inductance_wheeler_h"
args = { turns = 3, width_m = 8e-6, spacing_m = 2.1e-6, inner_diameter_m = 150e-6 }
expect = 2.9035e-9
rel = 1e-3

[[case]]
name = "diameter_for_wheeler_three_turns"      # the case above backwards, to the PCell's 0.01 um grid
relation = "tank.spiral_inner_diameter_for_inductance_m"
args = { turns = 3, width_m = 8e-6, spacing_m = 2.1e-6, l_h = 2.9035e-9 }
expect = 150e-6
abs = 0.011e-6

[[case]]
name = "pcell_least_diameter_three_turns"      # ((fix(5.657 + 1.05) + fix(0.87)) 2 + 4.2 + 32) (1 + sqrt 2) = 51.35 x 2.41421 = 123.97, to 123.965
relation = "tank.inductor3_min_inner_diameter_m"
args = { turns = 3, width_m = 8e-6, spacing_m = 2.1e-6 }
expect = 123.965e-6
abs = 1e-12

[[case]]
name = "pcell_least_diameter_two_turns"        # (fix(7.071 + 1.05) + fix(0.87) + 0.02 + 10) 2 (1 + sqrt 2) + 0.01 = 19.01 x 4.82843 + 0.01 = 91.798, to 91.795
relation = "tank.inductor3_min_inner_diameter_m"
args = { turns = 2, width_m = 10e-6, spacing_m = 2.1e-6 }
expect = 91.795e-6
abs = 1e-12

[[case]]
name = "centre_line"
relation = "tank.spiral_length_m"
args = { turns = 3, width_m = 8e-6, spacing_m = 2.1e-6, inner_diameter_m = 150e-6 }
expect = 1771.5e-6
rel = 1e-3

[[case]]
name = "resistance_27c"                        # 1.7056 x 0.011 x 1771.5 / 8 = 4.154 ohm
relation = "tank.spiral_resistance_ohm"
args = { turns = 3, width_m = 8e-6, spacing_m = 2.1e-6, inner_diameter_m = 150e-6 }
expect = 4.154
rel = 1e-3

[[case]]
name = "resistance_125c"                       # 4.154 x (1 + 0.0038 x 98) = 5.701 ohm
relation = "tank.spiral_resistance_ohm"
args = { turns = 3, width_m = 8e-6, spacing_m = 2.1e-6, inner_diameter_m = 150e-6, temp_c = 125.0 }
expect = 5.701
rel = 1e-3

[[case]]
name = "resistance_minus_40c"                  # 4.154 x (1 - 0.0038 x 67) = 3.097 ohm
relation = "tank.spiral_resistance_ohm"
args = { turns = 3, width_m = 8e-6, spacing_m = 2.1e-6, inner_diameter_m = 150e-6, temp_c = -40.0 }
expect = 3.097
rel = 1e-3

[[case]]
name = "resistance_low_q"                      # 4.154 x 4/3 = 5.539 ohm
relation = "tank.spiral_resistance_ohm"
args = { turns = 3, width_m = 8e-6, spacing_m = 2.1e-6, inner_diameter_m = 150e-6, rscale = 1.3333333333333333 }
expect = 5.539
rel = 1e-3

[[case]]
name = "capacitance_to_substrate"              # 3.233e-6 x 1771.5e-6 x 8e-6 + 31.175e-12 x 3.3137 x 356.4e-6 = 45.8 + 36.8 fF
relation = "tank.spiral_capacitance_f"
args = { turns = 3, width_m = 8e-6, spacing_m = 2.1e-6, inner_diameter_m = 150e-6 }
expect = 82.64e-15
rel = 2e-3

[[case]]
name = "series_q_5g2"                          # 2 pi 5.2e9 x 2.9035e-9 / 4.154 = 94.86 / 4.154
relation = "tank.spiral_q"
args = { turns = 3, width_m = 8e-6, spacing_m = 2.1e-6, inner_diameter_m = 150e-6, f_hz = 5.2e9 }
expect = 22.835
rel = 1e-3

[[case]]
name = "spiral_rp_5g2"                         # 4.154 x (1 + 22.835^2) = 2170 ohm
relation = "tank.spiral_parallel_resistance_ohm"
args = { turns = 3, width_m = 8e-6, spacing_m = 2.1e-6, inner_diameter_m = 150e-6, f_hz = 5.2e9 }
expect = 2170.4
rel = 1e-3

[[case]]
name = "series_to_parallel"                    # omega L 10 ohm, R 1 ohm: 1 + 100
relation = "tank.series_to_parallel_ohm"
args = { omega_rad_s = 1e10, l_h = 1e-9, r_series_ohm = 1.0 }
expect = 101.0
rel = 1e-9

[[case]]
name = "series_to_parallel_lossless"
relation = "tank.series_to_parallel_ohm"
args = { omega_rad_s = 1e10, l_h = 1e-9, r_series_ohm = 0.0 }
expect = inf

# CAPACITOR ARRAY
[[case]]
name = "array_q_paper_form"                    # omega R C 0.01 in each branch: 1/Q = 0.02
relation = "tank.capacitor_array_q"
args = { omega_rad_s = 1e10, r_s_var_ohm = 10.0, c_var_f = 100e-15, r_s_sc_ohm = 5.0, c_sc_f = 200e-15 }
expect = 50.0
rel = 1e-9

[[case]]
name = "array_q_weighted"                      # (0.01 x 1/3) + (0.01 x 2/3) = 0.01
relation = "tank.capacitor_array_q"
args = { omega_rad_s = 1e10, r_s_var_ohm = 10.0, c_var_f = 100e-15, r_s_sc_ohm = 5.0, c_sc_f = 200e-15, weighted = true }
expect = 100.0
rel = 1e-9

[[case]]
name = "array_q_lossless_second_branch_paper"  # 1/Q = 0.01 + 0
relation = "tank.capacitor_array_q"
args = { omega_rad_s = 1e10, r_s_var_ohm = 10.0, c_var_f = 100e-15, r_s_sc_ohm = 0.0, c_sc_f = 100e-15 }
expect = 100.0
rel = 1e-9

[[case]]
name = "array_q_lossless_second_branch_weighted"  # 0.01 x 1/2
relation = "tank.capacitor_array_q"
args = { omega_rad_s = 1e10, r_s_var_ohm = 10.0, c_var_f = 100e-15, r_s_sc_ohm = 0.0, c_sc_f = 100e-15, weighted = true }
expect = 200.0
rel = 1e-9

[[case]]
name = "array_without_capacitance"
relation = "tank.capacitor_array_q"
args = { omega_rad_s = 1e10, r_s_var_ohm = 10.0, c_var_f = 0.0, r_s_sc_ohm = 5.0, c_sc_f = 0.0 }
raises = "c_var_f"

[[case]]
name = "branch_q"                              # 1 / (1e10 x 10 x 100e-15)
relation = "tank.branch_q"
args = { omega_rad_s = 1e10, r_series_ohm = 10.0, c_f = 100e-15 }
expect = 100.0
rel = 1e-9

[[case]]
name = "parallel_branches_exact"               # Im 1e-3/1.0001 + 1e-3 over Re 1e-5/1.0001
relation = "tank.parallel_branches_q"
args = { omega_rad_s = 1e10, branches = [[10.0, 100e-15], [0.0, 100e-15]] }
expect = 200.01
rel = 1e-9

[[case]]
name = "parallel_branches_without_capacitance"
relation = "tank.parallel_branches_q"
args = { omega_rad_s = 1e10, branches = [[10.0, 0.0]] }
raises = "branches"

[[case]]
name = "parallel_branches_garbled_pair"
relation = "tank.parallel_branches_q"
args = { omega_rad_s = 1e10, branches = [[10.0, 100e-15, 3.0]] }
raises = "branches[0]"

[[case]]
name = "capacitor_rp"                          # 30 / (1e10 x 100e-15)
relation = "tank.capacitor_parallel_resistance_ohm"
args = { omega_rad_s = 1e10, c_f = 100e-15, q = 30.0 }
expect = 30e3
rel = 1e-9

# RESISTANCES
[[case]]
name = "parallel_with_open"
relation = "tank.parallel_resistance_ohm"
args = { resistances = [1000.0, 1000.0, inf] }
expect = 500.0
rel = 1e-9

[[case]]
name = "parallel_with_short"
relation = "tank.parallel_resistance_ohm"
args = { resistances = [0.0, 10.0] }
expect = 0.0
abs = 0.0

[[case]]
name = "tank_rp"                               # bank 30 / (1e10 x 300e-15) = 10 kOhm; 2 k || 10 k || 10 k
relation = "tank.tank_parallel_resistance_ohm"
args = { r_p_inductor_ohm = 2000.0, q_c = 30.0, omega_rad_s = 1e10, c_f = 300e-15, r_load_ohm = 10e3 }
expect = 1428.57
rel = 1e-5

# RESONANCE AND TUNING
[[case]]
name = "resonance"                             # doc/vco_core.rst: 2.9 nH with 323 fF differential at 5.2 GHz
relation = "tank.resonance_hz"
args = { l_h = 2.9e-9, c_f = 323e-15 }
expect = 5.2002e9
rel = 1e-4

[[case]]
name = "capacitance_for_5g2"                   # 1 / ((2 pi 5.2e9)^2 x 2.9e-9) = 1 / 3.0958e12
relation = "tank.capacitance_for_f"
args = { l_h = 2.9e-9, f_hz = 5.2e9 }
expect = 323.02e-15
rel = 1e-4

[[case]]
name = "per_side"
relation = "tank.per_side_capacitance_f"
args = { c_diff_f = 323e-15 }
expect = 646e-15
rel = 1e-12

[[case]]
name = "differential"
relation = "tank.differential_capacitance_f"
args = { c_side_f = 646e-15 }
expect = 323e-15
rel = 1e-12

[[case]]
name = "tuning_range_equal_ends"
relation = "tank.tuning_range_pct"
args = { f_low_hz = 5e9, f_high_hz = 5e9 }
expect = 0.0
abs = 0.0

[[case]]
name = "tuning_range_ends_swapped"             # just past the limit: f_high 1 Hz below f_low
relation = "tank.tuning_range_pct"
args = { f_low_hz = 5e9, f_high_hz = 4999999999.0 }
raises = "f_high_hz"

[[case]]
name = "one_bit_step"                          # one step of the whole band: 100 (1 - 4.6/5.8) at both ends
relation = "tank.tuning_step_pct"
args = { f_low_hz = 4.6e9, f_high_hz = 5.8e9, bits = 1 }
expect = { bottom_pct = 20.6897, top_pct = 20.6897 }
rel = 1e-5

[[case]]
name = "step_ends_swapped"
relation = "tank.tuning_step_pct"
args = { f_low_hz = 5.8e9, f_high_hz = 4.6e9, bits = 4 }
raises = "f_high_hz"

# NEGATIVE CONDUCTANCE
[[case]]
name = "gneg_with_drain_conductance"           # (0.5 x 10 mS - 1 mS) / 2
relation = "classc.negative_conductance_s"
args = { gm_s = 10e-3, k = 0.5, gds_s = 1e-3 }
expect = 2e-3
rel = 1e-9

[[case]]
name = "gneg_lossy_pair"                       # (0.05 x 10 mS - 1 mS) / 2: the pair loads the tank
relation = "classc.negative_conductance_s"
args = { gm_s = 10e-3, k = 0.05, gds_s = 1e-3 }
expect = -0.25e-3
rel = 1e-9

[[case]]
name = "rneg_direct"                           # -2 / 10 mS
relation = "classc.negative_resistance_ohm"
args = { gm_s = 10e-3 }
expect = -200.0
rel = 1e-9

[[case]]
name = "rneg_coupled"                          # -2 / (0.5 x 10 mS - 1 mS)
relation = "classc.negative_resistance_ohm"
args = { gm_s = 10e-3, k = 0.5, gds_s = 1e-3 }
expect = -500.0
rel = 1e-9

[[case]]
name = "coupling_factor"                       # (152 - 10) / (152 + 17 + 10 + 2 + 17 + 2 x 5.5) = 142 / 209
relation = "classc.coupling_factor"
args = { c_c_f = 152e-15, c_gs_f = 17e-15, c_gd_f = 10e-15, c_gb_f = 2e-15, c_par_f = 17e-15, c_gate_gate_f = 5.5e-15 }
expect = 0.67943
rel = 1e-4

[[case]]
name = "coupling_factor_overlap_wins"          # (10 - 12) / (10 + 5 + 12): the gate follows its own drain
relation = "classc.coupling_factor"
args = { c_c_f = 10e-15, c_gs_f = 5e-15, c_gd_f = 12e-15, c_gb_f = 0.0, c_par_f = 0.0 }
expect = -0.074074
rel = 1e-4

# AMPLITUDE
[[case]]
name = "bound_classc"                          # (1.2 - 0.6 + 0.45) / 1.53
relation = "classc.amplitude_bound_v"
args = { vdd_v = 1.2, vbias_v = 0.6, vth_v = 0.45, k = 0.53 }
expect = 0.68627
rel = 1e-4

[[case]]
name = "bound_kick"                            # gates at VDD: V_th / (1 + k) = 0.45 / 1.53 per side
relation = "classc.amplitude_bound_v"
args = { vdd_v = 1.2, vbias_v = 1.2, vth_v = 0.45, k = 0.53 }
expect = 0.29412
rel = 1e-4

[[case]]
name = "saturated_just_below_bound"            # 1.05 - 1.53 x 0.68
relation = "classc.saturation_margin_v"
args = { vdd_v = 1.2, vbias_v = 0.6, vth_v = 0.45, k = 0.53, amplitude_per_side_v = 0.68 }
expect = 0.0096
abs = 1e-9
above = 0.0

[[case]]
name = "triode_just_past_bound"                # 1.05 - 1.53 x 0.69
relation = "classc.saturation_margin_v"
args = { vdd_v = 1.2, vbias_v = 0.6, vth_v = 0.45, k = 0.53, amplitude_per_side_v = 0.69 }
expect = -0.0057
abs = 1e-9
below = 0.0

[[case]]
name = "classc_amplitude"                      # 2 mA x 500 ohm
relation = "classc.classc_amplitude_v"
args = { i_pair_a = 2e-3, r_p_ohm = 500.0 }
expect = 1.0
rel = 1e-9

[[case]]
name = "classb_amplitude"                      # 2/pi x 2 mA x 500 ohm
relation = "classc.classb_amplitude_v"
args = { i_tail_a = 2e-3, r_p_ohm = 500.0 }
expect = 0.63662
rel = 1e-5

# CONDUCTION ANGLE
[[case]]
name = "fundamental_half_cosine"               # pi/2
relation = "classc.pulse_fundamental_ratio"
args = { conduction_angle_rad = 3.141592653589793 }
expect = 1.5707963
rel = 1e-7

[[case]]
name = "fundamental_full_cosine"
relation = "classc.pulse_fundamental_ratio"
args = { conduction_angle_rad = 6.283185307179586 }
expect = 1.0
rel = 1e-9

[[case]]
name = "fundamental_narrow"                    # 2 (1 - a^2/5) / (1 - a^2/10), a = 5e-5
relation = "classc.pulse_fundamental_ratio"
args = { conduction_angle_rad = 1e-4 }
expect = 2.0
rel = 1e-8

[[case]]
name = "fundamental_quarter"                   # a = pi/4: (0.78540 - 0.5) / (0.70711 - 0.55536)
relation = "classc.pulse_fundamental_ratio"
args = { conduction_angle_rad = 1.5707963267948966 }
expect = 1.88076
rel = 1e-5

[[case]]
name = "pulse_amplitude_half_cosine"           # (pi/4) x 2 mA x 500 ohm
relation = "classc.pulse_amplitude_v"
args = { i_pair_a = 2e-3, r_p_ohm = 500.0, conduction_angle_rad = 3.141592653589793 }
expect = 0.785398
rel = 1e-6

[[case]]
name = "peak_half_cosine"                      # half-wave: pi I_avg
relation = "classc.peak_pulse_current_a"
args = { i_average_a = 1e-3, conduction_angle_rad = 3.141592653589793 }
expect = 3.14159e-3
rel = 1e-5

[[case]]
name = "peak_full_cosine"                      # I_pk (1 + cos)/2 has average I_pk/2
relation = "classc.peak_pulse_current_a"
args = { i_average_a = 1e-3, conduction_angle_rad = 6.283185307179586 }
expect = 2e-3
rel = 1e-9

[[case]]
name = "peak_quarter"                          # pi (1 - 0.70711) / (0.70711 - 0.78540 x 0.70711)
relation = "classc.peak_pulse_current_a"
args = { i_average_a = 1e-3, conduction_angle_rad = 1.5707963267948966 }
expect = 6.0637e-3
rel = 1e-4

[[case]]
name = "peak_zero_angle"
relation = "classc.peak_pulse_current_a"
args = { i_average_a = 1e-3, conduction_angle_rad = 0.0 }
raises = "conduction_angle_rad"

[[case]]
name = "angle_sixty_degrees"                   # cos a = (0.5 + 0.2 - 0.6) / (0.5 x 0.4) = 0.5
relation = "classc.conduction_angle_rad"
args = { vbias_v = 0.6, vth_v = 0.5, k = 0.5, amplitude_per_side_v = 0.4, v_tail_v = 0.2 }
expect = 2.0943951
rel = 1e-7

[[case]]
name = "angle_just_conducting"                 # cos a = 0.199 / 0.2 = 0.995
relation = "classc.conduction_angle_rad"
args = { vbias_v = 0.6, vth_v = 0.5, k = 0.5, amplitude_per_side_v = 0.4, v_tail_v = 0.299 }
expect = 0.200083
rel = 1e-5

[[case]]
name = "angle_never_conducting"                # cos a = 0.201 / 0.2 > 1
relation = "classc.conduction_angle_rad"
args = { vbias_v = 0.6, vth_v = 0.5, k = 0.5, amplitude_per_side_v = 0.4, v_tail_v = 0.301 }
expect = 0.0
abs = 0.0

[[case]]
name = "angle_just_below_full"                 # cos a = -0.199 / 0.2
relation = "classc.conduction_angle_rad"
args = { vbias_v = 0.9, vth_v = 0.5, k = 0.5, amplitude_per_side_v = 0.4, v_tail_v = 0.201 }
below = 6.283185307179586
above = 6.0

[[case]]
name = "angle_always_conducting"               # cos a = -0.201 / 0.2 < -1
relation = "classc.conduction_angle_rad"
args = { vbias_v = 0.9, vth_v = 0.5, k = 0.5, amplitude_per_side_v = 0.4, v_tail_v = 0.199 }
expect = 6.283185307179586
rel = 1e-12

# BALANCE
[[case]]
name = "balance_just_passing"                  # 0.60 + 0.53 x 0.475 - (0.70 + 0.15) = 0.00175
relation = "classc.classc_balance_v"
args = { vref_v = 0.60, k = 0.53, amplitude_per_side_v = 0.475, vgs_peak_v = 0.70, vdsat_tail_v = 0.15 }
expect = 0.00175
abs = 1e-9
above = 0.0

[[case]]
name = "balance_just_failing"                  # 0.85175 - (0.71 + 0.15)
relation = "classc.classc_balance_v"
args = { vref_v = 0.60, k = 0.53, amplitude_per_side_v = 0.475, vgs_peak_v = 0.71, vdsat_tail_v = 0.15 }
expect = -0.00825
abs = 1e-9
below = 0.0

# START-UP
[[case]]
name = "loop_gain_from_gm"                     # g_m k R_p / 2 = 10 mS x 0.5 x 1 kOhm / 2
relation = "classc.startup_loop_gain"
args = { gneg_s = 2.5e-3, r_p_ohm = 1e3 }
expect = 2.5
rel = 1e-9

[[case]]
name = "growth"                                # 2 x 323 fF / (3 mS - 1 mS)
relation = "classc.growth_time_constant_s"
args = { gneg_s = 3e-3, r_p_ohm = 1e3, c_diff_f = 323e-15 }
expect = 0.323e-9
rel = 1e-9

[[case]]
name = "passive_tank_decay"                    # -2 R_p C_diff = -2 x 1 kOhm x 323 fF
relation = "classc.growth_time_constant_s"
args = { gneg_s = 0.0, r_p_ohm = 1e3, c_diff_f = 323e-15 }
expect = -0.646e-9
rel = 1e-9

[[case]]
name = "startup_time"                          # 0.323 ns x ln(0.4 / 1e-6) = 0.323 ns x 12.899
relation = "classc.startup_time_s"
args = { tau_s = 0.323e-9, v_start_v = 1e-6, v_end_v = 0.4 }
expect = 4.1664e-9
rel = 1e-4

[[case]]
name = "startup_time_decaying"                 # just past the limit: tau below zero never grows
relation = "classc.startup_time_s"
args = { tau_s = -1e-12, v_start_v = 1e-6, v_end_v = 0.4 }
raises = "tau_s"

[[case]]
name = "startup_time_shrinking"
relation = "classc.startup_time_s"
args = { tau_s = 0.323e-9, v_start_v = 0.4, v_end_v = 0.399 }
raises = "v_end_v"

# STRESS, THE OTHER ORDER
[[case]]
name = "stress_gate_drain_largest"             # 1.2 - 0.2 + 0.5 x 1.6 = 1.8 against 1.2 + 0.5 = 1.7
relation = "classc.device_stress_v"
args = { vdd_v = 1.2, vbias_v = 0.2, amplitude_per_side_v = 0.5, k = 0.6 }
expect = { gate_drain_v = 1.8, drain_bulk_v = 1.7, largest_v = 1.8, largest = "gate-drain" }
abs = 1e-9

[[case]]
name = "stress_drain_bulk_largest"             # 1.2 - 0.4 + 0.5 x 1.6 = 1.6 against 1.7
relation = "classc.device_stress_v"
args = { vdd_v = 1.2, vbias_v = 0.4, amplitude_per_side_v = 0.5, k = 0.6 }
expect = { gate_drain_v = 1.6, drain_bulk_v = 1.7, largest_v = 1.7, largest = "drain-bulk" }
abs = 1e-9

# FIGURES OF MERIT AND PHASE NOISE
[[case]]
name = "fom_round_numbers"                     # -120 - 20 log(5000) + 10 log(2) = -120 - 73.979 + 3.010
relation = "classc.fom"
args = { pn_dbc_hz = -120.0, f0_hz = 5e9, offset_hz = 1e6, power_w = 2e-3 }
expect = -190.969
abs = 1e-3

[[case]]
name = "fom_t_twenty_percent"                  # -190 - 20 log 2
relation = "classc.fom_t"
args = { fom_dbc_hz = -190.0, tuning_pct = 20.0 }
expect = -196.0206
abs = 1e-4

[[case]]
name = "fom_a_tenth_mm2"                       # -190 + 10 log 0.1
relation = "classc.fom_a"
args = { fom_dbc_hz = -190.0, area_mm2 = 0.1 }
expect = -200.0
abs = 1e-9

[[case]]
name = "signal_power"                          # 1 V^2 / (2 x 500 ohm)
relation = "classc.tank_signal_power_w"
args = { amplitude_diff_v = 1.0, r_p_ohm = 500.0 }
expect = 1e-3
rel = 1e-12

[[case]]
name = "leeson"                                # 2 x 2 x 1.380649e-23 x 300 / 1 mW x (1 + 260^2) = 1.1200e-12
relation = "classc.leeson_phase_noise_dbc_hz"
args = { f0_hz = 5.2e9, offset_hz = 1e6, q_loaded = 10.0, p_signal_w = 1e-3, noise_factor = 2.0, temp_k = 300.0 }
expect = -119.508
abs = 1e-3

[[case]]
name = "leeson_flicker"                        # corner at the offset doubles the noise: + 3.0103 dB
relation = "classc.leeson_phase_noise_dbc_hz"
args = { f0_hz = 5.2e9, offset_hz = 1e6, q_loaded = 10.0, p_signal_w = 1e-3, noise_factor = 2.0, temp_k = 300.0, flicker_corner_hz = 1e6 }
expect = -116.4975
abs = 1e-3
