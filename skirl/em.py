import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import asdict, dataclass, replace
from pathlib import Path

import numpy as np

from layout import coil as coils
from skirl.coilfit import self_resonance

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "em"
RECORD = ROOT / "runs" / "coils.md"
READY = BUILD / "READY.txt"
STACKUP = "SG13G2_FEM_200um.xml"
CENTRE = 2.44e9
PROCESSES = 3
PORT_IMPEDANCE = 50.0
NOMINAL_TEMPERATURE = 27.0

# sheet resistance temperature coefficients per kelvin, as taken for the kit's process specification, rev. 1.2,
# whose PDF holds no plain text here, so they are not confirmed against it; the kit's ITF and PCell data give none.
# vias take the value of the metal under them
METAL_TC = {"Metal1": 3.4e-3, "Metal2": 3.5e-3, "Metal3": 3.5e-3, "Metal4": 3.5e-3, "Metal5": 3.5e-3,
            "TopMetal1": 3.7e-3, "TopMetal2": 3.8e-3}
VIA_BASE = {"Via1": "Metal1", "Via2": "Metal2", "Via3": "Metal3", "Via4": "Metal4", "TopVia1": "Metal5",
            "TopVia2": "TopMetal1", "Cont": "Metal1", "Vmim": "Metal5"}

# the specification's minimum, target and maximum sheet resistance (mohm) and via resistance (ohm); it gives
# no thickness corners for the top metals, so a resistance corner scales the conductivity alone
RESISTANCE = {"TopMetal2": (7.5, 11.0, 14.5), "TopMetal1": (15.0, 18.0, 21.0), "TopVia2": (0.5, 1.1, 2.2)}

SUBGND = 250
FIRST_PORT_LAYER = 201
PORT_LINE = 0.2
GROUND_REACH = 20.0

# the lumped coils that the drawn ones replace, and the tank's own figures
LA_TARGET = 1.5e-9
LT_TARGET = 7e-9
RP_LIMIT = 1120.0

# a port's lead runs up from the generator's pin edge, so the port sheet sits just inside it
LEAD_INSET = 1.0


class EmError(Exception):
    pass


# how a coil is used, and its ports in order with the generator terminal under each
FORMS = {
    "la": ("series", (("a", "LA"), ("b", "LB"))),
    "lt_side": ("side", (("d", "LA"), ("vdd", "LB"))),
    "lt_tapped": ("tapped", (("dp", "LA"), ("dn", "LB"), ("vdd", "LC"))),
}


@dataclass(frozen=True)
class Run:
    form: str
    coil: coils.Coil
    conductor: str = "surface"
    cell: float = 5.0
    margin: float = 400.0
    air: float = 800.0
    temperature: float = NOMINAL_TEMPERATURE
    resistance: str = "target"
    fstart: float = 0.1e9
    fstop: float = 10e9
    fstep: float = 0.01e9
    adaptive_tolerance: float = 2e-2
    adaptive_samples: int = 40
    final: bool = False

    def settings(self):
        return {key: value for key, value in asdict(self).items() if key != "coil"}


def sizing(form, conductor="surface", **changes):
    return Run(form, replace(coils.COILS[form], **changes), conductor)


def final(form, conductor="solve_inside", **settings):
    return Run(form, coils.COILS[form], conductor, final=True, **settings)


RUNS = {
    "la_d185_surface": sizing("la", diameter=185.0),
    "la_d174_volume": sizing("la", "solve_inside", diameter=174.0),
    "la_surface": final("la", "surface"),
    "la_volume": final("la"),
    "la_volume_fine": final("la", cell=3.5),
    "la_volume_cold": final("la", temperature=-40.0),
    "la_volume_hot": final("la", temperature=85.0),
    "la_volume_rs_min": final("la", resistance="min"),
    "la_volume_rs_max": final("la", resistance="max"),
    "lt_tapped_surface": sizing("lt_tapped"),
    "lt_side_surface": sizing("lt_side", turns=5, width=8.0, diameter=150.0),
    "lt_side_n4w12_volume": sizing("lt_side", "solve_inside", diameter=188.0),
    "lt_volume": final("lt_side"),
    "lt_surface": final("lt_side", "surface"),
    "lt_volume_fine": final("lt_side", cell=3.5),
    "lt_volume_cold": final("lt_side", temperature=-40.0),
    "lt_volume_hot": final("lt_side", temperature=85.0),
}


