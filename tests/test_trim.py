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
