import functools
import inspect
import math
import numbers
from dataclasses import dataclass
from typing import NamedTuple

from kick.errors import KickError

MU0 = 4e-7 * math.pi
OCTAGON_SIDE = math.sqrt(2) - 1                 # side over flat-to-flat width

# TOPMETAL2, AS MODELS/INDUCTOR3.LIB
TM2_SHEET_OHM = 0.011
TM2_THICKNESS_M = 3e-6
TM2_TC1_PER_K = 3.8e-3
TNOM_C = 27.0
SKIN_HZ = 5.2e9                                 # the model fixes its skin factor here
AREA_F_PER_M2 = 3.233e-6
FRINGE_F_PER_M = 31.175e-12

# MOHAN ET AL., OCTAGON
WHEELER_K1 = 2.25
WHEELER_K2 = 3.55
SHEET_C1, SHEET_C2, SHEET_C3, SHEET_C4 = 1.07, 2.29, 0.0, 0.19


# ARGUMENT RULES
@dataclass(frozen=True)
class Rule:
    what: str
    low: float = -math.inf
    high: float = math.inf
    low_included: bool = True
    high_included: bool = True
    infinite: bool = False


SIGNED = Rule("finite")
POSITIVE = Rule("above zero", low=0.0, low_included=False)
NONNEGATIVE = Rule("zero or above", low=0.0)
OPEN = Rule("zero or above (inf for an open)", low=0.0, infinite=True)
UNIT = Rule("between 0 and 1", low=0.0, high=1.0)
ANGLE = Rule("above 0 and at most 2 pi", low=0.0, high=2 * math.pi, low_included=False)
BELOW_ZERO = Rule("below zero", high=0.0, high_included=False)
CELSIUS = Rule("above absolute zero", low=-273.15, low_included=False)
NOISE_FACTOR = Rule("1 or above", low=1.0)
COUNT = "count"
FLAG = "flag"
BRANCHES = "branches"                           # (r_series_ohm, c_f) pairs


def check(source, field, value, rule):
    """One argument against its rule, as a float (an int for a count)."""
    if value is None:
        raise KickError(source, field, "missing")
    if rule == FLAG:
        if not isinstance(value, bool):
            raise KickError(source, field, f"not true or false: {value!r}")
        return value
    if rule == BRANCHES:
        return _branches(source, field, value)
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise KickError(source, field, f"not a number: {value!r}")
    if rule == COUNT:
        if not isinstance(value, numbers.Integral) or value < 1:
            raise KickError(source, field, f"not a whole number of 1 or more: {value!r}")
        return int(value)
    value = float(value)
    if math.isnan(value):
        raise KickError(source, field, "NaN")
    if math.isinf(value) and not (rule.infinite and value > 0):
        raise KickError(source, field, f"not finite: {value!r}")
    low_ok = value > rule.low or (rule.low_included and value == rule.low)
    high_ok = value < rule.high or (rule.high_included and value == rule.high)
    if not (low_ok and high_ok):
        raise KickError(source, field, f"{value!r} must be {rule.what}")
    return value


def _branches(source, field, value):
    if isinstance(value, (str, bytes)) or not hasattr(value, "__iter__"):
        raise KickError(source, field, f"not a sequence of (r_series_ohm, c_f) pairs: {value!r}")
    pairs = []
    for i, pair in enumerate(value):
        if isinstance(pair, (str, bytes)) or not hasattr(pair, "__len__") or len(pair) != 2:
            raise KickError(source, f"{field}[{i}]", f"not an (r_series_ohm, c_f) pair: {pair!r}")
        pairs.append((check(source, f"{field}[{i}].r_series_ohm", pair[0], NONNEGATIVE),
                      check(source, f"{field}[{i}].c_f", pair[1], NONNEGATIVE)))
    if not pairs:
        raise KickError(source, field, "no branch")
    return tuple(pairs)