def conductivity_scale(material, temperature, resistance="target"):
    tc = METAL_TC[VIA_BASE.get(material, material)]
    scale = 1 / (1 + tc * (temperature - NOMINAL_TEMPERATURE))
    if resistance != "target" and material in RESISTANCE:
        low, target, high = RESISTANCE[material]
        scale *= target / {"min": low, "max": high}[resistance]
    return scale


def folder(name):
    return BUILD / name


def environment(path):
    """Own HOME and TMPDIR for a run, since gmsh writes ~/.fltk and the PCell loader writes temporary files."""
    home, temporary = path / "home", path / "tmp"
    home.mkdir(parents=True, exist_ok=True)
    temporary.mkdir(parents=True, exist_ok=True)
    return {**os.environ, "HOME": str(home), "TMPDIR": str(temporary), "OMP_NUM_THREADS": "1"}


# model

def model_layout(run, path):
    """The coil with a via port line at each terminal and a SUBGND patch under the lines."""
    import klayout.db as db

    use, ports = FORMS[run.form]
    labels = [(label, 0, terminal) for label, terminal in ports]
    layout, top = coils.assemble("coil", [(run.coil, (0.0, 0.0), False)], labels)
    points = coils.labels(layout, top)

    half = run.coil.width / 2
    lines = []
    for index, (label, _) in enumerate(ports):
        x, y, metal = points[label]
        box = db.DBox(x - half, y + LEAD_INSET, x + half, y + LEAD_INSET + PORT_LINE)
        top.shapes(layout.layer(FIRST_PORT_LAYER + index, 0)).insert(box)
        lines.append((label, metal, box))

    xs = [value for _, _, box in lines for value in (box.left, box.right)]
    patch = db.DBox(min(xs) - GROUND_REACH, -GROUND_REACH, max(xs) + GROUND_REACH, LEAD_INSET + GROUND_REACH / 2)
    top.shapes(layout.layer(SUBGND, 0)).insert(patch)
    layout.write(str(path))
    return [(label, metal) for label, metal, _ in lines], patch


