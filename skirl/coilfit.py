import argparse
import json
import math
import re
import sys
import warnings
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import skrf
from scipy.optimize import least_squares

BAND = (0.1e9, 10e9)
LIMIT_BAND = (2.0e9, 3.0e9)
CENTRE = 2.44e9
S_LIMIT = 0.02
L_LIMIT = 0.02
TNOM = 27.0
TEMPERATURES = (-40.0, 27.0, 85.0)

# the winding's metal, TopMetal2: sheet resistance at the minimum and maximum of the kit's process specification
# over its target, and its temperature coefficient, which carry a fit from temperature runs to the metal corners
METAL_CORNERS = {"min": 7.5 / 11.0, "max": 14.5 / 11.0}
WINDING_TC = 3.8e-3
CORNER_PARAMETER = "coil_metal"

# the search for a self-resonance runs past the band, so a fit whose resonance lies above 10 GHz still reports it
SEARCH_TOP = 100e9

# ports of the EM run that each fit takes, in order, and the substrate node that the fit adds
PORTS = {"skirl_la": ("a", "b"), "skirl_lt": ("d", "vdd")}
SUBSTRATE = "vss"

# each block's ports, and its fitted windings drawn from one net to another
BLOCK_PORTS = {"skirl_la": ("a", "b"), "skirl_lt": ("dp", "dn", "vdd")}
WINDINGS = {"skirl_la": (("xcoil", "a", "b"),), "skirl_lt": (("xhalfp", "dp", "vdd"), ("xhalfn", "dn", "vdd"))}

DESCRIPTIONS = {
    "skirl_la": "input coil La",
    "skirl_lt": "tank coil Lt, two halves from dp and dn to vdd",
}

# the tank coil's Q sets the trim code and so the supply power, hence its tighter limit
Q_LIMITS = {"skirl_la": 0.05, "skirl_lt": 0.02}

DEFINITIONS = {
    "skirl_la": "differential input impedance from a to b with both ends floating, Z11 + Z22 - Z12 - Z21",
    "skirl_lt": "impedance of one half from d with vdd grounded, 1 / Y11",
}

PARAMETERS = ("l1", "r1", "l2", "r2", "cw", "cox_a", "rsub_a", "csub_a", "cox_b", "rsub_b", "csub_b")

# the tank half's winding capacitance runs through lw and rw, the next resonance of the winding as a line, which
# a lossless cw misses above the self-resonance by 0.048 in S at 10 GHz
WINDING_PATH = ("rw", "lw")
BLOCK_PARAMETERS = {"skirl_la": PARAMETERS, "skirl_lt": PARAMETERS + WINDING_PATH}

COARSE_STEP = 3
COARSE_POINTS = 300

# bounds of the search, wide enough for any coil of the kit's generators
BOUNDS = {"l": (1e-12, 1e-7), "r": (1e-3, 1e6), "c": (1e-17, 1e-11)}


class CoilFitError(Exception):
    pass


@dataclass
class Check:
    name: str
    figure: float
    limit: float
    unit: str
    where: str

    @property
    def passed(self):
        return self.figure <= self.limit

    def line(self):
        verdict = "pass" if self.passed else "FAIL"
        return f"{self.name} = {self.figure:.4g} {self.unit} (limit {self.limit:.4g} {self.unit}, {self.where}) {verdict}"


def read(path, ports, band=BAND):
    """EM S-parameters from a Touchstone file, checked for its port count, its order and the fit band."""
    path = Path(path)
    if not path.is_file():
        raise CoilFitError(f"{path} does not exist")
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            network = skrf.Network(str(path))
    except Exception as error:
        raise CoilFitError(f"{path} is not a readable Touchstone file: {error}") from None

    if network.nports != ports:
        raise CoilFitError(f"{path} holds {network.nports} ports, not {ports}")
    if len(network.f) < 20:
        raise CoilFitError(f"{path} holds {len(network.f)} frequencies, too few to fit")
    if not np.all(np.isfinite(network.s)):
        raise CoilFitError(f"{path} holds values that are not finite")
    if np.any(np.diff(network.f) <= 0):
        raise CoilFitError(f"{path} has frequencies out of order")
    low, high = band
    if network.f[0] > low * (1 + 1e-6) or network.f[-1] < high * (1 - 1e-6):
        raise CoilFitError(f"{path} runs from {network.f[0] / 1e9:.3g} to {network.f[-1] / 1e9:.3g} GHz, "
                           f"short of the fit band {low / 1e9:.3g} to {high / 1e9:.3g} GHz")
    if not np.allclose(network.z0, network.z0.flat[0]):
        raise CoilFitError(f"{path} has ports of unequal reference impedance")
    inside = (network.f >= low * (1 - 1e-6)) & (network.f <= high * (1 + 1e-6))
    return network[inside]


