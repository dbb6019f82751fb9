"""Records under runs/ that CI does not make: a long mismatch run of the trim, gain against supply, the crossings,
the two-tone with the extracted core, the frequency curves, the trimmed gain over corners and draws, and the model
against supply and temperature."""

import argparse
import csv
import datetime
import functools
import hashlib
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

from skirl import curves, rawfile, twotone
from skirl.results import netlist_words

CONFIG = "signoff/skirl.toml"
VALUES = Path("build/signoff/skirl.sim.trim/spec/values.csv")
ROOT = Path(__file__).resolve().parent.parent
KIT = "ihp-sg13g2"
PROVENANCE = "Made on"
KIT_FILES = ("libs.tech/ngspice/models", "libs.tech/magic", "libs.tech/klayout/tech/drc/rule_decks")

# tool, command that asks it, pattern of its version in the answer
TOOLS = (
    ("ngspice", ["ngspice", "--version"], r"ngspice-(\S+)"),
    ("Magic", ["magic", "--version"], r"(?m)^(\d+\.\d+\.\d+)\s*$"),
    ("Netgen", ["netgen", "-batch", "quit"], r"Netgen (\S+)"),
    ("KLayout", ["klayout", "-v"], r"KLayout (\S+)"),
    ("signoff", ["signoff", "--version"], r"signoff (\S+)"),
)


class RecordError(Exception):
    pass


def ask(command, pattern, name):
    try:
        done = subprocess.run(command, capture_output=True, text=True, stdin=subprocess.DEVNULL, cwd=ROOT)
    except OSError as error:
        raise RecordError(f"cannot ask {name} for its version ({' '.join(command)}): {error.strerror}") from None
    match = re.search(pattern, done.stdout + done.stderr)
    if done.returncode != 0 or match is None:
        raise RecordError(f"{' '.join(command)} gave no version of {name} (status {done.returncode}):\n"
                          f"{done.stdout}{done.stderr}")
    return match.group(1)


def kit_revision(kit):
    """The kit's revision as its versions.txt states it, on a line of the kit's own name."""
    path = kit / "versions.txt"
    try:
        text = path.read_text()
    except OSError as error:
        raise RecordError(f"cannot read the kit's revision from {path}: {error.strerror}") from None
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() in (KIT, "sg13g2", "ihp-open-pdk"):
            return words[1]
    # this kit's versions.txt lists only the tools it was tested with, so its files identify it
    files = sorted(file for folder in KIT_FILES for file in (kit / folder).glob("*") if file.is_file())
    if not files:
        raise RecordError(f"{path} states no revision of the kit, and the kit has none of {', '.join(KIT_FILES)}")
    digest = hashlib.sha256()
    for file in files:
        digest.update(file.relative_to(kit).as_posix().encode() + b"\0" + file.read_bytes())
    return f"(no revision stated; its {len(files)} model and rule files hash to {digest.hexdigest()[:12]})"


def git(*arguments):
    try:
        done = subprocess.run(["git", *arguments], capture_output=True, text=True, cwd=ROOT)
    except OSError as error:
        raise RecordError(f"cannot run git: {error.strerror}") from None
    if done.returncode != 0:
        raise RecordError(f"git {' '.join(arguments)} failed:\n{done.stderr}")
    return done.stdout.strip()


def tree_state():
    """The commit, and the tracked files changed since it."""
    return git("rev-parse", "--short", "HEAD"), git("status", "--porcelain", "--untracked-files=no")


@functools.cache
def provenance():
    """One line naming the date, the commit, the kit and the tools that a record was made with."""
    commit, changed = tree_state()
    if changed:
        commit += " with uncommitted changes"

    if not os.environ.get("PDK_ROOT"):
        raise RecordError("PDK_ROOT is not set, so the kit's revision cannot be read")
    kit = kit_revision(Path(os.environ["PDK_ROOT"]) / KIT)

    versions = {name: ask(command, pattern, name) for name, command, pattern in TOOLS}
    try:
        import klayout.db
    except ImportError as error:
        raise RecordError(f"the klayout Python module cannot be imported: {error}") from None
    versions["KLayout"] += f" (Python module {klayout.db.__version__})"
    tools = ", ".join(f"{name} {version}" for name, version in versions.items())
    return f"{PROVENANCE} {datetime.date.today().isoformat()} at commit {commit}, kit {KIT} {kit}, {tools}."


