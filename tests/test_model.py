import math
import re

import numpy as np
import pytest

from beicor import model
from beicor.eta import KELVIN, thermal_voltage
from beicor.ratios import LN8, Design, rhigh_ohms
from beicor.terms import built_ratios
from conftest import CASES, ROOT
from test_eta import vbe_curve

TEMPS = np.arange(-20, 101, 10.0)
VERILOG_A = (ROOT / "model" / "beicor.va").read_text()


def design(**changes):
    values = dict(unit_ohms=25713.47, ref_units=22, r2_units=45, r2_fraction_length=18.79e-6, nl_units=26,
                  r1_base_units=9, r1_base_fraction_length=56.48e-6, segment_width=15.803e-6,
                  segment_length=18.731e-6, q3_units=8, q4_units=27, nl_scale=8, r2_over_r1=4.196,
                  r2_over_rnl=-0.2185, ideal_ppm=0.62, rounded_ppm=0.78, untrimmed_pct=0.0, eta=2.646, vg0=1.0041)
    values.update(changes)
    return Design(**values)


OHMS = {"unit": 25713.47, "segment": 1630.31, "base_trim": 19635.10, "r2_trim": 6623.0}
SUMMER = (ROOT / "spice" / "summer.spice").read_text()
CORE = (ROOT / "spice" / "core.spice").read_text()


# known curves

@pytest.mark.parametrize("eta", [2.646, 3.6])
def test_vbe3_gives_back_vg0_and_eta(eta):
    values = vbe_curve(TEMPS, 1.0041, 0.5677, eta)
    fit = model.vbe3(TEMPS, values)
    assert fit["vg0"] == pytest.approx(1.0041, abs=1e-7)
    assert fit["eta"] == pytest.approx(eta, abs=1e-5)
    assert fit["vbe3_ref"] == pytest.approx(0.5677, abs=1e-8)


def test_pair_gives_back_its_factor():
    dvbe = thermal_voltage(TEMPS + KELVIN) * LN8 * (1.0238 + 1.69e-4 * (TEMPS - 27) + 2e-8 * (TEMPS - 27) ** 2)
    found = model.pair(TEMPS, dvbe)
    assert found["pair0"] == pytest.approx(1.0238, abs=1e-9)
    assert found["pair1"] == pytest.approx(1.69e-4, abs=1e-11)
    assert found["pair2"] == pytest.approx(2e-8, abs=1e-13)


def test_ideal_pair_is_one():
    found = model.pair(TEMPS, thermal_voltage(TEMPS + KELVIN) * LN8)
    assert found["pair0"] == pytest.approx(1.0, abs=1e-12)
    assert abs(found["pair1"]) < 1e-14


def test_polynomial_gives_back_its_coefficients():
    values = 30e-6 - 2.4e-7 * (TEMPS - 27) - 1.9e-10 * (TEMPS - 27) ** 2
    found = model.polynomial(TEMPS, values)
    assert found == pytest.approx([30e-6, -2.4e-7, -1.9e-10], rel=1e-6)
    assert model.evaluate(found, TEMPS) == pytest.approx(values, abs=1e-15)


def test_line_coefficient():
    supplies = np.array([1.14, 1.2, 1.26, 1.32])
    outputs = 0.5 * (1 - 4.4e-4 * (supplies - 1.2))
    assert model.line_coefficient(supplies, outputs, 1.2) == pytest.approx(-4.4e-4, rel=1e-9)
    assert model.line_coefficient(supplies[::-1], outputs[::-1], 1.2) == pytest.approx(-4.4e-4, rel=1e-9)


def test_output_resistance():
    assert model.output_resistance([0.0, 1e-6], [-9.0e-6, -127.0e-6]) == pytest.approx(118.0, rel=1e-9)
    assert model.output_resistance([1e-6, 0.0], [-127.0e-6, -9.0e-6]) == pytest.approx(118.0, rel=1e-9)


def test_output_that_rises_with_load_fails():
    with pytest.raises(model.ModelError):
        model.output_resistance([0.0, 1e-6], [0.0, 1e-6])


@pytest.mark.parametrize("corner", [33e3, 2.1e3])
def test_bandwidth_of_one_pole(corner):
    freqs = np.logspace(2, 8, 121)
    gains = 1 / np.sqrt(1 + (freqs / corner) ** 2)
    assert model.bandwidth(freqs, gains) == pytest.approx(corner, rel=0.01)


def test_bandwidth_never_reached_fails():
    freqs = np.logspace(2, 4, 21)
    with pytest.raises(model.ModelError):
        model.bandwidth(freqs, np.ones_like(freqs))