def shunt(omega, cox, rsub, csub):
    """Oxide capacitance in series with the substrate's resistance and capacitance in parallel."""
    return 1 / (1 / (1j * omega * cox) + 1 / (1 / rsub + 1j * omega * csub))


def series(omega, values):
    skin = 1j * omega * values["l2"] * values["r2"] / (values["r2"] + 1j * omega * values["l2"])
    return values["r1"] + 1j * omega * values["l1"] + skin


def capacitance_path(omega, values):
    """Admittance of the winding capacitance, through lw and rw where the fit has them."""
    if "lw" not in values:
        return 1j * omega * values["cw"]
    return 1 / (values["rw"] + 1j * omega * values["lw"] + 1 / (1j * omega * values["cw"]))


def admittance(frequency, values):
    """Port admittance matrix of the equivalent circuit, ports to vss."""
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    winding = 1 / series(omega, values) + capacitance_path(omega, values)
    side_a = shunt(omega, values["cox_a"], values["rsub_a"], values["csub_a"])
    side_b = shunt(omega, values["cox_b"], values["rsub_b"], values["csub_b"])
    y = np.empty((len(omega), 2, 2), dtype=complex)
    y[:, 0, 0] = side_a + winding
    y[:, 1, 1] = side_b + winding
    y[:, 0, 1] = y[:, 1, 0] = -winding
    return y


def s_parameters(frequency, values, z0=50.0):
    y = admittance(frequency, values)
    unit = np.eye(y.shape[1])
    return (unit - z0 * y) @ np.linalg.inv(unit + z0 * y)


def impedance(block, y):
    """The impedance that L and Q are taken from, by the block's definition."""
    if block == "skirl_la":
        z = np.linalg.inv(y)
        return z[:, 0, 0] + z[:, 1, 1] - z[:, 0, 1] - z[:, 1, 0]
    return 1 / y[:, 0, 0]


def network_admittance(network):
    return skrf.network.s2y(network.s, network.z0)


def inductance(frequency, z):
    return z.imag / (2 * np.pi * np.asarray(frequency))


def quality(z):
    return z.imag / z.real


def parallel_resistance(z):
    return z.imag ** 2 / z.real


def self_resonance(frequency, z):
    """First frequency where the reactance falls through zero, or None."""
    reactance = z.imag
    for index in range(1, len(reactance)):
        if reactance[index - 1] > 0 >= reactance[index]:
            f0, f1 = frequency[index - 1], frequency[index]
            x0, x1 = reactance[index - 1], reactance[index]
            return f0 + (f1 - f0) * x0 / (x0 - x1)
    return None


def pack(values, names):
    return np.array([math.log(values[name]) for name in names])


def unpack(vector, names):
    return {name: math.exp(x) for name, x in zip(names, vector)}


def bounds(names):
    low = [math.log(BOUNDS[name[0]][0]) for name in names]
    high = [math.log(BOUNDS[name[0]][1]) for name in names]
    return np.array(low), np.array(high)


def residuals(values, block, network, q_limit):
    """S differences and the L and Q errors in the limit band, each over its own limit."""
    fitted = s_parameters(network.f, values, network.z0.flat[0])
    difference = (fitted - network.s).ravel() / S_LIMIT
    band = (network.f >= LIMIT_BAND[0]) & (network.f <= LIMIT_BAND[1])
    em = impedance(block, network_admittance(network)[band])
    model = impedance(block, admittance(network.f[band], values))
    l_error = (inductance(network.f[band], model) / inductance(network.f[band], em) - 1) / L_LIMIT
    q_error = (quality(model) / quality(em) - 1) / q_limit
    scale = math.sqrt(difference.size / max(1, band.sum()))
    return np.concatenate([difference.real, difference.imag, scale * l_error, scale * q_error])


