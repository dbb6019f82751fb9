"""Model of the SKIRL macro, built on block benches run at the same corner.

Every quantity is per side of the differential circuit.  The core is a two-port
(source node, drain node) measured with both ports held, so its admittances
hold R1, the pair with the gate boost of the cross-coupling, and the core's own
capacitances.  The coils, tank and buffer are measured alone.  The design
equations then join them: the source network and La feed the source node, the
core turns its voltage into drain current, the tank and the buffer input load
the drain, and the follower drives the mixer gates.
"""

import argparse
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy import optimize

from skirl import rawfile, spectrum, spice, twotone, views
from skirl.trim import CODES, FIXTURE, PORT_CURRENT, TrimError, bench_environment, gain_mode

ROOT = Path(__file__).resolve().parent.parent
BOLTZMANN = 1.380649e-23
T0 = 290.0

# gain fixture, per side
SOURCE_RESISTANCE = 50.0
BLOCK_CAPACITANCE = 100e-12
PORT_RESISTANCE = 100.0

FREQUENCIES = np.linspace(2.40e9, 2.48e9, 9)
CENTRE = 4

# design current of the dac, 40 uA a unit into the pair, twelve base units
UNIT_CURRENT = 40e-6
BASE_UNITS = 12

# large-signal bench: source-node amplitudes per side, and the window over whole periods after settling
AMPLITUDES = (0.005, 0.01, 0.02, 0.04, 0.07, 0.1, 0.14, 0.2, 0.28, 0.4)
PERIODS = 4
SETTLE = 3e-9


# two-tone block bench: tones as the two-tone bench places them, read over whole periods of their difference
TONES = (2.44e9, 2.45e9)
PRODUCTS = (2 * TONES[0] - TONES[1], 2 * TONES[1] - TONES[0])
DIFFERENCE = TONES[1] - TONES[0]
TONE_DBM = -30.0
TONE_STEP = 5e-12
TONE_SETTLE = 150e-9
TONE_WINDOW = 100e-9

# the two-tone bench's post reads from 250 ns
MACRO_TWOTONE_START = 250e-9

# third-order terms at the output, in the order of the figures
MECHANISMS = ("pair", "buffer", "source_cm", "source_feedback")
TONE_CODES_AT_ONCE = 2


class ModelError(RuntimeError):
    pass


# block benches

HEAD = """{title}
.include {header}
.include {netlist}
.include {root}/benches/code.inc
vsupply vdd 0 {{vdd}}
"""

BIAS = """iref vdd iref 20u
rrefpar vdd iref 1meg
crefpar vdd iref 1p
vtrim3 trim3 0 {{vdd*bit3}}
vtrim2 trim2 0 {{vdd*bit2}}
vtrim1 trim1 0 {{vdd*bit1}}
vtrim0 trim0 0 {{vdd*bit0}}
vpwrdn pwrdn 0 0
"""

SWEEP = "lin 9 2.40g 2.48g"

CORE = HEAD + BIAS + """
* drains held at the supply, sources driven through 1 F so they keep their own dc level
vdp dp 0 dc {{vdd}} ac 0
vdn dn 0 dc {{vdd}} ac 0
vsp drivep 0 dc 0 ac 1
vsn driven 0 dc 0 ac 1 180
csp drivep sp 1
csn driven sn 1
xcore sp sn dp dn iref trim3 trim2 trim1 trim0 pwrdn vbuf pwrdnb gp gn vb pd vdd 0 skirl_core

* differential port currents as noiseless voltages
hdrain drain_current 0 poly(2) vdp vdn 0 1 -1
hsource source_current 0 poly(2) vsp vsn 0 1 -1

* the noise analysis refuses klu
.option sparse
.control
foreach code {codes}
  alterparam code = $code
  reset
  op
  let pair_current = -i(vdp)
  let source_level = v(sp)
  echo bias $code $&pair_current $&source_level

  ac {sweep}
  let y11 = -i(vsp)/v(sp)
  let y21 = -i(vdp)/v(sp)
{source_drive}
  let boost = mag((v(gp)-v(sp))/v(sp))
  echo boost $code $&boost

  alter vsp acmag = 0
  alter vsn acmag = 0
  alter vdp acmag = 1
  alter vdn acmag = 1
  alter vdn acphase = 180
  ac {sweep}
  let y12 = -i(vsp)/v(dp)
  let y22 = -i(vdp)/v(dp)
{drain_drive}
  alter vsp acmag = 1
  alter vsn acmag = 1
  alter vdp acmag = 0
  alter vdn acmag = 0

  * short-circuit noise currents, per side
  noise v(drain_current) vsp {sweep} 1
  setplot previous
  let drain_noise = onoise_spectrum^2/2
  echo drain_noise $code $&drain_noise
  noise v(source_current) vsp {sweep} 1
  setplot previous
  let source_noise = onoise_spectrum^2/2
  echo source_noise $code $&source_noise
end
.endc
.end
"""

