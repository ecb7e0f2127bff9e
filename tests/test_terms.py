import numpy as np
import pytest

from beicor import terms
from beicor.ratios import rhigh_ohms

TEMPS = np.arange(-20, 101, 1.0)
RATIOS = terms.Ratios(a=0.47, b=2.0, r_nl=0.85, copy=8, p=3.375)
R_REF = 565e3


def ideal_sweep():
    """A sum that follows the model exactly, with no offset, leak or copy error."""
    kelvin = TEMPS + 273.15
    dvbe = 1.380649e-23 * kelvin / 1.602176634e-19 * np.log(8) * 1.02
    vbe3 = 0.85 - 0.0009 * kelvin
    nl = terms.model_curvature(TEMPS, dvbe, RATIOS)
    bot = 0.55 - 0.0011 * (TEMPS - 27)
    a = bot + dvbe
    ptat = dvbe * RATIOS.b / R_REF
    r2 = vbe3 * RATIOS.a / R_REF
    sink = -nl / R_REF
    top = 2 * RATIOS.b * dvbe + RATIOS.a * vbe3 + nl
    q4 = vbe3 - nl / RATIOS.d
    sweep = {"vref": top, "top": top, "a": a, "a_sense": a, "tap": a, "bot": bot, "c3": vbe3, "e": vbe3,
             "e_nl": vbe3, "q4": q4, "ptat": ptat, "top_ptat": 2 * ptat, "top_vbe": r2, "sink": sink,
             "r_ref": top / R_REF, "r2": r2, "r_nl": sink * RATIOS.copy}
    return sweep, vbe3, dvbe


def test_model_sum_leaves_every_term_at_zero():
    sweep, vbe3, dvbe = ideal_sweep()
    model, parts = terms.split(TEMPS, sweep, vbe3, dvbe, RATIOS)
    assert np.allclose(model, sweep["vref"], atol=1e-12)
    assert sorted(parts) == sorted(terms.ORDER)
    for name, values in parts.items():
        assert np.max(np.abs(values)) < 1e-12, name


def test_offsets_land_in_their_own_terms():
    sweep, vbe3, dvbe = ideal_sweep()
    sweep["tap"] = sweep["tap"] + 100e-6
    sweep["e"] = sweep["e"] - 200e-6
    sweep["vref"] = sweep["vref"] - 300e-6
    model, parts = terms.split(TEMPS, sweep, vbe3, dvbe, RATIOS)
    assert np.allclose(parts["a1_offset"], 2 * RATIOS.b * 100e-6)
    assert np.allclose(parts["a2_offset"], -RATIOS.a * 200e-6)
    assert np.allclose(parts["buffer"], -300e-6)
    # the PTAT current did not follow the tap, so the string term takes the A1 offset back
    assert np.allclose(parts["string"], -2 * RATIOS.b * 100e-6)


def test_terms_add_up_to_the_output():
    sweep, vbe3, dvbe = ideal_sweep()
    rng = np.random.default_rng(1)
    for name in terms.VOLTAGES + terms.CURRENTS:
        sweep[name] = sweep[name] * (1 + 1e-3 * rng.standard_normal(len(TEMPS)))
    model, parts = terms.split(TEMPS, sweep, vbe3, dvbe, RATIOS)
    assert np.allclose(model + sum(parts.values()), sweep["vref"], atol=1e-12, rtol=0)


def test_trim_removes_a_ptat_error_and_keeps_the_rest():
    kelvin = TEMPS + 273.15
    ptat = kelvin / 300.15 * 0.25
    assert np.max(np.abs(terms.trimmed(TEMPS, 0.01 * ptat, ptat))) < 1e-15
    flat = terms.trimmed(TEMPS, np.full(len(TEMPS), 1e-3), ptat)
    assert flat[TEMPS == 27] == pytest.approx(0, abs=1e-15)
    # a constant 1 mV, trimmed at 27 C, slopes down by 1 mV / 300.15 K
    assert terms.slope_ppm(TEMPS, flat) == pytest.approx(-1e-3 / 300.15 / 0.5 * 1e6, rel=1e-6)


