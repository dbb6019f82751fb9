import json
import shutil
import subprocess

import numpy as np
import pytest
import skrf

from conftest import quiet_environment
from skirl import coilfit

FREQUENCY = skrf.Frequency(0.1, 10, 199, unit="GHz")

LA = {"l1": 1.35e-9, "r1": 0.9, "l2": 0.15e-9, "r2": 4.0, "cw": 12e-15, "cox_a": 40e-15, "rsub_a": 800.0,
      "csub_a": 15e-15, "cox_b": 45e-15, "rsub_b": 900.0, "csub_b": 18e-15}

LT = {"l1": 6.2e-9, "r1": 3.6, "l2": 0.6e-9, "r2": 20.0, "cw": 100e-15, "cox_a": 80e-15, "rsub_a": 1500.0,
      "csub_a": 25e-15, "cox_b": 70e-15, "rsub_b": 1200.0, "csub_b": 20e-15, "rw": 6.0, "lw": 0.4e-9}

COIL = {"generator": "inductor2", "turns": 2, "width": 8.0, "space": 2.1, "diameter": 185.0}
HALF = {"generator": "inductor2", "turns": 5, "width": 8.0, "space": 2.1, "diameter": 150.0}


# the circuit's own nodal analysis, written apart from the fit's formulas

def stamp(y, a, b, admittance):
    y[:, a, a] += admittance
    if b is not None:
        y[:, b, b] += admittance
        y[:, a, b] -= admittance
        y[:, b, a] -= admittance


def reduce(y, ports):
    inner = [index for index in range(y.shape[1]) if index not in ports]
    a = y[:, ports][:, :, ports]
    b = y[:, ports][:, :, inner]
    c = y[:, inner][:, :, ports]
    d = y[:, inner][:, :, inner]
    return a - b @ np.linalg.solve(d, c)


def shunts(y, omega, node, inner, cox, rsub, csub):
    stamp(y, node, inner, 1j * omega * cox)
    stamp(y, inner, None, 1 / rsub + 1j * omega * csub)


def two_port(values, frequency=FREQUENCY.f):
    omega = 2 * np.pi * frequency
    # nodes a, b, after r1, after l1, substrate under a and under b, after cw, after lw
    path = "lw" in values
    nodes = 8 if path else 6
    y = np.zeros((len(omega), nodes, nodes), complex)
    stamp(y, 0, 2, 1 / values["r1"])
    stamp(y, 2, 3, 1 / (1j * omega * values["l1"]))
    stamp(y, 3, 1, 1 / values["r2"] + 1 / (1j * omega * values["l2"]))
    if path:
        stamp(y, 0, 6, 1j * omega * values["cw"])
        stamp(y, 6, 7, 1 / (1j * omega * values["lw"]))
        stamp(y, 7, 1, 1 / values["rw"])
    else:
        stamp(y, 0, 1, 1j * omega * values["cw"])
    shunts(y, omega, 0, 4, values["cox_a"], values["rsub_a"], values["csub_a"])
    shunts(y, omega, 1, 5, values["cox_b"], values["rsub_b"], values["csub_b"])
    return reduce(y, [0, 1])


def network(y, frequency=FREQUENCY):
    return skrf.Network(frequency=frequency, s=skrf.network.y2s(y, 50.0), z0=50)


def scaled(values, factor, names):
    return {name: value * (factor if name in names else 1) for name, value in values.items()}


# fit of known networks

@pytest.mark.parametrize("block, values", [("skirl_la", LA), ("skirl_lt", LT)])
def test_known_network_fits_back(block, values):
    fitted = coilfit.fit(block, network(two_port(values)))
    for name, value in values.items():
        assert fitted[name] == pytest.approx(value, rel=1e-4), name


@pytest.mark.parametrize("values", [LA, LT])
def test_fit_formulas_agree_with_nodal_analysis(values):
    assert np.allclose(coilfit.admittance(FREQUENCY.f, values), two_port(values), rtol=1e-10, atol=1e-15)


def test_tank_half_needs_its_winding_path_above_the_self_resonance():
    data = network(two_port(LT))
    lossless = {name: value for name, value in LT.items() if name not in coilfit.WINDING_PATH}
    assert "s_error" in failed("skirl_lt", data, lossless)
    assert coilfit.self_resonance(data.f, coilfit.impedance("skirl_lt", two_port(LT))) < 10e9


def test_tank_half_is_seen_from_d_with_vdd_grounded():
    z = coilfit.impedance("skirl_lt", two_port(LT, np.array([0.1e9])))
    assert coilfit.inductance([0.1e9], z)[0] == pytest.approx(LT["l1"] + LT["l2"], rel=0.01)
    assert z[0].real == pytest.approx(LT["r1"], rel=0.05)


# limit checks