def relation(**rules):
    """Check every argument of a relation by its rule before the relation runs.

    A bad, missing or None argument raises KickError with source
    "relation <name>" and the argument's name as the field. A rule on a
    *args parameter applies to each of its values.
    """
    def wrap(function):
        signature = inspect.signature(function)
        source = f"relation {function.__name__}"
        unruled = set(signature.parameters) - set(rules)
        if unruled:
            raise TypeError(f"{function.__name__}: no rule for {sorted(unruled)}")
        varargs = [name for name, parameter in signature.parameters.items()
                   if parameter.kind is inspect.Parameter.VAR_POSITIONAL]
        if varargs and len(signature.parameters) > 1:
            raise TypeError(f"{function.__name__}: *{varargs[0]} must be the only parameter")

        @functools.wraps(function)
        def checked(*args, **kwargs):
            try:
                bound = signature.bind(*args, **kwargs)
            except TypeError as error:
                raise KickError(source, _missing(signature, args, kwargs), str(error)) from None
            bound.apply_defaults()
            if varargs:
                name = varargs[0]
                return function(*(check(source, f"{name}[{i}]", value, rules[name])
                                  for i, value in enumerate(bound.arguments[name])))
            return function(**{name: check(source, name, value, rules[name])
                               for name, value in bound.arguments.items()})

        checked.rules = dict(rules)
        return checked
    return wrap


def _missing(signature, args, kwargs):
    try:
        partial = signature.bind_partial(*args, **kwargs)
    except TypeError:
        return "(arguments)"
    for name, parameter in signature.parameters.items():
        if (name not in partial.arguments and parameter.default is inspect.Parameter.empty
                and parameter.kind not in (parameter.VAR_POSITIONAL, parameter.VAR_KEYWORD)):
            return name
    return "(arguments)"


# SPIRAL GEOMETRY
GEOMETRY = dict(turns=COUNT, width_m=POSITIVE, spacing_m=NONNEGATIVE, inner_diameter_m=POSITIVE)


@relation(**GEOMETRY)
def spiral_outer_diameter_m(turns, width_m, spacing_m, inner_diameter_m):
    """Outer diameter flat to flat, d + 2 n w + 2 (n - 1) s, in metres.

    d is the inner diameter flat to flat, as the kit's inductor3 PCell and
    models/inductor3.lib take it.
    """
    return inner_diameter_m + 2 * turns * width_m + 2 * (turns - 1) * spacing_m


@relation(**GEOMETRY)
def spiral_length_m(turns, width_m, spacing_m, inner_diameter_m):
    """Centre-line length of the octagon turns, in metres.

    Turn i (0 inside) has a centre line of flat-to-flat width
    d + w + 2 i (w + s) and a perimeter of 8 (sqrt 2 - 1) times that.
    """
    widths = turns * (inner_diameter_m + width_m) + turns * (turns - 1) * (width_m + spacing_m)
    return 8 * OCTAGON_SIDE * widths


def _fill(turns, width_m, spacing_m, inner_diameter_m):
    outer = spiral_outer_diameter_m(turns, width_m, spacing_m, inner_diameter_m)
    return (inner_diameter_m + outer) / 2, (outer - inner_diameter_m) / (outer + inner_diameter_m)


# SPIRAL INDUCTANCE
@relation(**GEOMETRY)
def spiral_inductance_wheeler_h(turns, width_m, spacing_m, inner_diameter_m):
    """Differential inductance LA to LB in henry, modified Wheeler expression.

    L = K1 µ0 n² d_avg / (1 + K2 ρ) with K1 2.25 and K2 3.55 for an octagon
    (Mohan et al., "Simple Accurate Expressions for Planar Spiral
    Inductances", Section II), d_avg the mean of inner and outer diameter
    and ρ the fill ratio. This is the expression of models/inductor3.lib.
    """
    average, fill = _fill(turns, width_m, spacing_m, inner_diameter_m)
    return WHEELER_K1 * MU0 * turns ** 2 * average / (1 + WHEELER_K2 * fill)


