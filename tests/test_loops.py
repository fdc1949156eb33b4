"""Tests of benches/loops.py"""
import os
import re
import subprocess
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

# a schematic core with one N-booster and one P-booster, every stack group once
SCHEMATIC = """* schematic core
.subckt pdsm_gm_core vdd vss inp inn outp outn vbp vbn vbnc vbpc vtop
XMT tail vbp vdd vdd sg13_lv_pmos w=10u l=2u
XM1 fx inp tail tail sg13_lv_pmos w=10u l=1u
XMF1 fx vbn vss vss sg13_lv_nmos w=4u l=8u   $ folding source
XMNCA outp gna sna vss sg13_lv_nmos w=8u l=0.25u
XMS1 fx cb sna vss sg13_lv_nmos w=1u l=0.13u
XMTA ta vtop vdd vdd sg13_lv_pmos w=8u l=4u
XMPCA outp gpa spa vdd sg13_lv_pmos w=8u l=1u
Xnba vdd vss sna vrefn gna c cb vbp vbn vbnc nbst
Xpba vdd vss spa vrefp gpa c cb vbp vbn vbpc pbst
.ends pdsm_gm_core
.subckt nbst vdd vss in ref out c cb vbp vbn vbnc
XMN0 bt vbp vdd vdd sg13_lv_pmos w=12u l=2u
XMNA fa ga bt bt sg13_lv_pmos w=32u l=2u
XMNKA fa vbn vss vss sg13_lv_nmos w=8u l=8u
XMNCA da vbnc ka vss sg13_lv_nmos w=16u l=2u
XMNCB out vbnc kb vss sg13_lv_nmos w=16u l=2u
XMNMA ma da vdd vdd sg13_lv_pmos w=4u l=2u
.ends nbst
.subckt pbst vdd vss in ref out c cb vbp vbn vbpc
XMP0 bt vbn vss vss sg13_lv_nmos w=16u l=8u
XMPA ua ga bt vss sg13_lv_nmos w=1.4u l=0.35u
XMPKA ua vbp vdd vdd sg13_lv_pmos w=9u l=2u
XMPCA da vbpc wa vdd sg13_lv_pmos w=16u l=1u
XMPMA ma da vss vss sg13_lv_nmos w=2u l=2u
.ends pbst
"""

INTEG = """* integrator
.subckt pdsm_integ vdd vss vgp vgn vop von int_rst ib
XMT   tail bn vss vss sg13_lv_nmos w=15.6u l=4u ng=3  $ 3 units
XM1A  x1a vgp tail vss sg13_lv_nmos w=16u l=2u ng=2
XM1B  x1b vgn tail vss sg13_lv_nmos w=16u l=2u ng=2
XM3A  x1a cmc vdd vdd sg13_lv_pmos w=12u l=4u ng=1
XM3B  x1b cmc vdd vdd sg13_lv_pmos w=12u l=4u ng=1
XM2A  von x1a vdd vdd sg13_lv_pmos w=96u l=2u ng=8
XMSXN x1a rst x1b vss sg13_lv_nmos w=2u l=0.13u ng=1
XMCD1 cmc cmc vdd vdd sg13_lv_pmos w=8u l=4u ng=1
XMC1 cmc vs ct vss sg13_lv_nmos w=4u l=1u ng=1
XCP1 vgp vop cap_cmim w=72.9u l=72.9u
XMSGN vgp rst vgn vss sg13_lv_nmos w=32u l=0.13u ng=16
.ends pdsm_integ
"""


def test_gate_moves_and_ports_grow():
    print("opening gna in a known core")
    out = loops.open_loops(CORE, "pdsm_gm_core", ["gna"])
    assert ".subckt pdsm_gm_core vdd vss inp inn outp outn vbn gna gna_gate" in out
    assert "XMNCA outp gna_gate fx vss sg13_lv_nmos" in out
    assert "Xnba vdd vss fx ref gna nbst" in out
    assert "XCC gna vss" in out
    assert "XMX a gna a a" in out