def failed(block, data, values):
    return {check.name for check in coilfit.checks(block, data, values) if not check.passed}


def test_true_values_pass_every_limit():
    assert failed("skirl_la", network(two_port(LA)), LA) == set()
    assert failed("skirl_lt", network(two_port(LT)), LT) == set()


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_factor_of_two_in_l_fails(factor):
    wrong = scaled(LA, factor, ("l1", "l2"))
    assert {"l_error", "s_error"} <= failed("skirl_la", network(two_port(LA)), wrong)


def test_wrong_sign_of_the_loss_fails():
    wrong = scaled(LA, -1.0, ("r1", "r2"))
    assert {"q_error", "q_sign"} <= failed("skirl_la", network(two_port(LA)), wrong)


def test_q_limit_is_tighter_for_the_tank():
    data = network(two_port(LT))
    lossy = scaled(LT, 1.1, ("r1", "r2"))
    assert "q_error" in failed("skirl_lt", data, lossy)
    assert "q_error" not in {check.name for check in coilfit.checks("skirl_lt", data, lossy, q_limit=0.05)
                             if not check.passed}


# touchstone files

def touchstone(tmp_path, values=LA, name="coil.s2p"):
    path = tmp_path / name
    network(two_port(values)).write_touchstone(str(path))
    return path


def test_good_file_reads(tmp_path):
    data = coilfit.read(touchstone(tmp_path), 2)
    assert data.f[0] == pytest.approx(0.1e9) and data.f[-1] == pytest.approx(10e9)


def edited(path, change):
    lines = path.read_text().splitlines()
    records = [index for index, line in enumerate(lines) if line and line[0] not in "!#"]
    change(lines, records)
    path.write_text("\n".join(lines) + "\n")
    return path


def truncate(lines, records):
    del lines[records[-1] + 1:]
    lines[records[-1]] = " ".join(lines[records[-1]].split()[:4])


def garble(lines, records):
    fields = lines[records[100]].split()
    fields[3] = "0.1x3"
    lines[records[100]] = " ".join(fields)


def drop_column(lines, records):
    lines[records[50]] = " ".join(lines[records[50]].split()[:-1])


def cut_band(lines, records):
    del lines[records[150]:]


@pytest.mark.parametrize("change, words", [
    (truncate, "not a readable Touchstone"),
    (garble, "not a readable Touchstone"),
    (drop_column, "not a readable Touchstone"),
    (cut_band, "short of the fit band"),
])
def test_broken_file_fails(tmp_path, change, words):
    path = edited(touchstone(tmp_path), change)
    with pytest.raises(coilfit.CoilFitError, match=words):
        coilfit.read(path, 2)


def test_wrong_port_count_fails(tmp_path):
    with pytest.raises(coilfit.CoilFitError, match="holds 2 ports, not 3"):
        coilfit.read(touchstone(tmp_path), 3)


def test_missing_file_fails(tmp_path):
    with pytest.raises(coilfit.CoilFitError, match="does not exist"):
        coilfit.read(tmp_path / "none.s2p", 2)


# temperature coefficients

def test_coefficients_give_back_a_quadratic():
    tc1, tc2 = 3.5e-3, 2e-6
    law = {t: 1.7 * (1 + tc1 * (t - 27) + tc2 * (t - 27) ** 2) for t in (-40.0, 27.0, 85.0)}
    assert coilfit.coefficients(law) == pytest.approx((tc1, tc2), rel=1e-9)


def metal_at(values, temperature):
    return scaled(values, 1 + 3.53e-3 * (temperature - 27), ("r1", "r2"))


def write_runs(tmp_path, values=LA):
    return {t: touchstone(tmp_path, metal_at(values, t), f"coil_{t:g}.s2p") for t in (27.0, -40.0, 85.0)}


def test_whole_fit_writes_the_subcircuits(tmp_path, capsys):
    output = tmp_path / "skirl_la.spice"
    values, tcs = coilfit.run("skirl_la", write_runs(tmp_path), COIL, output)
    printed = capsys.readouterr().out

    assert tcs["r1"][0] == pytest.approx(3.53e-3, rel=1e-3)
    assert abs(tcs["r1"][1]) < 1e-8
    for name in ("l_error at -40 C", "q_error at 27 C", "s_error at 85 C"):
        assert f"{name} = " in printed
    assert "self-resonance at 27 C: EM above 10 GHz, fit " in printed

    schematic = output.read_text().splitlines()
    assert schematic[0].startswith("* input coil La") and "generated by python3 -m skirl.coilfit" in schematic[0]
    assert coilfit.header_parameters(output) == COIL
    assert schematic[-3:] == [".subckt skirl_la a b vss", "xcoil a b vss inductor2 w=8u s=2.1u d=185u nr_r=2",
                              ".ends skirl_la"]
    device = (tmp_path / "skirl_la_model.spice").read_text()
    assert ".subckt inductor2 la lb sub w=8u s=2.1u d=185u nr_r=2" in device
    assert "tc1=" in device
    extracted = (tmp_path / "skirl_la_extracted.spice").read_text().splitlines()
    assert extracted[-1] == ".ends skirl_la"
    assert "xcoil a b vss inductor2 w=8u s=2.1u d=185u nr_r=2" in extracted
    elements = [line.split()[0] for line in extracted if line and line[0] not in "*."]
    assert {name[0] for name in elements} == {"x", "c", "r"}


