import shutil
import struct
import subprocess
import sys

import pytest

from conftest import ROOT, quiet_environment

RECORDS = ("curves.md", "code_sweep.md", "twotone_extracted.md", "trimmed_gain.md", "model_sweep.md", "compression.md",
           "coil_curves.md")
PICTURES = ("gain_s11.png", "gain_code.png", "noise_figure.png", "twotone.png", "trimmed_gain.png",
            "model_conditions.png", "compression.png", "coils.png")


@pytest.fixture
def records(tmp_path):
    folder = tmp_path / "runs"
    folder.mkdir()
    for name in RECORDS:
        shutil.copy(ROOT / "runs" / name, folder / name)
    return folder


def draw(records, output):
    output.mkdir(exist_ok=True)
    return subprocess.run([sys.executable, str(ROOT / "doc" / "plots.py"), "--records", str(records),
                           "--output", str(output)], cwd=ROOT, env=quiet_environment(output),
                          capture_output=True, text=True, timeout=120)


def spoil(path, old, new):
    text = path.read_text()
    assert old in text, f"{old!r} not in {path.name}"
    path.write_text(text.replace(old, new, 1))


def test_every_picture_is_drawn_small(records, tmp_path):
    result = draw(records, tmp_path / "doc")
    assert result.returncode == 0, result.stderr
    for name in PICTURES:
        data = (tmp_path / "doc" / name).read_bytes()
        assert data[:8] == b"\x89PNG\r\n\x1a\n"
        assert struct.unpack(">II", data[16:24]) == (600, 400)
        assert len(data) < 60_000


@pytest.mark.parametrize("name", RECORDS)
def test_a_missing_record_fails(records, tmp_path, name):
    (records / name).unlink()
    result = draw(records, tmp_path / "doc")
    assert result.returncode != 0
    assert name in result.stderr


@pytest.mark.parametrize("name, old, new", [
    ("curves.md", "| 2.440 | ", "| 2.44O | "),
    ("curves.md", "## Noise figure", "## Noise"),
    ("curves.md", "| 2.00 | ", "| 2.00 | 1 | "),
    ("code_sweep.md", " (trim)", ""),
    ("code_sweep.md", "| 3 | ", "| 4 | "),
    ("twotone_extracted.md", "| third-order product |", "| product |"),
    ("twotone_extracted.md", "| IIP3 | ", "| IIP3 | 1"),
    ("twotone_extracted.md", "`make twotone-extracted`", "the make target"),
    ("trimmed_gain.md", "| fast_cold | 1 |", "| fast | 1 |"),
    ("trimmed_gain.md", "| typ | 1 | 7 | ", "| typ | 1 | 7 | x"),
    ("model_sweep.md", "| 1.2 | ", "| 1.2 V | "),
    ("model_sweep.md", "| temperature (C) |", "| temperature |"),
])
def test_a_garbled_record_fails(records, tmp_path, name, old, new):
    spoil(records / name, old, new)
    result = draw(records, tmp_path / "doc")
    assert result.returncode != 0
    assert name in result.stderr
    assert "Traceback" not in result.stderr


def test_a_failed_twotone_record_fails(records, tmp_path):
    (records / "twotone_extracted.md").write_text(
        "# Two-tone intercept with the extracted core\n\nskirl_core extracted from its layout, the other blocks "
        "schematic, from `signoff sim signoff/skirl.toml twotone --corner typ` (`make twotone-extracted`).\n\n"
        "The run failed: signoff sim ended with status 1.\n")
    result = draw(records, tmp_path / "doc")
    assert result.returncode != 0
    assert "no table" in result.stderr


def test_records_with_their_provenance_line_draw(records, tmp_path):
    for name in RECORDS:
        lines = (records / name).read_text().splitlines()
        lines[1:1] = ["", "Made on 2026-12-24 at commit f5067ae, kit ihp-sg13g2 0.2.1, ngspice 45, signoff 1.6c."]
        (records / name).write_text("\n".join(lines) + "\n")
    result = draw(records, tmp_path / "doc")
    assert result.returncode == 0, result.stderr