def starts(block, network):
    """A fixed set of starting points read from the EM data at its ends."""
    f = network.f
    y = network_admittance(network)
    z = impedance(block, y)
    l_low = max(inductance(f[:1], z[:1])[0], 1e-11)
    r_low = max(z[0].real, 0.05)
    omega_top = 2 * np.pi * f[-1]
    resonance = self_resonance(f, z)
    if resonance is not None:
        c_total = 1 / ((2 * np.pi * resonance) ** 2 * l_low)
    else:
        ratio = omega_top * l_low / max(z[-1].imag, 1e-3)
        c_total = min(max((1 - ratio) / (omega_top ** 2 * l_low), 2e-15), 1e-12)

    index = int(np.argmin(abs(f - CENTRE)))
    shunt_cap = max(abs((y[index, 0, 0] + y[index, 0, 1]).imag) / (2 * np.pi * f[index]), 2e-15)

    found = []
    for skin_share in (0.05, 0.2):
        for rsub in (300.0, 3000.0):
            for winding_share in (0.5, 0.1):
                values = {"l1": (1 - skin_share) * l_low, "r1": r_low, "l2": skin_share * l_low, "r2": 3 * r_low,
                          "cw": winding_share * c_total}
                for side in ("a", "b"):
                    values[f"cox_{side}"] = 2 * shunt_cap
                    values[f"rsub_{side}"] = rsub
                    values[f"csub_{side}"] = shunt_cap
                found.append(values)
    return found


def fit_log(function, values, names):
    vector = np.log([values[name] for name in names])
    result = least_squares(lambda x: function(dict(zip(names, np.exp(x)))), vector, max_nfev=4000, xtol=1e-14,
                           ftol=1e-14)
    return {name: float(x) for name, x in zip(names, np.exp(result.x))}


def decomposed_start(network):
    """A start from the two-port's pi parts, each end's shunt and the winding fitted apart.

    The whole fit from the generic starts ends in a false minimum with one terminal's oxide at the bound, while the
    EM's pi shunts are nearly equal, so each part is fitted to its own share of the admittance first."""
    f = network.f
    omega = 2 * np.pi * f
    y = network_admittance(network)
    through = -y[:, 0, 1]
    found = {}
    for side, column in (("a", 0), ("b", 1)):
        target = y[:, column, column] + y[:, 0, 1]
        cox = target[0].imag / omega[0]
        high = target[-1].imag / omega[-1]
        csub = high * cox / max(cox - high, 1e-3 * cox)
        rsub = (cox + csub) ** 2 / (cox ** 2 * max(target[-1].real, 1e-9))

        def error(values):
            difference = shunt(omega, values["cox"], values["rsub"], values["csub"]) / target - 1
            return np.concatenate([difference.real, difference.imag])

        fitted = fit_log(error, clip({"cox": cox, "rsub": rsub, "csub": csub}), ("cox", "rsub", "csub"))
        found.update({f"{name}_{side}": value for name, value in fitted.items()})

    z = 1 / through
    l_low = z[0].imag / omega[0]
    resonance = self_resonance(f, z) or f[-1]
    start = {"l1": 0.95 * l_low, "r1": max(z[0].real, 0.05), "l2": 0.05 * l_low, "r2": 3 * max(z[0].real, 0.05),
             "cw": 1 / ((2 * np.pi * resonance) ** 2 * l_low), "rw": max(z[0].real, 0.05), "lw": 0.05 * l_low}

    def error(values):
        model = 1 / (1 / series(omega, values) + capacitance_path(omega, values))
        difference = (model - z) / (50 + abs(z))
        return np.concatenate([difference.real, difference.imag])

    found.update(fit_log(error, start, ("l1", "r1", "l2", "r2", "cw") + WINDING_PATH))
    return found


def clip(values):
    clipped = {}
    for name, value in values.items():
        lower, upper = BOUNDS[name[0]]
        clipped[name] = min(max(value, lower * 1.001), upper * 0.999)
    return clipped