# the core on the tank and the buffer into the mixer gates
CORE_ON_LOADS = """xcore sp sn dp dn iref trim3 trim2 trim1 trim0 pwrdn vbuf pwrdnb gp gn vb pd vdd 0 skirl_core
xtank dp dn {lowgain_node} pwrdn vdd 0 skirl_tank
{tank_coils}
xbuf dp dn outp outn vbuf pwrdnb vdd 0 skirl_buffer
.include {root}/benches/load.inc
xloadp outp skirl_mixer_gate
xloadn outn skirl_mixer_gate
{mixer_wires}
"""

LARGE = HEAD + BIAS + """
* sources driven through 1 F, drains on the tank and the buffer
.param amplitude=0.01
vsp drivep 0 dc 0 sin(0 {{amplitude}} {frequency})
vsn driven 0 dc 0 sin(0 {{-amplitude}} {frequency})
csp drivep sp 1
csn driven sn 1
""" + CORE_ON_LOADS + """.control
alterparam code = {code}
foreach amplitude {amplitudes}
  alterparam amplitude = $amplitude
  reset
  tran 4p {stop} 0 4p
  let drain = (v(dp)-v(dn))/2
  let output = (v(outp)-v(outn))/2
  let drain_cos = drain*cos(2*pi*{frequency}*time)
  let drain_sin = drain*sin(2*pi*{frequency}*time)
  let output_cos = output*cos(2*pi*{frequency}*time)
  let output_sin = output*sin(2*pi*{frequency}*time)
  meas tran drain_cos_part integ drain_cos from={start} to={stop}
  meas tran drain_sin_part integ drain_sin from={start} to={stop}
  meas tran output_cos_part integ output_cos from={start} to={stop}
  meas tran output_sin_part integ output_sin from={start} to={stop}
  let drain_swing = 2*sqrt(drain_cos_part^2+drain_sin_part^2)/({stop}-{start})
  let output_swing = 2*sqrt(output_cos_part^2+output_sin_part^2)/({stop}-{start})
  echo drain $amplitude $&drain_swing
  echo output $amplitude $&output_swing
end
.endc
.end
"""

TWOTONE = HEAD + BIAS + """
* source nodes driven differentially through ideal sources, their common mode at node cm
vfirst drive second dc 0 sin(0 {first} {f1})
vsecond second 0 dc 0 sin(0 {second} {f2})
esp sp cm drive 0 1
esn sn cm drive 0 -1
{common}
""" + CORE_ON_LOADS + """.save v(sp) v(sn) v(dp) v(dn) v(outp) v(outn) v(cm) v(vb) i(esp) i(esn)
.control
alterparam code = {code}
reset
tran {step} {stop} {start} {step}
let node = (v(sp)-v(sn))/2
let drain = (v(dp)-v(dn))/2
let output = (v(outp)-v(outn))/2
let source = (i(esp)-i(esn))/2
let common = v(cm)
let bias = v(vb)
set filetype=binary
write {raw} time node drain output source common bias
.endc
.end
"""

PASSIVES = HEAD + """
* tank driven differentially at its drains, la and its lead driven alone
xtank dp dn {lowgain_node} 0 vdd 0 skirl_tank
{tank_coils}
idp 0 dp dc 0 ac 1
idn 0 dn dc 0 ac 1 180
xla la lead skirl_coil l={la} q={qa}
rlead lead 0 {source_lead}
ila 0 la dc 0 ac 1
.control
ac {sweep}
let tank = v(dp)
let la = v(la)
{passive_echo}
.endc
.end
"""

BUFFER = HEAD + BIAS + """
* core for the sink bias, its drains held
vcp dcp 0 dc {{vdd}}
vcn dcn 0 dc {{vdd}}
xcore csp csn dcp dcn iref trim3 trim2 trim1 trim0 pwrdn vbuf pwrdnb gp gn vb pd vdd 0 skirl_core

* buffer inputs held at the supply, which the tank's coils drop by under 10 mV
vip dp 0 dc {{vdd}} ac 1
vin dn 0 dc {{vdd}} ac 1 180
xbuf dp dn outp outn vbuf pwrdnb vdd 0 skirl_buffer
.include {root}/benches/load.inc
xloadp outp skirl_mixer_gate
xloadn outn skirl_mixer_gate
{mixer_wires}
.option sparse
.control
op
ac {sweep}
let follower = v(outp)/v(dp)
let input = -i(vip)/v(dp)
{buffer_echo}
noise v(outp,outn) vip {sweep} 1
setplot previous
let output_noise = onoise_spectrum^2/2
echo output_noise 0 $&output_noise
.endc
.end
"""

