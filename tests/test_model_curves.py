"""Tests of benches/model_curves.py"""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import model_curves as mc  # noqa: E402
import model_sim as ms  # noqa: E402
import pdsm_meas as pm  # noqa: E402
from etf_reference import stepped_demodulation  # noqa: E402

FULL = ms.FULL_SCALE


def reading_of_phase(phase_deg):
    return round(FULL * (phase_deg - pm.PHI0_DEG) / pm.DEG_PER_MU)



# ETF line
def test_etf_phase_line():
    print("etf line: -40 C is -60 deg, 125 C is -20 deg, 27 C is -43.76 deg")
    assert mc.etf_phase_deg(-40) == pytest.approx(-60.0)
    assert mc.etf_phase_deg(125) == pytest.approx(-20.0)
    assert mc.etf_phase_deg(27) == pytest.approx(-43.7576, abs=1e-4)
    with pytest.raises(ms.ModelError):
        mc.etf_phase_deg(float("nan"))


def test_etf_line_inverts_the_decode():
    for temp in (-40.0, 0.0, 27.0, 125.0):
        value = reading_of_phase(mc.etf_phase_deg(temp))
        assert ms.reading_temperature(value) == pytest.approx(temp, abs=1e-6)


# ideal demodulation
def test_demodulated_square_limit():
    print("a fast ETF passes the square: its correlation with a reference is a triangle")
    assert mc.demodulated(-1e-6, 14) == pytest.approx(1 - 2 * 14 / 16, abs=1e-5)
    assert mc.demodulated(-1e-6, 9) == pytest.approx(1 - 2 * 9 / 16, abs=1e-5)
    assert mc.demodulated(-1e-6, 0) == pytest.approx(1.0, abs=1e-3)


@pytest.mark.parametrize("etf_deg", [-60.0, -20.0])
def test_demodulated_against_steps(etf_deg):
    print(f"harmonic sum against exact steps at {etf_deg} deg")
    d0, d1 = stepped_demodulation(etf_deg)
    assert mc.demodulated(etf_deg, 14) == pytest.approx(d0, rel=1e-4)
    assert mc.demodulated(etf_deg, 9) == pytest.approx(d1, rel=1e-4)
    assert mc.ideal_mu(etf_deg) == pytest.approx(d0 / (d0 - d1), abs=1e-6)


def test_ideal_mu_known_and_ordered():
    assert mc.ideal_mu(-60.0) == pytest.approx(0.115451, abs=1e-5)
    assert mc.ideal_mu(-43.8) == pytest.approx(0.412208, abs=1e-5)
    assert mc.ideal_mu(-20.0) == pytest.approx(0.840951, abs=1e-5)


def test_ideal_mu_outside_fails():
    for etf_deg in (20.0, 0.0, -1.0, -180.0, float("nan")):
        with pytest.raises(ms.ModelError):
            mc.ideal_mu(etf_deg)


# parameter file
def write_params(folder, bench, corner, text):
    path = folder / "spec" / bench / corner
    path.mkdir(parents=True)
    (path / "model.params").write_text(text)


def test_model_parameters_drop_the_stimulus(tmp_path):
    write_params(tmp_path, "model_swing", "tt",
                 "+gm_us=1088.8\n+vos_mv=0.2\n+etf_deg=-43.8\n+etf_short=1\n+etf_vpp_uv=1000\n")
    plusargs, bench, corner = mc.model_parameters(str(tmp_path))
    assert (bench, corner) == ("model_swing", "tt")
    assert plusargs == ["+gm_us=1088.8", "+vos_mv=0.2"]


def test_model_parameters_of_one_corner(tmp_path):
    write_params(tmp_path, "model_swing", "tt", "+vos_mv=0.2\n")
    write_params(tmp_path, "model_swing", "ss_cold", "+vos_mv=0.3\n")
    assert mc.model_parameters(str(tmp_path), "ss_cold") == (["+vos_mv=0.3"], "model_swing", "ss_cold")
    assert mc.model_parameters(str(tmp_path), "tt") == (["+vos_mv=0.2"], "model_swing", "tt")
    with pytest.raises(ms.ModelError):
        mc.model_parameters(str(tmp_path))
    with pytest.raises(ms.ModelError):
        mc.model_parameters(str(tmp_path), "ff_hot")


def test_model_parameters_missing_or_garbled_fail(tmp_path):
    with pytest.raises(ms.ModelError):
        mc.model_parameters(str(tmp_path))
    other = tmp_path / "other"
    write_params(other, "model_swing", "tt", "+vos_mv=high\n")
    with pytest.raises(ms.ModelError):
        mc.model_parameters(str(other))


# model run output
RUN = """run: 4 periods
bits: 0111
periods = 8
ones = 2
mu = 0.25
vop_min = 0.5
vop_max = 0.7
von_min = 0.5
von_max = 0.7
valid_readings = 0
"""


