"""Tests of benches/model_sim.py and the figures of model_agree"""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import model_agree as ma  # noqa: E402
import model_sim as ms  # noqa: E402

FULL = ms.FULL_SCALE


# headroom
def test_headroom_known_and_each_side_can_be_worst():
    print("headroom: vop 0.40..0.95, von 0.25..0.80 at 1.2 V")
    assert ms.headroom(0.40, 0.95, 0.25, 0.80, 1.2) == pytest.approx(0.25)
    assert ms.headroom(0.25, 0.80, 0.40, 0.95, 1.2) == pytest.approx(0.25)
    assert ms.headroom(0.40, 1.05, 0.30, 0.80, 1.2) == pytest.approx(0.15)
    assert ms.headroom(0.30, 0.80, 0.40, 1.05, 1.2) == pytest.approx(0.15)
    # the supply counts: the same swing at 1.08 V leaves less at the top
    assert ms.headroom(0.40, 0.95, 0.35, 0.80, 1.08) == pytest.approx(0.13)


def test_headroom_garbled_fails():
    with pytest.raises(ms.ModelError):
        ms.headroom(0.9, 0.4, 0.3, 0.8, 1.2)
    with pytest.raises(ms.ModelError):
        ms.headroom(float("nan"), 0.9, 0.3, 0.8, 1.2)


# readings and resolution
def test_reading_temperature_line():
    print("reading -> temperature: mu 0.1333 is -60 deg (-40 C), mu 0.8444 is -20 deg (125 C)")
    assert ms.reading_temperature(round(FULL * 7.5 / 56.25)) == pytest.approx(-40.0, abs=1e-6)
    assert ms.reading_temperature(round(FULL * 47.5 / 56.25)) == pytest.approx(125.0, abs=1e-6)
    with pytest.raises(ms.ModelError):
        ms.reading_temperature(FULL + 1)
    with pytest.raises(ms.ModelError):
        ms.reading_temperature(-1)


def test_resolution_known():
    # 1 deg of phase is 4.125 C; readings alternate by +-1 mdeg about a mean
    step = round(FULL * 1e-3 / 56.25)
    base = FULL // 2
    values = [base + step, base - step] * 4
    expected = 4.125 * 1e-3 * 1000 * (step * 56.25 / FULL / 1e-3) * (8 / 7) ** 0.5
    assert ms.resolution_mk(values) == pytest.approx(expected, rel=1e-6)
    assert ms.resolution_mk(values) == pytest.approx(4.41, abs=0.01)
    assert ms.resolution_mk([base] * 8) == 0.0
    with pytest.raises(ms.ModelError):
        ms.resolution_mk([base])


def test_readings_parsed_in_order_and_garbled_fail():
    text = "run: x\nreading 0 = 123 valid 0\nreading 1 = 456 valid 1\nperiods = 3\n"
    assert ms.readings(text) == [(0, 123, 0), (1, 456, 1)]
    with pytest.raises(ms.ModelError):
        ms.readings("reading 1 = 456 valid 1\n")
    with pytest.raises(ms.ModelError):
        ms.readings("reading 0 = 4x6 valid 1\n")
    with pytest.raises(ms.ModelError):
        ms.readings(f"reading 0 = {FULL + 1} valid 1\n")


# the run's own figures
RUN = """bits: 0101
periods = 4
ones = 2
mu = 0.5
vop_min = 0.5
vop_max = 0.7
von_min = 0.5
von_max = 0.7
valid_readings = 0
"""


def test_run_figures_and_bits():
    fig = ms.run_figures(RUN)
    assert fig["periods"] == 4 and fig["ones"] == 2
    assert ms.bits(RUN) == [0, 1, 0, 1]


def test_run_figures_missing_or_garbled_fail():
    with pytest.raises(ms.ModelError):
        ms.run_figures(RUN.replace("ones = 2\n", ""))
    with pytest.raises(ms.ModelError):
        ms.run_figures(RUN.replace("ones = 2", "ones = 5"))
    with pytest.raises(ms.ModelError):
        ms.bits(RUN.replace("0101", "01x1"))
    with pytest.raises(ms.ModelError):
        ms.bits(RUN + "bits: 0101\n")


