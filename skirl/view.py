"""The Verilog-A view against the extracted macro in the gain fixture, as a signoff command bench.

The small-signal figures of the view are held to the transistors' own at the trimmed code. The view's two-tone
intercept is held to the intercept that its parameter file was fitted to, and the model bench holds that one to the
transistors' two-tone, so the macro's transistor two-tone runs once in each of those two benches and not here."""

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from skirl import band, rawfile, spice, twotone, views
from skirl.trim import PORT_CURRENT, TrimError, bench_environment, gain_mode

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "skirl_view.osdi"
PARAMS = ROOT / "views" / "skirl_params.vh"
SOURCES = (ROOT / "views" / "skirl.va", PARAMS)
CORNERS = ("typ", "slow_hot", "slow_cold", "fast_cold")
PINS = "inp inn outp outn iref trim3 trim2 trim1 trim0 pwrdn lowgain vdd vss"
MATCH_BAND = (2.40e9, 2.48e9)
TWOTONE_START = 250e-9
JOBS = 2

# quantity, how the two are compared
QUANTITIES = (
    ("gain_db", "gain_error_db"),
    ("gain_low_db", "band_low_error_db"),
    ("gain_high_db", "band_high_error_db"),
    ("s11_db", "s11_error_db"),
    ("nf_db", "nf_error_db"),
    ("supply_ma", "supply_error_pct"),
    ("pd_ua", "pd_error_pct"),
)


class ViewBenchError(RuntimeError):
    pass


TRANSISTORS = """.include {netlist}
.include {root}/cells/skirl.spice
"""

VIEW = """.model skirl_view_model skirl_view corner={corner}
.subckt skirl {pins}
nview {pins} skirl_view_model
.ends skirl
"""

SMALL_SOURCE = """.param tramp=10n
vemf emf 0 dc 0 ac 1
"""

# as the two-tone deck
TWOTONE_SOURCE = """.param tramp=5n
.param tone_dbm=-30
.param tone_amplitude={sqrt(0.2*pow(10, tone_dbm/10))}
vemf emf tone dc 0 ac 1 sin(0 {tone_amplitude} 2.44g)
vtone tone 0 dc 0 sin(0 {tone_amplitude} 2.45g)
.save v(inp) v(inn) v(outp) v(outn)
"""

# the last definition of a parameter holds, so the mode follows the fixture's default
DECK = """SKIRL view comparison, {title}
.include {header}
{dut}.include {root}/benches/fixture.inc
.param lowgain={lowgain}
{source}.option sparse
{start}.control
{setup}{analyses}.endc
.end
"""

# the transistors' code comes from the trim step, which the view's deck is given
TRIM = ".include {root}/benches/trim.inc\n"
VIEW_SETUP = """pre_osdi {osdi}
set vdd_corner = $&const.vdd_corner
alterparam code = {code}
reset
"""

SMALL = """ac lin 9 2.40g 2.48g
let gain = db(mag((v(outp)-v(outn))/(v(inp)-v(inn))))
""" + PORT_CURRENT + """
let impedance = (v(srcp)-v(srcn))/port_current
let reflection = db(mag((impedance-100)/(impedance+100)))
let frequency_hz = real(frequency)
echo band_frequency $&frequency_hz
echo band_gain $&gain
echo band_s11 $&reflection

* supply with the reference pin, as the power row
op
let supply = -1000*(i(vsupply) + i(vrefsupply))
echo supply_ma $&supply

* source resistors at 290 K, as the noise deck
let source_dtemp = 16.85 - @rsourcep[temp]
alter rsourcep dtemp = $&source_dtemp
alter rsourcen dtemp = $&source_dtemp
noise v(outp,outn) vemf lin 3 2.43g 2.45g 1
setplot previous
let nf = 10*log10((2*inoise_spectrum[1])^2/(4*1.380649e-23*290*100))
echo nf_db $&nf

* vdd alone in power-down, as the model bench
alter vpwrdn dc = $vdd_corner
op
let pd = -1e6*i(vsupply)
echo pd_ua $&pd
"""

TWOTONE = """tran 5p 450n 200n 5p
let vin = v(inp)-v(inn)
let vout = v(outp)-v(outn)
set filetype=binary
write twotone.raw time vin vout
"""

def deck_text(kind, analysis, header, netlist, corner, code=None, lowgain=0):
    """One deck: the transistors or the view, small signal or two tones, in one gain mode."""
    source, analyses = (SMALL_SOURCE, SMALL) if analysis == "small" else (TWOTONE_SOURCE, TWOTONE)
    if kind == "transistors":
        dut, start, setup = TRANSISTORS.format(netlist=netlist, root=ROOT), TRIM.format(root=ROOT), ""
    else:
        dut, start = VIEW.format(corner=CORNERS.index(corner), pins=PINS), ""
        setup = VIEW_SETUP.format(osdi=OSDI, code=code)
    return DECK.format(title=f"{kind}, {analysis}", header=header, dut=dut, root=ROOT, source=source, start=start,
                       setup=setup, analyses=analyses, lowgain=lowgain)