def fit(block, network, q_limit=None, start=None):
    """Equivalent-circuit values that best meet the S, L and Q limits together."""
    q_limit = q_limit or Q_LIMITS[block]
    names = BLOCK_PARAMETERS[block]
    low, high = bounds(names)

    def solve(data, vector, evaluations):
        return least_squares(lambda x: residuals(unpack(x, names), block, data, q_limit), vector, bounds=(low, high),
                             x_scale=1.0, max_nfev=evaluations, xtol=1e-12, ftol=1e-12, gtol=1e-12)

    # the starts are searched on every third point and the best is finished on all of them
    coarse = network[::COARSE_STEP] if len(network.f) > COARSE_POINTS else network
    best = None
    if start:
        candidates = [start]
    elif "lw" in names:
        candidates = [decomposed_start(network)]
    else:
        candidates = starts(block, network)
    for values in candidates:
        result = solve(coarse, pack(clip(values), names), 2000)
        if best is None or result.cost < best.cost:
            best = result
    return unpack(solve(network, best.x, 4000).x, names)


def refit_resistors(block, network, values, q_limit=None):
    """The metal resistors alone refitted to an EM run at another temperature, the rest held."""
    q_limit = q_limit or Q_LIMITS[block]
    names = ("r1", "r2")
    held = {name: value for name, value in values.items() if name not in names}
    low, high = bounds(names)
    result = least_squares(lambda x: residuals({**held, **unpack(x, names)}, block, network, q_limit),
                           pack(values, names), bounds=(low, high), max_nfev=2000, xtol=1e-12, ftol=1e-12)
    return unpack(result.x, names)


def coefficients(resistances):
    """tc1 and tc2 about tnom through the resistances at the three temperatures."""
    r0 = resistances[TNOM]
    rows, targets = [], []
    for temperature, value in resistances.items():
        if temperature == TNOM:
            continue
        delta = temperature - TNOM
        rows.append([delta, delta ** 2])
        targets.append(value / r0 - 1)
    if len(rows) != 2:
        raise CoilFitError("temperature coefficients need EM runs at exactly two temperatures besides 27 C")
    tc1, tc2 = np.linalg.solve(np.array(rows), np.array(targets))
    return float(tc1), float(tc2)


def at_temperature(values, tcs, temperature):
    delta = temperature - TNOM
    changed = dict(values)
    for name, (tc1, tc2) in tcs.items():
        changed[name] = values[name] * (1 + tc1 * delta + tc2 * delta ** 2)
    return changed


def checks(block, network, values, q_limit=None, label=""):
    """Each limit with its figure: L and Q in the limit band, the S-parameters over the whole band."""
    q_limit = q_limit or Q_LIMITS[block]
    suffix = f" at {label}" if label else ""
    f = network.f
    band = (f >= LIMIT_BAND[0]) & (f <= LIMIT_BAND[1])
    em = impedance(block, network_admittance(network)[band])
    model = impedance(block, admittance(f[band], values))
    l_error = np.max(abs(inductance(f[band], model) / inductance(f[band], em) - 1))
    q_error = np.max(abs(quality(model) / quality(em) - 1))
    q_sign = np.min(np.sign(quality(model)) * np.sign(quality(em)))
    s_error = np.max(abs(s_parameters(f, values, network.z0.flat[0]) - network.s))
    where = f"{LIMIT_BAND[0] / 1e9:.1f} to {LIMIT_BAND[1] / 1e9:.1f} GHz"
    found = [Check(f"l_error{suffix}", 100 * l_error, 100 * L_LIMIT, "%", where),
             Check(f"q_error{suffix}", 100 * q_error, 100 * q_limit, "%", where),
             Check(f"s_error{suffix}", s_error, S_LIMIT, "", f"{f[0] / 1e9:.1f} to {f[-1] / 1e9:.1f} GHz")]
    if q_sign < 0:
        found.append(Check(f"q_sign{suffix}", 1, 0, "", "model and EM Q of opposite sign"))
    return found


def figures(frequency, z, point=CENTRE):
    """L, Q and Rp at one frequency, interpolated between the nearest points."""
    centre = np.array([np.interp(point, frequency, z.real) + 1j * np.interp(point, frequency, z.imag)])
    return {"l_nh": inductance([point], centre)[0] * 1e9, "q": quality(centre)[0],
            "rp_ohm": parallel_resistance(centre)[0]}


def resonances(block, network, values):
    em = self_resonance(network.f, impedance(block, network_admittance(network)))
    grid = np.geomspace(BAND[0], SEARCH_TOP, 4000)
    model = self_resonance(grid, impedance(block, admittance(grid, values)))
    return em, model


