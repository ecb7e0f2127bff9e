import numpy as np
import pytest

from beicor import ratios
from conftest import ROOT
from test_eta import vbe_curve

TEMPS = np.arange(-20, 101, 5.0)


@pytest.mark.parametrize("eta", [3.6, 2.6])
def test_curvature_cancels(eta):
    gains, basis = ratios.solve_gains(TEMPS, vbe_curve(TEMPS, 1.17, 0.6, eta), 0.5)
    a, b, d = gains
    assert d / a == pytest.approx(eta - 1, rel=1e-6)
    assert ratios.box_ppm(TEMPS, basis @ gains) < 1e-3


def test_convex_curve_gives_negative_ratio():
    gains, _ = ratios.solve_gains(TEMPS, vbe_curve(TEMPS, 1.17, 0.6, 0.5), 0.5)
    assert gains[2] / gains[0] == pytest.approx(-0.5, rel=1e-6)


def test_first_order_ratio():
    # paper's equation 6 with a 1:8 pair and m_V = 1, m_P = 2: R2/R1 = (Vg0 - Vbe)/(VT ln8) at T_R
    gains, _ = ratios.solve_gains(TEMPS, vbe_curve(TEMPS, 1.17, 0.6, 1.0), 0.5)
    volts = 1.380649e-23 * 300.15 / 1.602176634e-19
    assert gains[1] / gains[0] == pytest.approx((1.17 - 0.6) / (volts * np.log(8)) / 2 * 2 / 2, rel=1e-6)


def test_rhigh_shape_round_trip():
    length = ratios.rhigh_length(4e-6, 25e3)
    assert ratios.rhigh_ohms(4e-6, length) == pytest.approx(25e3)
    width, length = ratios.equal_area_shape(1.6e3, 296e-12)
    assert width * length == pytest.approx(296e-12, rel=1e-6)
    assert ratios.rhigh_ohms(width, length) == pytest.approx(1.6e3, rel=1e-9)


def test_bad_input_fails():
    with pytest.raises(ratios.FitError):
        ratios.solve_gains(TEMPS[:3], [0.7, 0.65, 0.6], 0.5)
    with pytest.raises(ratios.FitError):
        ratios.rhigh_length(4e-6, 10.0)


def flat_sum(a, b, d, dvbe, target=0.5):
    """The Vbe3 curve for which a Vbe3 + 2 b dVbe + d VT ln(dVbe/dVbe_27) is exactly target."""
    volts = ratios.thermal_voltage(TEMPS + ratios.KELVIN)
    at_27 = int(np.argmin(np.abs(TEMPS - 27)))
    return (target - 2 * b * dvbe - d * volts * np.log(dvbe / dvbe[at_27])) / a


def real_dvbe(low=1.016, high=1.036):
    """dVbe rising from low to high times VT ln8 across the range, as the kit's pair does."""
    return ratios.ideal_dvbe(TEMPS) * np.interp(TEMPS, [-20, 100], [low, high])


@pytest.mark.parametrize("d", [-0.11, 0.8])
def test_real_dvbe_known_answer(d):
    dvbe = real_dvbe()
    vbe3 = flat_sum(0.5, 2.1, d, dvbe)
    (a, b, got), basis = ratios.solve_gains(TEMPS, vbe3, 0.5, dvbe=dvbe)
    assert (a, b, got) == pytest.approx((0.5, 2.1, d), rel=1e-6)
    assert ratios.box_ppm(TEMPS, basis @ [a, b, got]) < 1e-3


def test_ideal_basis_misreads_a_real_pair():
    # the same curve read with VT ln8 in place of the pair's dVbe gives another curvature ratio
    dvbe = real_dvbe()
    vbe3 = flat_sum(0.5, 2.1, -0.11, dvbe)
    (a, _, d), _ = ratios.solve_gains(TEMPS, vbe3, 0.5)
    assert d / a > 0


def test_trim_restores_a_shifted_r1():
    dvbe = real_dvbe()
    at_27 = int(np.argmin(np.abs(TEMPS - 27)))
    p = 1.5 * 0.5 / (2.1 * 2 * dvbe[at_27])
    cell = ratios.curvature(TEMPS, dvbe, 2.1, -0.11, p, 0.5)
    vbe3 = (0.5 - 2 * 2.1 * dvbe - cell) / 0.5
    vref, trim = ratios.trimmed_output(TEMPS, vbe3, dvbe, 0.5, 2.1 * 1.02, -0.11, p, 0.5)
    assert trim == pytest.approx(1 / 1.02, rel=1e-9)
    assert np.max(np.abs(vref - 0.5)) < 1e-9


@pytest.mark.parametrize("dvbe", [real_dvbe()[:-1], np.where(TEMPS == 40, np.nan, real_dvbe()), -real_dvbe()])
def test_bad_dvbe_fails(dvbe):
    with pytest.raises(ratios.FitError):
        ratios.solve_gains(TEMPS, flat_sum(0.5, 2.1, 0.1, real_dvbe()), 0.5, dvbe=dvbe)


def test_sweep_without_the_trim_temperature_fails():
    temps = np.arange(40, 101, 5.0)
    with pytest.raises(ratios.FitError):
        ratios.solve_gains(temps, 0.6 - 0.002 * (temps - 27), 0.5)


def test_characterisation_deck_keeps_the_core_leakage_balance():
    # Q1's node carries eight collectors for one on Q2's, as the core carries 160 on each of
    # its 20-unit and 160-unit nodes
    deck = (ROOT / "beicor" / "decks" / "vbe3_bias.sp").read_text().splitlines()
    collectors = {}
    for line in deck:
        words = line.split()
        if len(words) >= 6 and words[0].lower().startswith("x") and words[5] == "npn13G2":
            collectors[words[1]] = collectors.get(words[1], 0) + 1
    assert collectors["a"] == 8 * collectors["n2"]


def test_curvature_counts_the_current_into_q4():
    # p 1.5 times its exact value puts VT ln 1.5 across R_NL at 27 C without R_NL's own
    # current in Q4; with it, Q4 carries target/2 + 0.88 * 8 * (1 + 1/16) * difference
    dvbe = real_dvbe()
    at_27 = int(np.argmin(np.abs(TEMPS - 27)))
    b, d = 2.1, -0.11
    p = 1.5 * 0.5 / (2 * b * dvbe[at_27])
    cell = ratios.curvature(TEMPS, dvbe, b, d, p, 0.5)
    difference = cell / d
    volts = ratios.thermal_voltage(TEMPS + ratios.KELVIN)
    feed = 0.25 + 0.11 * 8 * (1 + 1 / 16) * difference
    assert difference == pytest.approx(volts * np.log(p * b * dvbe / feed), rel=1e-9)
    plain = volts * np.log(2 * p * b * dvbe / 0.5)
    assert np.all(difference < plain)
    # R_NL adds about 4 % to I_C4 at 27 C, which takes about 9 % off VT ln 1.5
    assert 0.88 < difference[at_27] / (volts[at_27] * np.log(1.5)) < 0.95
    # I_NL into the sum: no copy, and the feed is the model's alone
    positive = ratios.curvature(TEMPS, dvbe, b, 0.11, p, 0.5) / 0.11
    assert positive == pytest.approx(volts * np.log(p * b * dvbe / (0.25 + 0.11 * positive)), rel=1e-9)


def test_curvature_without_q4_current_fails():
    with pytest.raises(ratios.FitError):
        ratios.curvature(TEMPS, real_dvbe(), 2.1, -5.0, 0.01, 0.5)