MACRO = """SKIRL model check, whole macro at the trimmed code
""" + FIXTURE + """.param lowgain={lowgain}
.include {root}/benches/trim.inc
.control
ac {sweep}
let gain = db(mag((v(outp)-v(outn))/(v(inp)-v(inn))))
echo macro_gain 0 $&gain
* input impedance per side behind the block capacitors
""" + PORT_CURRENT + """
let macro_zin = (v(inp)-v(inn))/port_current/2
{zin_echo}
* supply current at every code, the reference pin's included as in the power row
foreach code {codes}
  alterparam code = $code
  reset
  op
  let supply = -1000*(i(vsupply) + i(vrefsupply))
  echo macro_supply_ma $code $&supply
end
* vdd current in power-down at the trimmed code, the reference on its own supply as in the power-down row
alterparam code = $trim_code
reset
alter vpwrdn dc = $vdd_corner
op
let supply = -1e6*i(vsupply)
echo macro_pd_ua 0 $&supply
.endc
.end
"""


def echo_complex(key, *names):
    """Control lines that print the real and imaginary parts of vectors, since echo prints only the real part."""
    lines = []
    for name in names:
        lines += [f"let {name}r = real({name})", f"let {name}i = imag({name})",
                  f"echo {name}r {key} $&{name}r", f"echo {name}i {key} $&{name}i"]
    return "\n".join(lines)


def start_deck(folder, name, text):
    return spice.start(Path(folder) / f"model_{name}.sp", text)


def finish_deck(run):
    return spice.finish(run, ModelError)


def run_deck(folder, name, text):
    return finish_deck(start_deck(folder, name, text))


def parse(text, name, keys, points, bench):
    """Rows 'name key v1 v2 ...' of one bench's echo lines, as an array with a row for each key."""
    found = {}
    for key, values in re.findall(rf"(?m)^{name} (\d+) (.*?)\s*$", text):
        if int(key) in found:
            raise ModelError(f"{bench} bench printed {name} for {key} twice")
        try:
            found[int(key)] = np.array([float(value) for value in values.split()])
        except ValueError:
            raise ModelError(f"{bench} bench printed an unreadable {name} line for {key}: {values!r}") from None
    missing = [key for key in keys if key not in found]
    if missing:
        raise ModelError(f"{bench} bench printed no {name} for {missing}")
    if any(found[key].size != points for key in keys):
        raise ModelError(f"{bench} bench printed {name} with other than {points} values")
    rows = np.array([found[key] for key in keys])
    if not np.all(np.isfinite(rows)):
        raise ModelError(f"{bench} bench printed {name} values that are not finite")
    return rows


def parse_amplitudes(text, node):
    """Swing of a node at each source amplitude of the large-signal bench, in the order of AMPLITUDES."""
    found = re.findall(rf"(?m)^{node} (\S+) (\S+)\s*$", text)
    try:
        pairs = [(float(amplitude), float(drain)) for amplitude, drain in found]
    except ValueError:
        raise ModelError(f"large-signal bench printed an unreadable {node} line: {found}") from None
    if [amplitude for amplitude, _ in pairs] != list(AMPLITUDES):
        raise ModelError(f"large-signal bench printed {node} amplitudes {[a for a, _ in pairs]}, "
                         f"not {list(AMPLITUDES)}")
    swing = np.array([value for _, value in pairs])
    if not np.all(np.isfinite(swing)) or np.any(swing <= 0):
        raise ModelError(f"large-signal bench printed a {node} swing that is not positive and finite")
    return swing / np.array(AMPLITUDES) / (swing[0] / AMPLITUDES[0])


def complex_rows(text, name, keys, points, bench):
    return parse(text, name + "r", keys, points, bench) + 1j * parse(text, name + "i", keys, points, bench)


def top_level():
    """Coils, leads and outside wire loads as the top level places them, one value for both sides."""
    text = (ROOT / "cells" / "skirl.spice").read_text()
    patterns = {
        "la": r"xla{side} in{side} ls{side} skirl_coil l=(\S+) q=\S+",
        "qa": r"xla{side} in{side} ls{side} skirl_coil l=\S+ q=(\S+)",
        "lt": r"xlt{side} vdd ld{side} skirl_coil l=(\S+) q=\S+",
        "qt": r"xlt{side} vdd ld{side} skirl_coil l=\S+ q=(\S+)",
        "source_lead": r"rleads{side} ls{side} s{side} (\S+)",
        "drain_lead": r"rleadd{side} ld{side} d{side} (\S+)",
        "coil_wire": r"cwl{side} ld{side} vss (\S+)",
        "mixer_wire": r"cwo{side} out{side} vss (\S+)",
    }
    values = {}
    for name, pattern in patterns.items():
        found = [re.search(rf"(?m)^{pattern.format(side=side)}\s*$", text) for side in "pn"]
        if not all(found):
            raise ModelError(f"cells/skirl.spice has no {name} line on both sides")
        if found[0][1] == found[1][1]:
            values[name] = found[0][1]
        elif name in ("source_lead", "drain_lead"):
            # the differential half circuit sees the mean of the two sides' series resistances
            try:
                values[name] = f"{(float(found[0][1]) + float(found[1][1])) / 2:.6g}"
            except ValueError:
                raise ModelError(f"cells/skirl.spice gives {name} as {found[0][1]} and {found[1][1]}") from None
        else:
            raise ModelError(f"cells/skirl.spice gives {name} as {found[0][1]} and {found[1][1]} on the two sides")
    return values