@relation(**GEOMETRY)
def spiral_inductance_current_sheet_h(turns, width_m, spacing_m, inner_diameter_m):
    """Differential inductance in henry, current-sheet expression.

    L = µ0 n² d_avg c1 / 2 (ln(c2/ρ) + c3 ρ + c4 ρ²) with the octagon's c1
    1.07, c2 2.29, c3 0 and c4 0.19 (Mohan et al., "Simple Accurate
    Expressions for Planar Spiral Inductances", Section III).
    """
    average, fill = _fill(turns, width_m, spacing_m, inner_diameter_m)
    shape = math.log(SHEET_C2 / fill) + SHEET_C3 * fill + SHEET_C4 * fill ** 2
    return MU0 * turns ** 2 * average * SHEET_C1 / 2 * shape


# KIT PCELL
# inductor_minD of the kit's PCell utilities (sg13g2_pycell_lib/ihp/utility_functions.py), in µm on
# its 0.005 µm grid; inductor3 draws w and d on a 0.01 µm grid and silently widens a smaller d to this.
PCELL_GRID_UM = 0.005
PCELL_EPSILON = 0.001
PCELL_DRAW_GRID_UM = 0.01


def _grid_fix(value_um):
    return math.floor(value_um / PCELL_GRID_UM + PCELL_EPSILON) * PCELL_GRID_UM


@relation(turns=COUNT, width_m=POSITIVE, spacing_m=NONNEGATIVE)
def inductor3_min_inner_diameter_m(turns, width_m, spacing_m):
    """Least inner diameter in metres that the kit's inductor3 PCell draws at this width and spacing."""
    w, s, root2 = width_m * 1e6, spacing_m * 1e6, math.sqrt(2)
    if turns == 1:
        least = _grid_fix((s + 2 * w) * (1 + root2) / 2 + 2 * PCELL_GRID_UM) * 2
    elif turns == 2:
        least = _grid_fix((_grid_fix(w / root2 + s / 2) + _grid_fix(s * 0.4143) + 0.02 + w) * 2 * (1 + root2) + 0.01)
    else:
        least = _grid_fix(((_grid_fix(w / root2 + s / 2) + _grid_fix(s * 0.4143)) * 2 + 2 * s + 4 * w) * (1 + root2))
    return round(least, 3) * 1e-6


@relation(turns=COUNT, width_m=POSITIVE, spacing_m=NONNEGATIVE, l_h=POSITIVE)
def spiral_inner_diameter_for_inductance_m(turns, width_m, spacing_m, l_h):
    """Inner diameter in metres, on the PCell's grid, whose modified Wheeler L is nearest l_h.

    L rises with d at a fixed n, w and s. A KickError names a width whose
    least PCell diameter already gives more than l_h.
    """
    least = inductor3_min_inner_diameter_m(turns, width_m, spacing_m)
    if spiral_inductance_wheeler_h(turns, width_m, spacing_m, least) > l_h:
        raise KickError("relation spiral_inner_diameter_for_inductance_m", "l_h",
                        f"{l_h * 1e9:.4g} nH lies below the {turns}-turn spiral of {width_m * 1e6:g} um width "
                        f"at the PCell's least diameter of {least * 1e6:g} um")
    low, high = least, least + 1e-3
    while spiral_inductance_wheeler_h(turns, width_m, spacing_m, high) < l_h:
        low, high = high, 2 * high
    for _ in range(80):
        middle = (low + high) / 2
        low, high = (middle, high) if spiral_inductance_wheeler_h(turns, width_m, spacing_m, middle) < l_h else (low, middle)
    grid = PCELL_DRAW_GRID_UM * 1e-6
    steps = [math.floor(low / grid) * grid, math.ceil(high / grid) * grid]
    steps = [d for d in steps if d >= least - 1e-12] or [least]
    return min(steps, key=lambda d: abs(spiral_inductance_wheeler_h(turns, width_m, spacing_m, d) - l_h))


