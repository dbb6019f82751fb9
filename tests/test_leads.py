import os
from pathlib import Path

import pytest

from layout import leads
from tests.cases import lead_layouts

KIT_RULES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / leads.EXTRACTION


@pytest.fixture(scope="module")
def kit():
    return leads.kit_resistances(KIT_RULES)


def lead(path, name, kit):
    layout, cell = leads.read_cell(path, lead_layouts.CELL)
    return leads.resistance(layout, cell, name, kit)


def top_level(path, values):
    path.write_text("".join(f"rlead{name} l{name} {name} {value}\n" for name, value in values.items()))
    return path


# hand answers

def test_topmetal1_strip_to_a_plate(tmp_path, kit):
    ohm = lead(lead_layouts.macro(tmp_path / "macro.gds"), "dp", kit)
    squares = lead_layouts.STRIP_LENGTH / lead_layouts.STRIP_WIDTH
    # one grid cell of length either way
    cell = leads.PITCH / lead_layouts.STRIP_WIDTH * kit["TopMetal1"]
    assert ohm == pytest.approx(squares * kit["TopMetal1"], abs=cell * 1.001)


def test_via_stack_adds_one_cut_of_each(tmp_path, kit):
    ohm = lead(lead_layouts.macro(tmp_path / "macro.gds"), "sp", kit)
    assert ohm == pytest.approx(kit["TopVia2"] + kit["TopVia1"] + kit["Via4"] + kit["Via3"], rel=1e-6)


def test_both_sides_alike(tmp_path, kit):
    path = lead_layouts.macro(tmp_path / "macro.gds")
    assert lead(path, "sn", kit) == pytest.approx(lead(path, "sp", kit), rel=1e-9)
    assert lead(path, "dn", kit) == pytest.approx(lead(path, "dp", kit), rel=1e-9)


# broken leads

@pytest.mark.parametrize("name, change", [("sp", {"cuts": ("TopVia2", "TopVia1", "Via3")}), ("dp", {"gap": True})])
def test_pin_not_joined_to_its_node(tmp_path, kit, name, change):
    path = lead_layouts.macro(tmp_path / "macro.gds", **{name: change})
    with pytest.raises(leads.LeadError, match="not joined"):
        lead(path, name, kit)


@pytest.mark.parametrize("name, change, words", [
    ("sp", {"pin": False}, "top cell labels sp on TopMetal2 0 times"),
    ("sp", {"node": False}, "blocks label sp on Metal3 0 times"),
    ("dn", {"pin": False}, "top cell labels dn on TopMetal1 0 times"),
])
def test_missing_label(tmp_path, kit, name, change, words):
    path = lead_layouts.macro(tmp_path / "macro.gds", **{name: change})
    with pytest.raises(leads.LeadError, match=words):
        lead(path, name, kit)


# the kit's rules

def test_kit_rules_without_typical_block(tmp_path):
    rules = tmp_path / "extract.tech"
    rules.write_text("extract\n style ngspice variants (),(lvs)\n variants (lvs)\n  resist (allm6)/metal6 18\n"
                     "end\n")
    with pytest.raises(leads.LeadError, match="no typical variant block"):
        leads.kit_resistances(rules)


def test_kit_rules_read_in_milliohm(tmp_path):
    lines = ["extract", " variants (lvs)", "  resist (allm6)/metal6 99", " variants ()"]
    lines += [f"  resist ({magic})/metal 1{number}" for number, (_, magic) in enumerate(leads.METALS.values())]
    lines += [f"  contact {magic} 2{number}00" for number, (*_, magic) in enumerate(leads.CUTS.values())]
    rules = tmp_path / "extract.tech"
    rules.write_text("\n".join(lines + ["end"]) + "\n")
    values = leads.kit_resistances(rules)
    assert values["Metal3"] == 0.01 and values["TopMetal2"] == 0.014
    assert values["Via3"] == 2.0 and values["TopVia2"] == 2.3


# command line

HAND = {"sp": 21.3, "sn": 21.3, "dp": 0.72, "dn": 0.72}


def run(tmp_path, values, limit):
    path = lead_layouts.macro(tmp_path / "macro.gds")
    netlist = top_level(tmp_path / "skirl.spice", values)
    return leads.main([str(path), "--limit", str(limit), "--top-level", str(netlist)])


def test_leads_that_agree_pass(tmp_path, capsys):
    assert run(tmp_path, HAND, 25) == 0
    assert "violation" not in capsys.readouterr().out


def test_lead_over_its_limit_fails(tmp_path, capsys):
    assert run(tmp_path, HAND, 20) == 1
    out = capsys.readouterr().out
    assert "violation: lead sp" in out and "violation: lead sn" in out and "lead dp" not in out


@pytest.mark.parametrize("value, code", [(21.304, 0), (21.296, 0), (21.306, 1), (21.294, 1), (42.6, 1)])
def test_top_level_held_to_five_milliohm(tmp_path, capsys, value, code):
    assert run(tmp_path, HAND | {"sp": value}, 50) == code
    assert ("violation: rleadsp" in capsys.readouterr().out) == bool(code)


def test_top_level_without_a_lead_fails(tmp_path, capsys):
    values = dict(HAND)
    del values["dn"]
    assert run(tmp_path, values, 25) == 1
    assert "places no resistor rleaddn" in capsys.readouterr().out