def heading(title):
    return [f"# {title}", "", provenance(), ""]


def write_record(module, write, default):
    """Command line of a record module that takes the record's path."""
    parser = argparse.ArgumentParser(prog=f"python3 -m {module}")
    parser.add_argument("output", nargs="?", default=default)
    arguments = parser.parse_args()
    try:
        write(arguments.output)
    except RecordError as error:
        sys.exit(f"{module.split('.')[-1]}: {error}")


def mode_folder(spec, corner, mode="normal"):
    """A bench's run folder at a corner, which signoff names after the corner and any parameter that a row sets."""
    if mode == "normal":
        return Path(spec) / corner
    found = sorted(Path(spec).glob(f"{corner}_{mode}_*"))
    if len(found) != 1:
        raise RecordError(f"{spec}: {len(found)} runs in the {mode} mode at {corner}, not one")
    return found[0]


def run_sim(bench, *options, config=CONFIG):
    command = ["signoff", "sim", config, bench, *options]
    return " ".join(command), subprocess.run(command, capture_output=True, text=True)


def simulate(bench, *options):
    command, done = run_sim(bench, *options)
    if done.returncode != 0:
        sys.exit(f"records: {command} failed:\n{done.stdout}{done.stderr}")
    return command, done.stdout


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
    lines = [*heading(f"Trimmed gain over {samples} mismatch draws at {corner}"),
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
    lines = [*heading("Gain against supply with the code held"),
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
    lines = [*heading("Corners at the crossings"),
             f"{netlist_words(config)}, from `{' '.join(command)}` (`make crossings`), which ended: {verdict}", "",
             "| corner | process | supply | temperature | passives |", "|---|---|---|---|---|"]
    for corner in tomllib.loads(Path(config).read_text())["corner"]:
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']} V | {corner['temp']} C | {corner['res']} |")
    lines += ["", table.read_text().strip()]
    Path(path).write_text("\n".join(lines) + "\n")
    print(Path(path).read_text())
    if done.returncode != 0 or "SIGNOFF PARTIAL" not in verdict or " FAIL " in done.stdout:
        sys.exit("records: a row failed at a crossing, see the record")


NUMBER = r"[-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?"


def printed(output, label):
    """Figures as text from the line 'LABEL: name=value, ...' that signoff sim prints for each bench and corner."""
    line = next((line for line in output.splitlines() if line.startswith(f"{label}: ")), None)
    if line is None:
        raise RecordError(f"signoff sim printed no figures of {label}")
    # signoff names 30 figures at most, then the count of the others
    body = re.sub(r" and \d+ more$", "", line.split(": ", 1)[1])
    figures = {}
    for part in body.split(", "):
        match = re.fullmatch(r"(\w+)=(\S+)", part.strip())
        if match is None:
            raise RecordError(f"unreadable figure {part!r} of {label} in {line!r}")
        figures[match.group(1)] = match.group(2)
    return figures


def number(figures, name, label):
    if name not in figures:
        raise RecordError(f"signoff sim printed no {name} of {label}")
    if not re.fullmatch(NUMBER, figures[name]):
        raise RecordError(f"unreadable figure {name}={figures[name]} of {label}, where one number was expected")
    return float(figures[name])


def bench_figures(output, bench, corner):
    """Figures that signoff sim prints for one bench at one corner, on its line 'BENCH CORNER: name=value, ...'."""
    label = f"{bench} {corner}"
    figures = printed(output, label)
    return {name: number(figures, name, label) for name in figures}


def figure(figures, name, bench):
    if name not in figures:
        raise RecordError(f"{bench} printed no {name}")
    return figures[name]


def post_start(config, bench):
    for entry in tomllib.loads(Path(config).read_text())["bench"]:
        if entry["name"] == bench:
            match = re.search(r"--start[ =](\S+)", entry.get("post", ""))
            if match is None:
                raise RecordError(f"the post script of {bench} in {config} names no --start")
            return float(match.group(1))
    raise RecordError(f"{config} has no bench {bench}")


def extracted_twotone(path, corner="typ"):
    command = ["signoff", "sim", CONFIG, "twotone", "--corner", corner]
    folder = Path("build/signoff/skirl.sim.twotone/spec/twotone") / corner
    lines = [*heading("Two-tone intercept with the extracted core"),
             f"{netlist_words()}, from `{' '.join(command)}` (`make twotone-extracted`).", ""]
    output = ""
    try:
        done = subprocess.run(command, capture_output=True, text=True)
        output = done.stdout + done.stderr
        if done.returncode != 0:
            raise RecordError(f"signoff sim ended with status {done.returncode}")
        figures = bench_figures(done.stdout, "twotone", corner)
        code = int(figure(figures, "trim_code", "twotone"))
        iip3 = figure(figures, "iip3_dbm", "twotone")
        start = post_start(CONFIG, "twotone")
        available = re.search(r"(?m)^\.param tone_dbm=(\S+)", Path("benches/twotone.sp").read_text())
        if available is None:
            raise RecordError("benches/twotone.sp sets no tone_dbm")
        plot = twotone.transient_plot(rawfile.read(folder / "twotone.raw"))
        spectrum_lines = curves.spectrum_lines(plot, start)
        tones = [line["input_dbm"] for line in spectrum_lines if line["line"] == "tone"]

        # the table must give back the bench's own intercept, or it was read from another run
        if abs(curves.intercept(spectrum_lines) - iip3) > 0.01:
            raise RecordError(f"the lines give an intercept of {curves.intercept(spectrum_lines):.3f} dBm, "
                              f"the bench {iip3:.3f} dBm")
    except (RecordError, OSError, ValueError) as error:
        lines += [f"The run failed: {error}."]
        if output.strip():
            lines += ["", "Last lines of its output:", "", "```", *output.strip().splitlines()[-20:], "```"]
        Path(path).write_text("\n".join(lines) + "\n")
        print(Path(path).read_text())
        sys.exit(f"records: the two-tone record holds a failure ({error})")

    stop = start + twotone.WINDOW
    lines += ["| figure | value |", "|---|---|",
              f"| corner | {corner} |",
              f"| trim code | {code} |",
              f"| IIP3 | {iip3:.2f} dBm |",
              f"| tone levels at the input port | {tones[0]:.2f} and {tones[1]:.2f} dBm "
              f"({float(available.group(1)):g} dBm available each) |",
              "",
              f"The lines below are read from twotone.raw, which the bench writes into {folder}, over the coherent "
              f"{twotone.WINDOW * 1e9:.0f} ns window from {start * 1e9:.0f} to {stop * 1e9:.0f} ns that its post "
              "script also uses (skirl.rawfile and skirl.spectrum). Levels are in dBm into 100 ohm differential, "
              "at the input port (v(inp) - v(inn)) and at the output (v(outp) - v(outn)). The intercept is the first "
              "tone's input level plus half the difference in dB between the mean output power of the two tones "
              "and that of the stronger third-order product.",
              "",
              "| frequency (GHz) | line | input (dBm) | output (dBm) |", "|---|---|---|---|"]
    for line in spectrum_lines:
        lines.append(f"| {line['frequency'] / 1e9:.2f} | {line['line']} | {line['input_dbm']:.2f} | {line['output_dbm']:.2f} |")
    Path(path).write_text("\n".join(lines) + "\n")
    print(Path(path).read_text())


def value_at(frequency, values, where=2.44e9):
    index = np.flatnonzero(np.isclose(frequency, where, rtol=1e-9))
    if index.size != 1:
        raise RecordError(f"a sweep has no point at {where / 1e9:g} GHz")
    return values[index[0]]


CURVES_CONFIG = "runs/curves.toml"
CURVES_OUT = Path("build/signoff/curves")


def frequency_curves(path):
    command = ["signoff", "sim", CURVES_CONFIG, "gain_curve", "sparam_curve", "noise_curve", "-j", "2",
               "--out", str(CURVES_OUT)]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        sys.exit(f"records: {' '.join(command)} failed:\n{done.stdout}{done.stderr}")

    def raw(bench, corner, name):
        return curves.single_plot(CURVES_OUT / "spec" / bench / corner / name)

    try:
        printed = {(bench, corner): bench_figures(done.stdout, bench, corner)
                   for bench, corner in (("gain_curve", "typ"), ("sparam_curve", "typ"),
                                         ("noise_curve", "typ"), ("noise_curve", "slow_hot"))}
        codes = {key: int(figure(figures, "trim_code", key[0])) for key, figures in printed.items()}
        if len({codes["gain_curve", "typ"], codes["sparam_curve", "typ"], codes["noise_curve", "typ"]}) != 1:
            raise RecordError(f"the benches chose different codes at typ: {codes}")
        tables = {}
        for sweep in ("wide", "band"):
            frequency, gain = curves.gain_curve(raw("gain_curve", "typ", f"gain_{sweep}.raw"))
            s_frequency, s11 = curves.s11_curve(raw("sparam_curve", "typ", f"sparam_{sweep}.raw"))
            if not np.allclose(frequency, s_frequency, rtol=1e-9):
                raise RecordError(f"the {sweep} sweeps of gain and S11 differ in frequency")
            tables[sweep] = (frequency, gain, s11)
        noise = {corner: curves.nf_curve(raw("noise_curve", corner, "noise_curve.raw")) for corner in ("typ", "slow_hot")}
        if not np.allclose(noise["typ"][0], noise["slow_hot"][0], rtol=1e-9):
            raise RecordError("the noise sweeps at typ and slow_hot differ in frequency")

        # the decks print their own figure at 2.44 GHz, which the curves read here must match
        band_frequency, band_gain, band_s11 = tables["band"]
        noise_frequency = noise["typ"][0]
        centre = {"gain": value_at(band_frequency, band_gain), "s11": value_at(band_frequency, band_s11)}
        for corner in noise:
            centre[corner] = value_at(noise_frequency, noise[corner][1])
        checks = [(centre["gain"], "gain_curve", "typ", "gain_db")]
        checks += [(centre[corner], "noise_curve", corner, "nf_db") for corner in noise]
        for value, bench, corner, name in checks:
            deck = figure(printed[bench, corner], name, bench)
            if abs(value - deck) > 0.01:
                raise RecordError(f"{name} of {value:.3f} from the raw file at {corner} differs from the deck's {deck:.3f}")
    except (RecordError, OSError, ValueError) as error:
        sys.exit(f"records: the curves could not be read: {error}")

    lines = [*heading("Gain, S11 and noise figure against frequency"),
             f"{netlist_words(CURVES_CONFIG)}, from `{' '.join(command)}` (`make curves`), with the decks "
             "benches/gain_curve.sp, benches/sparam_curve.sp and benches/noise_curve.sp in the gain fixture. "
             f"Each bench runs the trim step first, which chose code {codes['gain_curve', 'typ']} at typ and code "
             f"{codes['noise_curve', 'slow_hot']} at slow_hot.", "",
             "The gain is the differential output over the differential input port voltage, into the 150 fF gate loads. "
             "S11 is the differential S11 against 100 ohm, from the four-port S-parameters of a second macro between "
             "50 ohm ports. The noise figure is referred to the 2 x 50 ohm source at 290 K. The figures at 2.44 GHz "
             "agree within 0.01 dB with those that the gain and noise decks print themselves.", "",
             "| figure at 2.44 GHz | typ | slow_hot |", "|---|---|---|",
             f"| gain (dB) | {centre['gain']:.2f} | |",
             f"| S11 (dB) | {centre['s11']:.2f} | |",
             f"| noise figure (dB) | {centre['typ']:.2f} | {centre['slow_hot']:.2f} |",
             "",
             f"From 2.40 to 2.48 GHz the gain lies between {band_gain.min():.2f} and {band_gain.max():.2f} dB and "
             f"S11 is at most {band_s11.max():.2f} dB at typ.", "",
             "## Gain and S11 at typ, 1.5 to 3.5 GHz", "",
             "| frequency (GHz) | gain (dB) | S11 (dB) |", "|---|---|---|"]
    for frequency, gain, s11 in zip(*tables["wide"]):
        lines.append(f"| {frequency / 1e9:.2f} | {gain:.2f} | {s11:.2f} |")
    lines += ["", "## Gain and S11 at typ, 2.40 to 2.48 GHz", "",
              "| frequency (GHz) | gain (dB) | S11 (dB) |", "|---|---|---|"]
    for frequency, gain, s11 in zip(*tables["band"]):
        lines.append(f"| {frequency / 1e9:.3f} | {gain:.3f} | {s11:.2f} |")
    lines += ["", "## Noise figure, 2.0 to 2.9 GHz", "",
              "| frequency (GHz) | typ (dB) | slow_hot (dB) |", "|---|---|---|"]
    for frequency, typical, slow in zip(noise_frequency, noise["typ"][1], noise["slow_hot"][1]):
        lines.append(f"| {frequency / 1e9:.2f} | {typical:.2f} | {slow:.2f} |")
    Path(path).write_text("\n".join(lines) + "\n")
    print(Path(path).read_text())


MODEL_FIGURES = (("trim code", "trim_code", "{:.0f}"), ("gain, transistors (dB)", "gain_db", "{:.2f}"),
                 ("gain, model (dB)", "model_gain_db", "{:.2f}"), ("NF, model (dB)", "model_nf_db", "{:.2f}"),
                 ("P1dB, model (dBm)", "p1db_dbm", "{:.1f}"), ("IIP3, model (dBm)", "model_iip3_dbm", "{:.1f}"),
                 ("IIP3, two-tone (dBm)", "iip3_dbm", "{:.1f}"), ("S11, model (dB)", "model_s11_db", "{:.1f}"),
                 ("largest third-order term", "model_im3_main", "mechanism"))

MECHANISM_WORDS = ("pair", "buffer", "source common mode", "source node feedback")


def cell(value, fmt):
    if fmt == "mechanism":
        index = int(value) - 1
        if value != index + 1 or not 0 <= index < len(MECHANISM_WORDS):
            raise RecordError(f"model_im3_main is {value}, which names no mechanism")
        return MECHANISM_WORDS[index]
    return fmt.format(value)


def figures_in(text, source):
    """Every name = value line of a command bench's output, each name once."""
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = re.fullmatch(r"(\w+) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)", line.strip())
        if match is None:
            raise RecordError(f"{source}:{number}: unreadable line {line.strip()!r}")
        name, value = match.groups()
        if name in figures:
            raise RecordError(f"{source}:{number}: {name} printed twice")
        figures[name] = float(value)
    if not figures:
        raise RecordError(f"{source}: no figures")
    return figures


def command_figures(path):
    """Every figure of a command bench's log."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RecordError(f"{path}: {error.strerror}") from None
    return figures_in(text, path)


def model_runs(setting, values):
    """The model bench at typ with one setting moved, a row of figures for each value."""
    out = Path(f"build/signoff/model_{setting}")
    command, _ = simulate("model", "--corner", "typ", "--at", f"{setting}=" + ",".join(values), "--out", str(out))
    rows = []
    for value in values:
        figures = command_figures(out / "spec" / "model" / f"typ_{setting}_{float(value)}" / "command.log")
        rows.append([value] + [cell(figure(figures, name, "model"), fmt) for _, name, fmt in MODEL_FIGURES])
    return command, rows


CODE_FIGURES = (("gain, model (dB)", "model_gain_code{}_db", "{:.2f}"), ("NF, model (dB)", "model_nf_code{}_db", "{:.2f}"),
                ("P1dB, model (dBm)", "model_p1db_code{}_dbm", "{:.1f}"),
                ("IIP3, model (dBm)", "model_iip3_code{}_dbm", "{:.1f}"))


def model_codes():
    """The model at every code at typ, its large-signal bench run at each, on the netlists of a typ model run."""
    out = Path("build/signoff/model_codes")
    command, _ = simulate("model", "--corner", "typ", "--out", str(out))
    run = out / "spec" / "model" / "typ"
    folder = out / "every_code"
    folder.mkdir(exist_ok=True)
    shutil.copy(out / "spice" / ".spiceinit", folder / ".spiceinit")
    environment = dict(os.environ, SIGNOFF_DIR=str(folder.resolve()), SIGNOFF_TEMP="27",
                       SIGNOFF_HEADER=str((run / "header.spice").resolve()),
                       SIGNOFF_NETLIST=str((run / "cells.spice").resolve()))
    model = [sys.executable, "-m", "skirl.model", "--every-code"]
    done = subprocess.run(model, capture_output=True, text=True, env=environment)
    if done.returncode != 0:
        raise RecordError(f"{' '.join(model)} failed:\n{done.stdout}{done.stderr}")
    log = folder / "every_code.log"
    log.write_text(done.stdout)
    figures = command_figures(log)
    code = int(figure(figures, "trim_code", "model"))
    # the trimmed code's large-signal figures carry the bench's own names
    figures[f"model_p1db_code{code}_dbm"] = figure(figures, "p1db_dbm", "model")
    figures[f"model_iip3_code{code}_dbm"] = figure(figures, "model_iip3_dbm", "model")
    rows = [[str(each)] + [fmt.format(figure(figures, name.format(each), "model")) for _, name, fmt in CODE_FIGURES]
            for each in range(16)]
    return (f"`{command}`, then `python3 {' '.join(model[1:])}` on that run's header and netlist at 27 C",
            rows)


def model_sweep(path):
    lines = [*heading("Model against supply and temperature"),
             f"{netlist_words()}, from the model bench at typical process without mismatch (`make model-sweep`). "
             "The code is chosen at 27 C and 1.20 V, then held. The transistor gain is the model bench's own "
             "whole-macro AC run, and the two-tone intercept its own run of the two-tone bench's deck on the whole "
             "macro. The other figures come from the model, whose intercept is the sum of the third-order terms of "
             "its two-tone block runs. The largest of those terms at the stronger product is named.", ""]
    for setting, unit, values in (("vdd", "V", ("1.08", "1.14", "1.2", "1.26", "1.32")),
                                  ("temp", "C", ("-40", "0", "27", "55", "85"))):
        command, rows = model_runs(setting, values)
        lines += [f"From `{command}`:", "",
                  f"| {'supply' if setting == 'vdd' else 'temperature'} ({unit}) | "
                  + " | ".join(label for label, _, _ in MODEL_FIGURES) + " |",
                  "|---|" + "---|" * len(MODEL_FIGURES)]
        lines += ["| " + " | ".join(row) + " |" for row in rows]
        lines.append("")
    command, rows = model_codes()
    lines += [f"Against trim code at typ, from {command}:", "",
              "| code | " + " | ".join(label for label, _, _ in CODE_FIGURES) + " |",
              "|---|" + "---|" * len(CODE_FIGURES)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    lines.append("")
    Path(path).write_text("\n".join(lines))
    print(Path(path).read_text())


def trimmed(path, samples=20):
    corners = ("typ", "slow_hot", "slow_cold", "fast_cold")
    lines = [*heading("Trimmed gain over corners and mismatch draws"),
             f"{netlist_words()}, from the trim bench with {samples} fixed-seed mismatch draws at each corner "
             "(`make trimmed`).", ""]
    table = ["| corner | draw | trim code | gain at code 8 (dB) | trimmed gain (dB) |", "|---|---|---|---|---|"]
    for corner in corners:
        out = Path(f"build/signoff/trimmed_{corner}")
        command, _ = simulate("trim", "--corner", corner, "--samples", str(samples), "--out", str(out))
        lines.append(f"- {corner}: `{command}`")
        for sample in range(1, samples + 1):
            figures = command_figures(out / "spec" / "trim" / f"{corner}_sample_{sample}" / "command.log")
            table.append(f"| {corner} | {sample} | {figure(figures, 'trim_code', 'trim'):.0f} "
                         f"| {figure(figures, 'gain_code8_db', 'trim'):.3f} | {figure(figures, 'gain_db', 'trim'):.3f} |")
    Path(path).write_text("\n".join(lines + [""] + table) + "\n")
    print(Path(path).read_text())


def supply_current(path):
    corners = ("typ", "slow_hot", "slow_cold", "fast_cold")
    command, output = simulate("current", "--out", "build/signoff/current")
    currents = {corner: bench_figures(output, "current", corner) for corner in corners}
    lines = [*heading("Supply current against trim code"),
             f"{netlist_words()}, from `{command}` (`make current`), the operating point at each code "
             "with the corner's own supply and temperature, the 20 uA reference included.", "",
             "| code | " + " | ".join(f"{corner} (mA)" for corner in corners) + " |",
             "|---|" + "---|" * len(corners)]
    for code in range(16):
        lines.append(f"| {code} | " + " | ".join(
            f"{figure(currents[corner], f'supply_c{code}_ma', 'current'):.3f}" for corner in corners) + " |")
    Path(path).write_text("\n".join(lines) + "\n")
    print(Path(path).read_text())


COMPRESSION_OUT = Path("build/signoff/compression")
COMPRESSION_COLUMNS = ("input (dBm)", "gain (dB)", "drain gain (dB)", "gate-source swing (V)", "peak V_DS (V)",
                       "peak V_DG (V)", "output swing (V)", "gain change over the last window (dB)")
LEVEL = re.compile(r"level ({n}) dBm: gain ({n}) dB, drains ({n}) dB, gate-source ({n}) V, vds ({n}) V, "
                   r"vdg ({n}) V, output ({n}) V, drift ({n}) dB".format(n=r"[-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?"))


def compression_levels(text, source):
    """Each level's line of the compression deck as numbers, in the order printed."""
    levels = [tuple(float(value) for value in match.groups()) for match in LEVEL.finditer(text)]
    if len(levels) < 2 or any(later[0] <= earlier[0] for earlier, later in zip(levels, levels[1:])):
        raise RecordError(f"{source}: the compression deck printed no rising levels")
    return levels


def compression(path, corner="typ"):
    """The compression deck at one corner in both modes, each level's figures."""
    # the bench's low-gain rows make signoff run the deck in both modes
    command = ["signoff", "sim", CONFIG, "compression", "--corner", corner, "--out", str(COMPRESSION_OUT)]
    done = subprocess.run(command, capture_output=True, text=True)
    # a missed row also ends the command with 1, and the record still shows its figures
    if done.returncode not in (0, 1) or "not measured" in done.stdout or "Not a sign-off" not in done.stdout:
        raise RecordError(f"{' '.join(command)} failed:\n{done.stdout}{done.stderr}")
    lines = [*heading(f"Compression at {corner}"),
             f"{netlist_words()}, from `{' '.join(command)}` "
             "(`make compression`), benches/compression.sp: one tone at -30 dBm, then four levels 2 dB apart about the "
             "mode's 1 dB point, each held 100 ns, then 0 dBm held 150 ns, each read over its last 25 cycles of the "
             "tone (10.2 ns). The last column is the gain's change from the 25 cycles before, which shows that the "
             "level was read settled. The gains are those of the fundamental from the port, the gate-source "
             "swing is the fundamental's amplitude on one pair device, and the peak voltages and the output swing "
             "(half the excursion about the window's mean, a side) include the harmonics.", ""]
    folder = COMPRESSION_OUT / "spec" / "compression"
    for name, mode in (("Normal mode", "normal"), ("Low-gain mode", "lowgain")):
        log = mode_folder(folder, corner, mode) / "run.log"
        levels = compression_levels(log.read_text(), log)
        lines += [f"## {name}", "", "| " + " | ".join(COMPRESSION_COLUMNS) + " |",
                  "|" + "---|" * len(COMPRESSION_COLUMNS)]
        lines += ["| " + " | ".join(f"{value:.4g}" for value in level) + " |" for level in levels]
        lines.append("")
    Path(path).write_text("\n".join(lines))
    print(Path(path).read_text())


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("record", choices=("mismatch", "supply", "crossings", "twotone", "curves", "model", "trimmed",
                                           "current", "compression"))
    parser.add_argument("--corner", default="slow_hot")
    parser.add_argument("--samples", type=int, default=300)
    parser.add_argument("--output")
    arguments = parser.parse_args()
    try:
        record(arguments)
    except RecordError as error:
        sys.exit(f"records: {error}")


def record(arguments):
    # a tool or a kit that cannot be named stops the record before its runs
    provenance()
    if arguments.record == "mismatch":
        mismatch(arguments.corner, arguments.samples, arguments.output or f"runs/mismatch_{arguments.corner}.md")
        return
    writers = {"supply": (supply, "supply"), "crossings": (crossings, "crossings"),
               "twotone": (extracted_twotone, "twotone_extracted"), "model": (model_sweep, "model_sweep"),
               "current": (supply_current, "supply_current"), "trimmed": (trimmed, "trimmed_gain"),
               "curves": (frequency_curves, "curves"), "compression": (compression, "compression")}
    write, name = writers[arguments.record]
    write(arguments.output or f"runs/{name}.md")


if __name__ == "__main__":
    main()