def test_bandwidth_with_falling_frequencies_fails():
    freqs = np.logspace(8, 2, 61)
    with pytest.raises(model.ModelError):
        model.bandwidth(freqs, 1 / np.sqrt(1 + (freqs / 1e4) ** 2))


def test_case_file_gives_back_its_curves():
    rows = model.table(CASES / "model_core.txt", 3)
    fit = model.vbe3(rows[:, 0], rows[:, 1])
    assert fit["vg0"] == pytest.approx(1.17, abs=1e-6)
    assert fit["eta"] == pytest.approx(3.2, abs=1e-4)
    found = model.pair(rows[:, 0], rows[:, 2])
    assert found["pair0"] == pytest.approx(1.02, abs=1e-8)
    assert found["pair1"] == pytest.approx(1.5e-4, abs=1e-10)


# structure from the design files

def test_structure_of_the_design():
    found = model.structure(design(), OHMS, SUMMER, CORE)
    assert found["r_ref"] == pytest.approx(22 * 25713.47)
    assert found["r2"] == pytest.approx(45 * 25713.47 + 6623.0)
    assert found["r_nl"] == pytest.approx(26 * 25713.47)
    assert found["r1_base"] == pytest.approx(9 * 25713.47 + 19635.10)
    assert found["p"] == pytest.approx(27 / 8)
    assert (found["m_p"], found["m_v"], found["n_copy"], found["feed_p"], found["feed_v"]) == (2, 1, 8, 1, 0.5)
    assert found["k_low"] == 0.5


def test_design_agrees_with_the_generated_resistors():
    """The built ratios read from the generated netlist, at two codes, against the design's."""
    text = CORE + (ROOT / "spice" / "resistors.spice").read_text()
    ohms = dict(OHMS, base_trim=rhigh_ohms(4e-6, 56.48e-6), r2_trim=rhigh_ohms(4e-6, 18.79e-6),
                segment=rhigh_ohms(15.803e-6, 18.731e-6))
    found = model.structure(design(), ohms, SUMMER, CORE)
    for code in (0, 16, 31):
        built = built_ratios(text, code)
        assert found["r_ref"] / found["r2"] == pytest.approx(built.a, rel=1e-5)
        assert found["r_ref"] / model.r1(found, code) == pytest.approx(built.b, rel=1e-5)
        assert found["r_ref"] / found["r_nl"] == pytest.approx(built.r_nl, rel=1e-5)
        assert found["p"] == pytest.approx(built.p)
        assert found["n_copy"] == built.copy


def test_one_q4_unit_short_in_the_design_shows():
    short = model.structure(design(q4_units=26), OHMS, SUMMER, CORE)
    assert short["p"] == pytest.approx(26 / 8)


def test_r1_falls_with_the_code():
    found = model.structure(design(), OHMS, SUMMER, CORE)
    assert model.r1(found, 31) == pytest.approx(found["r1_base"])
    assert model.r1(found, 0) - model.r1(found, 1) == pytest.approx(OHMS["segment"])
    for code in (-1, 32, 15.5):
        with pytest.raises(model.ModelError):
            model.r1(found, code)


def test_structure_without_a_shape_fails():
    ohms = dict(OHMS)
    del ohms["segment"]
    with pytest.raises(model.ModelError):
        model.structure(design(), ohms, SUMMER, CORE)
    with pytest.raises(model.ModelError):
        model.structure(design(), dict(OHMS, unit=math.nan), SUMMER, CORE)


def test_structure_without_the_summer_fails():
    with pytest.raises(model.ModelError):
        model.structure(design(), OHMS, "* empty\n", CORE)
    without_copy = "\n".join(line for line in SUMMER.splitlines() if not line.startswith("xnl_p"))
    with pytest.raises(model.ModelError):
        model.structure(design(), OHMS, without_copy, CORE)


# the Verilog-A module and its model card

def test_every_parameter_the_bench_writes_is_declared():
    declared = model.va_parameters(VERILOG_A)
    written = set(model.structure(design(), OHMS, SUMMER, CORE))
    written |= {"t_ref", "code_ref", "vg0", "eta", "vbe3_ref", "pair0", "pair1", "pair2", "vdd_ref", "line",
                "r_out", "f_bw"}
    written |= {f"{name}_o{order}" for name in ("a1", "a2", "a3", "buffer_high", "buffer_low") for order in range(3)}
    written |= {f"buffer_{name}_i{order}" for name in ("high", "low") for order in range(3)}
    assert written == set(declared)
    assert declared["code_ref"] == "integer"