def build_model(name):
    """Mesh and Palace configuration of one run, in the run's folder (started in its own environment)."""
    import gds2palace
    from gds2palace import gds_reader, simulation_setup, stackup_reader, utilities

    run = RUNS[name]
    path = folder(name)
    ports, patch = model_layout(run, path / "coil.gds")

    materials, dielectrics, metals = stackup_reader.read_substrate(utilities.get_stackup_path(STACKUP), variable_overrides={})
    conductors = {metal.material for metal in metals.metals if metal.is_metal or metal.is_via} & (set(METAL_TC) | set(VIA_BASE))
    for material in materials.materials:
        if material.name in conductors:
            material.sigma *= conductivity_scale(material.name, run.temperature, run.resistance)

    simulation_ports = simulation_setup.all_simulation_ports()
    for index, (label, metal) in enumerate(ports):
        simulation_ports.add_port(simulation_setup.simulation_port(
            portnumber=index + 1, voltage=1.0, port_Z0=PORT_IMPEDANCE, source_layernum=FIRST_PORT_LAYER + index,
            from_layername="SUBGND", to_layername=metal, direction="Z"))

    layers = metals.getlayernumbers()
    layers.extend(simulation_ports.portlayers)
    polygons = gds_reader.read_gds(str(path / "coil.gds"), layers, cellname="coil", purposelist=[0],
                                   metals_list=metals, preprocess=True, merge_polygon_size=2.0,
                                   gds_boundary_layers=dielectrics.get_boundary_layers(),
                                   mirror=False, offset_x=0, offset_y=0, layernumber_offset=0)

    model = path / "model"
    model.mkdir(exist_ok=True)
    settings = {
        "unit": 1e-6, "margin": run.margin, "air_around": run.air,
        "fstart": run.fstart, "fstop": run.fstop, "fstep": run.fstep,
        "refined_cellsize": run.cell, "conductor_model": run.conductor, "fill_factor_correction": True,
        "order": 2, "cells_per_wavelength": 10, "meshsize_max": 100.0, "adaptive_mesh_iterations": 0,
        "boundary": ["ABC"] * 6, "no_gui": True, "no_preview": True,
        "simulation_ports": simulation_ports, "materials_list": materials, "dielectrics_list": dielectrics,
        "metals_list": metals, "layernumbers": layers, "allpolygons": polygons,
        "sim_path": str(model), "model_basename": "coil",
    }
    config, _ = simulation_setup.create_palace(simulation_ports.all_active_excitations(), settings)

    # the sweep's tolerance is written here, so that a run's record holds it (the measured study kept 2e-2)
    data = json.loads(Path(config).read_text())
    data["Solver"]["Driven"]["AdaptiveTol"] = run.adaptive_tolerance
    data["Solver"]["Driven"]["AdaptiveMaxSamples"] = run.adaptive_samples
    Path(config).write_text(json.dumps(data, indent=2))

    conductivity = {material.name: material.sigma for material in materials.materials if material.name in conductors}
    (path / "model.json").write_text(json.dumps({
        "ports": [label for label, _ in ports], "metals": [metal for _, metal in ports],
        "ground_patch_um": [patch.left, patch.bottom, patch.right, patch.top],
        "conductivity": conductivity, "gds2palace": gds2palace.__version__,
    }, indent=2))


# solve

def tree_memory(process):
    import psutil

    total = 0
    try:
        for member in [process, *process.children(recursive=True)]:
            try:
                total += member.memory_info().rss
            except psutil.Error:
                pass
    except psutil.Error:
        pass
    return total


def solve(model, env, log):
    """Palace from the model's folder, with the peak memory of its whole process tree."""
    import psutil

    start = time.monotonic()
    with open(log, "w") as output:
        child = subprocess.Popen(["palace", "-np", str(PROCESSES), "config.json"], cwd=model, env=env,
                                 stdout=output, stderr=subprocess.STDOUT)
        process = psutil.Process(child.pid)
        peak = 0
        while child.poll() is None:
            peak = max(peak, tree_memory(process))
            time.sleep(1.0)
    seconds = time.monotonic() - start
    if child.returncode != 0:
        raise EmError(f"palace ended with status {child.returncode}, see {log}")
    return seconds, peak


def unknowns(text):
    """Unknowns of the Nedelec space that Palace solves for."""
    found = re.findall(r"ND \(p = \d\): (\d+)", text)
    return int(found[-1]) if found else None


def palace_version(text):
    found = re.search(r"Git changeset ID: v?(\S+)", text)
    return found.group(1) if found else None


# results

