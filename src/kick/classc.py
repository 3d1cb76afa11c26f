import math
from typing import NamedTuple

from kick.errors import KickError
from kick.tank import (ANGLE, BELOW_ZERO, NOISE_FACTOR, NONNEGATIVE, POSITIVE, SIGNED, UNIT,
                       relation)

BOLTZMANN_J_PER_K = 1.380649e-23
SERIES_ANGLE_RAD = 1e-3                         # half angles below this use the series forms


# NEGATIVE CONDUCTANCE
@relation(gm_s=NONNEGATIVE, k=UNIT, gds_s=NONNEGATIVE)
def negative_conductance_s(gm_s, k, gds_s):
    """Differential negative conductance of the cross-coupled pair in siemens.

    g_neg = (k g_m - g_ds) / 2, the magnitude of the negative conductance
    across VP and VN, positive when the pair can oscillate. Each device
    draws g_m k v_opposite + g_ds v_own, and the drains move by ±v/2. The
    drain conductance takes back g_ds / 2. The gate-drain overlap enters
    only through k (coupling_factor); its current and that of C_c are
    reactive and add to the tank capacitance. g_m and g_ds are positive
    magnitudes at the bias point (PSP reports some operating-point values
    with other signs than BSIM).
    """
    return (k * gm_s - gds_s) / 2


@relation(gm_s=POSITIVE, k=UNIT, gds_s=NONNEGATIVE)
def negative_resistance_ohm(gm_s, k=1.0, gds_s=0.0):
    """Differential resistance of the pair in ohm, -1/g_neg = -2 / (k g_m - g_ds).

    About -2/g_m for direct coupling (k 1) and no drain conductance. It is
    positive when g_ds exceeds k g_m, and inf when they are equal.
    """
    conductance = negative_conductance_s(gm_s, k, gds_s)
    return math.inf if conductance == 0 else -1 / conductance


@relation(c_c_f=POSITIVE, c_gs_f=NONNEGATIVE, c_gd_f=NONNEGATIVE, c_gb_f=NONNEGATIVE,
          c_par_f=NONNEGATIVE, c_gate_gate_f=NONNEGATIVE)
def coupling_factor(c_c_f, c_gs_f, c_gd_f, c_gb_f, c_par_f, c_gate_gate_f=0.0):
    """Gate coupling factor k = v_gate / v_opposite_drain of the pair.

    k = (C_c - C_gd) / (C_c + C_gs + C_gd + C_gb + C_par + 2 C_gg'). The gate
    is coupled through C_c to the opposite drain, and its overlap C_gd to
    its own drain swings in antiphase, so it subtracts. TAIL and VSS are
    AC ground for the differential signal, so C_gs, C_gb and C_par go to
    ground. The gate-to-gate capacitance C_gg' sees twice the gate voltage
    and counts twice. R_B is left out (its pole lies far below the
    oscillation). Capacitances are positive magnitudes. k is negative when
    C_gd exceeds C_c, and such a pair cannot oscillate.
    """
    total = c_c_f + c_gs_f + c_gd_f + c_gb_f + c_par_f + 2 * c_gate_gate_f
    return (c_c_f - c_gd_f) / total


# AMPLITUDE
@relation(vdd_v=POSITIVE, vbias_v=NONNEGATIVE, vth_v=NONNEGATIVE, k=UNIT)
def amplitude_bound_v(vdd_v, vbias_v, vth_v, k):
    """Class-C amplitude bound (VDD - V_B + V_th) / (1 + k), per side, in volt.

    At the peak the drain falls to VDD - A while the gate rises to
    V_B + k A. The pair stays in saturation while the drain stays above the
    gate less V_th, which holds for A up to this bound. A is the per-side
    peak (half the differential peak). A result at or below zero means
    the pair is in triode at rest.
    """
    return (vdd_v - vbias_v + vth_v) / (1 + k)


@relation(vdd_v=POSITIVE, vbias_v=NONNEGATIVE, vth_v=NONNEGATIVE, k=UNIT,
          amplitude_per_side_v=NONNEGATIVE)
def saturation_margin_v(vdd_v, vbias_v, vth_v, k, amplitude_per_side_v):
    """Drain minus (gate less V_th) at the amplitude peak, in volt.

    (VDD - A) - (V_B + k A - V_th), positive when the pair stays in
    saturation and negative once A passes amplitude_bound_v.
    """
    return (vdd_v - amplitude_per_side_v) - (vbias_v + k * amplitude_per_side_v - vth_v)


@relation(i_pair_a=NONNEGATIVE, r_p_ohm=POSITIVE)
def classc_amplitude_v(i_pair_a, r_p_ohm):
    """Differential peak I R_p in volt of the pair in class-C (narrow pulses).

    Each device carries I/2 on average in narrow pulses, whose fundamental
    is twice the average, so the differential drive (i1 - i2)/2 has a
    fundamental of I. R_p is the differential tank resistance.
    """
    return i_pair_a * r_p_ohm


