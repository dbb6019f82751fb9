import hashlib
import json
import shutil

import pytest

from conftest import CASES
from skirl import physical
from skirl.records import RecordError

CELL = "skirl_core"


@pytest.fixture
def run(tmp_path):
    folder = tmp_path / "build" / "signoff" / CELL
    shutil.copytree(CASES / "physical" / CELL, folder)
    return folder


def edit_report(folder, change):
    path = folder / "report.json"
    report = json.loads(path.read_text())
    change(report)
    path.write_text(json.dumps(report))


def edit_netlist(folder, old, new):
    path = folder / "netlists" / f"{CELL}.spice"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def test_block_figures(run, tmp_path):
    figures = physical.block(CELL, tmp_path)
    assert (figures["verdict"], figures["drc"], figures["lvs"]) == ("PASS", 0, "match")
    assert (figures["devices"], figures["ports"]) == ("2", "7")
    assert figures["area"] == 100.5 and figures["wiring"] == 38.0

    # coupling counts on both of its nets, and outp and outn are no ports of the core
    assert figures["nets"] == pytest.approx({"sp": 12.5, "sn": 13.5, "dp": 7.5, "dn": 7.5})


def test_drc_counts_add_over_rules(run, tmp_path):
    def failed(report):
        report["verdict"] = "FAIL"
        report["checks"]["drc"]["items"] = [
            {"name": f"{CELL}/M1.b", "status": "fail", "text": "KLayout: 3 of 'M1.b: Min. Metal1 space' at (1.00, 2.00)"},
            {"name": f"{CELL}/V1.a", "status": "open", "text": "KLayout: 2 of 'V1.a: Via1 size' at (3.00, 4.00)"}]
    edit_report(run, failed)
    figures = physical.block(CELL, tmp_path)
    assert (figures["verdict"], figures["drc"]) == ("FAIL", 5)


def test_lvs_mismatch_is_shown(run, tmp_path):
    def mismatch(report):
        report["checks"]["lvs"]["items"][0].update(status="fail", text="rsil: 5 in the layout, 3 in the schematic")
    edit_report(run, mismatch)
    figures = physical.block(CELL, tmp_path)
    assert figures["lvs"] == "fail: rsil: 5 in the layout, 3 in the schematic"
    assert figures["devices"] == figures["ports"] == "no match"


def test_inputs_that_match_pass(run, tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "skirl_core.spice").write_text("* core\n")
    digest = hashlib.sha256(b"* core\n").hexdigest()
    edit_report(run, lambda report: report.update(inputs={"cells/skirl_core.spice": digest}))
    assert physical.block(CELL, tmp_path)["drc"] == 0


def test_spice_values():
    assert physical.spice_value("10f") == pytest.approx(1e-14)
    assert physical.spice_value("0.004p") == pytest.approx(4e-15)
    assert physical.spice_value("2.5e-15") == 2.5e-15
    with pytest.raises(ValueError):
        physical.spice_value("2.5x")


# inputs that must fail

def remove_report(run):
    (run / "report.json").unlink()


def truncate_report(run):
    text = (run / "report.json").read_text()
    (run / "report.json").write_text(text[:len(text) // 2])


def remove_netlist(run):
    (run / "netlists" / f"{CELL}.spice").unlink()


def partial(run):
    edit_report(run, lambda report: report.update(verdict="PARTIAL", not_run=["spec"]))


def stale(run):
    edit_report(run, lambda report: report.update(inputs={"cells/skirl_core.spice": "0" * 64}))


def without_verdict(run):
    edit_report(run, lambda report: report.pop("verdict"))


def without_area(run):
    edit_report(run, lambda report: report["figures"].pop(f"{CELL}.area_um2"))


def without_lvs(run):
    edit_report(run, lambda report: report["checks"].pop("lvs"))


def drc_crashed(run):
    def crashed(report):
        report["checks"]["drc"]["items"] = [{"name": CELL, "status": "error", "text": "klayout ended with status 1"}]
    edit_report(run, crashed)


def garbled_capacitor(run):
    edit_netlist(run, "Cw3 sn dn 2.5e-15", "Cw3 sn dn 2.5x")


def short_capacitor(run):
    edit_netlist(run, "Cw3 sn dn 2.5e-15", "Cw3 sn 2.5e-15")


def other_run(run):
    edit_netlist(run, "Cw7 iref vss 3e-15", "Cw7 iref vss 4e-15")


def no_subcircuit(run):
    edit_netlist(run, ".subckt skirl_core", ".subckt skirl_tank")


def bare_net(run):
    edit_netlist(run, "Cw0 sp vss 10f\nCw1 sp dp 2.5e-15", "Cw0 iref vss 10f\nCw1 iref dp 2.5e-15")


@pytest.mark.parametrize("spoil, words", [
    (remove_report, "report.json is missing"),
    (truncate_report, "not readable JSON"),
    (remove_netlist, "skirl_core.spice: No such file"),
    (partial, "partial run"),
    (stale, "older design, as cells/skirl_core.spice changed"),
    (without_verdict, "holds no verdict"),
    (without_area, "no figure skirl_core.area_um2"),
    (without_lvs, "no lvs check"),
    (drc_crashed, "DRC of skirl_core gave no count"),
    (garbled_capacitor, "unreadable capacitor"),
    (short_capacitor, "unreadable capacitor"),
    (other_run, "not that run's netlist"),
    (no_subcircuit, "no subcircuit skirl_core"),
    (bare_net, "no capacitance on sp"),
])
def test_bad_input_fails(run, tmp_path, spoil, words):
    spoil(run)
    with pytest.raises(RecordError, match=words):
        physical.block(CELL, tmp_path)