# SPIRAL LOSS AND CAPACITANCE
@relation(**GEOMETRY, temp_c=CELSIUS, rscale=POSITIVE, skin_hz=POSITIVE)
def spiral_resistance_ohm(turns, width_m, spacing_m, inner_diameter_m, temp_c=TNOM_C, rscale=1.0,
                          skin_hz=SKIN_HZ):
    """Series resistance LA to LB in ohm, as models/inductor3.lib computes it.

    R = rscale F_skin R_sheet length / w (1 + tc1 (T - 27 °C)) with
    TopMetal2 at 11 mΩ/sq and 3 µm, tc1 3800 ppm/K, and the skin factor
    F = t / (2 δ (1 - exp(-t / 2δ))) for current on both broad faces. The
    model evaluates δ once at 5.2 GHz (skin_hz) and 27 °C, so R does not
    follow the operating frequency. rscale is 1, or 4/3 for the low-Q run.
    """
    skin = math.sqrt(TM2_SHEET_OHM * TM2_THICKNESS_M / (math.pi * skin_hz * MU0))
    half = TM2_THICKNESS_M / (2 * skin)
    factor = half / (1 - math.exp(-half))
    length = spiral_length_m(turns, width_m, spacing_m, inner_diameter_m)
    heat = 1 + TM2_TC1_PER_K * (temp_c - TNOM_C)
    if heat <= 0:
        raise KickError("relation spiral_resistance_ohm", "temp_c",
                        f"{temp_c} °C lies below the resistor's linear temperature range")
    return rscale * factor * TM2_SHEET_OHM * length / width_m * heat


@relation(**GEOMETRY)
def spiral_capacitance_f(turns, width_m, spacing_m, inner_diameter_m):
    """Capacitance of the whole winding to the substrate in farad.

    Area (3.233 aF/µm²) over the metal plus fringe (31.175 aF/µm) along the
    inner and outer edge, as models/inductor3.lib. The model puts a quarter
    at each end of each half, so C_total / 8 lies across LA and LB.
    """
    length = spiral_length_m(turns, width_m, spacing_m, inner_diameter_m)
    outer = spiral_outer_diameter_m(turns, width_m, spacing_m, inner_diameter_m)
    outline = 8 * OCTAGON_SIDE * (inner_diameter_m + outer)
    return AREA_F_PER_M2 * length * width_m + FRINGE_F_PER_M * outline


@relation(**GEOMETRY, f_hz=POSITIVE, temp_c=CELSIUS, rscale=POSITIVE)
def spiral_q(turns, width_m, spacing_m, inner_diameter_m, f_hz, temp_c=TNOM_C, rscale=1.0):
    """Series Q = ω L / R of the spiral, L from the modified Wheeler expression.

    The shunt capacitance to the substrate is not in this figure (an AC run
    of the model between LA and LB shows about 5 % less at 5.2 GHz for the drawn spiral).
    """
    inductance = spiral_inductance_wheeler_h(turns, width_m, spacing_m, inner_diameter_m)
    resistance = spiral_resistance_ohm(turns, width_m, spacing_m, inner_diameter_m, temp_c, rscale)
    return 2 * math.pi * f_hz * inductance / resistance


@relation(**GEOMETRY, f_hz=POSITIVE, temp_c=CELSIUS, rscale=POSITIVE)
def spiral_parallel_resistance_ohm(turns, width_m, spacing_m, inner_diameter_m, f_hz, temp_c=TNOM_C,
                                   rscale=1.0):
    """Differential parallel resistance R_p of the spiral in ohm, R (1 + Q²).

    This is exactly the series L and R seen as a parallel pair at f_hz;
    (ω L)² / R is within 1/Q² of it. The lossless shunt capacitance does
    not change it.
    """
    inductance = spiral_inductance_wheeler_h(turns, width_m, spacing_m, inner_diameter_m)
    resistance = spiral_resistance_ohm(turns, width_m, spacing_m, inner_diameter_m, temp_c, rscale)
    return series_to_parallel_ohm(2 * math.pi * f_hz, inductance, resistance)


@relation(omega_rad_s=POSITIVE, l_h=POSITIVE, r_series_ohm=NONNEGATIVE)
def series_to_parallel_ohm(omega_rad_s, l_h, r_series_ohm):
    """Parallel resistance in ohm of a series L and R, R + (ω L)² / R (inf for R = 0)."""
    if r_series_ohm == 0:
        return math.inf
    return r_series_ohm + (omega_rad_s * l_h) ** 2 / r_series_ohm


