import re
import shutil
import subprocess

import numpy as np
import pytest

from skirl import trim

DUMMY = """trim rule check
.param vdd=1.08
.param code=8
.csparam vdd_corner={{vdd}}
vin inp 0 dc 0 ac 1
rin inp 0 1k
vref inn 0 0
egain outp 0 inp 0 {linear}
rout outp 0 1k
vrefout outn 0 0
.include {table}
.end
"""


def deck_code(folder, table, gain_code8_db):
    deck = folder / "rule.sp"
    deck.write_text(DUMMY.format(linear=10 ** (gain_code8_db / 20), table=table))
    done = subprocess.run([shutil.which("ngspice") or "ngspice", "-b", str(deck)], cwd=folder,
                          capture_output=True, text=True, timeout=60)
    codes = re.findall(r"(?m)^trim_code = (\S+)\s*$", done.stdout)
    assert done.returncode == 0 and len(codes) == 1, done.stdout + done.stderr
    return int(float(codes[0]))


def curved_table(folder):
    offsets = 2.5 * (1 - np.exp(-(np.arange(16) - 8) / 3.0))
    offsets[8] = 0.0
    text = trim.TABLE.read_text()
    values = " ".join(f"({value:.3f})" for value in offsets)
    text = re.sub(r"(?m)^compose trim_offset values .*$", f"compose trim_offset values {values}", text)
    path = folder / "curved.inc"
    path.write_text(text)
    return path


@pytest.mark.parametrize("table_kind", ["product", "curved"])
def test_deck_rule_matches_python_rule(tmp_path, table_kind):
    table = trim.TABLE if table_kind == "product" else curved_table(tmp_path)
    offsets, target = trim.read_table(table)
    for gain in np.arange(9.5, 19.0, 0.37):
        assert deck_code(tmp_path, table, gain) == trim.choose(gain, offsets, target), gain


def test_rule_on_known_readings():
    offsets, target = trim.read_table()
    assert trim.choose(target, offsets, target) == 8
    assert trim.choose(target - offsets[15], offsets, target) == 15
    assert trim.choose(target - offsets[0], offsets, target) == 0
    assert trim.choose(target + 40, offsets, target) == 0
    assert trim.choose(target - 40, offsets, target) == 15


# a table typed here, apart from trim.inc, with the target of 14.2 dB
HAND_OFFSETS = (-2.0, -1.7, -1.4, -1.1, -0.85, -0.6, -0.4, -0.2, 0.0, 0.18, 0.35, 0.5, 0.65, 0.8, 0.9, 1.0)
HAND_READINGS = [
    (15.0, 4),   # needs -0.8: code 4 gives 14.15 (0.05 off), code 5 gives 14.40 (0.20 off)
    (14.31, 7),  # needs -0.11: code 7 gives 14.11 (0.09 off), code 8 gives 14.31 (0.11 off)
    (14.2, 8),   # needs 0: code 8 exactly
    (13.9, 10),  # needs 0.3: code 10 gives 14.25 (0.05 off), code 9 gives 14.08 (0.12 off)
    (13.5, 12),  # needs 0.7: code 12 gives 14.15 (0.05 off), code 13 gives 14.30 (0.10 off)
    (16.5, 0),   # needs -2.3, below the table: code 0 gives 14.5
    (12.0, 15),  # needs 2.2, above the table: code 15 gives 13.0
]


def hand_table(folder):
    values = " ".join(f"({value})" for value in HAND_OFFSETS)
    text = trim.TABLE.read_text()
    text = re.sub(r"(?m)^compose trim_offset values .*$", f"compose trim_offset values {values}", text)
    text = re.sub(r"(?m)^let trim_target = .*$", "let trim_target = 14.2", text)
    path = folder / "hand.inc"
    path.write_text(text)
    return path


@pytest.mark.parametrize("gain, code", HAND_READINGS)
def test_rules_on_a_hand_table(tmp_path, gain, code):
    table = hand_table(tmp_path)
    assert deck_code(tmp_path, table, gain) == code
    assert trim.choose(gain, HAND_OFFSETS, 14.2) == code
    offsets, target = trim.read_table(table)
    assert trim.choose(gain, offsets, target) == code


@pytest.mark.parametrize("gain, code", [(14.35, 8), (54.35, 0), (-25.65, 15)])
def test_deck_rule_on_the_product_table(tmp_path, gain, code):
    # 0 at code 8 and a rising table give code 8 on the target, code 0 far above it and 15 far below
    assert deck_code(tmp_path, trim.TABLE, gain) == code


def test_product_table_and_target():
    text = trim.TABLE.read_text()
    lines = re.findall(r"(?m)^compose trim_offset values (.*)$", text)
    assert len(lines) == 1
    offsets = [float(value) for value in re.findall(r"\(([^)]*)\)", lines[0])]
    assert len(offsets) == 16
    assert offsets[8] == 0.0
    assert all(upper > lower for lower, upper in zip(offsets, offsets[1:])), offsets
    assert re.findall(r"(?m)^let trim_target = (\S+)\s*$", text) == ["14.35"]
    assert trim.read_table()[1] == 14.35


def test_rule_takes_the_lower_code_on_a_tie():
    offsets = np.array([-1.0, 1.0] + [2.0] * 14)
    assert trim.choose(14.0, offsets, 14.0) == 0


def test_rule_refuses_a_reading_that_is_not_finite():
    offsets, target = trim.read_table()
    with pytest.raises(trim.TrimError):
        trim.choose(float("nan"), offsets, target)


def test_table_of_the_wrong_length_is_refused(tmp_path):
    text = trim.TABLE.read_text()
    path = tmp_path / "short.inc"
    path.write_text(re.sub(r"(?m)^(compose trim_offset values .*) \([-0-9.]+\)$", r"\1", text))
    with pytest.raises(trim.TrimError):
        trim.read_table(path)


def test_sweep_output_must_be_whole():
    good = "tester_gain 8 = 15.5\n" + "".join(f"corner_gain {code} = {12 + code / 4}\n" for code in range(16))
    tester, gains = trim.parse(good)
    assert tester == 15.5 and gains[15] == 12 + 15 / 4
    with pytest.raises(trim.TrimError):
        trim.parse(good.replace("corner_gain 15 = 15.75\n", ""))
    with pytest.raises(trim.TrimError):
        trim.parse(good.replace("= 15.5", "= nan"))
    with pytest.raises(trim.TrimError):
        trim.parse(good.replace("corner_gain 3 = 12.75", "corner_gain 3 = 12.7x"))
