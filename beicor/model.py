"""Parameters of the Verilog-A model (model/beicor.va): the design's structure and the blocks' behaviour."""

import math
import re

import numpy as np

from .eta import KELVIN, FitError, fit_vbe, thermal_voltage
from .ratios import LN8
from .settle import SettleError, read_columns

T_REF_C = 27.0
REFERENCE_CODE = 16
CODES = 32


class ModelError(FitError):
    pass


def table(path, columns):
    """A wrdata table with the given number of columns, every value finite."""
    try:
        values = read_columns(path, columns)
    except SettleError as problem:
        raise ModelError(str(problem)) from None
    if not np.all(np.isfinite(values)):
        raise ModelError(f"{path}: a value is not finite")
    return values


def _curve(temps_c, values, what, least):
    temps = np.asarray(temps_c, dtype=float)
    values = np.asarray(values, dtype=float)
    if temps.ndim != 1 or temps.shape != values.shape:
        raise ModelError(f"{what}: temperatures and values must be two lists of one length")
    if len(temps) < least:
        raise ModelError(f"{what}: needs at least {least} points, got {len(temps)}")
    if not (np.all(np.isfinite(temps)) and np.all(np.isfinite(values))):
        raise ModelError(f"{what}: a temperature or value is missing or not a number")
    if len(np.unique(temps)) != len(temps):
        raise ModelError(f"{what}: a temperature appears twice")
    return temps, values


def polynomial(temps_c, values, order=2, t_ref_c=T_REF_C, what="polynomial"):
    """c0, c1, ... of values = c0 + c1 dT + c2 dT^2 + ..., dT = T - t_ref in kelvin."""
    temps, values = _curve(temps_c, values, what, order + 2)
    basis = np.column_stack([(temps - t_ref_c) ** power for power in range(order + 1)])
    coefficients, *_ = np.linalg.lstsq(basis, values, rcond=None)
    return [float(value) for value in coefficients]


def evaluate(coefficients, temps_c, t_ref_c=T_REF_C):
    offset = np.asarray(temps_c, dtype=float) - t_ref_c
    return sum(value * offset ** power for power, value in enumerate(coefficients))


def vbe3(temps_c, values, t_ref_c=T_REF_C):
    """Vg0, eta and Vbe at t_ref of Q3 at its own bias."""
    temps, values = _curve(temps_c, values, "Vbe3", 4)
    if not np.all((values > 0.2) & (values < 1.0)):
        raise ModelError("Vbe3: values outside 0.2 to 1.0 V do not belong to a forward junction")
    try:
        fit = fit_vbe(temps, values, t_ref_c)
    except FitError as problem:
        raise ModelError(str(problem)) from None
    return {"vg0": fit["vg0"], "eta": fit["eta"], "vbe3_ref": fit["vbe_ref"], "residual": fit["residual"]}


def pair(temps_c, dvbe, t_ref_c=T_REF_C):
    """The pair's dVbe as a multiple of VT ln 8: pair0 + pair1 dT + pair2 dT^2."""
    temps, dvbe = _curve(temps_c, dvbe, "dVbe", 4)
    if np.min(dvbe) <= 0:
        raise ModelError("dVbe: not positive, so the PTAT loop is not working")
    factor = dvbe / (thermal_voltage(temps + KELVIN) * LN8)
    return dict(zip(("pair0", "pair1", "pair2"), polynomial(temps, factor, 2, t_ref_c, "dVbe")))


def line_coefficient(supplies, outputs, vdd_ref):
    """Relative change of the output per volt of supply, from a least-squares line."""
    supplies, outputs = _curve(supplies, outputs, "line", 2)
    if np.min(outputs) <= 0:
        raise ModelError("line: an output is not positive")
    if not supplies.min() - 1e-9 <= vdd_ref <= supplies.max() + 1e-9:
        raise ModelError(f"line: {vdd_ref:g} V lies outside the sweep {supplies.min():g} to {supplies.max():g} V")
    slope, intercept = np.polyfit(supplies, outputs, 1)
    return float(slope / (intercept + slope * vdd_ref))


def output_resistance(load_currents, outputs):
    """The drop of the output per ampere drawn from it."""
    currents, outputs = _curve(load_currents, outputs, "output resistance", 2)
    slope = np.polyfit(currents, outputs, 1)[0]
    if slope >= 0:
        raise ModelError(f"output resistance: the output rises by {slope:g} V/A with load")
    return float(-slope)


def bandwidth(freqs, gains):
    """The -3 dB frequency of a gain magnitude against its first point, interpolated in log f."""
    freqs, gains = _curve(freqs, gains, "bandwidth", 3)
    if np.any(np.diff(freqs) <= 0) or freqs[0] <= 0:
        raise ModelError("bandwidth: the frequencies must rise from above zero")
    if np.min(gains) < 0 or gains[0] <= 0:
        raise ModelError("bandwidth: a magnitude is negative, or the first is zero")
    level = gains[0] / math.sqrt(2)
    below = np.nonzero(gains < level)[0]
    if not len(below):
        raise ModelError(f"bandwidth: the gain stays above -3 dB up to {freqs[-1]:g} Hz")
    high = int(below[0])
    low = high - 1
    share = (gains[low] - level) / (gains[low] - gains[high])
    return float(10 ** (math.log10(freqs[low]) + share * (math.log10(freqs[high]) - math.log10(freqs[low]))))