def test_fit_that_misses_a_limit_writes_nothing(tmp_path, monkeypatch, capsys):
    output = tmp_path / "skirl_la.spice"
    monkeypatch.setattr(coilfit, "fit", lambda block, data: scaled(LA, 2.0, ("l1", "l2")))
    with pytest.raises(coilfit.CoilFitError, match="misses a limit"):
        coilfit.run("skirl_la", write_runs(tmp_path), COIL, output)
    assert "FAIL" in capsys.readouterr().out
    assert not list(tmp_path.glob("*.spice"))


def test_command_needs_both_temperatures(tmp_path, capsys):
    paths = write_runs(tmp_path)
    code = coilfit.main(["skirl_la", "--em", str(paths[27.0]), "--hot", str(paths[85.0]), "--coil",
                         '{"generator": "inductor2", "turns": 2, "width": 8, "space": 2.1, "diameter": 185}',
                         "--out", str(tmp_path / "skirl_la.spice")])
    assert code == 1
    assert "both the -40 C and the 85 C run" in capsys.readouterr().err


# the written subcircuit in ngspice

@pytest.mark.parametrize("block, coil, values, temperature, metal", [("skirl_la", COIL, LA, 85.0, 1),
                                                                     ("skirl_la", COIL, LA, 27.0, 0),
                                                                     ("skirl_lt", HALF, LT, -40.0, -1)])