@relation(i_tail_a=NONNEGATIVE, r_p_ohm=POSITIVE)
def classb_amplitude_v(i_tail_a, r_p_ohm):
    """Differential peak (2/π) I R_p in volt with the tail current fully switched.

    The drain currents are square waves between 0 and I, so (i1 - i2)/2 is
    a square wave of ±I/2 with a fundamental of (2/π) I.
    """
    return 2 / math.pi * i_tail_a * r_p_ohm


# CONDUCTION ANGLE
@relation(conduction_angle_rad=ANGLE)
def pulse_fundamental_ratio(conduction_angle_rad):
    """Fundamental over average of a train of cosine pulses of full conduction angle Φ.

    For i = I_pk (cos ωt - cos α) / (1 - cos α) while |ωt| < α = Φ/2, the
    ratio is (α - sin α cos α) / (sin α - α cos α). It is 2 for narrow
    pulses, π/2 for half-cosine pulses (Φ = π) and 1 for Φ = 2π.
    """
    alpha = conduction_angle_rad / 2
    if alpha < SERIES_ANGLE_RAD:
        return 2 * (1 - alpha ** 2 / 5) / (1 - alpha ** 2 / 10)
    return (alpha - math.sin(alpha) * math.cos(alpha)) / (math.sin(alpha) - alpha * math.cos(alpha))


@relation(i_pair_a=NONNEGATIVE, r_p_ohm=POSITIVE, conduction_angle_rad=ANGLE)
def pulse_amplitude_v(i_pair_a, r_p_ohm, conduction_angle_rad):
    """Differential peak in volt for cosine pulses of full conduction angle Φ.

    (ratio / 2) I R_p with ratio = pulse_fundamental_ratio(Φ), each device
    carrying I/2 on average. It tends to classc_amplitude_v for narrow
    pulses and gives (π/4) I R_p at Φ = π. The square-wave form of
    classb_amplitude_v is not a cosine pulse and is not a case of it.
    """
    return pulse_fundamental_ratio(conduction_angle_rad) / 2 * i_pair_a * r_p_ohm


@relation(i_average_a=NONNEGATIVE, conduction_angle_rad=ANGLE)
def peak_pulse_current_a(i_average_a, conduction_angle_rad):
    """Peak in ampere of a cosine-pulse train of the given average and full angle Φ.

    I_pk = I_avg π (1 - cos α) / (sin α - α cos α) with α = Φ/2, about
    3 π I_avg / Φ for narrow pulses. For one device of the pair the
    average is half the pair's current I.
    """
    alpha = conduction_angle_rad / 2
    if alpha < SERIES_ANGLE_RAD:
        return i_average_a * 3 * math.pi / (2 * alpha) * (1 + alpha ** 2 / 60)
    return (i_average_a * math.pi * (1 - math.cos(alpha))
            / (math.sin(alpha) - alpha * math.cos(alpha)))


@relation(vbias_v=NONNEGATIVE, vth_v=NONNEGATIVE, k=UNIT, amplitude_per_side_v=NONNEGATIVE,
          v_tail_v=NONNEGATIVE)
def conduction_angle_rad(vbias_v, vth_v, k, amplitude_per_side_v, v_tail_v=0.0):
    """Full conduction angle in radian of one device whose gate swings V_B + k A cos ωt.

    The device conducts while the gate stands more than V_th above the
    tail node, which C_T holds steady: cos α = (V_th + V_tail - V_B) / (k A),
    Φ = 2 α. It is 0 when the gate never reaches that level and 2π when it
    never falls below it. A is the per-side peak of the opposite drain.
    """
    overdrive = vbias_v - v_tail_v - vth_v
    swing = k * amplitude_per_side_v
    if swing == 0:
        return 2 * math.pi if overdrive > 0 else 0.0
    ratio = -overdrive / swing
    if ratio >= 1:
        return 0.0
    if ratio <= -1:
        return 2 * math.pi
    return 2 * math.acos(ratio)


# CLASS-C BALANCE
@relation(vref_v=NONNEGATIVE, k=UNIT, amplitude_per_side_v=NONNEGATIVE, vgs_peak_v=NONNEGATIVE,
          vdsat_tail_v=NONNEGATIVE)
def classc_balance_v(vref_v, k, amplitude_per_side_v, vgs_peak_v, vdsat_tail_v):
    """Gate drive margin VREF + k A - (V_GS,peak + V_DS,sat,tail) in volt.

    The gate peaks at VREF + k A, A the per-side peak of the opposite drain
    (half the differential peak). It must stand above the V_GS that the
    peak pulse current needs on top of the tail's saturation voltage.
    Positive means the gates reach high enough to pass the tail current.
    """
    return vref_v + k * amplitude_per_side_v - (vgs_peak_v + vdsat_tail_v)


# START-UP
@relation(gneg_s=SIGNED, r_p_ohm=POSITIVE)
def startup_loop_gain(gneg_s, r_p_ohm):
    """Small-signal loop gain g_neg R_p, both differential.

    Equal to g_m k R_p / 2 with g_ds = 0. It must exceed 1 to start.
    """
    return gneg_s * r_p_ohm