def number(value):
    return f"{value:.6g}"


GENERATED = "generated by python3 -m skirl.coilfit (make fit), not edited by hand"

# the kit device's terminals in the order of its LVS deck, and the block's nets on them
TERMINALS = {"inductor2": ("la", "lb", "sub")}


def model_path(path):
    path = Path(path)
    return path.with_name(f"{path.stem}_model.spice")


def extracted_path(path):
    path = Path(path)
    return path.with_name(f"{path.stem}_extracted.spice")


def header_lines(block, coil, runs, report):
    lines = [f"* {DESCRIPTIONS[block]}, fitted to the S-parameters named below, {GENERATED}",
             f"* generator {coil['generator']}, turns {coil['turns']}, width {coil['width']:g} um, "
             f"space {coil['space']:g} um, inner diameter {coil['diameter']:g} um"]
    for label, text in runs.items():
        lines.append(f"* run at {label}: {text}")
    lines.append(f"* L = Im Z / w and Q = Im Z / Re Z from the {DEFINITIONS[block]}, Rp = Q w L")
    lines += [f"* {line}" for line in report]
    return lines


SERIES = ["* series branch  Zs = r1 + j w l1 + j w l2 r2 / (r2 + j w l2) from la to lb, the skin effect in l2 and r2",
          "* r1 and r2 follow r (1 + tc1 (T - 27) + tc2 (T - 27)^2) and the metal corner, as the fit's header says"]

SHUNTS = ["* winding        Yab = 1 / Zs + j w cw, from a to b",
          "* each terminal  Ysub = 1 / (1 / (j w cox) + 1 / (1 / rsub + j w csub)), to vss",
          "* Y = [[Ysub_a + Yab, -Yab], [-Yab, Ysub_b + Yab]], ports a and b to vss"]

# the sign-off takes no inductor in an extracted netlist, so a winding path lives in the device model
WINDING = ["* winding        Yab = 1 / Zs + 1 / (rw + j w lw + 1 / (j w cw)) from la to lb, in this model",
           "* cw carries the turn-to-turn current through lw and rw, the winding's next resonance as a line,",
           "* which sets S above the self-resonance; rw has no temperature coefficient"]

SHUNTS_WITH_PATH = ["* winding        Yab = 1 / Zs + 1 / (rw + j w lw + 1 / (j w cw)), from a to b, all of it in the",
                    "*                device model",
                    *SHUNTS[1:]]


def resistor(name, a, b, value, tc, scale=None):
    if scale is None:
        line = f"{name} {a} {b} {number(value)}"
    else:
        low, high = scale
        choice = f"{CORNER_PARAMETER}>0?{high:.5f}:{CORNER_PARAMETER}<0?{low:.5f}:1"
        line = f"{name} {a} {b} {{{number(value)}*({choice})}}"
    if tc is not None:
        line += f" tc1={tc[0]:.6e} tc2={tc[1]:.6e}"
    return line


def device_parameters(coil):
    return (f"w={coil['width']:g}u s={coil['space']:g}u d={coil['diameter']:g}u nr_r={coil['turns']}")


def device_lines(block, coil):
    return [f"{name} {a} {b} {SUBSTRATE} {coil['generator']} {device_parameters(coil)}"
            for name, a, b in WINDINGS[block]]


def model(coil, values, tcs, scales=None):
    """The kit device's series branch, the part of the fit that no extraction can hold."""
    generator = coil["generator"]
    scales = scales or {}
    lines = []
    if scales:
        lines += [f"* {CORNER_PARAMETER} = -1, 0 or 1 selects the minimum, target or maximum metal sheet resistance",
                  f".param {CORNER_PARAMETER} = 0", ""]
    lines += [f".subckt {generator} {' '.join(TERMINALS[generator])} {device_parameters(coil)}",
              resistor("r1", "la", "n1", values["r1"], tcs.get("r1"), scales.get("r1")),
              f"l1 n1 n2 {number(values['l1'])}",
              resistor("r2", "n2", "lb", values["r2"], tcs.get("r2"), scales.get("r2")),
              f"l2 n2 lb {number(values['l2'])}"]
    if "lw" in values:
        lines += [f"cw la w1 {number(values['cw'])}",
                  f"lw w1 w2 {number(values['lw'])}",
                  f"rw w2 lb {number(values['rw'])}"]
    return lines + [f".ends {generator}"]