def test_integrator_opens_at_input_gates_and_loads():
    print("opening vgp, vgn and cmc in a flat integrator")
    out = loops.open_loops(INTEG, "pdsm_integ", ["vgp", "vgn", "cmc"])
    assert ".subckt pdsm_integ vdd vss vgp vgn vop von int_rst ib vgp_gate vgn_gate cmc cmc_gate" in out
    assert "XM1A x1a vgp_gate tail vss" in out
    assert "XM1B x1b vgn_gate tail vss" in out
    assert "XM3A x1a cmc_gate vdd vdd" in out
    assert "XM3B x1b cmc_gate vdd vdd" in out
    # the diode stays with its driver, the caps and switches with the net
    assert "XMCD1 cmc cmc vdd vdd" in out
    assert "XCP1 vgp vop" in out
    assert "XMSGN vgp rst vgn vss" in out


def test_diode_alone_is_no_gate():
    text = INTEG.replace("XM3A  x1a cmc", "XM3A  x1a cmx").replace("XM3B  x1b cmc", "XM3B  x1b cmx")
    with pytest.raises(loops.BenchError):
        loops.open_loops(text, "pdsm_integ", ["cmc"])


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


# flattening and the stack groups
def test_flatten_names_inner_nets_as_the_layout_does():
    print("flattening a core with two boosters")
    devices = {".".join(path): pins for path, _, pins in loops.flatten(SCHEMATIC, "pdsm_gm_core", "xcore")}
    assert devices["xcore.xmf1"] == ["fx", "vbn", "vss", "vss"]
    assert devices["xcore.xnba.xmnka"] == ["xnba_fa", "vbn", "vss", "vss"]
    assert devices["xcore.xnba.xmncb"] == ["gna", "vbnc", "xnba_kb", "vss"]
    assert devices["xcore.xpba.xmpa"] == ["xpba_ua", "xpba_ga", "xpba_bt", "vss"]
    assert "xcore.xcc" not in devices


def test_flatten_missing_subckt_fails():
    with pytest.raises(loops.BenchError):
        loops.flatten(SCHEMATIC, "pdsm_integ", "xint")


def test_every_group_found_once_in_the_schematic():
    groups = loops.stack_groups(loops.flatten(SCHEMATIC, "pdsm_gm_core", "xcore"))
    found = {name: [".".join(path) for path, _ in devices] for name, devices in groups.items()}
    assert found == {
        "pair_tail": ["xcore.xmt"], "pair": ["xcore.xm1"], "fold_src": ["xcore.xmf1"],
        "ncas": ["xcore.xmnca"], "top_src": ["xcore.xmta"], "pcas": ["xcore.xmpca"],
        "nbst_tail": ["xcore.xnba.xmn0"], "nbst_pair": ["xcore.xnba.xmna"],
        "nbst_sink": ["xcore.xnba.xmnka"], "nbst_cas": ["xcore.xnba.xmnca", "xcore.xnba.xmncb"],
        "pbst_tail": ["xcore.xpba.xmp0"], "pbst_pair": ["xcore.xpba.xmpa"],
        "pbst_top": ["xcore.xpba.xmpka"], "pbst_cas": ["xcore.xpba.xmpca"]}


def test_flat_extraction_either_orientation():
    print("the same core as an extraction: flat, inner nets prefixed, fingers swapped")
    flat = ["* extracted", ".subckt pdsm_gm_core vdd vss inp inn outp outn vbp vbn vbnc vbpc vtop"]
    for path, model, pins in loops.flatten(SCHEMATIC, "pdsm_gm_core", "xcore"):
        drain, gate, source, bulk = pins
        flat.append(f"X{len(flat)} {source} {gate} {drain} {bulk} {model} w=1u l=1u")
    flat.append(".ends pdsm_gm_core")
    groups = loops.stack_groups(loops.flatten("\n".join(flat), "pdsm_gm_core", "xcore"))
    assert all(len(devices) == (2 if name == "nbst_cas" else 1) for name, devices in groups.items())
    assert all(len(path) == 2 for devices in groups.values() for path, _ in devices)


def test_switches_and_mirrors_are_in_no_group():
    groups = loops.stack_groups(loops.flatten(SCHEMATIC, "pdsm_gm_core", "xcore"))
    names = {path[-1] for devices in groups.values() for path, _ in devices}
    assert not names & {"xms1", "xmnma", "xmpma"}


