#!/usr/bin/env python3
import argparse
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

SIZE_INCHES = (6, 4)
DPI = 100
MOST_BYTES = 60_000
BAND = (2.40, 2.48)
NUMBER = r"[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
PROVENANCE = "Made on "


class RecordError(Exception):
    pass


# reading the records

def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise RecordError(f"{path}: {error.strerror}") from None


def table(path, columns, heading=None):
    """Cells of the markdown table whose header row is exactly columns, below heading if one is given."""
    lines = read(path).splitlines()
    start = 0
    if heading is not None:
        if f"## {heading}" not in lines:
            raise RecordError(f"{path}: no section '{heading}'")
        start = lines.index(f"## {heading}")
    header = "| " + " | ".join(columns) + " |"
    try:
        index = lines.index(header, start)
    except ValueError:
        raise RecordError(f"{path}: no table headed {header}") from None
    if index + 1 >= len(lines) or not re.fullmatch(r"\|(---\|)+", lines[index + 1]):
        raise RecordError(f"{path}: table headed {header} has no separator row")

    rows = []
    for line in lines[index + 2:]:
        if not line.startswith("|"):
            break
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != len(columns):
            raise RecordError(f"{path}: row {line!r} has {len(cells)} cells, not {len(columns)}")
        rows.append(cells)
    if not rows:
        raise RecordError(f"{path}: table headed {header} has no rows")
    return rows


def number(cell, path, unit=""):
    match = re.fullmatch(f"({NUMBER}){re.escape(unit)}", cell)
    if match is None:
        raise RecordError(f"{path}: {cell!r} is not a number{' in ' + unit.strip() if unit else ''}")
    return float(match.group(1))


def columns_of(rows, path):
    return [[number(cell, path) for cell in column] for column in zip(*rows)]


def source(path):
    """Netlist and make target of a record, from its first paragraph."""
    # the provenance line under the title comes before it
    paragraph = next((line for line in read(path).splitlines()
                      if line and not line.startswith("#") and not line.startswith(PROVENANCE)), "")
    netlist = paragraph.split(", from ")[0]
    target = re.search(r"`(make [\w-]+)`", paragraph)
    if target is None or not re.search(r"extracted|schematic|model", netlist):
        raise RecordError(f"{path}: the first paragraph names no netlist and make target")
    return f"{netlist}, {target.group(1)}"


def rising(values, path):
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise RecordError(f"{path}: frequencies do not rise")
    return values


# figures

def new_figure(title, caption):
    figure = plt.figure(figsize=SIZE_INCHES, dpi=DPI)
    figure.suptitle(title, fontsize=11)
    figure.text(0.5, 0.015, caption, ha="center", fontsize=7, color="0.35")
    return figure


def gain_and_s11(records):
    path = records / "curves.md"
    wide = columns_of(table(path, ["frequency (GHz)", "gain (dB)", "S11 (dB)"], "Gain and S11 at typ, 1.5 to 3.5 GHz"), path)
    band = columns_of(table(path, ["frequency (GHz)", "gain (dB)", "S11 (dB)"], "Gain and S11 at typ, 2.40 to 2.48 GHz"), path)
    merged = {frequency: (gain, s11) for frequency, gain, s11 in [*zip(*wide), *zip(*band)]}
    points = sorted(merged.items())
    frequency = rising([point[0] for point in points], path)

    figure = new_figure("Gain and differential S11 at typ, extracted macro", source(path))
    gain_axes = figure.add_axes((0.11, 0.14, 0.76, 0.74))
    s11_axes = gain_axes.twinx()
    gain_axes.axvspan(*BAND, color="0.9")
    gain_axes.plot(frequency, [point[1][0] for point in points], color="tab:blue")
    s11_axes.plot(frequency, [point[1][1] for point in points], color="tab:red")
    gain_axes.set_xlabel("frequency (GHz)")
    gain_axes.set_ylabel("gain (dB)", color="tab:blue")
    s11_axes.set_ylabel("S11 (dB)", color="tab:red")
    gain_axes.grid(alpha=0.3)
    return figure


