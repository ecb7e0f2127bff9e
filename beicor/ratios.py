"""Resistor ratios and Q4's area for the curvature-corrected sum.

Vref = R_ref [Vbe3/R2 + I_NL + 2 dVbe / R1],  I_NL = VT ln(p I_C3 / I_C4) / R_NL

dVbe is that of one Q1 unit and one Q2 unit at their own densities, from the same extraction
as Vbe3; VT ln8 is only its ideal value. I_C3 = dVbe/R1 and I_C4 = Vref/(2 R_ref), so with a
flat Vref I_NL is d VT ln(dVbe/dVbe_0) plus a part that p sets to zero at T_0, and Vref is
linear in a = R_ref/R2, b = R_ref/R1 and d = R_ref/R_NL over the basis Vbe3(T), 2 dVbe(T),
VT ln(dVbe(T)/dVbe(T_0)). A least-squares fit of that basis to a flat Vref over -20 to 100 C
sets all three ratios.
"""

import dataclasses
import math

import numpy as np

from .eta import KELVIN, FitError, thermal_voltage

LN8 = math.log(8)
TRIM_STEP = 0.0059           # of nominal R1
TRIM_CODES = 32
MID_CODE = 15.5              # nominal R1 lies between codes 15 and 16

# A negative R2/R_NL is built as I_NL leaving the sum: R_NL hangs from its own node, forced to
# Vbe3, whose source current is copied out of the summing node at one unit in NL_SCALE. R_NL is
# built NL_SCALE times smaller than the ratio asks, and p is raised by NEGATIVE_P_MARGIN so that
# its current keeps one direction from -20 to 100 C.
NL_SCALE = 8
NEGATIVE_P_MARGIN = 1.5

# rhigh, from the kit's model card: sheet, width loss and head resistance
SHEET = 1360.0
WIDTH_LOSS = 0.08e-6
HEAD = 80e-6                 # ohm m, each end


def rhigh_ohms(width, length):
    return SHEET * length / (width - WIDTH_LOSS) + 2 * HEAD / width


def rhigh_length(width, ohms):
    length = (ohms - 2 * HEAD / width) * (width - WIDTH_LOSS) / SHEET
    if length <= 0:
        raise FitError(f"no rhigh of width {width * 1e6:g} um has {ohms:g} ohm")
    return length


def equal_area_shape(ohms, area):
    """Width and length of an rhigh with this resistance and this drawn area."""
    low, high = 0.5e-6, 200e-6
    for _ in range(200):
        width = 0.5 * (low + high)
        if rhigh_length(width, ohms) * width > area:
            high = width
        else:
            low = width
    return width, rhigh_length(width, ohms)


def ideal_dvbe(temps_c):
    return thermal_voltage(np.asarray(temps_c, dtype=float) + KELVIN) * LN8


def _basis(temps_c, vbe3, dvbe, t_ref_c):
    temps = np.asarray(temps_c, dtype=float)
    vbe3 = np.asarray(vbe3, dtype=float)
    dvbe = ideal_dvbe(temps) if dvbe is None else np.asarray(dvbe, dtype=float)
    if (temps.ndim != 1 or temps.shape != vbe3.shape or temps.shape != dvbe.shape or len(temps) < 4
            or not (np.all(np.isfinite(vbe3)) and np.all(np.isfinite(dvbe)))):
        raise FitError("ratio fit: needs at least 4 finite (temperature, Vbe3, dVbe) points")
    if np.min(dvbe) <= 0:
        raise FitError("ratio fit: dVbe is not positive")
    at_ref = int(np.argmin(np.abs(temps - t_ref_c)))
    if abs(temps[at_ref] - t_ref_c) > 3:
        raise FitError(f"ratio fit: the sweep has no point within 3 C of {t_ref_c:g} C")
    volts = thermal_voltage(temps + KELVIN)
    return np.column_stack([vbe3, 2 * dvbe, volts * np.log(dvbe / dvbe[at_ref])]), at_ref


def solve_gains(temps_c, vbe3, target, t_ref_c=27.0, dvbe=None):
    """a, b, d and the basis for a flat target; d > 0 means I_NL enters the sum. dvbe defaults
    to VT ln8."""
    basis, _ = _basis(temps_c, vbe3, dvbe, t_ref_c)
    gains, *_ = np.linalg.lstsq(basis, np.full(len(basis), target), rcond=None)
    return gains, basis


def curvature(temps_c, dvbe, b, d, p, target, copy=None):
    """The curvature cell's share of Vref, d (Vbe3 - Vbe4), with Vref taken as target.

    Vbe3 - Vbe4 = VT ln(p I_C3 / I_C4), I_C3 = dVbe / R1. Q4 takes its feed, Vref/(2 R_ref), and
    also the current in R_NL, R_ref/R_NL = |d| copy. When I_NL leaves the sum (d < 0) the feed
    is one pg and one pv unit, which is I_out/2 plus half the copy. copy defaults to NL_SCALE for
    d < 0 and 1 otherwise.
    """
    volts = thermal_voltage(np.asarray(temps_c, dtype=float) + KELVIN)
    dvbe = np.asarray(dvbe, dtype=float)
    copy = copy or (NL_SCALE if d < 0 else 1)
    into_q4 = abs(d) * copy * (1 + 1 / (2 * copy) if d < 0 else 1)
    # R_NL's share of I_C4 is a few percent, so a fixed-point iteration converges at once
    difference = volts * np.log(2 * p * b * dvbe / target)
    for _ in range(50):
        feed = target / 2 + into_q4 * difference
        if np.min(feed) <= 0:
            raise FitError("curvature: Q4 would carry no current")
        difference = volts * np.log(p * b * dvbe / feed)
    return d * difference