def read_sparameters(csv):
    """S-matrix against frequency from Palace's port-S.csv (magnitude in dB, angle in degrees)."""
    lines = [line for line in Path(csv).read_text().splitlines() if line.strip()]
    header = [item.strip() for item in lines[0].split(",")]
    columns = {}
    for index, item in enumerate(header):
        found = re.match(r"(\|S|arg\(S)\[(\d+)\]\[(\d+)\]", item)
        if found:
            kind = "db" if found.group(1) == "|S" else "deg"
            columns[(int(found.group(2)), int(found.group(3)), kind)] = index
    count = max(i for i, _, _ in columns)
    rows = np.array([[float(value) for value in line.split(",")] for line in lines[1:]])
    scale = 1e9 if "GHz" in header[0] else 1.0
    frequency = rows[:, 0] * scale
    matrix = np.zeros((len(frequency), count, count), complex)
    for i in range(1, count + 1):
        for j in range(1, count + 1):
            if (i, j, "db") not in columns:
                raise EmError(f"{csv} has no S[{i}][{j}]")
            magnitude = 10 ** (rows[:, columns[(i, j, "db")]] / 20)
            matrix[:, i - 1, j - 1] = magnitude * np.exp(1j * np.radians(rows[:, columns[(i, j, "deg")]]))
    order = np.argsort(frequency)
    return frequency[order], matrix[order]


def strip_inductance(length, width):
    """Self inductance of a flat strip in henry (Terman), the one that gds2palace's own de-embedding takes."""
    length, width = length * 1e-6, width * 1e-6
    return 2e-7 * length * (math.log(2 * length / width) + 0.5 + 0.2235 * width / length)


def impedance(matrix):
    identity = np.eye(matrix.shape[-1])
    return PORT_IMPEDANCE * np.linalg.solve(identity - matrix, identity + matrix)


def scattering(z):
    identity = np.eye(z.shape[-1])
    return np.linalg.solve(z + PORT_IMPEDANCE * identity, z - PORT_IMPEDANCE * identity)


def deembed(frequency, matrix, inductances):
    """Take each port sheet's series inductance out of the Z-matrix."""
    z = impedance(matrix)
    omega = 2 * np.pi * frequency
    z = z - 1j * omega[:, None, None] * np.diag(inductances)[None]
    return scattering(z)


def use_impedances(use, z):
    """Impedance that the circuit sees, and for a tank coil its common-mode impedance a side."""
    if use == "series":
        return z[:, 0, 0] - z[:, 0, 1] - z[:, 1, 0] + z[:, 1, 1], None
    y = np.linalg.inv(z)
    if use == "side":
        return 1 / y[:, 0, 0], 1 / y[:, 0, 0]
    # tap grounded: a side of the differential mode, and a side of the common mode
    return 1 / (y[:, 0, 0] - y[:, 0, 1]), 1 / (y[:, 0, 0] + y[:, 0, 1])


def at(frequency, values, point):
    return complex(np.interp(point, frequency, values.real) + 1j * np.interp(point, frequency, values.imag))


def figures(run, frequency, matrix):
    use, _ = FORMS[run.form]
    z = impedance(matrix)
    seen, common = use_impedances(use, z)
    omega = 2 * np.pi * CENTRE
    centre = at(frequency, seen, CENTRE)
    inductance = centre.imag / omega
    quality = centre.imag / centre.real
    result = {"use": use, "l_nh": inductance * 1e9, "q": quality, "srf_ghz": None,
              "q_peak": float(np.max(seen.imag / seen.real)),
              "f_q_peak_ghz": float(frequency[np.argmax(seen.imag / seen.real)] / 1e9)}
    srf = self_resonance(frequency, seen)
    result["srf_ghz"] = srf / 1e9 if srf else None
    if use == "series":
        result["l_error"] = inductance / LA_TARGET - 1
        return result

    result["rp_ohm"] = 1 / (1 / centre).real
    result["l_error"] = inductance / LT_TARGET - 1
    # capacitance a side that keeps the tank on 2.44 GHz, positive when Ct must grow
    result["ct_shift_ff"] = (1 / inductance - 1 / LT_TARGET) / omega ** 2 * 1e15
    mode = at(frequency, common, CENTRE)
    result["l_cm_nh"] = mode.imag / omega * 1e9
    result["k"] = (inductance - mode.imag / omega) / (inductance + mode.imag / omega)
    result["f_cm_ghz"] = CENTRE / 1e9 * math.sqrt(inductance / (mode.imag / omega))
    return result