def test_slope_sign_in_both_orders():
    rising = 1e-6 * (TEMPS - 27)
    assert terms.slope_ppm(TEMPS, rising) == pytest.approx(2.0)
    assert terms.slope_ppm(TEMPS[::-1], rising[::-1]) == pytest.approx(2.0)


def test_missing_or_garbled_column_fails():
    sweep, vbe3, dvbe = ideal_sweep()
    short = dict(sweep)
    del short["sink"]
    with pytest.raises(terms.TermsError, match="sink"):
        terms.split(TEMPS, short, vbe3, dvbe, RATIOS)
    garbled = dict(sweep, c3=np.where(TEMPS == 50, np.nan, sweep["c3"]))
    with pytest.raises(terms.TermsError, match="c3"):
        terms.split(TEMPS, garbled, vbe3, dvbe, RATIOS)
    with pytest.raises(terms.TermsError):
        terms.split(TEMPS, dict(sweep, r_ref=0 * sweep["r_ref"]), vbe3, dvbe, RATIOS)
    with pytest.raises(terms.TermsError):
        terms.trimmed(TEMPS + 0.5, sweep["top"], sweep["top"])


NETLIST = """.subckt r1_string t0 t1 t2 bot vss
""" + "\n".join(f"xseg{k} t{k} t{k + 1} vss rhigh w=10u l=10u" for k in range(31)) + """
xbase1 t31 base_end vss rhigh w=4u l=74u
xbase_trim base_end bot vss rhigh w=4u l=20u
.ends r1_string
.subckt r_array e nl q4 top mid vss
xr2_1 e r2_1 vss rhigh w=4u l=74u
xr2_trim r2_1 vss vss rhigh w=4u l=10u
xnl1 nl q4 vss rhigh w=4u l=74u
xrefh1 top mid vss rhigh w=4u l=74u
xrefl1 mid vss vss rhigh w=4u l=74u
.ends r_array
.subckt q4_array q4 vss
xq4_1 q4 q4 vss vss npn13G2 selft=0
xq4_2 q4 q4 vss vss npn13G2 selft=0
xq4_3 q4 q4 vss vss npn13G2 selft=0
.ends q4_array
"""
CORE = """.subckt core vdd vss
xq3_1 c3 c3 vss vss npn13G2
xq3_2 c3 c3 vss vss npn13G2
xpn1 e_nl pn vdd vdd sg13_lv_pmos
xpn2 e_nl pn vdd vdd sg13_lv_pmos
.ends core
.subckt summer vdd vss
xq4_p q4_p pg vdd vdd sg13_lv_pmos
.ends summer
"""


def test_built_ratios_count_the_segments_below_the_tap():
    unit = rhigh_ohms(4e-6, 74e-6)
    segment = rhigh_ohms(10e-6, 10e-6)
    base = unit + rhigh_ohms(4e-6, 20e-6)
    low, high = terms.built_ratios(NETLIST + CORE, 0), terms.built_ratios(NETLIST + CORE, 31)
    assert low.b == pytest.approx(2 * unit / (31 * segment + base))
    assert high.b == pytest.approx(2 * unit / base)
    assert low.a == pytest.approx(2 * unit / (unit + rhigh_ohms(4e-6, 10e-6)))
    assert (low.r_nl, low.copy, low.p) == (pytest.approx(2.0), 2, pytest.approx(1.5))
    assert low.d == pytest.approx(-1.0)


def test_built_ratios_without_the_arrays_fail():
    with pytest.raises(terms.TermsError):
        terms.built_ratios(CORE, 16)
    with pytest.raises(terms.TermsError):
        terms.built_ratios(NETLIST + CORE, 32)
    with pytest.raises(terms.TermsError):
        terms.built_ratios(NETLIST.replace("xseg7 ", "xsegment7 ") + CORE, 16)
