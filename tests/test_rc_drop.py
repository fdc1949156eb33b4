"""Tests of benches/rc_drop.py"""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import rc_drop  # noqa: E402

NETLIST = """* core with wire resistance
.subckt pdsm_gm_core vdd vss inp inn
X1 xpba_ua xpba_ga vdd_3 vdd_3 sg13_lv_pmos w=1u l=1u
X2 xpbb_ub xpbb_gb vdd_7 vdd_7 sg13_lv_pmos w=1u l=1u
X3 xnba_fa vbn vss_2 vss_2 sg13_lv_nmos w=1u l=1u
X4 fx vbn vss_9 vss sg13_lv_nmos w=1u l=1u
R1 vdd vdd_3 2.0
.ends pdsm_gm_core
"""

OP = """xgm.xcore.vdd_3 = 1.1990
xgm.xcore.vdd_7 = 1.1985
xgm.xcore.vss_2 = 0.0007
xgm.xcore.vss_9 = 0.0030
vdd = 1.2000
"""


def test_known_drop_and_rise():
    print("drops of 1.0 and 1.5 mV at the P-boosters, 0.7 mV at the N-booster")
    drop, rise = rc_drop.drops(*rc_drop.booster_supply_nodes(NETLIST), rc_drop.read_op(OP))
    assert drop == pytest.approx(1.5e-3, abs=1e-9)
    assert rise == pytest.approx(0.7e-3, abs=1e-9)


def test_largest_drop_in_either_order():
    swapped = OP.replace("vdd_3 = 1.1990", "vdd_3 = 1.1985").replace("vdd_7 = 1.1985", "vdd_7 = 1.1990")
    for text in (OP, swapped):
        drop, _ = rc_drop.drops(*rc_drop.booster_supply_nodes(NETLIST), rc_drop.read_op(text))
        assert drop == pytest.approx(1.5e-3, abs=1e-9)


def test_other_devices_are_left_out():
    p_nodes, n_nodes = rc_drop.booster_supply_nodes(NETLIST)
    assert p_nodes == {"vdd_3", "vdd_7"}
    assert n_nodes == {"vss_2"}


def test_netlist_without_boosters_fails():
    with pytest.raises(rc_drop.DropError):
        rc_drop.booster_supply_nodes(NETLIST.replace("xpb", "xqb"))


def test_missing_voltage_fails():
    with pytest.raises(rc_drop.DropError):
        rc_drop.drops(*rc_drop.booster_supply_nodes(NETLIST), rc_drop.read_op(OP.replace("vdd_7", "vdd_8")))


def test_garbled_or_empty_op_fails():
    with pytest.raises(rc_drop.DropError):
        rc_drop.read_op(OP.replace("1.1985", "1.19.85"))
    with pytest.raises(rc_drop.DropError):
        rc_drop.read_op("")