def tank_coils(top):
    """The tank coils with their leads and wire loads, on the nets dp and dn of a block bench."""
    lines = []
    for side in "pn":
        lines += [f"xlt{side} vdd ld{side} skirl_coil l={top['lt']} q={top['qt']}",
                  f"rleadd{side} ld{side} d{side} {top['drain_lead']}",
                  f"cwl{side} ld{side} 0 {top['coil_wire']}"]
    return "\n".join(lines)


def mixer_wires(top):
    return "\n".join(f"cwo{side} out{side} 0 {top['mixer_wire']}" for side in "pn")


@dataclass
class Blocks:
    temperature: float
    pair_current: np.ndarray      # code
    y11: np.ndarray               # code x frequency
    y12: np.ndarray
    y21: np.ndarray
    y22: np.ndarray
    drain_noise: np.ndarray       # code x frequency, A2/Hz
    source_noise: np.ndarray
    boost: np.ndarray             # code x frequency, gate-source over source swing
    compression: dict             # code: drain and output swings per source swing over their small-signal values
    tank: np.ndarray              # frequency
    coil: np.ndarray
    follower: np.ndarray
    buffer_input: np.ndarray
    buffer_noise: np.ndarray
    twotone: dict = field(default_factory=dict)   # code: Tones of the source common mode held and placed


def measure(folder, header, netlist, temperature, large_codes, lowgain=0):
    """Run the block benches at one corner in one gain mode, the large-signal bench at the given codes."""
    codes = list(range(CODES))
    top = top_level()
    common = dict(header=header, netlist=netlist, root=ROOT, sweep=SWEEP, tank_coils=tank_coils(top),
                  lowgain_node="vdd" if lowgain else "0",
                  mixer_wires=mixer_wires(top))
    points = len(FREQUENCIES)

    core = run_deck(folder, "core", CORE.format(title="SKIRL model block bench, core", codes=" ".join(map(str, codes)),
                                                source_drive=echo_complex("$code", "y11", "y21"),
                                                drain_drive=echo_complex("$code", "y12", "y22"), **common))
    bias = parse(core, "bias", codes, 2, "core")
    y = {name: complex_rows(core, name, codes, points, "core") for name in ("y11", "y12", "y21", "y22")}

    stop = SETTLE + PERIODS / FREQUENCIES[CENTRE]
    compression = {}
    for code in large_codes:
        text = run_deck(folder, f"large_c{code}", LARGE.format(
            title="SKIRL model block bench, core on its tank at large signal", code=code,
            amplitudes=" ".join(map(str, AMPLITUDES)), frequency=FREQUENCIES[CENTRE], start=SETTLE, stop=stop,
            **common))
        compression[code] = (parse_amplitudes(text, "drain"), parse_amplitudes(text, "output"))

    passives = run_deck(folder, "passives", PASSIVES.format(
        title="SKIRL model block bench, tank and la", la=top["la"], qa=top["qa"], source_lead=top["source_lead"],
        passive_echo=echo_complex(0, "tank", "la"), **common))
    buffer = run_deck(folder, "buffer", BUFFER.format(title="SKIRL model block bench, buffer",
                                                      buffer_echo=echo_complex(0, "follower", "input"), **common))

    blocks = Blocks(
        temperature=temperature,
        pair_current=bias[:, 0], **y,
        drain_noise=parse(core, "drain_noise", codes, points, "core"),
        source_noise=parse(core, "source_noise", codes, points, "core"),
        boost=parse(core, "boost", codes, points, "core"), compression=compression,
        tank=complex_rows(passives, "tank", [0], points, "passives")[0],
        coil=complex_rows(passives, "la", [0], points, "passives")[0],
        follower=complex_rows(buffer, "follower", [0], points, "buffer")[0],
        buffer_input=complex_rows(buffer, "input", [0], points, "buffer")[0],
        buffer_noise=parse(buffer, "output_noise", [0], points, "buffer")[0])

    # each code's tones are set from the model's own source step-up, so the nodes swing as in the two-tone bench
    amplitudes = {code: Stage(blocks, code).tone_amplitudes() for code in large_codes}
    blocks.twotone = run_twotone(folder, common, top, amplitudes)
    return blocks


@dataclass
class Tones:
    """Phasors of one two-tone block run at the tones and the products, 2 f1 - f2 third, and its difference lines."""
    node: np.ndarray
    drain: np.ndarray
    output: np.ndarray
    source: np.ndarray
    common: complex
    bias: complex


def common_mode_networks(top, placed):
    """What the source nodes' common mode sees: a short, or the source network of both sides in parallel."""
    if not placed:
        return "ccm cm 0 1"
    lines = []
    for side in (1, 2):
        lines += [f"xlacm{side} cm cma{side} skirl_coil l={top['la']} q={top['qa']}",
                  f"rleadcm{side} cma{side} cmb{side} {top['source_lead']}",
                  f"cblockcm{side} cmb{side} cmc{side} {BLOCK_CAPACITANCE:g}",
                  f"rsourcecm{side} cmc{side} 0 {SOURCE_RESISTANCE:g}"]
    return "\n".join(lines)