def run_deck(folder, name, text):
    """Run a deck in a folder of its own, since each two-tone deck writes twotone.raw, and return its log."""
    place = Path(folder) / name
    place.mkdir(parents=True, exist_ok=True)
    return spice.run(place / f"{name}.sp", text, ViewBenchError)


def echoed(text, name, points, source):
    """Values of the one line 'name v1 v2 ...' that a deck echoed."""
    found = re.findall(rf"(?m)^{name} (.*?)\s*$", text)
    if len(found) != 1:
        raise ViewBenchError(f"{source} printed {len(found)} lines of {name}, not one")
    try:
        values = np.array([float(value) for value in found[0].split()])
    except ValueError:
        raise ViewBenchError(f"{source} printed an unreadable {name} line: {found[0]!r}") from None
    if values.size != points or not np.all(np.isfinite(values)):
        raise ViewBenchError(f"{source} printed {name} with other than {points} finite values")
    return values


def small_figures(text, source):
    frequency = echoed(text, "band_frequency", 9, source)
    gain = echoed(text, "band_gain", 9, source)
    figures = {"gain_low_db": gain[0], "gain_high_db": gain[-1],
               "gain_db": float(np.interp(2.44e9, frequency, gain)),
               "s11_db": band.worst(frequency, echoed(text, "band_s11", 9, source), *MATCH_BAND, "max")[0]}
    for name in ("supply_ma", "nf_db", "pd_ua"):
        figures[name] = echoed(text, name, 1, source)[0]
    return figures


def trim_code(text, source):
    codes = re.findall(r"(?m)^trim_code = (\S+)\s*$", text)
    if len(codes) != 1:
        raise ViewBenchError(f"{source} printed no single trim code")
    code = float(codes[0])
    if code != int(code) or not 0 <= code <= 15:
        raise ViewBenchError(f"{source} printed trim code {codes[0]}")
    return int(code)


def twotone_intercept(folder):
    try:
        return twotone.figures(twotone.transient_plot(rawfile.read(Path(folder) / "twotone.raw")),
                               TWOTONE_START)["iip3_dbm"]
    except (OSError, ValueError) as error:
        raise ViewBenchError(f"two-tone in {folder}: {error}") from None


def compare(transistors, view):
    """Both sides' figures and their differences, dB apart or percent of the transistors' current."""
    result = {}
    for name, error in QUANTITIES:
        if name not in transistors or name not in view:
            raise ViewBenchError(f"no {name} on both sides")
        result[f"transistors_{name}"] = transistors[name]
        result[f"view_{name}"] = view[name]
        if error.endswith("_pct"):
            if not transistors[name] > 0:
                raise ViewBenchError(f"the transistors' {name} is {transistors[name]}, so no percentage")
            result[error] = 100 * abs(view[name] - transistors[name]) / transistors[name]
        else:
            result[error] = abs(view[name] - transistors[name])
    return result


def stale(target, sources):
    """True when the compiled view is older than any of its sources."""
    built = target.stat().st_mtime
    return any(source.stat().st_mtime > built for source in sources)


def fitted_intercept(corner, lowgain):
    try:
        return views.fitted_intercept(corner, lowgain, PARAMS)
    except views.ViewError as error:
        raise ViewBenchError(str(error)) from None


def measure(folder, header, netlist, corner, lowgain=0):
    if corner not in CORNERS:
        raise ViewBenchError(f"the view has no corner {corner!r}, only {', '.join(CORNERS)}")
    if not OSDI.is_file():
        raise ViewBenchError(f"{OSDI} is missing; build it with make view")
    if stale(OSDI, SOURCES):
        raise ViewBenchError(f"{OSDI} is older than its sources; build it with make view")

    small = run_deck(folder, "transistors_small", deck_text("transistors", "small", header, netlist, corner,
                                                            lowgain=lowgain))
    code = trim_code(small, "transistors_small")
    transistors = small_figures(small, "transistors_small")

    with ThreadPoolExecutor(JOBS) as pool:
        small = pool.submit(run_deck, folder, "view_small", deck_text("view", "small", header, netlist, corner, code, lowgain))
        pool.submit(run_deck, folder, "view_twotone",
                    deck_text("view", "twotone", header, netlist, corner, code, lowgain)).result()
        small = small.result()
    view = small_figures(small, "view_small")
    result = compare(transistors, view)

    fitted = fitted_intercept(corner, lowgain)
    result["fitted_iip3_dbm"] = fitted
    result["view_iip3_dbm"] = twotone_intercept(Path(folder) / "view_twotone")
    result["iip3_fitted_error_db"] = abs(result["view_iip3_dbm"] - fitted)
    return code, result


def main():
    folder, header, netlist = bench_environment("view")
    try:
        code, result = measure(folder, header, netlist, os.environ.get("SIGNOFF_CORNER", ""), gain_mode())
    except (ViewBenchError, TrimError) as error:
        sys.exit(f"view: {error}")
    print(f"trim_code = {code}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
