import re
from pathlib import Path

from skirl.records import (CONFIG, RecordError, heading, number, printed, provenance, run_sim, tree_state,
                           write_record)
from skirl.results import entries, netlist_words, rows

# label, bench, figure, unit, format
FIGURES = (
    ("gain", "gain", "gain_db", "dB", "{:.2f}"),
    ("gain at 2.40 GHz", "gain", "gain_low_db", "dB", "{:.2f}"),
    ("gain at 2.48 GHz", "gain", "gain_high_db", "dB", "{:.2f}"),
    ("S11", "sparam", "s11_db", "dB", "{:.2f}"),
    ("mu", "sparam", "mu_min", "", "{:.3f}"),
    ("NF", "noise", "nf_db", "dB", "{:.2f}"),
    ("IIP3", "twotone", "iip3_dbm", "dBm", "{:.2f}"),
    ("trimmed gain", "trim", "gain_db", "dB", "{:.2f}"),
    ("power", "tone", "power_mw", "mW", "{:.3f}"),
)

NETLISTS = ("schematic", "extracted")
OUT = "build/signoff/layout_cost"


def judged_corners(config, bench, name):
    """Corners at which the configuration's rows judge a figure, stretch rows aside, in the configuration's order."""
    every = [corner["name"] for corner in entries(config, "corner")]
    judged = set()
    for row in rows(config):
        if row["figure"] == f"{bench}.{name}" and not row.get("stretch"):
            judged.update(row.get("corners", every))
    if not judged:
        raise RecordError(f"{config} judges {bench}.{name} at no corner")
    return [corner for corner in every if corner in judged]


def bench_corners(config, figures=FIGURES):
    corners = {}
    for _, bench, name, _, _ in figures:
        corners.setdefault(bench, set()).update(judged_corners(config, bench, name))
    every = [corner["name"] for corner in entries(config, "corner")]
    return {bench: [corner for corner in every if corner in chosen] for bench, chosen in corners.items()}


def options(bench, corners, netlist):
    words = ["--corner", ",".join(corners), "--samples", "0", "-j", "2", "--out", f"{OUT}/{netlist}_{bench}"]
    return words + ["--schematic"] * (netlist == "schematic")


def table(config, outputs, figures=FIGURES):
    """Table rows from the output of each netlist's run of each bench, outputs[netlist, bench]."""
    lines = ["| figure | corner | schematic | extracted | extracted - schematic |", "|---|---|---|---|---|"]
    for label, bench, name, unit, text in figures:
        for corner in judged_corners(config, bench, name):
            values = [number(printed(outputs[netlist, bench], f"{bench} {corner}"), name, f"{bench} {corner}, {netlist}")
                      for netlist in NETLISTS]
            difference = text.replace("{:", "{:+").format(values[1] - values[0])
            lines.append(f"| {label}{f' ({unit})' if unit else ''} | {corner} | {text.format(values[0])} "
                         f"| {text.format(values[1])} | {difference} |")
    return lines


def missed(outputs):
    """Rows that a run printed as missed, with the netlist and the row's own words."""
    return [f"{netlist}: {line}" for (netlist, _), output in outputs.items()
            for line in output.splitlines() if re.match(r"row \w+, missed", line)]


def write(path, config=CONFIG):
    provenance()
    before = tree_state()
    commands, outputs = {}, {}
    for bench, corners in bench_corners(config).items():
        for netlist in NETLISTS:
            command, done = run_sim(bench, *options(bench, corners, netlist), config=config)
            commands[netlist, bench] = command
            outputs[netlist, bench] = done.stdout
            # a row that misses its limit also ends the run with status 1, and its figures still count
            if done.returncode not in (0, 1):
                raise RecordError(f"{command} ended with status {done.returncode}:\n{done.stdout}{done.stderr}")
    if tree_state() != before:
        raise RecordError("the commit or its changed files moved while the benches ran, so the runs are of two trees")

    lines = [*heading("Layout cost of the key figures"),
             f"Each figure at the corners where {config} judges it, from `signoff sim` of its bench on the schematics "
             f"(with --schematic) and on {netlist_words(config)} (without it), both from the same tree "
             "(`make layout-cost`). The trim bench runs without mismatch draws (--samples 0), so the trimmed gain is "
             "that of the nominal device at each corner.", "",
             *table(config, outputs), ""]
    misses = missed(outputs)
    if misses:
        lines += ["Rows missed in these runs:", "", *[f"- {line}" for line in misses], ""]
    lines += ["Commands:", ""] + [f"- `{command}`" for command in commands.values()]
    Path(path).write_text("\n".join(lines) + "\n")
    print(Path(path).read_text())


if __name__ == "__main__":
    write_record("skirl.layout_cost", write, "runs/layout_cost.md")