def read_tones(path):
    plots = rawfile.read(path)
    plot = next((each for each in plots if "time" in each.vectors), None)
    if plot is None:
        raise ModelError(f"{path} holds no transient")
    t = plot.vector("time").real
    start = TONE_SETTLE
    lines = {}
    for name in ("node", "drain", "output", "source", "common", "bias"):
        vector = plot.vectors.get(name, plot.vectors.get(f"v({name})"))
        if vector is None:
            raise ModelError(f"{path} has no vector {name}")
        frequencies = (DIFFERENCE,) if name in ("common", "bias") else TONES + PRODUCTS
        try:
            lines[name] = spectrum.tone_amplitudes(t, vector, frequencies, start, TONE_WINDOW, TONE_STEP)
        except ValueError as error:
            raise ModelError(f"{path}: {error}") from None
    return Tones(node=lines["node"], drain=lines["drain"], output=lines["output"], source=lines["source"],
                 common=lines["common"][0], bias=lines["bias"][0])


def run_twotone(folder, common, top, amplitudes):
    """Two tones on the source nodes at each code, with their common mode held and then on the source network.

    The runs of a code go together, and two codes at a time.
    """
    found = {}
    codes = sorted(amplitudes)
    for first in range(0, len(codes), TONE_CODES_AT_ONCE):
        runs = {}
        try:
            for code in codes[first:first + TONE_CODES_AT_ONCE]:
                for name, placed in (("held", False), ("placed", True)):
                    raw = f"model_twotone_{name}_c{code}.raw"
                    runs[code, name] = (raw, start_deck(folder, f"twotone_{name}_c{code}", TWOTONE.format(
                        title=f"SKIRL model block bench, two tones with the source common mode {name}",
                        code=code, first=f"{amplitudes[code][0]:.6g}", second=f"{amplitudes[code][1]:.6g}",
                        f1=f"{TONES[0]:g}", f2=f"{TONES[1]:g}", common=common_mode_networks(top, placed),
                        step=f"{TONE_STEP:g}", start=f"{TONE_SETTLE - 1e-9:g}",
                        stop=f"{TONE_SETTLE + TONE_WINDOW:g}", raw=raw, **common)))
            for (code, name), (raw, run) in runs.items():
                finish_deck(run)
                found.setdefault(code, {})[name] = read_tones(Path(folder) / raw)
        finally:
            spice.stop(run for _, run in runs.values())
    return found


def macro_twotone_deck(header, netlist, lowgain=0):
    """The two-tone bench's own deck on the given netlist, so that the model meets the same transistors."""
    text = (ROOT / "benches" / "twotone.sp").read_text()
    cells = ".include cells/skirl.spice\n.include cells/skirl_macro.spice\n"
    fixture = ".include benches/fixture.inc\n"
    if cells not in text or fixture not in text:
        raise ModelError("benches/twotone.sp no longer includes the macro and the fixture as the model expects")
    text = text.replace(cells, f".include {header}\n.include {netlist}\n.include cells/skirl.spice\n")
    # the last definition of a parameter holds, so the mode follows the fixture's default
    text = text.replace(fixture, f"{fixture}.param lowgain={lowgain}\n")
    return re.sub(r"(?m)^\.include (cells|benches)/", rf".include {ROOT}/\1/", text)


def read_macro_twotone(run):
    finish_deck(run)
    plot = twotone.transient_plot(rawfile.read(run.deck.parent / "twotone.raw"))
    try:
        return twotone.figures(plot, MACRO_TWOTONE_START)
    except ValueError as error:
        raise ModelError(f"two-tone run of the macro: {error}") from None


def macro_gain(folder, header, netlist, lowgain=0):
    """Transistor gain of the whole macro over the band at the code that its trim step chooses, with its supply
    currents and input impedance."""
    text = run_deck(folder, "macro", MACRO.format(header=header, netlist=netlist, root=ROOT, sweep=SWEEP, lowgain=lowgain,
                                                  codes=" ".join(map(str, range(CODES))),
                                                  zin_echo=echo_complex(0, "macro_zin")))
    codes = re.findall(r"(?m)^trim_code = (\S+)\s*$", text)
    if len(codes) != 1:
        raise ModelError("the whole-macro bench printed no trim code")
    code = int(float(codes[0]))
    supply = parse(text, "macro_supply_ma", list(range(CODES)), 1, "macro")[:, 0]
    measured = {"supply_ma": supply[code], "pd_supply_ua": parse(text, "macro_pd_ua", [0], 1, "macro")[0, 0]}
    measured.update({f"supply_code{each}_ma": value for each, value in enumerate(supply)})
    # the transistors' input impedance per side, which the behavioural view takes
    impedance = complex_rows(text, "macro_zin", [0], len(FREQUENCIES), "macro")[0]
    for frequency, value in zip(FREQUENCIES, impedance):
        megahertz = round(frequency / 1e6)
        measured[f"macro_zin_real_{megahertz}_ohm"] = value.real
        measured[f"macro_zin_imag_{megahertz}_ohm"] = value.imag
    return code, parse(text, "macro_gain", [0], len(FREQUENCIES), "macro")[0], measured


