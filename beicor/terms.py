"""The output's temperature curve split into the terms of the sum, from one instance's sweep.

Each term is the step from the model of the sum (beicor.ratios) towards the measured output
when one modelled quantity is replaced by the circuit's own, so the terms add up to the
difference exactly. Every term is in volts at the output of the 0.50 V range.
"""

import dataclasses

import numpy as np

from .ratios import curvature, rhigh_ohms


class TermsError(ValueError):
    pass


# columns a sweep must hold: node voltages, and currents in amperes
VOLTAGES = ("vref", "top", "a", "a_sense", "tap", "bot", "c3", "e", "e_nl", "q4")
CURRENTS = ("ptat", "top_ptat", "top_vbe", "sink", "r_ref", "r2", "r_nl")

# PTAT leg, Vbe leg, curvature cell, then the summing node and the buffer
ORDER = ("dvbe", "a1_offset", "a_switch", "string", "pg_copy",
         "vbe3", "a2_offset", "r2_ratio", "pv_copy",
         "nl_junctions", "a3_offset", "r_nl_ratio", "nl_copy",
         "top_leak", "buffer")


@dataclasses.dataclass
class Ratios:
    """The built sum: a = R_ref/R2, b = R_ref/R1 at the code, r_nl = R_ref/R_NL, copy = the
    units of I_NL for one taken out of R_ref, and p = Q4/Q3 units."""
    a: float
    b: float
    r_nl: float
    copy: int
    p: float

    @property
    def d(self):
        """The model's gain on the curvature term, negative since I_NL leaves the sum."""
        return -self.r_nl / self.copy


def _column(sweep, name, length):
    if name not in sweep:
        raise TermsError(f"sweep has no column {name!r}")
    values = np.asarray(sweep[name], dtype=float)
    if values.shape != (length,) or not np.all(np.isfinite(values)):
        raise TermsError(f"column {name!r} is not {length} finite values")
    return values


def model_curvature(temps_c, dvbe, ratios, target=0.5):
    """The curvature cell's share of the output in the model, d (Vbe3 - Vbe4)."""
    return curvature(temps_c, dvbe, ratios.b, ratios.d, ratios.p, target, ratios.copy)


def model_output(temps_c, vbe3, dvbe, ratios, target=0.5):
    return (ratios.a * np.asarray(vbe3, dtype=float) + 2 * ratios.b * np.asarray(dvbe, dtype=float)
            + model_curvature(temps_c, dvbe, ratios, target))


def split(temps_c, sweep, vbe3, dvbe, ratios, target=0.5):
    """Model output and the terms ({name: array over temps_c}).

    sweep maps every name in VOLTAGES and CURRENTS to its values. ptat is the current into the
    PTAT string, top_ptat and top_vbe the summer's PTAT and Vbe pairs into the top of R_ref,
    sink the I_NL copy out of it, and r_ref, r2 and r_nl the currents into those resistors at
    their upper ends. vbe3 and dvbe are the model's, from the characterisation deck.
    """
    temps = np.asarray(temps_c, dtype=float)
    count = len(temps)
    if temps.ndim != 1 or count < 3 or not np.all(np.isfinite(temps)):
        raise TermsError("needs at least 3 finite temperatures")
    if not (ratios.copy >= 1 and ratios.r_nl > 0 and ratios.a > 0 and ratios.b > 0 and ratios.p > 0):
        raise TermsError(f"ratios out of range: {ratios}")
    v = {name: _column(sweep, name, count) for name in VOLTAGES}
    i = {name: _column(sweep, name, count) for name in CURRENTS}
    vbe3 = _column({"vbe3": vbe3}, "vbe3", count)
    dvbe = _column({"dvbe": dvbe}, "dvbe", count)
    if np.min(i["r_ref"]) <= 0:
        raise TermsError("no current into R_ref: the reference is not working")

    r_ref = v["top"] / i["r_ref"]
    a, b, d = ratios.a, ratios.b, ratios.d
    terms = {
        "dvbe": 2 * b * ((v["a"] - v["bot"]) - dvbe),
        "a1_offset": 2 * b * (v["tap"] - v["a_sense"]),
        "a_switch": 2 * b * (v["a_sense"] - v["a"]),
        "string": 2 * (r_ref * i["ptat"] - b * (v["tap"] - v["bot"])),
        "pg_copy": r_ref * (i["top_ptat"] - 2 * i["ptat"]),
        "vbe3": a * (v["c3"] - vbe3),
        "a2_offset": -a * (v["c3"] - v["e"]),
        "r2_ratio": r_ref * i["r2"] - a * v["e"],
        "pv_copy": r_ref * (i["top_vbe"] - i["r2"]),
        "nl_junctions": d * (v["c3"] - v["q4"]) - model_curvature(temps, dvbe, ratios, target),
        "a3_offset": d * (v["e_nl"] - v["c3"]),
        "r_nl_ratio": -r_ref * i["r_nl"] / ratios.copy - d * (v["e_nl"] - v["q4"]),
        "nl_copy": -r_ref * (i["sink"] - i["r_nl"] / ratios.copy),
        "top_leak": v["top"] - r_ref * (i["top_ptat"] + i["top_vbe"] - i["sink"]),
        "buffer": v["vref"] - v["top"],
    }
    return model_output(temps, vbe3, dvbe, ratios, target), terms