def gain_against_code(records):
    path = records / "code_sweep.md"
    corners = ("typ", "slow_hot", "fast_cold")
    rows = table(path, ["code", "typ (dB)", "slow_hot (dB)", "slow_cold (dB)", "fast_cold (dB)"])
    codes = [number(row[0], path) for row in rows]
    if codes != list(range(16)):
        raise RecordError(f"{path}: codes are {codes}, not 0 to 15")

    figure = new_figure("Gain against trim code, extracted macro", source(path))
    axes = figure.add_axes((0.11, 0.14, 0.85, 0.74))
    axes.axhspan(13, 15, color="0.92")
    for corner, color in zip(corners, ("tab:blue", "tab:red", "tab:green")):
        column = ["typ", "slow_hot", "slow_cold", "fast_cold"].index(corner) + 1
        cells = [row[column] for row in rows]
        trimmed = [code for code, cell in zip(codes, cells) if cell.endswith(" (trim)")]
        if len(trimmed) != 1:
            raise RecordError(f"{path}: {len(trimmed)} codes of {corner} are marked (trim), not 1")
        gains = [number(cell.removesuffix(" (trim)"), path) for cell in cells]
        axes.plot(codes, gains, marker=".", color=color, label=corner)
        axes.plot(trimmed, [gains[int(trimmed[0])]], marker="o", markersize=9, fillstyle="none", color=color)
    axes.set_xlabel("trim code (circled: chosen at 27 C and 1.20 V)")
    axes.set_ylabel("gain at 2.44 GHz (dB)")
    axes.set_xticks(range(0, 16, 3))
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8, loc="lower right")
    return figure