# the design equations

class Stage:
    """The macro at one code, from the block figures."""

    def __init__(self, blocks, code):
        self.blocks = blocks
        self.code = code
        omega = 2 * np.pi * FREQUENCIES

        # source network and la in series feed the source node
        self.coil = blocks.coil
        self.source_impedance = SOURCE_RESISTANCE + 1 / (1j * omega * BLOCK_CAPACITANCE) + self.coil
        self.source_admittance = 1 / self.source_impedance

        # core two-port, the tank and the buffer input on the drain
        self.y11 = blocks.y11[code]
        self.y12 = blocks.y12[code]
        self.y21 = blocks.y21[code]
        self.y22 = blocks.y22[code]
        self.load = 1 / blocks.tank + blocks.buffer_input

        # the drain's feedback through y12 is part of the node's input admittance
        self.input_admittance = self.y11 - self.y12 * self.y21 / (self.y22 + self.load)

    def source_stepup(self):
        """Source-node voltage over port voltage, the series resonance of la with the node."""
        return 1 / (1 + self.coil * self.input_admittance)

    def drain_stepup(self):
        """Drain voltage over source-node voltage."""
        return -self.y21 / (self.y22 + self.load)

    def gain(self):
        """Differential output over differential port voltage, as the gain bench reads it."""
        return self.source_stepup() * self.drain_stepup() * self.blocks.follower

    def gain_db(self):
        return 20 * np.log10(np.abs(self.gain()))

    def s11_db(self):
        impedance = self.coil + 1 / self.input_admittance
        reflection = (impedance - SOURCE_RESISTANCE) / (impedance + SOURCE_RESISTANCE)
        return 20 * np.log10(np.abs(reflection))

    def gate_boost(self):
        """Gate-source swing over source swing, which the cross-coupling raises above 1."""
        return self.blocks.boost[self.code]

    def gm(self):
        """Drain current per gate-source volt, the boost taken out."""
        return np.abs(self.y21) / self.gate_boost()

    def node_response(self, source_current, drain_current):
        """Node voltages for currents injected into the source and drain nodes."""
        matrix = np.array([[self.source_admittance + self.y11, self.y12],
                           [self.y21, self.y22 + self.load]])
        matrix = np.moveaxis(matrix, -1, 0)
        injected = np.stack(np.broadcast_arrays(source_current, drain_current), axis=-1)[..., None]
        return np.linalg.solve(matrix, injected)[..., 0]

    def output_for(self, source_current, drain_current):
        return self.node_response(source_current, drain_current)[:, 1] * self.blocks.follower

    def noise_lines(self):
        """Output noise of each source, V2/Hz per side, the source's at 290 K."""
        kt = 4 * BOLTZMANN * self.blocks.temperature
        series = np.abs(self.output_for(self.source_admittance, 0)) ** 2
        pair = self.blocks.drain_noise[self.code]
        resistor = self.blocks.source_noise[self.code] - pair
        if np.any(resistor < 0):
            raise ModelError("the source node's short-circuit noise is below the drain's, so R1 has none left")
        return {
            "source": 4 * BOLTZMANN * T0 * SOURCE_RESISTANCE * series,
            "la": kt * self.coil.real * series,
            "pair": pair * np.abs(self.output_for(1, -1)) ** 2,
            "r1": resistor * np.abs(self.output_for(1, 0)) ** 2,
            "tank": kt * (1 / self.blocks.tank).real * np.abs(self.output_for(0, 1)) ** 2,
            "buffer": self.blocks.buffer_noise,
        }

    def noise_figure_db(self):
        lines = self.noise_lines()
        return 10 * np.log10(sum(lines.values()) / lines["source"])

    def node_total(self):
        """Admittance that the source node's own current sees, at the middle frequency."""
        return self.source_admittance[CENTRE] + self.input_admittance[CENTRE]

    def measured_compression(self):
        try:
            return self.blocks.compression[self.code]
        except KeyError:
            raise ModelError(f"the large-signal bench was not run at code {self.code}") from None

    def compression(self, amplitude):
        """Pair current and output at a source-node amplitude over their small-signal values."""
        if not AMPLITUDES[0] <= amplitude <= AMPLITUDES[-1]:
            raise ModelError(f"a source swing of {amplitude:.3g} V lies outside the large-signal bench's range")
        drain, output = self.measured_compression()
        return np.interp(amplitude, AMPLITUDES, drain), np.interp(amplitude, AMPLITUDES, output)

    def tone_index(self, frequency):
        index = int(np.argmin(np.abs(FREQUENCIES - frequency)))
        if abs(FREQUENCIES[index] - frequency) > 1e3:
            raise ModelError(f"{frequency:g} Hz is not a frequency of the block benches")
        return index

    def port_amplitude(self):
        """Port voltage per side of each tone at the two-tone bench's level."""
        return np.sqrt(2 * PORT_RESISTANCE * 1e-3 * 10 ** (TONE_DBM / 10)) / 2

    def tone_amplitudes(self):
        """Source-node swing per side of each tone, the port's through the source step-up."""
        stepup = self.source_stepup()
        return [self.port_amplitude() * np.abs(stepup[self.tone_index(tone)]) for tone in TONES]

    def measured_tones(self):
        try:
            return self.blocks.twotone[self.code]
        except KeyError:
            raise ModelError(f"the two-tone block bench was not run at code {self.code}") from None

    def product_terms(self):
        """Output phasors of each third-order mechanism at each product, 2 f1 - f2 first.

        With the source nodes held, the drain's product through the follower is the pair's own and the rest of the
        output's is the buffer's.  Placing the source network on the common mode adds the difference and second
        harmonic tones on the sources and the bias.  The product current that the held node sinks is then put back
        into the node, which the source network and the core load.
        """
        runs = self.measured_tones()
        held, placed = runs["held"], runs["placed"]
        terms = {name: [] for name in MECHANISMS}
        for position, product in enumerate(PRODUCTS, start=2):
            index = self.tone_index(product)
            pair = self.blocks.follower[index] * held.drain[position]
            terms["pair"].append(pair)
            terms["buffer"].append(held.output[position] - pair)
            terms["source_cm"].append(placed.output[position] - held.output[position])
            terms["source_feedback"].append(placed.source[position] * self.output_for(1, 0)[index])
        return {name: np.array(values) for name, values in terms.items()}

    def intercepts_dbm(self):
        """Input intercept of each product, from the output's tones and the sum of its terms."""
        placed = self.measured_tones()["placed"]
        products = sum(self.product_terms().values())
        tones = np.mean(np.abs(placed.output[:2]) ** 2)
        port = 2 * self.tone_amplitudes()[0] / np.abs(self.source_stepup()[self.tone_index(TONES[0])])
        if not np.all(np.abs(products) > 0):
            raise ModelError("a third-order product of the model is zero, so its intercept is undefined")
        return port_power_dbm(port) + 10 * np.log10(tones / np.abs(products) ** 2) / 2

    def iip3_dbm(self):
        """Intercept of the stronger product, as the two-tone bench reads it."""
        return float(np.min(self.intercepts_dbm()))

    def stronger_product(self):
        return int(np.argmin(self.intercepts_dbm()))

    def large_signal(self, amplitude):
        """Source emf, port voltage and output for a source-node amplitude, the pair and buffer compressed."""
        drain, output = self.compression(amplitude)
        node = self.node_total() + (1 - drain) * self.y21[CENTRE]
        emf = amplitude * node / self.source_admittance[CENTRE]
        current = (emf - amplitude) * self.source_admittance[CENTRE]
        port = amplitude + self.coil[CENTRE] * current
        swing = -output * self.y21[CENTRE] * amplitude / (self.y22[CENTRE] + self.load[CENTRE]) \
            * self.blocks.follower[CENTRE]
        return emf, port, swing

    def p1db_dbm(self):
        """Input 1 dB compression at the middle frequency, the pair's compression against its own node."""
        emf, _, swing = self.large_signal(AMPLITUDES[0])
        linear = np.abs(swing / emf)

        def compression_db(amplitude):
            emf, _, output = self.large_signal(amplitude)
            return 20 * np.log10(np.abs(output / emf) / linear) + 1

        if compression_db(AMPLITUDES[-1]) > 0:
            raise ModelError("the gain has not fallen by 1 dB at the large-signal bench's top amplitude")
        amplitude = optimize.brentq(compression_db, AMPLITUDES[0], AMPLITUDES[-1], xtol=1e-7)
        _, port, _ = self.large_signal(amplitude)
        return port_power_dbm(2 * np.abs(port))