def trimmed_output(temps_c, vbe3, dvbe, a, b, d, p, target, t_ref_c=27.0):
    """Vref(T) of the built ratios on another device set, after R1 is trimmed so that Vref is on
    target at t_ref, with the curvature cell as in curvature()."""
    basis, at_ref = _basis(temps_c, vbe3, dvbe, t_ref_c)
    trimmed = b
    for _ in range(20):
        cell = curvature(temps_c, basis[:, 1] / 2, trimmed, d, p, target)
        trimmed = (target - a * basis[at_ref, 0] - cell[at_ref]) / basis[at_ref, 1]
    cell = curvature(temps_c, basis[:, 1] / 2, trimmed, d, p, target)
    return a * basis[:, 0] + trimmed * basis[:, 1] + cell, trimmed / b


def box_ppm(temps_c, vref):
    vref = np.asarray(vref, dtype=float)
    span = float(np.max(temps_c) - np.min(temps_c))
    return (vref.max() - vref.min()) / vref.mean() / span * 1e6


@dataclasses.dataclass
class Design:
    unit_ohms: float
    ref_units: int
    r2_units: int
    r2_fraction_length: float
    nl_units: int
    r1_base_units: int
    r1_base_fraction_length: float
    segment_width: float
    segment_length: float
    q3_units: int
    q4_units: int
    nl_scale: int
    r2_over_r1: float
    r2_over_rnl: float
    ideal_ppm: float
    rounded_ppm: float
    untrimmed_pct: float
    eta: float
    vg0: float


def design(temps_c, vbe3, fit, unit_width=4e-6, unit_length=74e-6, ref_units=22, q3_units=8, target=0.5, t_ref_c=27.0,
           dvbe=None):
    """Whole-unit counts for R_ref, R2 (with one fractional unit), R_NL, the R1 base and Q4."""
    unit = rhigh_ohms(unit_width, unit_length)
    gains, basis = solve_gains(temps_c, vbe3, target, t_ref_c, dvbe)
    a, b, d = gains
    if a <= 0 or b <= 0:
        raise FitError(f"ratio fit gave a={a:g}, b={b:g}; Vbe3 does not look like a base-emitter voltage")
    ideal = basis @ gains
    r_ref = ref_units * unit

    # p so that ln(p I_C3/I_C4) = 0 at t_ref, with I_C4 = Vref/(2 R_ref) and I_C3 = dVbe / R1
    at_ref = int(np.argmin(np.abs(np.asarray(temps_c, dtype=float) - t_ref_c)))
    p_exact = target / (b * basis[at_ref, 1])
    if d < 0:
        q4_units, nl_scale = math.ceil(q3_units * p_exact * NEGATIVE_P_MARGIN), NL_SCALE
    else:
        q4_units, nl_scale = max(1, round(q3_units * p_exact)), 1
    nl_units = max(1, round(ref_units / abs(d) / nl_scale)) if d != 0 else 0
    d_rounded = math.copysign(ref_units / (nl_units * nl_scale), d) if nl_units else 0.0
    # With R_NL and p in whole units, a and b are fitted again so that R2 and R1 take up the
    # linear term that the rounding moved. A p off its exact value adds d VT ln(p/p_exact), and
    # R_NL's current into Q4 takes a little of it back.
    fixed = curvature(temps_c, basis[:, 1] / 2, b, d_rounded, q4_units / q3_units, target)
    (a, b_rounded), *_ = np.linalg.lstsq(basis[:, :2], target - fixed, rcond=None)
    rounded = basis[:, :2] @ [a, b_rounded] + fixed

    r2 = r_ref / a
    r2_units = int(r2 // unit)
    fraction_length = rhigh_length(unit_width, r2 - r2_units * unit)
    r1_nominal = r_ref / b_rounded
    base = r1_nominal * (1 - MID_CODE * TRIM_STEP)
    base_units = int(base // unit)
    base_fraction_length = rhigh_length(unit_width, base - base_units * unit)
    r1_built = (base_units * unit + rhigh_ohms(unit_width, base_fraction_length)) / (1 - MID_CODE * TRIM_STEP)
    segment_width, segment_length = equal_area_shape(TRIM_STEP * r1_built, unit_width * unit_length)

    # untrimmed error at mid code, from the whole-unit R1 base
    ptat = basis[at_ref, 1] * r_ref / r1_nominal
    untrimmed = ptat * (r1_nominal / r1_built - 1) / target * 100
    return Design(unit, ref_units, r2_units, fraction_length, nl_units, base_units, base_fraction_length, segment_width, segment_length,
                  q3_units, q4_units, nl_scale, b / a, d / a, box_ppm(temps_c, ideal), box_ppm(temps_c, rounded), untrimmed,
                  fit["eta"], fit["vg0"])
