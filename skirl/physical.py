import hashlib
import json
import re
import subprocess
import sys
from pathlib import Path

from skirl.records import ROOT, RecordError, heading, provenance, write_record

BLOCKS = ("skirl_core", "skirl_tank", "skirl_buffer", "skirl_macro")
RF_NETS = ("sp", "sn", "dp", "dn", "outp", "outn")
MACRO_GDS = "build/skirl_macro.gds"
SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def read_report(path):
    try:
        report = json.loads(Path(path).read_text())
    except OSError as error:
        raise RecordError(f"{path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise RecordError(f"{path} is not readable JSON: {error}") from None
    if not isinstance(report, dict) or not isinstance(report.get("checks"), dict):
        raise RecordError(f"{path} holds no checks")
    return report


def stale_inputs(report, root):
    """Inputs of a run that differ from the files now, by their hashes in the report."""
    if not isinstance(report.get("inputs"), dict):
        raise RecordError("the report lists no inputs")
    changed = []
    for name, digest in report["inputs"].items():
        path = Path(root) / name
        if not path.is_file() or hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            changed.append(name)
    return changed


def items(report, check, path):
    if check not in report["checks"]:
        raise RecordError(f"{path} has no {check} check")
    return report["checks"][check].get("items", [])


def drc_count(report, cell, path):
    """Violations summed over the DRC items of a cell, from the counts in their text."""
    count, counted = 0, False
    for item in items(report, "drc", path):
        if item["name"] != cell and not item["name"].startswith(f"{cell}/"):
            continue
        found = re.match(r"\w+: (\d+) of ", item["text"])
        if found:
            count += int(found.group(1))
            counted = True
        elif item["status"] == "pass" and item["text"] == "no violation":
            counted = True
        elif item["status"] != "pass":
            raise RecordError(f"{path}: the DRC of {cell} gave no count: {item['text']}")
    if not counted:
        raise RecordError(f"{path}: the DRC of {cell} has no result")
    return count


def lvs_result(report, cell, path):
    """Result, device count and port count of the cell's LVS item."""
    item = next((item for item in items(report, "lvs", path) if item["name"] == cell), None)
    if item is None:
        raise RecordError(f"{path}: the LVS of {cell} has no result")
    found = re.fullmatch(r"(\d+) devices and (\d+) ports match", item["text"])
    if item["status"] == "pass" and found:
        return "match", found.group(1), found.group(2)
    if item["status"] == "pass":
        raise RecordError(f"{path}: the LVS of {cell} passed with no counts: {item['text']}")
    return f"{item['status']}: {item['text']}", "no match", "no match"


def figure(report, name, path):
    value = report.get("figures", {}).get(name)
    if not isinstance(value, (int, float)):
        raise RecordError(f"{path} has no figure {name}")
    return float(value)


def spice_value(text):
    found = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([fpnum]?)[fF]?", text)
    if found is None:
        raise ValueError(text)
    return float(found.group(1)) * SCALES.get(found.group(2), 1.0)


def net_capacitances(path, cell):
    """Ports of the cell in an extracted netlist, and the capacitance on each net in farad, coupling included."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RecordError(f"{path}: {error.strerror}") from None
    ports = None
    totals = {}
    whole = 0.0
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            ports = words[2:]
        elif words[0][0] in "Cc":
            try:
                if len(words) < 4:
                    raise ValueError(line)
                value = spice_value(words[3])
            except ValueError:
                raise RecordError(f"{path}:{number}: unreadable capacitor {line!r}") from None
            whole += value
            for net in {words[1], words[2]}:
                totals[net] = totals.get(net, 0.0) + value
    if ports is None:
        raise RecordError(f"{path} has no subcircuit {cell}")
    return ports, totals, whole


def block(name, root=ROOT):
    """Figures of one block from the report and the extracted netlist of its last whole run."""
    folder = Path(root) / "build" / "signoff" / name
    path = folder / "report.json"
    if not path.is_file():
        raise RecordError(f"{path} is missing; run signoff run signoff/{name}.toml first")
    report = read_report(path)
    if report.get("verdict") == "PARTIAL" or report.get("not_run"):
        raise RecordError(f"{path} is of a partial run, which left out {', '.join(report.get('not_run', []))}; "
                          f"run signoff run signoff/{name}.toml whole")
    changed = stale_inputs(report, root)
    if changed:
        raise RecordError(f"{path} is of an older design, as {', '.join(changed)} changed since; "
                          f"run signoff run signoff/{name}.toml again")

    wiring = figure(report, f"{name}.wiring_fF", path)
    netlist = folder / "netlists" / f"{name}.spice"
    ports, totals, whole = net_capacitances(netlist, name)
    if abs(whole * 1e15 - wiring) > max(0.01, 1e-6 * wiring):
        raise RecordError(f"{netlist} holds {whole * 1e15:.2f} fF, its run's report {wiring:.2f} fF, "
                          "so it is not that run's netlist")
    nets = {net: totals.get(net, 0.0) * 1e15 for net in RF_NETS if net in ports}
    if not nets:
        raise RecordError(f"{netlist}: the subcircuit {name} has none of {', '.join(RF_NETS)} as a port")
    empty = [net for net, value in nets.items() if value <= 0]
    if empty:
        raise RecordError(f"{netlist} holds no capacitance on {', '.join(empty)}")
    if not report.get("verdict"):
        raise RecordError(f"{path} holds no verdict")
    result, devices, port_count = lvs_result(report, name, path)
    return {"verdict": report["verdict"], "drc": drc_count(report, name, path), "lvs": result, "devices": devices,
            "ports": port_count, "area": figure(report, f"{name}.area_um2", path), "wiring": wiring, "nets": nets}


def leads(root=ROOT):
    """Lead resistances and violations that layout.leads prints for the macro's GDS."""
    command = [sys.executable, "-m", "layout.leads", MACRO_GDS]
    done = subprocess.run(command, capture_output=True, text=True, cwd=root)
    figures = dict(re.findall(r"(?m)^lead_(\w+)_ohm = (\S+)$", done.stdout))
    violations = re.findall(r"(?m)^violation: (.*)$", done.stdout)
    if done.returncode not in (0, 1) or not figures or done.returncode == 1 and not violations:
        raise RecordError(f"python3 -m layout.leads {MACRO_GDS} ended with status {done.returncode}:\n"
                          f"{done.stdout}{done.stderr}")
    return figures, violations


def write(path, root=ROOT):
    provenance()
    blocks = {name: block(name, root) for name in BLOCKS}
    resistances, violations = leads(root)

    lines = [*heading("Physical figures of the drawn blocks"),
             "From the report.json and the extracted netlist of the last whole run of each of "
             + ", ".join(f"signoff/{name}.toml" for name in BLOCKS)
             + " (build/signoff/NAME/), each checked against the files now by the hashes of its inputs "
             "(`make physical`). The LVS counts are those of the report's LVS item, after signoff merges parallel "
             "devices and series resistors and drops shorted dummies.", "",
             "| block | verdict | DRC violations | LVS | devices | ports | area (um2) | wiring (fF) |",
             "|---|---|---|---|---|---|---|---|"]
    for name, figures in blocks.items():
        lines.append(f"| {name} | {figures['verdict']} | {figures['drc']} | {figures['lvs']} | {figures['devices']} "
                     f"| {figures['ports']} | {figures['area']:.0f} | {figures['wiring']:.1f} |")
    lines += ["", "Extracted capacitance of each RF port's net in fF, the sum of every capacitor of the run's netlist "
              "(build/signoff/NAME/netlists/NAME.spice) on that net, to ground and to other nets alike:", "",
              "| block | " + " | ".join(RF_NETS) + " |", "|---|" + "---|" * len(RF_NETS)]
    for name, figures in blocks.items():
        cells = [f"{figures['nets'][net]:.2f}" if net in figures["nets"] else "no port" for net in RF_NETS]
        lines.append(f"| {name} | " + " | ".join(cells) + " |")
    lines += ["", f"Lead resistance from each coil pin to its node, from `python3 -m layout.leads {MACRO_GDS}`:", "",
              "| lead | resistance (ohm) |", "|---|---|"]
    lines += [f"| {lead} | {ohm} |" for lead, ohm in resistances.items()]
    lines += ["", *[f"Violation: {violation}" for violation in violations]] if violations else []
    Path(path).write_text("\n".join(lines) + "\n")
    print(Path(path).read_text())
    if violations:
        raise RecordError("a lead breaks its limit or differs from the top level, see the record")


if __name__ == "__main__":
    write_record("skirl.physical", write, "runs/physical.md")