# CAPACITOR ARRAY
@relation(omega_rad_s=POSITIVE, r_s_var_ohm=NONNEGATIVE, c_var_f=NONNEGATIVE, r_s_sc_ohm=NONNEGATIVE,
          c_sc_f=NONNEGATIVE, weighted=FLAG)
def capacitor_array_q(omega_rad_s, r_s_var_ohm, c_var_f, r_s_sc_ohm, c_sc_f, weighted=False):
    """Q of the varactor and switched-capacitor branches in parallel.

    By default the paper's form 1/Q_C = ω R_S,VAR C_VAR + ω R_S,SC C_SC
    ("A Low-Power Class-C Voltage-Controlled Oscillator with Robust
    Start-Up and Compact High-Q Capacitor Array", Section III-B, Eq. 1),
    where C_VAR and C_SC are the branches' own capacitances, not weighted.
    It adds the branches' 1/Q as for elements in series, so it understates
    the Q of parallel branches (by up to their count, at equal Q).

    With weighted=True each term is weighted by its branch's share of
    C_VAR + C_SC, which is the high-Q limit of Im(Y)/Re(Y) of the two
    series-RC branches (parallel_branches_q gives it exactly).
    """
    total = c_var_f + c_sc_f
    if total == 0:
        raise KickError("relation capacitor_array_q", "c_var_f", "no capacitance in either branch")
    terms = (omega_rad_s * r_s_var_ohm * c_var_f, omega_rad_s * r_s_sc_ohm * c_sc_f)
    if weighted:
        loss = (terms[0] * c_var_f + terms[1] * c_sc_f) / total
    else:
        loss = terms[0] + terms[1]
    return math.inf if loss == 0 else 1 / loss


def _branch_admittance(omega_rad_s, r_series_ohm, c_f):
    if c_f == 0:
        return 0j
    return 1 / (r_series_ohm + 1 / (1j * omega_rad_s * c_f))


@relation(omega_rad_s=POSITIVE, r_series_ohm=NONNEGATIVE, c_f=POSITIVE)
def branch_q(omega_rad_s, r_series_ohm, c_f):
    """Q = Im(Y)/Re(Y) = 1/(ω R C) of one series-RC branch (inf for R = 0)."""
    if r_series_ohm == 0:
        return math.inf
    return 1 / (omega_rad_s * r_series_ohm * c_f)


@relation(omega_rad_s=POSITIVE, branches=BRANCHES)
def parallel_branches_q(omega_rad_s, branches):
    """Q = Im(Y)/Re(Y) of series-RC branches in parallel, exactly.

    branches is a sequence of (r_series_ohm, c_f) pairs, such as the
    varactor, each switched-capacitor bit and the direct capacitor C_D.
    """
    admittance = sum(_branch_admittance(omega_rad_s, r, c) for r, c in branches)
    if admittance.imag == 0:
        raise KickError("relation parallel_branches_q", "branches", "no capacitance in any branch")
    return math.inf if admittance.real == 0 else admittance.imag / admittance.real


@relation(omega_rad_s=POSITIVE, c_f=POSITIVE, q=POSITIVE)
def capacitor_parallel_resistance_ohm(omega_rad_s, c_f, q):
    """Parallel resistance Q / (ω C) in ohm of a capacitance of quality factor q.

    With C the differential capacitance (VP to VN) the result is the
    differential R_p. q may be inf (a lossless capacitor gives inf).
    """
    return q / (omega_rad_s * c_f)


# RESISTANCES IN PARALLEL
@relation(resistances=OPEN)
def parallel_resistance_ohm(*resistances):
    """Resistances in parallel in ohm. inf stands for an open, and any 0 gives 0."""
    if not resistances:
        raise KickError("relation parallel_resistance_ohm", "resistances", "no resistance")
    if any(value == 0 for value in resistances):
        return 0.0
    conductance = sum(1 / value for value in resistances)
    return math.inf if conductance == 0 else 1 / conductance