def extraction(block, coil, values):
    """The block as drawn: the kit device and the fit's whole capacitance and substrate loss."""
    lines = [f".subckt {block} {' '.join(BLOCK_PORTS[block])} {SUBSTRATE}"] + device_lines(block, coil)
    index = 0
    for winding, (_, a, b) in enumerate(WINDINGS[block]):
        if "lw" not in values:
            lines.append(f"cw{winding} {a} {b} {number(values['cw'])}")
        for side, node in (("a", a), ("b", b)):
            inner = f"s{index}"
            lines += [f"cox{index} {node} {inner} {number(values[f'cox_{side}'])}",
                      f"rsub{index} {inner} {SUBSTRATE} {number(values[f'rsub_{side}'])}",
                      f"csub{index} {inner} {SUBSTRATE} {number(values[f'csub_{side}'])}"]
            index += 1
    lines.append(f".ends {block}")
    return lines


def write(path, block, coil, runs, values, tcs, report, scales=None):
    """The schematic at path, the device model and the extracted netlist beside it."""
    path = Path(path)
    name = DESCRIPTIONS[block]
    schematic = header_lines(block, coil, runs, report) + [
        "",
        f"* the drawn kit devices, simulated through {model_path(path).name} and {extracted_path(path).name}",
        f".subckt {block} {' '.join(BLOCK_PORTS[block])} {SUBSTRATE}", *device_lines(block, coil), f".ends {block}"]
    fitted = "winding" if "lw" in values else "series branch"
    device = [f"* {coil['generator']} as drawn for the {name}, its {fitted} fitted to the EM runs, {GENERATED}",
              f"* from the fit written in {path.name}", ""] + SERIES + (WINDING if "lw" in values else []) + [""]
    device += model(coil, values, tcs, scales)
    extracted = [f"* {name} with the fit's capacitance and substrate loss in place of an extraction, {GENERATED}",
                 f"* from the fit written in {path.name}; nothing of Magic's extraction is added", ""]
    extracted += (SHUNTS_WITH_PATH if "lw" in values else SHUNTS) + [""] + extraction(block, coil, values)
    for target, lines in ((path, schematic), (model_path(path), device), (extracted_path(path), extracted)):
        target.write_text("\n".join(lines) + "\n")


def header_parameters(path):
    """The drawn parameters written in a fitted subcircuit's header."""
    text = Path(path).read_text()
    found = re.search(r"(?m)^\* generator (\w+), turns (\d+), width ([\d.]+) um, space ([\d.]+) um, "
                      r"inner diameter ([\d.]+) um$", text)
    if not found:
        raise CoilFitError(f"{path} has no line of drawn parameters")
    generator, turns, width, space, diameter = found.groups()
    return {"generator": generator, "turns": int(turns), "width": float(width), "space": float(space),
            "diameter": float(diameter)}


def description(path):
    """The file's name and the first line of its own comments, which says what run made it."""
    for line in Path(path).read_text(errors="replace").splitlines():
        if line.startswith("!"):
            text = line[1:].strip()
            if text:
                return f"{Path(path).name}, {text}"
        elif line.strip():
            break
    return Path(path).name


def borrowed_coefficients(path):
    """tc1 and tc2 of r1 and r2 from another coil's fitted model."""
    found = {}
    for line in Path(path).read_text().splitlines():
        match = re.match(r"(r[12])a?\s+\S+\s+\S+\s+\S+\s+tc1=(\S+)\s+tc2=(\S+)", line)
        if match:
            found.setdefault(match.group(1), (float(match.group(2)), float(match.group(3))))
    if set(found) != {"r1", "r2"}:
        raise CoilFitError(f"{path} holds no temperature coefficients of r1 and r2")
    return found


def equivalent_scales(tcs):
    """r1 and r2 at the metal corners, from their temperature law at the same change of conductivity."""
    scales = {}
    for name, (tc1, tc2) in tcs.items():
        pair = []
        for corner in ("min", "max"):
            delta = (METAL_CORNERS[corner] - 1) / WINDING_TC
            pair.append(1 + tc1 * delta + tc2 * delta ** 2)
        scales[name] = tuple(pair)
    return scales


