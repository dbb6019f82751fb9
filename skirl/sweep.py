"""Gain against trim code at the four corners, without mismatch, for runs/.

With --table it writes the trim table of benches/trim.inc from the typical sweep instead.
"""

import re
import sys
from pathlib import Path

from skirl.records import simulate
from skirl.results import netlist_words
from skirl.trim import TABLE, read_table

CORNERS = ("typ", "slow_hot", "slow_cold", "fast_cold")
CODES = range(16)


def corner_gains(corner):
    """Gains at every code, the chosen code and the tester's code-8 gain, from the trim bench."""
    _, output = simulate("trim", "--corner", corner, "--samples", "0")
    line = next((line for line in output.splitlines() if line.startswith(f"trim {corner}:")), None)
    if line is None:
        sys.exit(f"sweep: the trim bench printed no figures at {corner}:\n{output}")
    figures = dict(re.findall(r"(\w+)=([-+0-9.eE]+)", line))
    try:
        gains = [float(figures[f"gain_code{code}_db"]) for code in CODES]
        return gains, int(float(figures["trim_code"])), float(figures["tester_gain_code8_db"])
    except KeyError as missing:
        sys.exit(f"sweep: the trim bench printed no {missing} at {corner}")


def main(path):
    results = {corner: corner_gains(corner) for corner in CORNERS}
    lines = ["# Gain against trim code", "",
             f"{netlist_words()}, no mismatch, from `make sweep` (the trim bench at each corner, `--samples 0`).",
             "The trim code is the one chosen at 27 C and 1.20 V for that process corner.", "",
             "| code | " + " | ".join(f"{corner} (dB)" for corner in CORNERS) + " |",
             "|---|" + "---|" * len(CORNERS)]
    for code in CODES:
        cells = [f"{results[corner][0][code]:.2f}" + (" (trim)" if results[corner][1] == code else "") for corner in CORNERS]
        lines.append(f"| {code} | " + " | ".join(cells) + " |")
    lines += ["", "Drift of the gain with the code held, from the tester's 27 C and 1.20 V to the corner's own supply "
              "and temperature, at code 8 (dB): " + ", ".join(
                  f"{corner} {results[corner][0][8] - results[corner][2]:+.2f}" for corner in CORNERS) + "."]
    Path(path).write_text("\n".join(lines) + "\n")
    print(Path(path).read_text())


def write_table(path=TABLE):
    gains, _, _ = corner_gains("typ")
    offsets = [gain - gains[8] for gain in gains]
    text = Path(path).read_text()
    # brackets keep compose from reading a space before a minus as a subtraction
    values = " ".join(f"({offset:.3f})" for offset in offsets)
    text, count = re.subn(r"(?m)^\* gain offsets from code 8.*\n(\*.*\n)*compose trim_offset values .*$",
                          "* gain offsets from code 8, written by python3 -m skirl.sweep --table from the typical sweep\n"
                          "* each value is bracketed, because compose reads a space before a minus as a subtraction\n"
                          f"compose trim_offset values {values}", text)
    if count != 1:
        sys.exit(f"sweep: {path} has no trim table to replace")
    Path(path).write_text(text)
    read_table(path)
    print(f"trim table: {values}")


if __name__ == "__main__":
    if sys.argv[1:] == ["--table"]:
        write_table()
    else:
        main(sys.argv[1] if len(sys.argv) > 1 else "runs/code_sweep.md")