def write_touchstone(path, frequency, matrix, lines):
    import skrf

    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=matrix, z0=PORT_IMPEDANCE)
    network.comments = "\n".join(f" {line}" for line in lines)
    network.write_touchstone(str(path), form="ri")


def execute(name):
    run = RUNS[name]
    path = folder(name)
    if path.exists():
        shutil.rmtree(path)
    path.mkdir(parents=True)
    env = environment(path)

    start = time.monotonic()
    with open(path / "model.log", "w") as output:
        done = subprocess.run([sys.executable, "-m", "skirl.em", "--model", name], cwd=ROOT, env=env,
                              stdout=output, stderr=subprocess.STDOUT)
    meshing = time.monotonic() - start
    if done.returncode != 0:
        raise EmError(f"{name}: the model did not build, see {path / 'model.log'}")

    seconds, peak = solve(path / "model", env, path / "palace.log")
    (path / "solved.json").write_text(json.dumps({
        "coil": asdict(run.coil), "settings": run.settings(),
        "mesh_seconds": meshing, "solve_seconds": seconds, "peak_memory_gb": peak / 1e9}, indent=2))
    return post(name)


def post(name):
    """Touchstone files, figures and the fit's notice of a solved run, from the files in its folder."""
    path = folder(name)
    solved = json.loads((path / "solved.json").read_text())
    run = Run(coil=coils.Coil(**solved["coil"]), **solved["settings"])
    model = json.loads((path / "model.json").read_text())
    text = (path / "palace.log").read_text()
    found = list((path / "model").rglob("port-S.csv"))
    if len(found) != 1:
        raise EmError(f"{name}: {len(found)} port-S.csv files under {path / 'model'}, not one")
    frequency, raw = read_sparameters(found[0])

    geometry = json.loads(next((path / "model").rglob("port_information.json")).read_text())["ports"]
    sheets = {port["portnumber"]: strip_inductance(port["length"], port["width"]) for port in geometry}
    inductances = [sheets[index + 1] for index in range(raw.shape[1])]
    matrix = deembed(frequency, raw, inductances)

    use, ports = FORMS[run.form]
    header = [f"generated by skirl/em.py (make em RUN={name}) with gds2palace {model['gds2palace']} and Palace "
              f"{palace_version(text) or '(version not in its log)'}",
              f"SKIRL coil EM run {name}: {run.coil.generator}, {run.coil.turns} turns, {run.coil.width:g} um wide, "
              f"{run.coil.space:g} um space, {run.coil.diameter:g} um inside, {run.coil.outer:g} um across",
              f"ports {', '.join(f'{index + 1} {label}' for index, (label, _) in enumerate(ports))}, "
              f"{PORT_IMPEDANCE:g} ohm, via ports from SUBGND",
              f"{run.conductor} conductors, {run.cell:g} um cells, margin {run.margin:g} um, air {run.air:g} um, "
              f"metal conductivity of {run.temperature:g} C, {run.resistance} sheet resistance"]
    count = raw.shape[1]
    taken = f"each port sheet's series inductance taken out ({', '.join(f'{value * 1e12:.2f}' for value in inductances)} pH)"
    write_touchstone(path / f"{name}.s{count}p", frequency, matrix, header + [taken])
    write_touchstone(path / f"{name}_raw.s{count}p", frequency, raw, header + ["port sheets not taken out"])

    result = {"name": name, "coil": run.coil.parameters(), "settings": run.settings(),
              "unknowns": unknowns(text), "mesh_seconds": solved["mesh_seconds"],
              "solve_seconds": solved["solve_seconds"], "peak_memory_gb": solved["peak_memory_gb"],
              "processes": PROCESSES, "palace": palace_version(text),
              "port_inductance_ph": [value * 1e12 for value in inductances],
              "touchstone": str((path / f"{name}.s{count}p").relative_to(ROOT)),
              "conductivity": model["conductivity"], "points": len(frequency),
              **figures(run, frequency, matrix)}
    (path / "result.json").write_text(json.dumps(result, indent=2))
    if run.final:
        announce(name, run, path / f"{name}.s{count}p")
    return result


