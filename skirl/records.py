"""Records under runs/ that CI does not make: a long mismatch run of the trim, gain against supply, the crossings."""

import argparse
import csv
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

from skirl.results import netlist_words

CONFIG = "signoff/skirl.toml"
VALUES = Path("build/signoff/skirl.sim.trim/spec/values.csv")


def simulate(bench, *options):
    command = ["signoff", "sim", CONFIG, bench, *options]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        sys.exit(f"records: {' '.join(command)} failed:\n{done.stdout}{done.stderr}")
    return " ".join(command), done.stdout


def row_values(path, row):
    with open(path) as source:
        found = [float(record["value"]) for record in csv.DictReader(source) if record["row"] == row]
    if not found:
        sys.exit(f"records: {path} holds no value of row {row}")
    return np.array(found)


def mismatch(corner, samples, path):
    command, output = simulate("trim", "--corner", corner, "--samples", str(samples))
    failed = [line for line in output.splitlines() if "failed" in line or "gave no value" in line]
    trimmed = row_values(VALUES, "trimmed_gain")
    untrimmed = row_values(VALUES, "untrimmed_gain")
    if len(trimmed) != samples:
        failed.append(f"{samples - len(trimmed)} of {samples} draws gave no trimmed gain")
    inside = np.count_nonzero((trimmed >= 13) & (trimmed <= 15))
    lines = [f"# Trimmed gain over {samples} mismatch draws at {corner}", "",
             f"{netlist_words()}, from `{command}` (`make mismatch`).", "",
             "| figure | least | mean | greatest | sigma |", "|---|---|---|---|---|"]
    for name, values in (("trimmed gain (dB)", trimmed), ("gain at code 8 (dB)", untrimmed)):
        lines.append(f"| {name} | {values.min():.3f} | {values.mean():.3f} | {values.max():.3f} | {values.std():.3f} |")
    lines += ["", f"{inside} of {len(trimmed)} draws lie within 13 to 15 dB."]
    lines += [f"Failed: {line}" for line in failed]
    Path(path).write_text("\n".join(lines) + "\n")
    print(Path(path).read_text())


def supply(path):
    command, output = simulate("gain", "--corner", "typ", "--at", "vdd=1.08,1.2,1.32")
    lines = ["# Gain against supply with the code held", "",
             f"{netlist_words()}, from `{command}` (`make supply`). The code is chosen at 27 C and 1.20 V, then held.", "",
             "| supply | trim code | gain (dB) | source step-up (dB) | drain step-up (dB) | buffer (dB) |",
             "|---|---|---|---|---|---|"]
    gains = []
    for line in output.splitlines():
        if not line.startswith("gain typ vdd="):
            continue
        vdd = line.split()[2].split("=")[1].rstrip(":")
        figures = dict(part.split("=") for part in line.split(": ", 1)[1].split(", "))
        gains.append((float(vdd), float(figures["gain_db"])))
        lines.append(f"| {vdd} V | {figures['trim_code']} | {figures['gain_db']} | {figures['source_stepup_db']} "
                     f"| {figures['drain_stepup_db']} | {figures['buffer_db']} |")
    if len(gains) != 3:
        sys.exit(f"records: the gain bench printed {len(gains)} supplies, not 3:\n{output}")
    slope = (gains[-1][1] - gains[0][1]) / (gains[-1][0] - gains[0][0])
    lines += ["", f"Slope from 1.08 to 1.32 V: {slope:.2f} dB/V."]
    Path(path).write_text("\n".join(lines) + "\n")
    print(Path(path).read_text())


def crossings(path, config="runs/crossings.toml"):
    command = ["signoff", "run", config, "--only", "spec"]
    done = subprocess.run(command, capture_output=True, text=True)
    table = Path("build/signoff/crossings/spec/table.md")
    verdict = done.stdout.strip().splitlines()[-1] if done.stdout.strip() else "no output"
    if not table.exists():
        sys.exit(f"records: {' '.join(command)} left no table:\n{done.stdout}{done.stderr}")
    lines = ["# Corners at the crossings", "",
             f"{netlist_words(config)}, from `{' '.join(command)}` (`make crossings`), which ended: {verdict}", "",
             "| corner | process | supply | temperature | passives |", "|---|---|---|---|---|"]
    for corner in tomllib.loads(Path(config).read_text())["corner"]:
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']} V | {corner['temp']} C | {corner['res']} |")
    lines += ["", table.read_text().strip()]
    Path(path).write_text("\n".join(lines) + "\n")
    print(Path(path).read_text())
    if done.returncode != 0 or "SIGNOFF PARTIAL" not in verdict or " FAIL " in done.stdout:
        sys.exit("records: a row failed at a crossing, see the record")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("record", choices=("mismatch", "supply", "crossings"))
    parser.add_argument("--corner", default="slow_hot")
    parser.add_argument("--samples", type=int, default=300)
    parser.add_argument("--output")
    arguments = parser.parse_args()
    if arguments.record == "mismatch":
        mismatch(arguments.corner, arguments.samples, arguments.output or f"runs/mismatch_{arguments.corner}.md")
    elif arguments.record == "supply":
        supply(arguments.output or "runs/supply.md")
    else:
        crossings(arguments.output or "runs/crossings.md")


if __name__ == "__main__":
    main()