def trimmed(temps_c, values, ptat, t_trim_c=27.0):
    """values less the part that a trim of the PTAT current at t_trim removes: values(T_trim)
    scaled as the PTAT share of the output, ptat(T)/ptat(T_trim)."""
    temps = np.asarray(temps_c, dtype=float)
    at = int(np.argmin(np.abs(temps - t_trim_c)))
    if abs(temps[at] - t_trim_c) > 1e-6:
        raise TermsError(f"no point at {t_trim_c:g} C")
    ptat = np.asarray(ptat, dtype=float)
    return np.asarray(values, dtype=float) - values[at] * ptat / ptat[at]


def slope_ppm(temps_c, values, output=0.5):
    """End-to-end slope of values in ppm/C of output, signed, so the terms add up."""
    temps = np.asarray(temps_c, dtype=float)
    low, high = int(np.argmin(temps)), int(np.argmax(temps))
    return (values[high] - values[low]) / output / (temps[high] - temps[low]) * 1e6


def _subckt(text, name):
    """The instance lines of one subckt of a netlist."""
    lines, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == name
        elif words[0].lower() == ".ends":
            inside = False
        elif inside:
            lines.append(words)
    return lines


def _resistors(text, subckt):
    """{instance: ohms} of the rhigh instances in one subckt of a netlist."""
    found = {}
    for words in _subckt(text, subckt):
        if "rhigh" not in words:
            continue
        sizes = dict(word.split("=", 1) for word in words if "=" in word)
        try:
            width, length = (float(sizes[key].rstrip("u")) * 1e-6 for key in ("w", "l"))
        except (KeyError, ValueError):
            raise TermsError(f"unreadable rhigh size: {' '.join(words)}") from None
        found[words[0]] = rhigh_ohms(width, length)
    if not found:
        raise TermsError(f"no rhigh in subckt {subckt}")
    return found


def built_ratios(text, code):
    """The ratios of a netlist that holds the core and its resistor and Q4 arrays, at one trim code."""
    string = _resistors(text, "r1_string")
    array = _resistors(text, "r_array")
    segments = [string.get(f"xseg{k}") for k in range(31)]
    if None in segments or not 0 <= code <= 31:
        raise TermsError(f"the string lacks a segment, or code {code} is out of range")
    r1 = sum(segments[code:]) + sum(ohms for name, ohms in string.items() if name.startswith("xbase"))
    r_ref = sum(ohms for name, ohms in array.items() if name.startswith(("xrefh", "xrefl")))
    r2 = sum(ohms for name, ohms in array.items() if name.startswith("xr2_"))
    r_nl = sum(ohms for name, ohms in array.items() if name.startswith("xnl"))
    core = _subckt(text, "core")
    q4 = sum(1 for words in _subckt(text, "q4_array") if words[0].startswith("xq4_"))
    q3 = sum(1 for words in core if words[0].startswith("xq3_"))
    copy = sum(1 for words in core if words[0].startswith("xpn"))
    if not (r1 and r2 and r_nl and q3 and q4 and copy):
        raise TermsError("the netlist lacks R1, R2, R_NL, Q3, Q4 or the I_NL units")
    return Ratios(a=r_ref / r2, b=r_ref / r1, r_nl=r_ref / r_nl, copy=copy, p=q4 / q3)
