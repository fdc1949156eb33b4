"""Tests of benches/loops.py"""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import loops  # noqa: E402

CORE = """* core
.subckt pdsm_gm_core vdd vss inp inn outp outn vbn
XM1 fx inp tail tail sg13_lv_pmos w=10u l=2u
XMF1 fx vbn vss vss sg13_lv_nmos w=4u
+ l=8u
XMF2 fy vbn vss vss sg13_lv_nmos w=4u l=8u
XMNCA outp gna fx vss sg13_lv_nmos w=8u l=1u
Xnba vdd vss fx ref gna nbst
XCC gna vss cap_cmim w=1u l=1u
.ends pdsm_gm_core
.subckt other a gna
XMX a gna a a sg13_lv_nmos w=1u l=1u
.ends other
"""


def test_gate_moves_and_ports_grow():
    print("opening gna in a known core")
    out = loops.open_loops(CORE, "pdsm_gm_core", ["gna"])
    assert ".subckt pdsm_gm_core vdd vss inp inn outp outn vbn gna gna_gate" in out
    assert "XMNCA outp gna_gate fx vss sg13_lv_nmos" in out
    assert "Xnba vdd vss fx ref gna nbst" in out
    assert "XCC gna vss" in out
    assert "XMX a gna a a" in out


def test_continuation_lines_are_joined():
    out = loops.open_loops(CORE, "pdsm_gm_core", ["gna"])
    assert "XMF1 fx vbn vss vss sg13_lv_nmos w=4u l=8u" in out


def test_net_without_gate_fails():
    with pytest.raises(loops.BenchError):
        loops.open_loops(CORE, "pdsm_gm_core", ["fy"])


def test_net_without_driver_fails():
    text = CORE.replace("Xnba vdd vss fx ref gna nbst", "Xnba vdd vss fx ref gnx nbst")
    text = text.replace("XCC gna vss", "XCC gnx vss")
    with pytest.raises(loops.BenchError):
        loops.open_loops(text, "pdsm_gm_core", ["gna"])


def test_missing_subckt_fails():
    with pytest.raises(loops.BenchError):
        loops.open_loops(CORE.replace(".ends pdsm_gm_core", ""), "pdsm_gm_core", ["gna"])
    with pytest.raises(loops.BenchError):
        loops.open_loops(CORE, "nokit_core", ["gna"])


def test_fold_devices_found_by_connection():
    sources, pair = loops.fold_devices(CORE, "pdsm_gm_core")
    assert [s[0] for s in sources] == ["xmf1", "xmf2"]
    assert [p[0] for p in pair] == ["xm1"]
    text = loops.fold_lines(sources, pair)
    assert "@n.xcore.xmf1.nsg13_lv_nmos[vds] - @n.xcore.xmf1.nsg13_lv_nmos[vdss]" in text
    assert "gfold_us = 1e6 * (@n.xcore.xmf1.nsg13_lv_nmos[gds] + @n.xcore.xm1.nsg13_lv_pmos[gds])" in text
    assert "xmf2.nsg13_lv_nmos[gds]" not in text.split("gfold_us")[1]


def test_fold_source_either_orientation():
    sources, _ = loops.fold_devices(CORE.replace("XMF2 fy vbn vss vss", "XMF2 vss vbn fy vss"), "pdsm_gm_core")
    assert [(s[0], s[2]) for s in sources] == [("xmf1", "fx"), ("xmf2", "fy")]


def test_other_vbn_sinks_are_not_folding_sources():
    text = CORE.replace("XMF2 fy vbn vss vss", "XMF2 fy vbn vss vss sg13_lv_nmos w=4u l=8u\nXMK fa vbn vss vss")
    sources, _ = loops.fold_devices(text, "pdsm_gm_core")
    assert [s[0] for s in sources] == ["xmf1", "xmf2"]


def test_fold_node_missing_fails():
    with pytest.raises(loops.BenchError):
        loops.fold_devices(CORE.replace("XMF2 fy vbn", "XMF2 fz vbn"), "pdsm_gm_core")