def units(text, subckt, pattern):
    """How many instances in subckt have a name that matches pattern in full."""
    count, inside, found = 0, False, False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == subckt
            found = found or inside
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and re.fullmatch(pattern, words[0]):
            count += 1
    if not found:
        raise ModelError(f"no subckt {subckt}")
    if not count:
        raise ModelError(f"no instance {pattern} in subckt {subckt}")
    return count


def structure(design, ohms, summer_text, core_text):
    """The model's structural parameters.

    design is spice/resistors.py's ratios.Design; ohms maps 'unit', 'segment', 'base_trim' and
    'r2_trim' to the resistance of that rhigh shape. The mirror units are counted in the summer's
    and the core's schematics.
    """
    for name in ("unit", "segment", "base_trim", "r2_trim"):
        if not (name in ohms and math.isfinite(ohms[name]) and ohms[name] > 0):
            raise ModelError(f"structure: no resistance for the {name} shape")
    half = design.ref_units // 2
    if half < 1 or design.r2_units < 1 or design.nl_units < 1 or design.q3_units < 1:
        raise ModelError(f"structure: the design lacks a resistor or Q3: {design}")
    top_p = units(summer_text, "summer", r"xtop_p\d+")
    top_v = units(summer_text, "summer", r"xtop_v\d+")
    q4_p = units(summer_text, "summer", r"xq4_p")
    q4_v = units(summer_text, "summer", r"xq4_v")
    copies = units(summer_text, "summer", r"xnl_p")
    e_units = units(core_text, "core", r"xpe\d+_src")
    nl_units = units(core_text, "core", r"xpn\d+")
    unit = ohms["unit"]
    return {
        "r_ref": 2 * half * unit,
        "k_low": 0.5,
        "r2": design.r2_units * unit + ohms["r2_trim"],
        "r_nl": design.nl_units * unit,
        "r1_base": design.r1_base_units * unit + ohms["base_trim"],
        "r1_segment": ohms["segment"],
        "m_p": float(top_p),
        "m_v": top_v / e_units,
        "n_copy": nl_units / copies,
        "p": design.q4_units / design.q3_units,
        "feed_p": float(q4_p),
        "feed_v": q4_v / e_units,
    }


def r1(parameters, code):
    if not (isinstance(code, int) and 0 <= code < CODES):
        raise ModelError(f"bad trim code {code!r}")
    return parameters["r1_base"] + (CODES - 1 - code) * parameters["r1_segment"]


def va_parameters(text):
    """{name: 'real' or 'integer'} of the module parameters in a Verilog-A text."""
    found = dict((name, kind) for kind, name in re.findall(r"^\s*parameter\s+(real|integer)\s+(\w+)", text, re.MULTILINE))
    if not found:
        raise ModelError("the Verilog-A text declares no parameter")
    return found


def model_card(name, module, parameters, declared):
    """A .model line for an OSDI module. Every parameter must be declared and finite."""
    unknown = sorted(set(parameters) - set(declared))
    if unknown:
        raise ModelError(f"the model declares no parameter {', '.join(unknown)}")
    words = []
    for key, value in parameters.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value)):
            raise ModelError(f"parameter {key} is {value!r}")
        if declared[key] == "integer":
            if value != int(value):
                raise ModelError(f"parameter {key} must be a whole number, got {value!r}")
            words.append(f"{key}={int(value)}")
        else:
            words.append(f"{key}={value:.10g}")
    lines = [f".model {name} {module}"]
    lines += ["+ " + " ".join(words[index:index + 4]) for index in range(0, len(words), 4)]
    return "\n".join(lines) + "\n"


def largest_error(curves):
    """The largest absolute difference between model and transistors over every curve.

    curves maps a label to (temps, model, transistors). Returns (error, label, temperature);
    on equal errors the first found is kept.
    """
    if not curves:
        raise ModelError("no curves to compare")
    worst = None
    for label, (temps, modelled, measured) in curves.items():
        temps, modelled = _curve(temps, modelled, f"{label}: model", 1)
        temps, measured = _curve(temps, measured, f"{label}: transistors", 1)
        difference = np.abs(modelled - measured)
        index = int(np.argmax(difference))
        if worst is None or difference[index] > worst[0]:
            worst = (float(difference[index]), label, float(temps[index]))
    return worst


def same_points(first, second, what, tolerance=1e-6):
    """Checks that two sweeps ran over the same points, in order."""
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    if first.shape != second.shape or not np.allclose(first, second, atol=tolerance, rtol=0):
        raise ModelError(f"{what}: the sweeps ran over different points ({first.tolist()} against {second.tolist()})")
