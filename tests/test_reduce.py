"""Tests of layout/reduce.py"""
import os
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import reduce  # noqa: E402

SCRIPT = Path(__file__).parent.parent / "layout" / "reduce.py"
PORTS = ".subckt cell vdd vss a b y"


def run(*body):
    lines = ["* cell, extracted by Magic", PORTS, *body, ".ends cell"]
    output, counts = reduce.reduce_netlist(lines, "case")
    return output, counts


def devices(output):
    found = {}
    for line in output:
        tokens = line.split()
        if tokens and tokens[0].startswith("X") and "sg13_lv" in line:
            parameters = dict(token.split("=") for token in tokens[6:])
            found[tokens[0]] = (tokens[1:6], {key: reduce.parse_number(value, "test")
                                              for key, value in parameters.items() if key != "pre_layout"})
    return found


# known sums
def test_two_fingers_are_one_instance_of_their_sums():
    print("merging two fingers on the same nets")
    output, counts = run(
        "X1 y a vss vss sg13_lv_nmos ad=1.36p pd=8.68u as=0.76p ps=4.38u w=4u l=0.5u pre_layout=0",
        "X2 y a vss vss sg13_lv_nmos ad=0.5p pd=2u as=0.25p ps=1u w=3u l=0.5u pre_layout=0")
    merged = devices(output)
    assert counts["mos"] == 2 and counts["merged"] == 1
    assert list(merged) == ["X1"]
    nets, values = merged["X1"]
    assert nets == ["y", "a", "vss", "vss", "sg13_lv_nmos"]
    assert values["w"] == pytest.approx(7e-6)
    assert values["l"] == pytest.approx(0.5e-6)
    assert values["ng"] == 2
    assert values["ad"] == pytest.approx(1.86e-12)
    assert values["as"] == pytest.approx(1.01e-12)
    assert values["pd"] == pytest.approx(10.68e-6)
    assert values["ps"] == pytest.approx(5.38e-6)
    assert output[2].endswith("pre_layout=0")


def test_given_ng_adds_to_one_for_each_instance_without_it():
    print("summing ng, given on one instance only")
    output, _ = run(
        "X1 y a vss vss sg13_lv_nmos w=8u l=1u ng=2",
        "X2 y a vss vss sg13_lv_nmos w=4u l=1u")
    assert devices(output)["X1"][1]["ng"] == 3
    assert devices(output)["X1"][1]["w"] == pytest.approx(12e-6)


def test_swapped_drain_and_source_merge_with_their_areas_swapped():
    print("merging fingers with drain and source exchanged, both orders")
    first = "X1 y a vss vss sg13_lv_nmos ad=2p pd=6u as=1p ps=3u w=4u l=1u"
    second = "X2 vss a y vss sg13_lv_nmos ad=0.1p pd=0.4u as=0.3p ps=0.9u w=4u l=1u"
    nets, values = devices(run(first, second)[0])["X1"]
    assert nets[:4] == ["y", "a", "vss", "vss"]
    assert values["ad"] == pytest.approx(2.3e-12)
    assert values["as"] == pytest.approx(1.1e-12)
    assert values["pd"] == pytest.approx(6.9e-6)
    assert values["ps"] == pytest.approx(3.4e-6)
    nets, values = devices(run(second, first)[0])["X2"]
    assert nets[:4] == ["vss", "a", "y", "vss"]
    assert values["ad"] == pytest.approx(1.1e-12)
    assert values["as"] == pytest.approx(2.3e-12)
    assert values["pd"] == pytest.approx(3.4e-6)
    assert values["ps"] == pytest.approx(6.9e-6)


@pytest.mark.parametrize("other", [
    "X2 y a vss vss sg13_lv_nmos w=4u l=2u",
    "X2 y b vss vss sg13_lv_nmos w=4u l=1u",
    "X2 y a vss vdd sg13_lv_nmos w=4u l=1u",
    "X2 y a vdd vss sg13_lv_nmos w=4u l=1u",
    "X2 y a vss vss sg13_lv_pmos w=4u l=1u",
    "X2 y a vss vss sg13_lv_nmos w=4u l=1u m=2",
])
def test_different_length_nets_model_or_multiplier_stay_apart(other):
    print(f"keeping apart: {other}")
    output, counts = run("X1 y a vss vss sg13_lv_nmos w=4u l=1u", other)
    assert counts["merged"] == 2
    assert set(devices(output)) == {"X1", "X2"}
    assert devices(output)["X1"][1]["w"] == pytest.approx(4e-6)