def block_of(form):
    for block, (placed, _) in coils.BLOCKS.items():
        if any(name == form for name, *_ in placed):
            return block
    return None


def announce(name, run, touchstone):
    """Line for the fit in READY.txt, after the block's drawn parameters if they are not there yet.

    The fit reads the file while runs land, so lines are only appended, under a lock."""
    import fcntl

    block = block_of(run.form)
    coil = run.coil
    drawn = (f"coil {block} {coil.generator} turns={coil.turns} width={coil.width:g} space={coil.space:g} "
             f"diameter={coil.diameter:g} outer={coil.outer:g}")
    with open(READY, "a+") as ready:
        fcntl.flock(ready, fcntl.LOCK_EX)
        ready.seek(0)
        lines = ready.read().splitlines()
        if drawn not in lines:
            ready.write(drawn + "\n")
        if f"{name} {touchstone.resolve()}" not in lines:
            ready.write(f"{name} {touchstone.resolve()}\n")


# record

def number(value, digits=3):
    return "" if value is None else f"{value:.{digits}g}"


def results():
    found = {}
    for name in RUNS:
        path = folder(name) / "result.json"
        if path.exists():
            found[name] = json.loads(path.read_text())
    return found


def write_record(path=RECORD):
    from skirl.records import heading

    done = results()
    lines = heading("Coil EM runs, generated by skirl/em.py")
    lines += ["Each run is one entry of `RUNS` in `skirl/em.py` (`make em RUN=name`, or `make em` for all), "
              f"built by gds2palace from the coil drawn by `layout/coil.py`, on the stackup {STACKUP}, "
              f"and solved by Palace on {PROCESSES} processes with second-order elements, absorbing boundaries "
              "and its adaptive sweep. "
              "Each terminal has a via port from a SUBGND patch, and each port sheet's own inductance is taken out. "
              "Conductivities follow sheet resistance temperature coefficients from 27 C of 3800 ppm/K for TopMetal2 "
              "and 3700 ppm/K for TopMetal1 and TopVia2, as taken for the kit's process specification (rev. 1.2). "
              "Its PDF holds no plain text on this machine, so these and the sheet resistance limits below were not "
              "confirmed against it; the kit's ITF file gives the targets (11 and 18 mohm, 1.1 ohm a via) and no "
              "coefficients. The top metals' corners are taken as sheet resistance limits (TopMetal2 7.5 to 14.5 "
              "mohm, TopMetal1 15 to 21 mohm, TopVia2 0.5 to 2.2 ohm a via) in the runs marked rs_min and rs_max.",
              "",
              "La is read from the differential impedance of its two ports, since both ends float. "
              "A tank coil is read a side with vdd grounded: port 1's impedance with port 2 shorted for one "
              "inductor2, and for the centre-tapped inductor3 the differential and common mode of a side with the "
              "tap grounded. Rp is Q w L, and Ct shift is the change of capacitance a side that keeps the tank on "
              "2.44 GHz.",
              "",
              "| Run | Coil | Conductors | Cell (um) | Margin, air (um) | Temperature (C) | Sweep tolerance | Unknowns | "
              "Time (min) | Memory (GB) | L (nH) | L against target | Q | Rp (ohm) | SRF (GHz) | Peak Q |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for name, result in done.items():
        coil, settings = result["coil"], result["settings"]
        minutes = (result["mesh_seconds"] + result["solve_seconds"]) / 60
        srf = number(result["srf_ghz"]) if result["srf_ghz"] else f"> {settings['fstop'] / 1e9:g}"
        lines.append(f"| {name} | {coil['generator']}, {coil['turns']} turns, {coil['width']:g}/{coil['space']:g} um, "
                     f"{coil['diameter']:g} in, {coil['outer']:g} out | {settings['conductor']} | {settings['cell']:g} | "
                     f"{settings['margin']:g}, {settings['air']:g} | {settings['temperature']:g}"
                     f"{'' if settings['resistance'] == 'target' else ', rs ' + settings['resistance']} | "
                     f"{settings['adaptive_tolerance']:g} | {result['unknowns'] or ''} | {minutes:.1f} | "
                     f"{result['peak_memory_gb']:.1f} | {result['l_nh']:.4g} | {result['l_error'] * 100:+.1f} % | "
                     f"{result['q']:.3g} | {number(result.get('rp_ohm'), 4)} | {srf} | {result['q_peak']:.3g} at "
                     f"{result['f_q_peak_ghz']:.2g} GHz |")

    tank = {name: result for name, result in done.items() if result["use"] != "series"}
    if tank:
        block = coils.BLOCKS["skirl_lt"][0]
        lines += ["", "The tank coils at 2.44 GHz, a side with vdd grounded. A run of one inductor2 holds one half of a "
                  "tank drawn as two, so its common mode is its differential mode (k = 0 between halves that are "
                  f"{coils.HALF_GAP:g} um apart). The footprint is the square around each coil, twice for two halves. "
                  f"The block skirl_lt is drawn as {len(block)} {coils.COILS[block[0][0]].generator} "
                  f"({block[0][0]} in `layout/coil.py`).", "",
                  "| Run | L (nH) | L against 7 nH | Ct shift (fF) | Q | Rp (ohm) | SRF (GHz) | Footprint (mm2) | "
                  "L common mode (nH) | k | Common-mode resonance (GHz) |", "|---|---|---|---|---|---|---|---|---|---|---|"]
        for name, result in tank.items():
            halves = 1 if result["use"] == "tapped" else 2
            footprint = halves * result["coil"]["outer"] ** 2 / 1e6
            srf = number(result["srf_ghz"]) if result["srf_ghz"] else f"> {result['settings']['fstop'] / 1e9:g}"
            lines.append(f"| {name} | {result['l_nh']:.4g} | {result['l_error'] * 100:+.1f} % | "
                         f"{result['ct_shift_ff']:+.1f} | {result['q']:.3g} | {result['rp_ohm']:.0f} | {srf} | "
                         f"{footprint:.3f} | {result['l_cm_nh']:.3g} | {result['k']:.2f} | {result['f_cm_ghz']:.2f} |")

    missing = [name for name in RUNS if name not in done]
    if missing:
        lines += ["", f"Not run: {', '.join(missing)}."]
    path.write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(prog="python3 -m skirl.em")
    parser.add_argument("runs", nargs="*", help="runs to make, all of them when none is named")
    parser.add_argument("--model", help=argparse.SUPPRESS)
    parser.add_argument("--record", action="store_true", help="rewrite the record from the results there are")
    parser.add_argument("--post", action="store_true", help="redo the files and figures of solved runs, solving nothing")
    parser.add_argument("--list", action="store_true")
    arguments = parser.parse_args()
    if arguments.model:
        build_model(arguments.model)
        return
    if arguments.list:
        for name, run in RUNS.items():
            print(name, run.form, run.conductor, run.cell, run.temperature)
        return
    try:
        if not arguments.record:
            for name in arguments.runs or RUNS:
                if name not in RUNS:
                    raise EmError(f"no run {name}; the runs are {', '.join(RUNS)}")
                result = post(name) if arguments.post else execute(name)
                print(f"{name}: L {result['l_nh']:.4g} nH, Q {result['q']:.3g}, "
                      f"{(result['mesh_seconds'] + result['solve_seconds']) / 60:.1f} min, "
                      f"{result['peak_memory_gb']:.1f} GB")
        write_record()
    except (EmError, coils.CoilError) as error:
        sys.exit(f"em: {error}")


if __name__ == "__main__":
    main()