def noise_figure(records):
    path = records / "curves.md"
    frequency, typical, slow = columns_of(
        table(path, ["frequency (GHz)", "typ (dB)", "slow_hot (dB)"], "Noise figure, 2.0 to 2.9 GHz"), path)
    rising(frequency, path)

    figure = new_figure("Noise figure at the trimmed code, extracted macro", source(path))
    axes = figure.add_axes((0.11, 0.14, 0.85, 0.74))
    axes.axvspan(*BAND, color="0.9")
    axes.plot(frequency, slow, color="tab:red", label="slow_hot")
    axes.plot(frequency, typical, color="tab:blue", label="typ")
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("noise figure (dB)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    return figure


def two_tone(records):
    path = records / "twotone_extracted.md"
    figures = dict(table(path, ["figure", "value"]))
    if "IIP3" not in figures:
        raise RecordError(f"{path}: no IIP3 in the table of figures")
    iip3 = number(figures["IIP3"], path, " dBm")
    rows = table(path, ["frequency (GHz)", "line", "input (dBm)", "output (dBm)"])
    frequency = rising([number(row[0], path) for row in rows], path)
    inputs = [number(row[2], path) for row in rows]
    outputs = [number(row[3], path) for row in rows]
    labels = [row[1] for row in rows]
    tones = [index for index, label in enumerate(labels) if label == "tone"]
    products = [index for index, label in enumerate(labels) if label == "third-order product"]
    if len(tones) != 2 or len(products) != 2:
        raise RecordError(f"{path}: the spectrum needs two tones and two third-order products")

    # the tables are rounded to 0.01 dB, so the slopes must meet within a few hundredths of the recorded intercept
    # the intercept is taken from the stronger product
    def mean_dbm(indices):
        return 10 * math.log10(sum(10 ** (outputs[index] / 10) for index in indices) / len(indices))

    level = inputs[tones[0]]
    tone_out, product_out = mean_dbm(tones), max(outputs[index] for index in products)
    meeting = level + (tone_out - product_out) / 2
    if abs(meeting - iip3) > 0.05:
        raise RecordError(f"{path}: the lines meet at {meeting:.2f} dBm, the record gives IIP3 {iip3:.2f} dBm")

    figure = new_figure(f"Two tones at typ, extracted macro: IIP3 {iip3:.1f} dBm", source(path))
    spectrum_axes = figure.add_axes((0.12, 0.14, 0.35, 0.72))
    floor = min(outputs) - 10
    spectrum_axes.vlines(frequency, floor, outputs, color="tab:blue", linewidth=2, label="output")
    spectrum_axes.plot([frequency[index] for index in tones], [inputs[index] for index in tones], "v",
                       color="tab:orange", label="input tones")
    spectrum_axes.set_ylim(floor, max(outputs) + 30)
    spectrum_axes.set_xlabel("frequency (GHz)")
    spectrum_axes.set_ylabel("level into 100 ohm (dBm)")
    spectrum_axes.tick_params(axis="x", labelsize=7)
    spectrum_axes.grid(alpha=0.3)
    spectrum_axes.legend(fontsize=7, loc="upper center", ncol=2)

    intercept_axes = figure.add_axes((0.62, 0.14, 0.35, 0.72))
    sweep = [level - 10 + step for step in range(int(iip3 - level) + 15)]
    intercept_axes.plot(sweep, [tone_out + (x - level) for x in sweep], color="tab:blue", label="tones")
    intercept_axes.plot(sweep, [product_out + 3 * (x - level) for x in sweep], color="tab:red", label="third order")
    intercept_axes.plot([level, level], [tone_out, product_out], "o", color="0.3", markersize=4)
    intercept_axes.plot(iip3, tone_out + iip3 - level, "x", color="k", markersize=9)
    intercept_axes.annotate(f"IIP3 {iip3:.1f} dBm", (iip3, tone_out + iip3 - level), xytext=(-70, 8),
                            textcoords="offset points", fontsize=8)
    intercept_axes.set_ylim(product_out - 20, tone_out + iip3 - level + 15)
    intercept_axes.set_xlabel("input level of each tone (dBm)")
    intercept_axes.set_ylabel("output (dBm)")
    intercept_axes.grid(alpha=0.3)
    intercept_axes.legend(fontsize=7, loc="lower right")
    return figure


def trimmed_gain(records):
    path = records / "trimmed_gain.md"
    rows = table(path, ["corner", "draw", "trim code", "gain at code 8 (dB)", "trimmed gain (dB)"])
    corners = ("typ", "slow_hot", "slow_cold", "fast_cold")
    if sorted({row[0] for row in rows}) != sorted(corners):
        raise RecordError(f"{path}: corners are {sorted({row[0] for row in rows})}, not {sorted(corners)}")

    figure = new_figure("Gain before and after trim, 20 mismatch draws a corner", source(path))
    axes = figure.add_axes((0.13, 0.14, 0.83, 0.74))
    axes.axhspan(13, 15, color="0.92")
    for place, corner in enumerate(corners):
        picked = [row for row in rows if row[0] == corner]
        before = [number(row[3], path) for row in picked]
        after = [number(row[4], path) for row in picked]
        spread = [place + 0.3 * (index / max(len(picked) - 1, 1) - 0.5) for index in range(len(picked))]
        axes.plot([x - 0.18 for x in spread], before, ".", color="0.55", label="code 8" if place == 0 else None)
        axes.plot([x + 0.18 for x in spread], after, ".", color="tab:blue", label="trimmed" if place == 0 else None)
    axes.set_xticks(range(len(corners)), corners)
    axes.set_ylabel("gain at 2.44 GHz (dB)")
    axes.grid(alpha=0.3, axis="y")
    axes.legend(fontsize=8, loc="lower right")
    return figure


def model_conditions(records):
    path = records / "model_sweep.md"
    columns = ["trim code", "gain, transistors (dB)", "gain, model (dB)", "NF, model (dB)", "P1dB, model (dBm)",
               "IIP3, model (dBm)", "IIP3, two-tone (dBm)", "S11, model (dB)", "largest third-order term"]
    # the last column names a mechanism, not a number
    supply = columns_of([row[:-1] for row in table(path, ["supply (V)"] + columns)], path)
    temperature = columns_of([row[:-1] for row in table(path, ["temperature (C)"] + columns)], path)

    figure = new_figure("Gain and NF against supply and temperature, typ, code held", source(path) + ", model")
    for place, (values, label) in enumerate(((supply, "supply (V)"), (temperature, "temperature (C)"))):
        axes = figure.add_axes((0.11 + 0.5 * place, 0.14, 0.30, 0.72))
        noise_axes = axes.twinx()
        axes.plot(values[0], values[3], marker=".", color="tab:blue", label="gain, model")
        axes.plot(values[0], values[2], "x", color="k", markersize=5, label="gain, transistors")
        noise_axes.plot(values[0], values[4], marker=".", color="tab:red", label="NF, model")
        axes.set_xlabel(label)
        axes.set_ylim(12.5, 15.5)
        noise_axes.set_ylim(3.5, 6.5)
        axes.set_ylabel("gain (dB)", color="tab:blue")
        noise_axes.set_ylabel("NF (dB)", color="tab:red")
        axes.grid(alpha=0.3)
        if place == 0:
            axes.legend(fontsize=7, loc="lower right")
    return figure


def compression(records):
    path = records / "compression.md"
    columns = ["input (dBm)", "gain (dB)", "drain gain (dB)", "gate-source swing (V)", "peak V_DS (V)",
               "peak V_DG (V)", "output swing (V)", "gain change over the last window (dB)"]
    figure = new_figure("Compression at typ, both modes, extracted macro", source(path))
    gain_axes = figure.add_axes((0.11, 0.14, 0.76, 0.74))
    swing_axes = gain_axes.twinx()
    for heading, style in (("Normal mode", "-"), ("Low-gain mode", "--")):
        level, gain, _, _, _, _, output, _ = columns_of(table(path, columns, heading), path)
        rising(level, path)
        label = heading.split()[0].lower()
        gain_axes.plot(level, gain, style, color="tab:blue", label=f"gain, {label}")
        swing_axes.plot(level, output, style, color="tab:red", label=f"output swing, {label}")
    gain_axes.set_xlabel("input power (dBm)")
    gain_axes.set_ylabel("gain (dB)")
    swing_axes.set_ylabel("output swing a side (V)", color="tab:red")
    gain_axes.grid(alpha=0.3)
    gain_axes.legend(fontsize=7, loc="center left")
    swing_axes.legend(fontsize=7, loc="upper right")
    return figure


def coils(records):
    path = records / "coil_curves.md"
    columns = ["frequency (GHz)", "EM L (nH)", "EM Q", "fit L (nH)", "fit Q"]
    figure = new_figure("Coils, volume EM run and fitted subcircuit, 27 C", source(path))
    for index, heading in enumerate(("La", "Lt, a side")):
        frequency, em_l, em_q, fit_l, fit_q = columns_of(table(path, columns, heading), path)
        rising(frequency, path)
        inductance_axes = figure.add_axes((0.09 + 0.49 * index, 0.14, 0.28, 0.72))
        quality_axes = inductance_axes.twinx()
        inductance_axes.plot(frequency, em_l, "o", markersize=3, color="tab:blue", label="L, EM")
        inductance_axes.plot(frequency, fit_l, "-", color="tab:blue", label="L, fit")
        quality_axes.plot(frequency, em_q, "s", markersize=3, color="tab:red", label="Q, EM")
        quality_axes.plot(frequency, fit_q, "-", color="tab:red", label="Q, fit")
        # past a self-resonance L and Q swing through zero, so the axes keep to the coil's own range
        if min(em_l) < 0:
            inductance_axes.set_ylim(0, 2.5 * em_l[0])
            quality_axes.set_ylim(-5, 1.3 * max(em_q))
        inductance_axes.set_title(heading, fontsize=9)
        inductance_axes.set_xlabel("frequency (GHz)")
        inductance_axes.set_ylabel("L (nH)", color="tab:blue")
        quality_axes.set_ylabel("Q", color="tab:red")
        inductance_axes.axvline(2.44, color="grey", linewidth=0.5)
        inductance_axes.grid(alpha=0.3)
        if index == 0:
            inductance_axes.legend(fontsize=6, loc="upper left")
            quality_axes.legend(fontsize=6, loc="lower right")
    return figure


FIGURES = {
    "gain_s11.png": gain_and_s11,
    "gain_code.png": gain_against_code,
    "noise_figure.png": noise_figure,
    "twotone.png": two_tone,
    "trimmed_gain.png": trimmed_gain,
    "model_conditions.png": model_conditions,
    "compression.png": compression,
    "coils.png": coils,
}


def main(argv=None):
    parser = argparse.ArgumentParser(description="draw the datasheet curves from the records under runs/")
    parser.add_argument("--records", default="runs", type=Path)
    parser.add_argument("--output", default="doc", type=Path)
    arguments = parser.parse_args(argv)

    for name, draw in FIGURES.items():
        try:
            figure = draw(arguments.records)
        except RecordError as error:
            print(f"plots: {name}: {error}", file=sys.stderr)
            return 1
        path = arguments.output / name
        figure.savefig(path, dpi=DPI, metadata={"Software": None}, pil_kwargs={"optimize": True})
        plt.close(figure)
        size = path.stat().st_size
        if size > MOST_BYTES:
            print(f"plots: {path} holds {size} bytes, more than {MOST_BYTES}", file=sys.stderr)
            return 1
        print(f"{path}: {size} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