def fitted_scales(block, corners, values):
    """r1 and r2 refitted to the runs at the minimum and maximum sheet resistance, all else held."""
    scales = {"r1": [], "r2": []}
    for corner in ("min", "max"):
        refitted = refit_resistors(block, corners[corner], values)
        for name in scales:
            scales[name].append(refitted[name] / values[name])
    return {name: tuple(pair) for name, pair in scales.items()}


def run(block, paths, coil, output, borrowed=None, corner_paths=None):
    """Fit at 27 C, refit the resistors at -40 and 85 C, check every limit, and write the subcircuit.

    Without runs at -40 and 85 C the temperature coefficients are taken from the model file named by borrowed,
    or with borrowed = "metal" from the winding metal's own coefficient."""
    ports = len(PORTS[block])
    networks = {temperature: read(path, ports) for temperature, path in paths.items()}
    if TNOM not in networks:
        raise CoilFitError("the fit needs the EM run at 27 C")
    if len(networks) not in (1, len(TEMPERATURES)):
        raise CoilFitError("temperature coefficients need both the -40 C and the 85 C run")
    if len(networks) == 1 and borrowed is None:
        raise CoilFitError("without runs at -40 and 85 C the temperature coefficients must come from another model")

    values = fit(block, networks[TNOM])
    resistances = {TNOM: {name: values[name] for name in ("r1", "r2")}}
    for temperature, network in networks.items():
        if temperature != TNOM:
            resistances[temperature] = refit_resistors(block, network, values)
    if len(networks) == len(TEMPERATURES):
        tcs = {name: coefficients({t: resistances[t][name] for t in networks}) for name in ("r1", "r2")}
        source = "r1 and r2 refitted to the runs at -40 and 85 C, all else held"
    elif borrowed == "metal":
        # r1 carries the metal's resistivity, r2 the skin effect, whose resistance goes as its square root
        tcs = {"r1": (WINDING_TC, 0.0), "r2": (WINDING_TC / 2, 0.0)}
        source = (f"no runs at -40 and 85 C, so r1 takes TopMetal2's coefficient {WINDING_TC:g} /K and r2, "
                  f"the skin effect, half of it")
    else:
        tcs = borrowed_coefficients(borrowed)
        source = f"no runs at -40 and 85 C, so tc1 and tc2 are those of {Path(borrowed).name}"

    corner_paths = corner_paths or {}
    if corner_paths and set(corner_paths) != {"min", "max"}:
        raise CoilFitError("metal corners need both the minimum and the maximum sheet resistance run")
    corners = {corner: read(path, ports) for corner, path in corner_paths.items()}
    if corners:
        scales = fitted_scales(block, corners, values)
        corner_source = "r1 and r2 refitted to the runs at the minimum and maximum sheet resistance, all else held"
    else:
        scales = equivalent_scales(tcs)
        corner_source = (f"no sheet resistance runs, so r1 and r2 follow their temperature law to the conductivity "
                         f"of TopMetal2's minimum and maximum sheet resistance ({METAL_CORNERS['min']:.3f} and "
                         f"{METAL_CORNERS['max']:.3f} of its target)")

    report, failed = [], False
    for corner, network in corners.items():
        scaled_values = {**values, **{name: values[name] * scales[name][corner == "max"] for name in scales}}
        for check in checks(block, network, scaled_values, label=f"{corner} sheet resistance"):
            report.append(check.line())
            failed |= not check.passed
        em = figures(network.f, impedance(block, network_admittance(network)))
        fitted = figures(network.f, impedance(block, admittance(network.f, scaled_values)))
        report.append(f"at {corner} sheet resistance and 2.44 GHz: EM Q {em['q']:.3f}, fit Q {fitted['q']:.3f}")
    for temperature in sorted(networks):
        network = networks[temperature]
        model = at_temperature(values, tcs, temperature)
        for check in checks(block, network, model, label=f"{temperature:g} C"):
            report.append(check.line())
            failed |= not check.passed
        em_z = impedance(block, network_admittance(network))
        fit_z = impedance(block, admittance(network.f, model))
        em, fitted = figures(network.f, em_z), figures(network.f, fit_z)
        report.append(f"at {temperature:g} C and 2.44 GHz: EM L {em['l_nh']:.4f} nH, Q {em['q']:.3f}, "
                      f"Rp {em['rp_ohm']:.1f} ohm; fit L {fitted['l_nh']:.4f} nH, Q {fitted['q']:.3f}, "
                      f"Rp {fitted['rp_ohm']:.1f} ohm")
        em_f0, fit_f0 = resonances(block, network, model)
        em_text = f"{em_f0 / 1e9:.3f} GHz" if em_f0 else f"above {network.f[-1] / 1e9:.3g} GHz"
        fit_text = f"{fit_f0 / 1e9:.3f} GHz" if fit_f0 else f"above {SEARCH_TOP / 1e9:.3g} GHz"
        report.append(f"self-resonance at {temperature:g} C: EM {em_text}, fit {fit_text}")
    report.append(f"temperature coefficients: {source}")
    for name, (tc1, tc2) in tcs.items():
        report.append(f"{name} tc1 {tc1:.4e} /K, tc2 {tc2:.4e} /K^2 about 27 C")
    report.append(f"metal corners: {corner_source}")
    for name, (low, high) in scales.items():
        report.append(f"{name} times {low:.4f} at {CORNER_PARAMETER} = -1 and {high:.4f} at {CORNER_PARAMETER} = 1")

    for line in report:
        print(line)
    if failed:
        raise CoilFitError(f"the fit of {block} misses a limit, so {output} is not written")
    runs = {f"{t:g} C": description(p) for t, p in paths.items()}
    runs.update({f"{corner} sheet resistance": description(p) for corner, p in corner_paths.items()})
    write(output, block, coil, runs, values, tcs, report, scales)
    return values, tcs