def port_power_dbm(amplitude):
    """Power of a differential port amplitude into 100 ohm, as the two-tone bench reads it."""
    return 10 * np.log10(amplitude ** 2 / (2 * PORT_RESISTANCE) / 1e-3)


# command bench

def figures(blocks, code, macro):
    stage = Stage(blocks, code)
    model = stage.gain_db()
    lines = stage.noise_lines()
    noise = sum(lines.values())
    gains = np.array([Stage(blocks, each).gain_db()[CENTRE] for each in range(CODES)])
    steps = np.diff(gains)
    result = {
        "trim_code": code,
        "gain_db": macro[CENTRE],
        "model_gain_db": model[CENTRE],
        "gain_error_db": abs(model[CENTRE] - macro[CENTRE]),
        "band_error_db": np.max(np.abs(model - macro)),
        "p1db_dbm": stage.p1db_dbm(),
        "model_iip3_dbm": stage.iip3_dbm(),
        "model_iip3_low_dbm": stage.intercepts_dbm()[0],
        "model_iip3_high_dbm": stage.intercepts_dbm()[1],
        "model_nf_db": stage.noise_figure_db()[CENTRE],
        "model_s11_db": np.max(stage.s11_db()),
        "model_source_stepup_db": 20 * np.log10(np.abs(stage.source_stepup()[CENTRE])),
        "model_gate_boost": stage.gate_boost()[CENTRE],
        "model_drain_stepup_db": 20 * np.log10(np.abs(stage.drain_stepup()[CENTRE])),
        "model_buffer_db": 20 * np.log10(np.abs(blocks.follower[CENTRE])),
        "model_pair_ma": 1e3 * blocks.pair_current[code],
        "model_pair_ratio": blocks.pair_current[code] / (UNIT_CURRENT * (BASE_UNITS + code)),
        "model_gm_ms": 1e3 * stage.gm()[CENTRE],
        "model_node_ohm": 1 / stage.input_admittance[CENTRE].real,
        "model_tank_ohm": np.abs(blocks.tank[CENTRE]),
        "model_step_min_db": steps.min(),
        "model_step_max_db": steps.max(),
    }
    for name, line in lines.items():
        result[f"model_noise_{name}_pct"] = 100 * line[CENTRE] / noise[CENTRE]

    # each mechanism's share of the stronger product, in dB against the sum
    terms = stage.product_terms()
    product = stage.stronger_product()
    total = np.abs(sum(terms.values())[product])
    for name in MECHANISMS:
        result[f"model_im3_{name}_db"] = 20 * np.log10(np.abs(terms[name][product]) / total)
    result["model_im3_main"] = 1 + int(np.argmax([np.abs(terms[name][product]) for name in MECHANISMS]))
    placed = blocks.twotone[code]["placed"]
    result["model_source_cm_line_uv"] = 1e6 * np.abs(placed.common)
    result["model_vb_line_uv"] = 1e6 * np.abs(placed.bias)
    for each, gain in enumerate(gains):
        result[f"model_gain_code{each}_db"] = gain
    for each in range(CODES):
        result[f"model_nf_code{each}_db"] = Stage(blocks, each).noise_figure_db()[CENTRE]
    for each in sorted(blocks.compression):
        if each != code:
            result[f"model_p1db_code{each}_dbm"] = Stage(blocks, each).p1db_dbm()
            result[f"model_iip3_code{each}_dbm"] = Stage(blocks, each).iip3_dbm()
    # band shape and input impedance per side at the trimmed code, for the behavioural view
    for frequency, gain, impedance in zip(FREQUENCIES, model, stage.coil + 1 / stage.input_admittance):
        megahertz = round(frequency / 1e6)
        result[f"model_band_gain_{megahertz}_db"] = gain
        result[f"model_zin_real_{megahertz}_ohm"] = impedance.real
        result[f"model_zin_imag_{megahertz}_ohm"] = impedance.imag
    return result