def test_fingers_in_different_subcircuits_stay_apart():
    print("keeping two subcircuits apart")
    lines = [PORTS, "X1 y a vss vss sg13_lv_nmos w=4u l=1u", ".ends cell",
             ".subckt other vdd vss a b y", "X2 y a vss vss sg13_lv_nmos w=4u l=1u", ".ends other"]
    output, counts = reduce.reduce_netlist(lines, "case")
    assert counts["merged"] == 2
    assert output.index(".ends cell") < output.index(".subckt other vdd vss a b y")


# kept lines
def test_capacitors_other_devices_and_ports_are_kept():
    print("keeping capacitors, a MIM capacitor and the port line")
    capacitor = "C12 y vss 3.21f"
    mim = "X35 b vss cap_cmim l=50u w=50u"
    output, counts = run(capacitor, "X1 y a vss vss sg13_lv_nmos w=4u l=1u", mim,
                         "X2 y a vss vss sg13_lv_nmos w=4u l=1u", "C13 a y 0.5f")
    assert output[1] == PORTS
    assert output[2] == capacitor
    assert output[4] == mim
    assert output[5] == "C13 a y 0.5f"
    assert output[-1] == ".ends cell"
    assert counts == {"mos": 2, "merged": 1, "capacitors": 2, "other": 1}


def test_continuation_lines_are_joined():
    print("reading a continuation line")
    output, _ = run("X1 y a vss vss sg13_lv_nmos w=4u", "+ l=1u", "X2 y a vss vss sg13_lv_nmos w=4u l=1u")
    assert devices(output)["X1"][1]["w"] == pytest.approx(8e-6)


def test_number_format_round_trips():
    print("formatting summed values")
    for value in (3.4e-13, 8.68e-6, 2.30604e-3, 1.36e-12, 400e-6, 0.0):
        assert reduce.parse_number(reduce.format_number(value), "test") == pytest.approx(value, rel=1e-6)
    assert reduce.format_number(3.4e-13) == "340f"
    assert reduce.parse_number("1meg", "test") == pytest.approx(1e6)


# garbled input
@pytest.mark.parametrize("line", [
    "X1 y a vss sg13_lv_nmos w=4u l=1u",
    "X1 y a vss vss sg13_lv_nmos w4u l=1u",
    "X1 y a vss vss sg13_lv_nmos w=4q l=1u",
    "X1 y a vss vss sg13_lv_nmos w=4u",
    "X1 y a vss vss sg13_lv_nmos w=4u l=",
    "C1 y vss",
    "C1 y vss 1.2.3f",
    "Q1 y a vss npn13G2",
    "X9 y vss cap_cmim l=50u junk",
])
def test_garbled_line_fails(line):
    print(f"refusing: {line}")
    with pytest.raises(reduce.NetlistError):
        run("X2 y a vss vss sg13_lv_nmos w=4u l=1u", line)


def test_script_writes_header_and_fails_on_garbled_or_missing_input(tmp_path):
    print("running the script on a good, a garbled and a missing netlist")
    good = tmp_path / "good.spice"
    good.write_text("\n".join(["* cell, extracted by Magic", PORTS, "X1 y a vss vss sg13_lv_nmos w=4u l=1u",
                               "X2 vss a y vss sg13_lv_nmos w=4u l=1u", "C1 y vss 1f", ".ends cell"]) + "\n")
    out = tmp_path / "reduced" / "cell.spice"
    result = subprocess.run([sys.executable, str(SCRIPT), str(good), str(out)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    lines = out.read_text().splitlines()
    assert "layout/reduce.py" in lines[0] and "Magic" in lines[0]
    assert lines[2] == PORTS
    assert "2 MOS instances into 1" in result.stdout

    garbled = tmp_path / "garbled.spice"
    garbled.write_text(good.read_text().replace("C1 y vss 1f", "C1 y vss"))
    bad_out = tmp_path / "garbled_out.spice"
    result = subprocess.run([sys.executable, str(SCRIPT), str(garbled), str(bad_out)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "garbled.spice:5" in result.stderr
    assert not bad_out.exists()

    for missing in (tmp_path / "missing.spice", tmp_path / "empty.spice"):
        if missing.name == "empty.spice":
            missing.write_text("* nothing\n")
        result = subprocess.run([sys.executable, str(SCRIPT), str(missing), str(bad_out)],
                                capture_output=True, text=True)
        assert result.returncode != 0 and result.stderr.startswith("reduce:")
        assert not bad_out.exists()