def coil_parameters(text, block=None):
    """Drawn parameters from a JSON object, or the block's one coil in the document of layout.coil --params."""
    try:
        coil = json.loads(text)
        if block is not None and "blocks" in coil:
            placed = coil["blocks"][block]
            drawn = {tuple(entry[key] for key in ("generator", "turns", "width", "space", "diameter"))
                     for entry in placed}
            if len(placed) != len(WINDINGS[block]) or len(drawn) != 1:
                raise CoilFitError(f"{block} holds {len(placed)} coils of {len(drawn)} kinds, not "
                                   f"{len(WINDINGS[block])} of one")
            coil = placed[0]
        return {"generator": str(coil["generator"]), "turns": int(coil["turns"]), "width": float(coil["width"]),
                "space": float(coil["space"]), "diameter": float(coil["diameter"])}
    except (ValueError, KeyError, TypeError) as error:
        raise CoilFitError(f"drawn parameters {text!r} are not a JSON object of generator, turns, width, "
                           f"space and diameter: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m skirl.coilfit")
    parser.add_argument("block", choices=sorted(PORTS))
    parser.add_argument("--em", required=True, help="Touchstone file of the EM run at 27 C")
    parser.add_argument("--cold", help="Touchstone file of the EM run at -40 C")
    parser.add_argument("--hot", help="Touchstone file of the EM run at 85 C")
    parser.add_argument("--rs-min", help="Touchstone file of the EM run at the minimum metal sheet resistance")
    parser.add_argument("--rs-max", help="Touchstone file of the EM run at the maximum metal sheet resistance")
    parser.add_argument("--tc-from", help="model file whose temperature coefficients serve without -40 and 85 C runs, "
                                             "or metal for the winding metal's own")
    drawn = parser.add_mutually_exclusive_group(required=True)
    drawn.add_argument("--coil", help="drawn parameters as JSON")
    drawn.add_argument("--params", help="file written by python3 -m layout.coil --params")
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args(argv)
    paths = {TNOM: arguments.em}
    if arguments.cold:
        paths[-40.0] = arguments.cold
    if arguments.hot:
        paths[85.0] = arguments.hot
    try:
        if arguments.params:
            coil = coil_parameters(Path(arguments.params).read_text(), arguments.block)
        else:
            coil = coil_parameters(arguments.coil)
        corners = {corner: path for corner, path in (("min", arguments.rs_min), ("max", arguments.rs_max)) if path}
        run(arguments.block, paths, coil, arguments.out, arguments.tc_from, corners)
    except CoilFitError as error:
        print(f"coilfit: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