def test_read_parameters(tmp_path):
    path = tmp_path / "model.params"
    path.write_text("+gm_us=1088.8\n+phase_deg=-0.84\n")
    assert ms.read_parameters(str(path)) == ["+gm_us=1088.8", "+phase_deg=-0.84"]
    path.write_text("gm_us=1088.8\n")
    with pytest.raises(ms.ModelError):
        ms.read_parameters(str(path))
    path.write_text("+gm_us=fast\n")
    with pytest.raises(ms.ModelError):
        ms.read_parameters(str(path))
    with pytest.raises(ms.ModelError):
        ms.read_parameters(str(tmp_path / "none.params"))


# model_agree
def test_diff_counts_known_both_orders():
    model = [0, 1] * 32
    transistors = [0, 1] * 31 + [1, 1]
    assert ma.diff_counts(model, transistors) == 1
    assert ma.diff_counts(transistors, model) == 1
    assert ma.diff_counts(model, model) == 0
    assert ma.diff_counts([1] * 64, [0] * 64) == 64


def test_diff_counts_garbled_fails():
    with pytest.raises(ma.AgreeError):
        ma.diff_counts([0, 1], [0, 1, 1])
    with pytest.raises(ma.AgreeError):
        ma.diff_counts([0, 2], [0, 1])
    with pytest.raises(ma.AgreeError):
        ma.diff_counts([], [])


TRAN = """pdsm_tran: the whole front end
.param vdd=1.2 etf_deg=-43.8
.param tck = {1/(42e3*32)}
.csparam vddv={vdd}
.include ../spice/pdsm_gm.spice
.include etf.inc
.param vos_in=0 noise_scale=1
.model ctl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/pdsm_ctrl_cosim.vvp"]
.include whole.inc
.end
"""


def test_transistor_deck_noise_free_on_the_corner():
    deck = ma.transistor_deck(TRAN, "/run/ctl.vvp", "/proj/benches", "short_agree")
    lines = deck.splitlines()
    assert lines[0].startswith("short_agree transistors")
    assert lines[1] == ".include cells.spice"
    assert ".param vos_in=0 noise_scale=0" in lines
    assert not any("vdd=1.2" in line for line in lines)
    assert ".param tck = {1/(42e3*32)}" in lines
    assert ".include /proj/spice/pdsm_gm.spice" in lines
    assert ".include /proj/benches/whole.inc" in lines
    assert 'sim_args=["/run/ctl.vvp"]' in deck


def test_transistor_deck_keeps_the_bench_noise():
    deck = ma.transistor_deck(TRAN, "/run/ctl.vvp", "/proj/benches", "pdsm_tran", noise=True)
    lines = deck.splitlines()
    assert lines[0].startswith("pdsm_tran transistors")
    assert ".param vos_in=0 noise_scale=1" in lines
    with pytest.raises(ma.AgreeError):
        ma.transistor_deck(TRAN.replace(" noise_scale=1", ""), "/x.vvp", "/b", noise=True)


def test_transistor_deck_fails_when_a_line_is_missing():
    with pytest.raises(ma.AgreeError):
        ma.transistor_deck(TRAN.replace(" noise_scale=1", ""), "/x.vvp", "/b")
    with pytest.raises(ma.AgreeError):
        ma.transistor_deck(TRAN.replace("$ROOT/build/rtl/pdsm_ctrl_cosim.vvp", "ctl.vvp"), "/x.vvp", "/b")
    with pytest.raises(ma.AgreeError):
        ma.transistor_deck(TRAN.replace(".param vdd=1.2 etf_deg=-43.8\n", ""), "/x.vvp", "/b")
    with pytest.raises(ma.AgreeError):
        ma.transistor_deck(".param x=1\n" + TRAN, "/x.vvp", "/b")