def test_point_figures():
    assert mc.point_figures(RUN, 8, 4) == (0.75, 0.25)


def test_point_figures_short_or_garbled_fail():
    with pytest.raises(ms.ModelError):
        mc.point_figures(RUN, 16, 4)
    with pytest.raises(ms.ModelError):
        mc.point_figures(RUN, 8, 64)
    with pytest.raises(ms.ModelError):
        mc.point_figures(RUN.replace("mu = 0.25\n", ""), 8, 4)
    with pytest.raises(ms.ModelError):
        mc.point_figures(RUN.replace("bits: 0111\n", ""), 8, 4)


def test_first_valid_reading():
    text = "reading 0 = 100 valid 0\nreading 1 = 200 valid 1\nreading 2 = 300 valid 1\n"
    assert mc.first_valid_reading(text) == 200
    with pytest.raises(ms.ModelError):
        mc.first_valid_reading("reading 0 = 100 valid 0\n")
    with pytest.raises(ms.ModelError):
        mc.first_valid_reading("reading 0 = 1x0 valid 1\n")


def test_reading_error_sign_and_scale():
    print("0.1 deg of phase above mu* is about +412.5 mK, below it about -412.5 mK")
    phase = mc.etf_phase_deg(27.0)
    exact = round(FULL * mc.ideal_mu(phase))
    assert mc.reading_error_mk(exact, 27.0) == pytest.approx(0.0, abs=0.05)
    assert mc.reading_error_mk(round(FULL * mc.ideal_mu(phase + 0.1)), 27.0) == pytest.approx(412.5, abs=0.05)
    assert mc.reading_error_mk(round(FULL * mc.ideal_mu(phase - 0.1)), 27.0) == pytest.approx(-412.5, abs=0.05)
    with pytest.raises(ms.ModelError):
        mc.reading_error_mk(FULL + 1, 27.0)


def test_reading_error_takes_off_the_lag():
    print("a front end lagging 0.5 deg reads 0.5 deg early: the decode adds it back")
    phase = mc.etf_phase_deg(27.0)
    lagging = round(FULL * mc.ideal_mu(phase - 0.5))
    assert mc.reading_error_mk(lagging, 27.0) == pytest.approx(-2062.5, abs=0.1)
    assert mc.reading_error_mk(lagging, 27.0, lag_deg=-0.5) == pytest.approx(0.0, abs=0.1)
    assert mc.reading_error_mk(lagging, 27.0, lag_deg=0.5) == pytest.approx(-4125.0, abs=0.1)


# short geometry
def test_short_line_and_mu_star():
    print("short line -30 to -10 deg; mu* 0.095 / 0.344 / 0.703 at -30 / -21.9 / -10 deg")
    assert mc.etf_phase_deg(-40, pm.SHORT) == pytest.approx(-30.0)
    assert mc.etf_phase_deg(125, pm.SHORT) == pytest.approx(-10.0)
    assert mc.ideal_mu(-30.0, pm.SHORT) == pytest.approx(0.0948, abs=1e-3)
    assert mc.ideal_mu(-21.9, pm.SHORT) == pytest.approx(0.3439, abs=1e-3)
    assert mc.ideal_mu(-10.0, pm.SHORT) == pytest.approx(0.7029, abs=1e-3)
    # the long pair reads the same phase elsewhere
    assert mc.ideal_mu(-21.9) == pytest.approx(0.80, abs=0.02)


@pytest.mark.parametrize("geometry", [pm.LONG, pm.SHORT], ids=["long", "short"])
def test_decode_inverts_mu_star(geometry):
    for temp in (-40.0, 27.0, 125.0):
        value = round(FULL * mc.ideal_mu(mc.etf_phase_deg(temp, geometry), geometry))
        assert mc.decoded_temperature(value, geometry) == pytest.approx(temp, abs=1e-3)


def test_decode_outside_range_fails():
    for mu in (0.0, 0.99):
        with pytest.raises(ms.ModelError):
            mc.phase_of_mu(mu, pm.SHORT)
    with pytest.raises(ms.ModelError):
        mc.phase_of_mu(float("nan"))


def test_bisect_rising_and_falling():
    print("bisect: x^3 meets 8 at 2; -x meets -0.5 at 0.5")
    assert mc.bisect(lambda x: x ** 3, 8.0, 0.0, 3.0) == pytest.approx(2.0, abs=1e-9)
    assert mc.bisect(lambda x: -x, -0.5, 0.0, 1.0) == pytest.approx(0.5, abs=1e-9)
    assert mc.bisect(lambda x: 1.0 - x, 0.25, 0.0, 1.0) == pytest.approx(0.75, abs=1e-9)
