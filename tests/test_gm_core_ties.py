"""Tests of the gm core's substrate ties (layout/pdsm_gm_core.py)"""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import pdsm_gm_core as core  # noqa: E402


def nmos(name, fingers, length):
    return dict(kind="nmos", name=name, device=name, nets=dict(g="g", s="vss", d="d"),
                w=2.0 * fingers, l=length, ng=fingers, well="vss")


def runs(sequence):
    """Device length between each pair of ties, and where each tie falls."""
    found, run, ties = [], 0.0, []
    for index, spec in enumerate(sequence):
        if spec["kind"] in ("ptap1", "ntap1"):
            ties.append(index)
            if index:
                found.append(round(run, 3))
            run = 0.0
        else:
            run += core.run_length(spec)
    return found, ties


def test_short_devices_get_a_tie_every_tap_every():
    print("ten 1-finger devices of L 0.13 um, 2.21 um each")
    group = [nmos("M%d" % k, 1, 0.13) for k in range(10)]
    found, ties = runs(core.with_ties(group, None))
    # 8 devices make 17.68 um >= 16, then a tie, then the other 2
    assert ties == [0, 9, 12]
    assert found == [17.68, 4.42]


def test_long_device_after_a_short_run_gets_a_tie_before_it():
    print("two 2.21 um devices, then one of 4 fingers of L 8 um, 35.22 um")
    group = [nmos("MA", 1, 0.13), nmos("MB", 1, 0.13), nmos("MBIG", 4, 8.0)]
    sequence = core.with_ties(group, None)
    found, ties = runs(sequence)
    assert sequence[ties[1] + 1]["name"] == "MBIG"
    assert found == [4.42, 35.22]
    assert max(found) <= core.TIE_SPAN


def test_long_device_first_gets_a_tie_after_it():
    print("the same three devices in the other order")
    group = [nmos("MBIG", 4, 8.0), nmos("MA", 1, 0.13), nmos("MB", 1, 0.13)]
    found, ties = runs(core.with_ties(group, None))
    assert found == [35.22, 4.42]
    assert ties == [0, 2, 5]


def test_a_device_longer_than_the_span_stops_the_build():
    print("one device of 5 fingers of L 8 um, 43.6 um, cannot lie between two ties")
    with pytest.raises(SystemExit, match="MHUGE"):
        core.with_ties([nmos("MHUGE", 5, 8.0)], None)


def test_a_matched_group_longer_than_the_span_stops_the_build():
    print("a matched group tied at its ends only, 5 devices of 10.08 um, then 3")
    group = [nmos("MPAIR", 1, 8.0) for _ in range(5)]
    with pytest.raises(SystemExit, match="MPAIR"):
        core.with_ties(group, "ends")
    assert runs(core.with_ties(group[:3], "ends"))[0] == [30.24]


def test_the_drawn_rows_keep_within_the_span():
    print("every group of the drawn core, as with_ties places it")
    worst = 0.0
    for row in core.ROWS:
        if row.get("ties") == "strip":
            continue
        for group in row["left"] + (row.get("right") or []):
            if group[0]["kind"] == "cmim":
                continue
            found, _ = runs(core.with_ties(group, row.get("ties")))
            worst = max([worst] + found)
    assert 30.0 < worst <= core.TIE_SPAN