@relation(r_p_inductor_ohm=OPEN, q_c=OPEN, omega_rad_s=POSITIVE, c_f=POSITIVE, r_load_ohm=OPEN)
def tank_parallel_resistance_ohm(r_p_inductor_ohm, q_c, omega_rad_s, c_f, r_load_ohm=math.inf):
    """Differential R_p of the tank in ohm: inductor, capacitor array and load in parallel.

    r_p_inductor_ohm is the inductor's parallel resistance at omega
    (spiral_parallel_resistance_ohm), q_c the array's Q at that code and
    c_f its differential capacitance, which give Q_C / (ω C). r_load_ohm is
    any further differential load, such as the buffers.
    """
    if q_c == 0:
        raise KickError("relation tank_parallel_resistance_ohm", "q_c", "0 must be above zero")
    return parallel_resistance_ohm(r_p_inductor_ohm, q_c / (omega_rad_s * c_f), r_load_ohm)


# RESONANCE AND TUNING
@relation(l_h=POSITIVE, c_f=POSITIVE)
def resonance_hz(l_h, c_f):
    """1 / (2 π sqrt(L C)) in hertz.

    With L the differential inductance (LA to LB), C is the differential
    capacitance across the tank (VP to VN), which is half the capacitance
    from each side to the AC ground.
    """
    return 1 / (2 * math.pi * math.sqrt(l_h * c_f))


@relation(l_h=POSITIVE, f_hz=POSITIVE)
def capacitance_for_f(l_h, f_hz):
    """Differential capacitance 1 / ((2 π f)² L) in farad that tunes L to f_hz.

    per_side_capacitance_f gives the capacitance from each side to the AC
    ground, which is twice this.
    """
    return 1 / ((2 * math.pi * f_hz) ** 2 * l_h)


@relation(c_diff_f=NONNEGATIVE)
def per_side_capacitance_f(c_diff_f):
    """Capacitance in farad from each side to the AC ground, 2 C_diff."""
    return 2 * c_diff_f


@relation(c_side_f=NONNEGATIVE)
def differential_capacitance_f(c_side_f):
    """Differential capacitance in farad of two equal sides in series, C_side / 2."""
    return c_side_f / 2


@relation(f_low_hz=POSITIVE, f_high_hz=POSITIVE)
def tuning_range_pct(f_low_hz, f_high_hz):
    """Tuning range 200 (f_high - f_low) / (f_high + f_low) in percent.

    This is the form of the specification's tuning_range row and the
    paper's FTR ("A Low-Power Class-C Voltage-Controlled Oscillator with
    Robust Start-Up and Compact High-Q Capacitor Array", Section IV).
    """
    if f_high_hz < f_low_hz:
        raise KickError("relation tuning_range_pct", "f_high_hz",
                        f"{f_high_hz!r} lies below f_low_hz {f_low_hz!r}")
    return 200 * (f_high_hz - f_low_hz) / (f_high_hz + f_low_hz)


class TuningStep(NamedTuple):
    bottom_pct: float                           # between the two lowest codes' frequencies
    top_pct: float                              # between the two highest


@relation(f_low_hz=POSITIVE, f_high_hz=POSITIVE, bits=COUNT)
def tuning_step_pct(f_low_hz, f_high_hz, bits=4):
    """Frequency step of a binary bank of equal capacitance steps, in percent.

    A bank of N bits has 2^N codes and 2^N - 1 equal steps of capacitance
    between the C that gives f_high and the C that gives f_low (C ∝ 1/f²).
    Each step is 100 (f_upper - f_lower) / f_upper of the two frequencies
    next to it, at the bottom and at the top of the band.
    """
    if f_high_hz <= f_low_hz:
        raise KickError("relation tuning_step_pct", "f_high_hz",
                        f"{f_high_hz!r} must lie above f_low_hz {f_low_hz!r}")
    ratio = (f_high_hz / f_low_hz) ** 2         # C_max / C_min
    step = (ratio - 1) / (2 ** bits - 1)        # in units of C_min
    bottom = 1 - math.sqrt((ratio - step) / ratio)
    top = 1 - math.sqrt(1 / (1 + step))
    return TuningStep(100 * bottom, 100 * top)
