"""Tests of the model against one whole-circuit run: the bench noise per tick, the free and replayed model runs"""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import model_agree as ma  # noqa: E402
import model_sim as ms  # noqa: E402

TICK = 1 / (42e3 * 32)
IDEAL = ["+etf_deg=-43.8", "+gm_us=1000", "+phase_deg=-0.42", "+vos_mv=0.2", "+ires_na=0.1",
         "+cint_pf=48", "+gain_db=70", "+vout_min=0.1", "+vout_max=1.1", "+vcm=0.6", "+noise=0"]


def held_record(values, points=7, start=0.0):
    """Time points inside each tick and at its edges, a source held for each tick."""
    t, v = [], []
    for k, value in enumerate(values):
        edge = start + k * TICK
        for x in np.linspace(0, 1, points, endpoint=False):
            t.append(edge + x * TICK)
            v.append(value)
    t.append(start + len(values) * TICK)
    v.append(values[-1])
    return np.array(t), np.array(v)


# bench noise per tick
def test_tick_inputs_known():
    print("tick inputs: a held source of known values is read back tick by tick")
    values = [1e-6, -2e-6, 3e-6, 0.0, -5e-6]
    t, v = held_record(values)
    # a point on an edge takes the next tick's value, as a held source does
    assert ma.tick_inputs(t, v, TICK, t[-1]) == pytest.approx(values, abs=0)
    assert ma.tick_inputs(t, v, TICK, 3.5 * TICK) == pytest.approx(values[:3], abs=0)
    # a run that stops 0.2 % of a tick early still gives its last tick
    early = t < (len(values) - 0.002) * TICK
    end = (len(values) - 0.002) * TICK
    assert ma.tick_inputs(np.append(t[early], end), np.append(v[early], values[-1]), TICK, end) \
        == pytest.approx(values, abs=0)


def test_tick_inputs_moving_or_missing_fail():
    values = [1e-6, -2e-6, 3e-6]
    t, v = held_record(values)
    moving = v.copy()
    moving[9] += 1e-7
    with pytest.raises(ma.AgreeError):
        ma.tick_inputs(t, moving, TICK, t[-1])
    # no point inside the second tick
    keep = (t < TICK * 0.999) | (t > 2 * TICK * 0.9999)
    with pytest.raises(ma.AgreeError):
        ma.tick_inputs(t[keep], v[keep], TICK, t[-1])
    with pytest.raises(ma.AgreeError):
        ma.tick_inputs(t, v, TICK, t[-1] + TICK)


def test_inputs_aligned_on_the_reset_release():
    print("alignment: a model that releases its reset 2 ticks later takes 2 zeros first")
    assert ma.aligned_inputs([1.0, 2.0, 3.0], 2) == [0.0, 0.0, 1.0, 2.0, 3.0]
    assert ma.aligned_inputs([1.0, 2.0, 3.0], -1) == [2.0, 3.0]
    assert ma.aligned_inputs([1.0, 2.0, 3.0], 0) == [1.0, 2.0, 3.0]


def test_release_tick_read_and_garbled_fails():
    assert ma.release_tick("run: x\nreset_release_ns = 26785.728\n", TICK) == 36
    with pytest.raises(ma.AgreeError):
        ma.release_tick("periods = 1\n", TICK)
    with pytest.raises(ma.AgreeError):
        ma.release_tick("reset_release_ns = soon\n", TICK)
    with pytest.raises(ma.AgreeError):
        ma.release_tick("reset_release_ns = 26500.0\n", TICK)
    with pytest.raises(ma.AgreeError):
        ma.release_tick("reset_release_ns = 1.0\nreset_release_ns = 2.0\n", TICK)


def test_model_releases_its_reset_at_tick_36(icarus, tmp_path):
    text = ms.run(icarus, IDEAL + ["+periods=1"], str(tmp_path / "release.log"))
    assert ma.release_tick(text, TICK) == 36


def test_write_inputs_round_trip(tmp_path):
    path = tmp_path / "input.txt"
    ma.write_inputs(str(path), [1.5e-6, -2.25e-6])
    assert [float(x) for x in path.read_text().split()] == [1.5e-6, -2.25e-6]


# the model fed a run's input
@pytest.fixture(scope="module")
def icarus(tmp_path_factory):
    return ms.build(str(tmp_path_factory.mktemp("icarus")), "icarus")


def constant_record(tmp_path, value, ticks=2200):
    path = tmp_path / f"input_{value}_{ticks}.txt"
    ma.write_inputs(str(path), [value] * ticks)
    return str(path)


def test_constant_input_acts_as_an_offset(icarus, tmp_path):
    print("input record: 0.3 mV in every tick gives the states of a 0.3 mV offset more")
    record = constant_record(tmp_path, 0.3e-3)
    shifted = [arg if not arg.startswith("+vos_mv") else "+vos_mv=0.5" for arg in IDEAL]
    base_bits, base_states = ma.model_runs(icarus, shifted, [0] * 64, str(tmp_path))
    fed_bits, fed_states = ma.model_runs(icarus, IDEAL + [f"+input_noise={record}"], [0] * 64, str(tmp_path))
    assert fed_states == pytest.approx(base_states, abs=1e-9)
    assert fed_bits == base_bits


def test_input_record_must_cover_the_last_strobe(icarus, tmp_path):
    print("input record: 64 periods integrate ticks 0 to 2082 before strobe 63")
    ma.model_runs(icarus, IDEAL + [f"+input_noise={constant_record(tmp_path, 0.0, ticks=2083)}"],
                  [0] * 64, str(tmp_path))
    with pytest.raises(ms.ModelError):
        ma.model_runs(icarus, IDEAL + [f"+input_noise={constant_record(tmp_path, 0.0, ticks=2082)}"],
                      [0] * 64, str(tmp_path))


def test_input_record_short_or_garbled_fails(icarus, tmp_path):
    short = constant_record(tmp_path, 0.0, ticks=500)
    with pytest.raises(ms.ModelError):
        ma.model_runs(icarus, IDEAL + [f"+input_noise={short}"], [0] * 64, str(tmp_path))
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("1e-6\nlow\n")
    with pytest.raises(ms.ModelError):
        ma.model_runs(icarus, IDEAL + [f"+input_noise={garbled}"], [0] * 64, str(tmp_path))


def test_free_run_replays_nothing(icarus, tmp_path):
    print("free run: given references of all ones after r_0, the free model keeps its own bits; "
          "the replayed one follows")
    own_bits, _ = ma.model_runs(icarus, IDEAL, [0] * 64, str(tmp_path))
    free_bits, _ = ma.model_runs(icarus, IDEAL, [0] + [1] * 63, str(tmp_path))
    assert free_bits == own_bits
    assert 10 < sum(free_bits) < 54
    with pytest.raises(ma.AgreeError):
        ma.model_runs(icarus, IDEAL + ["+replay=0101"], [1] * 64, str(tmp_path))


def test_half_gm_moves_the_state_error_past_its_row(icarus, tmp_path):
    print("state error: a model with half the Gm, replaying the same references, reads over 10 %")
    bits, _ = ma.model_runs(icarus, IDEAL, [0] * 64, str(tmp_path))
    _, states = ma.model_runs(icarus, IDEAL, bits, str(tmp_path))
    half = [arg if not arg.startswith("+gm_us") else "+gm_us=500" for arg in IDEAL]
    _, half_states = ma.model_runs(icarus, half, bits, str(tmp_path))
    assert ma.state_error_pct(states, states) == 0.0
    error = ma.state_error_pct(half_states, states)
    print(f"state error with half the Gm: {error:.1f} %")
    assert error > 10
