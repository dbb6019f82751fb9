import json
import os
import subprocess
import sys

import klayout.db as db
import pytest

from conftest import ROOT
from layout import winding
from skirl import coilfit

BLOCKS = ("skirl_la", "skirl_lt")


def run_module(tmp_path, *arguments):
    # the kit's PCell loader writes into TMPDIR, so each run has its own
    environment = {**os.environ, "HOME": str(tmp_path), "TMPDIR": str(tmp_path), "PYTHONDONTWRITEBYTECODE": "1"}
    return subprocess.run([sys.executable, "-m", *arguments], cwd=ROOT, env=environment, capture_output=True,
                          text=True, timeout=300)


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("coils")
    done = run_module(folder, "layout.coil", *BLOCKS, "--out", str(folder))
    assert done.returncode == 0, done.stdout + done.stderr
    return folder


# drawn parameters against the fit, since CI does not rerun the EM

@pytest.mark.parametrize("block", BLOCKS)
def test_fit_header_holds_the_drawn_parameters(tmp_path, block):
    done = run_module(tmp_path, "layout.coil", "--params")
    assert done.returncode == 0, done.stdout + done.stderr
    placed = json.loads(done.stdout)["blocks"][block]
    assert len(placed) == len(coilfit.WINDINGS[block])
    fitted = coilfit.header_parameters(ROOT / "cells" / f"{block}.spice")
    for coil in placed:
        assert {key: coil[key] for key in ("generator", "turns", "width", "space", "diameter")} == fitted


def test_header_without_drawn_parameters_fails(tmp_path):
    path = tmp_path / "coil.spice"
    path.write_text("* a coil\n.subckt skirl_la a b vss\n.ends skirl_la\n")
    with pytest.raises(coilfit.CoilFitError, match="no line of drawn parameters"):
        coilfit.header_parameters(path)


# winding continuity, which the kit's LVS deck does not see

@pytest.mark.parametrize("block", BLOCKS)
def test_drawn_winding_is_closed(drawn, block):
    terminals = [name for pair in winding.WINDINGS[block] for name in pair]
    assert winding.check(drawn / f"{block}.gds", block) == terminals


def edited(drawn, tmp_path, block, change):
    layout = db.Layout()
    layout.read(str(drawn / f"{block}.gds"))
    change(layout, layout.cell(block))
    path = tmp_path / f"{block}.gds"
    layout.write(str(path))
    return path


@pytest.mark.parametrize("block", BLOCKS)
def test_winding_without_underpass_vias_is_open(drawn, tmp_path, block):
    path = edited(drawn, tmp_path, block, lambda layout, top: top.shapes(layout.layer(*winding.TOPVIA2)).clear())
    with pytest.raises(winding.WindingError, match="open between its terminals"):
        winding.check(path, block)


def test_winding_without_a_label_fails(drawn, tmp_path):
    def unlabel(layout, top):
        for metal in winding.LABELS.values():
            shapes = top.shapes(layout.layer(*metal))
            for shape in list(shapes.each()):
                if shape.dtext.string == "b":
                    shapes.erase(shape)

    path = edited(drawn, tmp_path, "skirl_la", unlabel)
    with pytest.raises(winding.WindingError, match="no label b"):
        winding.check(path, "skirl_la")


def test_winding_command_exit_status(drawn, tmp_path):
    assert winding.main([str(drawn / "skirl_la.gds"), "--cell", "skirl_la"]) == 0
    path = edited(drawn, tmp_path, "skirl_la", lambda layout, top: top.shapes(layout.layer(*winding.TOPVIA2)).clear())
    assert winding.main([str(path), "--cell", "skirl_la"]) == 1