def fitted_intercept(corner, lowgain):
    try:
        return views.fitted_intercept(corner, lowgain)
    except views.ViewError as error:
        raise ModelError(str(error)) from None


def corner_temperature():
    try:
        return float(os.environ["SIGNOFF_TEMP"]) + 273.15
    except (KeyError, ValueError):
        raise ModelError("SIGNOFF_TEMP is not set to a temperature") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m skirl.model",
                                     description="the SKIRL model against the transistors, as a signoff command bench")
    parser.add_argument("--every-code", action="store_true",
                        help="run the large-signal bench at every code too, for the records (16 times as long)")
    arguments = parser.parse_args(argv)
    folder, header, netlist = bench_environment("model")
    try:
        lowgain = gain_mode()
        # the transistors' two-tone run is the longest, so it runs beside the block benches
        transistors = start_deck(folder, "macro_twotone", macro_twotone_deck(header, netlist, lowgain))
        try:
            code, macro, measured_macro = macro_gain(folder, header, netlist, lowgain)
            large = range(CODES) if arguments.every_code else [code]
            blocks = measure(folder, header, netlist, corner_temperature(), large, lowgain)
            result = figures(blocks, code, macro)
            result.update(measured_macro)
            measured = read_macro_twotone(transistors)
        finally:
            spice.stop([transistors])
        result["iip3_dbm"] = measured["iip3_dbm"]
        result["iip3_error_db"] = abs(result["model_iip3_dbm"] - measured["iip3_dbm"])
        # the intercept that the view's parameter file was fitted to, which the view bench holds the view to
        result["fitted_iip3_dbm"] = fitted_intercept(os.environ.get("SIGNOFF_CORNER", ""), lowgain)
        result["fitted_iip3_error_db"] = abs(result["fitted_iip3_dbm"] - measured["iip3_dbm"])
    except (ModelError, TrimError, ValueError, np.linalg.LinAlgError) as error:
        sys.exit(f"model: {error}")
    for name, value in result.items():
        if not np.isfinite(value):
            sys.exit(f"model: {name} is {value}")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