def test_missing_group_fails():
    with pytest.raises(loops.BenchError, match="pbst_pair"):
        loops.stack_groups(loops.flatten(SCHEMATIC.replace("XMPA ua ga bt", "XMPA ua gx bt"),
                                         "pdsm_gm_core", "xcore"))


def test_stage1_devices():
    stage1 = [path[-1] for path, _ in loops.stage1_devices(loops.flatten(INTEG, "pdsm_integ", "xint"))]
    assert stage1 == ["xmt", "xm1a", "xm1b", "xm3a", "xm3b"]


def test_stage1_missing_devices_fail():
    with pytest.raises(loops.BenchError):
        loops.stage1_devices(loops.flatten(INTEG.replace("XM3B  x1b", "XM3B  x1c"), "pdsm_integ", "xint"))


# the saturation figures, run in ngspice on two NMOS devices of known state
SAT_DECK = """saturation lines
.lib {models}/cornerMOSlv.lib mos_tt
Vg g 0 0.5
Vlow low 0 {low}
Vhigh high 0 0.6
Xq low high g pair
.subckt pair low high g
XM1 low g 0 0 sg13_lv_nmos w=2u l=1u
XM2 high g 0 0 sg13_lv_nmos w=2u l=1u
.ends pair
.control
op
let m1 = 1000 * (@n.xq.xm1.nsg13_lv_nmos[vds] - @n.xq.xm1.nsg13_lv_nmos[vdss])
let m2 = 1000 * (@n.xq.xm2.nsg13_lv_nmos[vds] - @n.xq.xm2.nsg13_lv_nmos[vdss])
echo "m1 = $&m1"
echo "m2 = $&m2"
{lines}
.endc
.end
"""


def run_sat_deck(tmp_path, low, order):
    root = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice")
    devices = [(["xq", name], "sg13_lv_nmos") for name in order]
    lines = "\n".join(loops.minimum_lines("worst_mv", devices)) + '\necho "worst_mv = $&worst_mv"'
    (tmp_path / "sat.sp").write_text(SAT_DECK.format(models=os.path.join(root, "models"), low=low, lines=lines))
    (tmp_path / ".spiceinit").write_text(loops.spiceinit())
    run = subprocess.run(["ngspice", "-b", "sat.sp"], cwd=tmp_path, capture_output=True, text=True)
    values = dict(re.findall(r"^(\w+) = (\S+)$", run.stdout, re.M))
    assert run.returncode == 0 and {"m1", "m2", "worst_mv"} <= set(values), run.stdout + run.stderr
    return {name: float(value) for name, value in values.items()}


@pytest.mark.parametrize("order", [("xm1", "xm2"), ("xm2", "xm1")])
def test_minimum_picks_the_device_in_triode(tmp_path, order):
    print("one device at Vds = 0.05 V (triode), one at 0.6 V, listed", order)
    values = run_sat_deck(tmp_path, 0.05, order)
    assert values["m1"] < 0 < values["m2"]
    assert values["worst_mv"] == pytest.approx(values["m1"], abs=1e-6)


@pytest.mark.parametrize("order", [("xm1", "xm2"), ("xm2", "xm1")])
def test_minimum_of_two_saturated_devices(tmp_path, order):
    values = run_sat_deck(tmp_path, 0.4, order)
    assert 0 < values["m1"] < values["m2"]
    assert values["worst_mv"] == pytest.approx(values["m1"], abs=1e-6)


def test_saturation_lines_name_every_figure():
    groups = loops.stack_groups(loops.flatten(SCHEMATIC, "pdsm_gm_core", "xcore"))
    stage1 = loops.stage1_devices(loops.flatten(INTEG, "pdsm_integ", "xint"))
    text = loops.saturation_lines(groups, stage1, loops.flatten(SCHEMATIC, "pdsm_gm_core", "xcore"))
    for figure in ["fold_sat_mv", "integ_sat_mv", "gfold_us"] + [f"{name}_mv" for name in groups]:
        assert f'echo "{figure} = $&{figure}"' in text
    assert "gfold_us = 1e6 * (@n.xcore.xm1.nsg13_lv_pmos[gds] + @n.xcore.xmf1.nsg13_lv_nmos[gds])" in text
    assert "@n.xota.xm2a" not in text