@relation(gneg_s=SIGNED, r_p_ohm=POSITIVE, c_diff_f=POSITIVE)
def growth_time_constant_s(gneg_s, r_p_ohm, c_diff_f):
    """Envelope time constant τ in second, the envelope growing as exp(t/τ).

    1/τ = (g_neg - 1/R_p) / (2 C_diff), with g_neg, R_p and C_diff all
    differential (C_diff across VP and VN, half the per-side capacitance).
    The 2 is that of the second-order tank, whose roots have a real part
    of -G/(2C). τ is negative when the envelope decays and inf at balance.
    """
    excess = gneg_s - 1 / r_p_ohm
    return math.inf if excess == 0 else 2 * c_diff_f / excess


@relation(tau_s=POSITIVE, v_start_v=POSITIVE, v_end_v=POSITIVE)
def startup_time_s(tau_s, v_start_v, v_end_v):
    """Time τ ln(v_end / v_start) in second for the envelope to grow from v_start to v_end."""
    if v_end_v < v_start_v:
        raise KickError("relation startup_time_s", "v_end_v",
                        f"{v_end_v!r} lies below v_start_v {v_start_v!r}")
    return tau_s * math.log(v_end_v / v_start_v)


# DEVICE STRESS
class DeviceStress(NamedTuple):
    gate_drain_v: float
    drain_bulk_v: float
    largest_v: float
    largest: str                                # "gate-drain" or "drain-bulk"


@relation(vdd_v=POSITIVE, vbias_v=NONNEGATIVE, amplitude_per_side_v=NONNEGATIVE, k=UNIT)
def device_stress_v(vdd_v, vbias_v, amplitude_per_side_v, k):
    """Largest terminal voltages of a pair device in volt.

    The drain peaks at VDD + A while its gate sits at V_B - k A, so
    V_DG = VDD - V_B + A (1 + k). The drain-bulk voltage is VDD + A with
    the bulk on VSS. A is the per-side peak. A tie is reported as
    drain-bulk.
    """
    gate_drain = vdd_v - vbias_v + amplitude_per_side_v * (1 + k)
    drain_bulk = vdd_v + amplitude_per_side_v
    if gate_drain > drain_bulk:
        return DeviceStress(gate_drain, drain_bulk, gate_drain, "gate-drain")
    return DeviceStress(gate_drain, drain_bulk, drain_bulk, "drain-bulk")


# FIGURES OF MERIT
@relation(pn_dbc_hz=BELOW_ZERO, f0_hz=POSITIVE, offset_hz=POSITIVE, power_w=POSITIVE)
def fom(pn_dbc_hz, f0_hz, offset_hz, power_w):
    """FoM = L(Δf) - 20 log(f0/Δf) + 10 log(P_DC / 1 mW) in dBc/Hz.

    "A Low-Power Class-C Voltage-Controlled Oscillator with Robust Start-Up
    and Compact High-Q Capacitor Array", Section IV, Eq. 2. More negative
    is better.
    """
    return pn_dbc_hz - 20 * math.log10(f0_hz / offset_hz) + 10 * math.log10(power_w / 1e-3)


@relation(fom_dbc_hz=SIGNED, tuning_pct=POSITIVE)
def fom_t(fom_dbc_hz, tuning_pct):
    """FoM_T = FoM - 20 log(FTR / 10 %) in dBc/Hz (same paper, Table I)."""
    return fom_dbc_hz - 20 * math.log10(tuning_pct / 10)


@relation(fom_dbc_hz=SIGNED, area_mm2=POSITIVE)
def fom_a(fom_dbc_hz, area_mm2):
    """FoM_A = FoM + 10 log(area / mm²) in dBc/Hz (same paper, Table I)."""
    return fom_dbc_hz + 10 * math.log10(area_mm2)


# PHASE NOISE
@relation(amplitude_diff_v=NONNEGATIVE, r_p_ohm=POSITIVE)
def tank_signal_power_w(amplitude_diff_v, r_p_ohm):
    """Power A² / (2 R_p) in watt that the tank dissipates at a differential peak A."""
    return amplitude_diff_v ** 2 / (2 * r_p_ohm)


@relation(f0_hz=POSITIVE, offset_hz=POSITIVE, q_loaded=POSITIVE, p_signal_w=POSITIVE,
          noise_factor=NOISE_FACTOR, temp_k=POSITIVE, flicker_corner_hz=NONNEGATIVE)
def leeson_phase_noise_dbc_hz(f0_hz, offset_hz, q_loaded, p_signal_w, noise_factor, temp_k=300.15,
                              flicker_corner_hz=0.0):
    """Leeson's phase noise in dBc/Hz.

    10 log[(2 F k T / P_s) (1 + (f0 / (2 Q_L Δf))²) (1 + f_c / Δf)]
    (Leeson, "A Simple Model of Feedback Oscillator Noise Spectrum"). F is
    an empirical noise factor, so this is an estimate for the phase-noise
    study, not a prediction that a run checks.
    """
    floor = 2 * noise_factor * BOLTZMANN_J_PER_K * temp_k / p_signal_w
    resonator = 1 + (f0_hz / (2 * q_loaded * offset_hz)) ** 2
    return 10 * math.log10(floor * resonator * (1 + flicker_corner_hz / offset_hz))
