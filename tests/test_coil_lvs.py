import os
import re
import subprocess
import sys
import time

import klayout.db as db
import pytest

from conftest import ROOT

DECK = "ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py"
BLOCKS = ("skirl_la", "skirl_lt")
SECONDS = 120

# ports in labelled pieces that the level above joins, as the blocks' sign-off configurations say
JOINED = {"skirl_lt": ["vdd"]}


def deck():
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set, so the kit's LVS deck cannot run")
    path = os.path.join(os.environ["PDK_ROOT"], DECK)
    if not os.path.isfile(path):
        pytest.fail(f"the kit's LVS deck {path} does not exist")
    return path


def drawn(block):
    path = ROOT / "build" / f"{block}.gds"
    if not path.is_file():
        pytest.fail(f"{path} does not exist: make coils draws it")
    return path


def labels(path, block):
    layout = db.Layout()
    layout.read(str(path))
    found = {}
    for index in layout.layer_indexes():
        for shape in layout.cell(block).shapes(index).each():
            if shape.is_text():
                found.setdefault(shape.text_string, []).append(shape.dtext.trans.disp)
    return found


def windings(block):
    """The kit devices of the block's schematic: name, both terminals, substrate and parameters."""
    text = (ROOT / "cells" / f"{block}.spice").read_text()
    ports = re.search(rf"(?m)^\.subckt {block} (.+)$", text).group(1).split()
    found = re.findall(rf"(?m)^(x\w+) (\w+) (\w+) (\w+) inductor2 (.+)$", text)
    assert found, f"cells/{block}.spice holds no inductor2"
    return ports, found


def netlist(path, block, gds, change=None):
    """The block's schematic in the kit deck's terms.

    The deck extracts inductor2 as a device of class inductor, and orders its two terminals by the x of their pin
    shapes, so each winding is written under that class with its terminals in the drawn order."""
    ports, found = windings(block)
    placed = labels(gds, block)
    lines = [f".subckt {block} {' '.join(ports)}"]
    for name, a, b, substrate, parameters in found:
        pairs = [(p, q) for p in placed[a] for q in placed[b]]
        first, second = min(pairs, key=lambda pair: (pair[0] - pair[1]).length())
        ordered = (a, b) if (first.x, first.y) < (second.x, second.y) else (b, a)
        line = f"L{name} {ordered[0]} {ordered[1]} {substrate} inductor {parameters}"
        lines.append(change(line) if change and name == found[-1][0] else line)
    lines.append(f".ends {block}")
    path.write_text("\n".join(lines) + "\n")
    return path


def compare(tmp_path, block, change=None, joined=True):
    """The kit's deck on the drawn block against its schematic; the nets and devices that do not match."""
    gds = drawn(block)
    reference = netlist(tmp_path / f"{block}.cdl", block, gds, change)
    arguments = [sys.executable, deck(), f"--layout={gds}", f"--netlist={reference}", f"--topcell={block}",
                 "--run_mode=deep", f"--run_dir={tmp_path / 'run'}", "--ignore_top_ports_mismatch"]
    # a joined net is named after the kit's pin text too (LB,vdd), so its pattern takes any prefix
    if joined and block in JOINED:
        arguments.append(f"--implicit_nets={','.join('*' + net for net in JOINED[block])}")
    environment = {**os.environ, "HOME": str(tmp_path), "TMPDIR": str(tmp_path)}
    start = time.monotonic()
    done = subprocess.run(arguments, cwd=tmp_path, env=environment, capture_output=True, text=True,
                          timeout=4 * SECONDS)
    elapsed = time.monotonic() - start
    database = tmp_path / "run" / f"{block}.lvsdb"
    if done.returncode != 0 or not database.is_file():
        pytest.fail(f"the kit's LVS deck did not run on {block} (exit {done.returncode}):\n"
                    f"{(done.stdout + done.stderr)[-3000:]}")

    # the kit's pin texts LA and LB join the block's own labels in one net name, which the deck's strict port
    # check refuses, so it runs without that check and each matched net must carry its schematic name here
    lvs = db.LayoutVsSchematic()
    lvs.read(str(database))
    problems, devices = [], 0
    for circuit in lvs.xref().each_circuit_pair():
        if circuit.status() != db.NetlistCrossReference.Match:
            problems.append(f"circuit {circuit.first() and circuit.first().name}: {circuit.status()}")
        for pair in lvs.xref().each_net_pair(circuit):
            layout_names = pair.first().expanded_name().lower().split(",") if pair.first() else []
            schematic_name = pair.second().expanded_name().lower() if pair.second() else None
            if pair.status() != db.NetlistCrossReference.Match or schematic_name not in layout_names:
                problems.append(f"net {','.join(layout_names) or '-'} against {schematic_name}: {pair.status()}")
        for pair in lvs.xref().each_device_pair(circuit):
            if pair.status() == db.NetlistCrossReference.Match:
                devices += 1
            else:
                problems.append(f"device {pair.first() and pair.first().expanded_name()} against "
                                f"{pair.second() and pair.second().expanded_name()}: {pair.status()}")
    return problems, devices, elapsed


@pytest.mark.parametrize("block", BLOCKS)
def test_kit_deck_matches_the_drawn_coil(tmp_path, block):
    problems, devices, elapsed = compare(tmp_path, block)
    assert problems == []
    assert devices == len(windings(block)[1])
    assert elapsed < SECONDS


@pytest.mark.parametrize("block, change", [
    ("skirl_la", lambda line: re.sub(r"nr_r=(\d+)", lambda m: f"nr_r={int(m.group(1)) + 1}", line)),
    ("skirl_lt", lambda line: re.sub(r" d=([\d.]+)u", lambda m: f" d={float(m.group(1)) * 0.9:g}u", line)),
])
def test_kit_deck_catches_a_wrong_coil(tmp_path, block, change):
    problems, _, _ = compare(tmp_path, block, change)
    assert any(problem.startswith("device") for problem in problems), problems


def test_tank_with_its_vdd_pieces_apart_fails(tmp_path):
    problems, _, _ = compare(tmp_path, "skirl_lt", joined=False)
    assert any(problem.startswith("net") for problem in problems), problems


def test_deck_that_cannot_run_fails(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nokit")
    with pytest.raises(pytest.fail.Exception, match="does not exist"):
        deck()