def test_subcircuit_simulates_as_the_fit(tmp_path, block, coil, values, temperature, metal):
    program = shutil.which("ngspice")
    if program is None:
        pytest.fail("ngspice is not on PATH")
    tcs = {"r1": (3.5e-3, 1e-6), "r2": (2.5e-3, -1e-6)}
    scales = {"r1": (0.7, 1.3), "r2": (0.8, 1.15)}
    coilfit.write(tmp_path / "coil.spice", block, coil, {"27 C": "coil.s2p"}, values, tcs, [], scales)
    if block == "skirl_la":
        instance, drive, probe, scale = "xdut a b 0 skirl_la", "iin b a dc 0 ac 1", "v(a,b)", 1.0
    else:
        instance, drive, probe, scale = "xdut dp dn 0 0 skirl_lt", "iin dn dp dc 0 ac 1", "v(dp,dn)", 0.5
    deck = "\n".join(["* coil check", ".include coil_model.spice", ".include coil_extracted.spice", instance, drive,
                      "rfloat a 0 1e12", f".temp {temperature:g}", ".control", "set num_threads=1",
                      "ac lin 3 1e9 9e9", f"print {probe}", ".endc", f".param coil_metal = {metal}", ".end", ""])
    (tmp_path / "check.sp").write_text(deck)
    done = subprocess.run([program, "-b", "check.sp"], cwd=tmp_path, env=quiet_environment(tmp_path),
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    rows = [line.split() for line in done.stdout.splitlines() if line[:1].isdigit() and "e+09" in line]
    simulated = np.array([float(row[2].rstrip(",")) + 1j * float(row[3]) for row in rows]) * scale

    frequency = np.array([1e9, 5e9, 9e9])
    cornered = {**values, **{name: values[name] * {-1: low, 0: 1, 1: high}[metal] for name, (low, high) in scales.items()}}
    model = coilfit.impedance(block, coilfit.admittance(frequency, coilfit.at_temperature(cornered, tcs, temperature)))
    assert len(simulated) == 3
    assert simulated == pytest.approx(model, rel=1e-5)


# drawn parameters and borrowed coefficients

def test_drawn_parameters_from_the_layout_document():
    document = {"coils": {}, "blocks": {"skirl_la": [{"name": "la", "origin": [0, 0], **COIL, "outer": 221.22}]}}
    assert coilfit.coil_parameters(json.dumps(document), "skirl_la") == COIL


def test_tank_halves_of_two_kinds_fail():
    document = {"blocks": {"skirl_lt": [{**HALF}, {**HALF, "turns": 4}]}}
    with pytest.raises(coilfit.CoilFitError, match="holds 2 coils of 2 kinds, not 2 of one"):
        coilfit.coil_parameters(json.dumps(document), "skirl_lt")


def test_tank_borrows_the_coefficients_of_another_model(tmp_path):
    tcs = {"r1": (3.7e-3, 1e-7), "r2": (2.1e-3, -2e-7)}
    coilfit.write(tmp_path / "skirl_la.spice", "skirl_la", COIL, {"27 C": "coil.s2p"}, LA, tcs, [])
    borrowed = coilfit.borrowed_coefficients(tmp_path / "skirl_la_model.spice")
    assert {name: pytest.approx(pair) for name, pair in tcs.items()} == borrowed

    path = tmp_path / "tank.s2p"
    data = network(two_port(LT))
    data.comments = " synthetic tank half of known values"
    data.write_touchstone(str(path))
    output = tmp_path / "skirl_lt.spice"
    coilfit.run("skirl_lt", {27.0: path}, HALF, output, tmp_path / "skirl_la_model.spice")
    header = output.read_text()
    assert "* run at 27 C: tank.s2p, synthetic tank half of known values" in header
    assert "tc1 and tc2 are those of skirl_la_model.spice" in header
    assert "tc1=3.700000e-03" in (tmp_path / "skirl_lt_model.spice").read_text()
    device = (tmp_path / "skirl_lt_model.spice").read_text()
    assert "* winding        Yab = 1 / Zs + 1 / (rw + j w lw + 1 / (j w cw)) from la to lb, in this model" in device
    for line in ("cw la w1 ", "lw w1 w2 ", "rw w2 lb "):
        assert line in device
    extracted = (tmp_path / "skirl_lt_extracted.spice").read_text().splitlines()
    elements = [line.split()[0] for line in extracted if line and line[0] not in "*."]
    assert {name[0] for name in elements} == {"x", "c", "r"}
    assert not [name for name in elements if name.startswith("cw")]


def test_tank_without_temperature_runs_or_borrowed_coefficients_fails(tmp_path):
    path = tmp_path / "tank.s2p"
    network(two_port(LT)).write_touchstone(str(path))
    with pytest.raises(coilfit.CoilFitError, match="must come from another model"):
        coilfit.run("skirl_lt", {27.0: path}, HALF, tmp_path / "skirl_lt.spice")


def test_model_without_coefficients_cannot_lend_them(tmp_path):
    path = tmp_path / "plain.spice"
    path.write_text(".subckt inductor2 la lb sub\nr1 la n1 1\nl1 n1 lb 1n\n.ends inductor2\n")
    with pytest.raises(coilfit.CoilFitError, match="holds no temperature coefficients"):
        coilfit.borrowed_coefficients(path)


# metal corners

def test_corner_scales_from_the_temperature_law():
    scales = coilfit.equivalent_scales({"r1": (3.8e-3, 0.0), "r2": (1.9e-3, 0.0)})
    assert scales["r1"] == pytest.approx((7.5 / 11, 14.5 / 11))
    assert scales["r2"] == pytest.approx((1 - 0.5 * (1 - 7.5 / 11), 1 + 0.5 * (14.5 / 11 - 1)))


def test_corner_scales_refitted_from_sheet_resistance_runs(tmp_path, capsys):
    runs = write_runs(tmp_path)
    corners = {"min": touchstone(tmp_path, scaled(LA, 0.7, ("r1",)), "min.s2p"),
               "max": touchstone(tmp_path, scaled(LA, 1.3, ("r1", "r2")), "max.s2p")}
    output = tmp_path / "skirl_la.spice"
    coilfit.run("skirl_la", runs, COIL, output, corner_paths=corners)
    model = (tmp_path / "skirl_la_model.spice").read_text()
    assert "r1 la n1 {0.9*(coil_metal>0?1.30000:coil_metal<0?0.70000:1)}" in model
    assert "r2 n2 lb {4*(coil_metal>0?1.30000:coil_metal<0?1.00000:1)}" in model
    assert "s_error at max sheet resistance = " in capsys.readouterr().out
    assert "* run at min sheet resistance: min.s2p" in output.read_text()


def test_one_metal_corner_alone_fails(tmp_path):
    corners = {"max": touchstone(tmp_path, scaled(LA, 1.3, ("r1", "r2")), "max.s2p")}
    with pytest.raises(coilfit.CoilFitError, match="both the minimum and the maximum"):
        coilfit.run("skirl_la", write_runs(tmp_path), COIL, tmp_path / "skirl_la.spice", corner_paths=corners)


def test_coefficients_of_the_winding_metal(tmp_path):
    output = tmp_path / "skirl_la.spice"
    values, tcs = coilfit.run("skirl_la", {27.0: touchstone(tmp_path)}, COIL, output, "metal")
    assert tcs == {"r1": (coilfit.WINDING_TC, 0.0), "r2": (coilfit.WINDING_TC / 2, 0.0)}
    assert "r1 takes TopMetal2's coefficient 0.0038 /K" in output.read_text()
