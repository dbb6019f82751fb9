"""Gain against trim code at typ, slow_hot and fast_cold, without mismatch, for runs/."""

import re
import subprocess
import sys
from pathlib import Path

CORNERS = ("typ", "slow_hot", "fast_cold")
CODES = range(16)


def corner_gains(corner, config="signoff/skirl.toml"):
    done = subprocess.run(["signoff", "sim", config, "trim", "--corner", corner, "--samples", "0"],
                          capture_output=True, text=True)
    line = next((line for line in done.stdout.splitlines() if line.startswith(f"trim {corner}:")), None)
    if done.returncode != 0 or line is None:
        sys.exit(f"sweep: the trim bench failed at {corner}:\n{done.stdout}{done.stderr}")
    figures = dict(re.findall(r"(\w+)=([-+0-9.eE]+)", line))
    try:
        return [float(figures[f"gain_code{code}_db"]) for code in CODES], int(float(figures["trim_code"]))
    except KeyError as missing:
        sys.exit(f"sweep: the trim bench printed no {missing} at {corner}")


def main(path):
    results = {corner: corner_gains(corner) for corner in CORNERS}
    lines = ["# Gain against trim code", "",
             "Schematic, no mismatch, from `make sweep` (the trim bench at each corner, `--samples 0`).",
             "The trim code is the one chosen at 27 C and 1.20 V for that process corner.", "",
             "| code | " + " | ".join(f"{corner} (dB)" for corner in CORNERS) + " |",
             "|---|" + "---|" * len(CORNERS)]
    for code in CODES:
        cells = [f"{results[corner][0][code]:.2f}" + (" (trim)" if results[corner][1] == code else "") for corner in CORNERS]
        lines.append(f"| {code} | " + " | ".join(cells) + " |")
    Path(path).write_text("\n".join(lines) + "\n")
    print(Path(path).read_text())


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "runs/code_sweep.md")