def test_module_keeps_to_continuous_time():
    code = re.sub(r"//.*", "", VERILOG_A)
    for word in ("cross", "timer", "transition", "idtmod", "absdelay", "@"):
        assert word not in code


def test_module_pins_are_the_top_pins():
    top = (ROOT / "spice" / "beicor.spice").read_text()
    pins = re.search(r"^\.subckt beicor (.*)$", top, re.MULTILINE).group(1).split()
    module = re.search(r"^module beicor\((.*)\);", VERILOG_A, re.MULTILINE).group(1)
    assert [pin.strip() for pin in module.split(",")] == pins


def test_model_card():
    declared = {"r_ref": "real", "code_ref": "integer"}
    card = model.model_card("beicor_model", "beicor", {"r_ref": 565697.0, "code_ref": 16}, declared)
    assert card.splitlines()[0] == ".model beicor_model beicor"
    assert "r_ref=565697 code_ref=16" in card


@pytest.mark.parametrize("parameters", [{"r_nl": 1.0}, {"r_ref": math.nan}, {"code_ref": 15.5}, {"r_ref": "1k"}])
def test_bad_model_card_fails(parameters):
    with pytest.raises(model.ModelError):
        model.model_card("m", "beicor", parameters, {"r_ref": "real", "code_ref": "integer"})


def test_text_without_parameters_fails():
    with pytest.raises(model.ModelError):
        model.va_parameters("module empty(a);\nendmodule\n")


# the agreement figure

def test_largest_error_found_first_or_last():
    temps = [-20.0, 27.0, 100.0]
    transistors = [0.5, 0.5, 0.5]
    first = model.largest_error({"high": (temps, [0.5003, 0.5001, 0.5002], transistors)})
    last = model.largest_error({"high": (temps, [0.5002, 0.5001, 0.4996], transistors)})
    assert first == pytest.approx((3e-4, "high", -20.0))
    assert last[0] == pytest.approx(4e-4)
    assert last[1:] == ("high", 100.0)


def test_largest_error_over_both_ranges_in_either_order():
    temps = [-20.0, 100.0]
    small = (temps, [0.25001, 0.25002], [0.25, 0.25])
    large = (temps, [0.49990, 0.5], [0.5, 0.5])
    for curves in ({"low": small, "high": large}, {"high": large, "low": small}):
        error, label, where = model.largest_error(curves)
        assert error == pytest.approx(1e-4)
        assert (label, where) == ("high", -20.0)


def test_equal_errors_keep_the_first():
    temps = [-20.0, 100.0]
    error, label, where = model.largest_error({"high": (temps, [0.5001, 0.4999], [0.5, 0.5])})
    assert where == -20.0


@pytest.mark.parametrize("curve", [([-20.0, 100.0], [0.5], [0.5, 0.5]),
                                   ([-20.0, 100.0], [0.5, math.nan], [0.5, 0.5]),
                                   ([], [], [])])
def test_unusable_curves_fail(curve):
    with pytest.raises(model.ModelError):
        model.largest_error({"high": curve})
    with pytest.raises(model.ModelError):
        model.largest_error({})


def test_different_points_fail():
    model.same_points([1.14, 1.2], [1.14, 1.2], "supply")
    with pytest.raises(model.ModelError):
        model.same_points([-20.0, 100.0], [-20.0, 90.0], "temperature")
    with pytest.raises(model.ModelError):
        model.same_points([-20.0, 100.0], [-20.0, 0.0, 100.0], "temperature")


# missing and garbled input

@pytest.mark.parametrize("name", ["model_core_garbled.txt", "model_core_ragged.txt", "model_core_nan.txt",
                                  "model_core_absent.txt", "vbe_empty.txt"])
def test_bad_tables_fail(name):
    with pytest.raises(model.ModelError):
        model.table(CASES / name, 3)


def test_bad_curves_fail():
    with pytest.raises(model.ModelError):
        model.vbe3(TEMPS[:3], [0.65, 0.6, 0.55])
    with pytest.raises(model.ModelError):
        model.vbe3(TEMPS, np.full(len(TEMPS), 1.5))
    with pytest.raises(model.ModelError):
        model.pair(TEMPS, -np.ones(len(TEMPS)))
    with pytest.raises(model.ModelError):
        model.polynomial([27.0, 27.0, 30.0, 40.0], [1.0, 1.0, 2.0, 3.0])
    with pytest.raises(model.ModelError):
        model.line_coefficient([1.14, 1.32], [0.5, 0.5], 1.4)
