import numpy as np
import pytest
import skrf

from skirl import rawfile, sparam

OUTPUTS = ("sparam.raw", "sparam_ascii.raw", "partial.raw")
NAMES = ["s11_db", "mu_min", "mu_cm_min", "sdd21_db", "s11_centre_db"]


@pytest.fixture
def folder(ngspice):
    return ngspice("attenuator.cir", *OUTPUTS)


def mixed(folder, name="sparam.raw"):
    plot = sparam.sparameter_plot(rawfile.read(folder / name))
    return sparam.mixed_mode(sparam.network(plot))


def test_vector_names(folder):
    plot = sparam.sparameter_plot(rawfile.read(folder / "sparam.raw"))
    assert plot.name == "SP Analysis"
    indices = [f"{row}_{column}" for row in range(1, 5) for column in range(1, 5)]
    expected = ["frequency"] + [f"{kind}_{index}" for kind in "syz" for index in indices]
    assert list(plot.vectors)[:len(expected)] == expected
    assert plot.vector("frequency")[0] == pytest.approx(0.1e9)
    assert plot.vector("frequency")[-1] == pytest.approx(10e9)


def test_differential_mode_is_known(folder):
    # half circuit: 50 ohm series arm, then the 50 ohm half shunt beside the 50 ohm load
    network = mixed(folder)
    sdd = sparam.differential(network)
    assert np.allclose(sdd[:, 0, 0], 0.2, atol=1e-9)
    assert np.allclose(sdd[:, 1, 1], -0.2, atol=1e-9)
    assert np.allclose(sdd[:, 1, 0], 0.4, atol=1e-9)
    assert np.allclose(sdd[:, 0, 1], 0.4, atol=1e-9)
    assert np.allclose(sparam.mu(sdd), 3.0, atol=1e-6)
    assert np.allclose(network.s[:, 0:2, 2:4], 0, atol=1e-9)
    assert np.allclose(network.s[:, 2:4, 0:2], 0, atol=1e-9)


def test_common_mode_is_known(folder):
    # half circuit against 50 ohm: series arm, then the half shunt over twice the centre load
    network = mixed(folder)
    omega = 2 * np.pi * network.f
    centre = 1 / (1 / 100 + 1j * omega * 1e-12)
    shunt = 50 + 2 * centre
    impedance = 50 + shunt * 50 / (shunt + 50)
    assert np.allclose(sparam.common(network)[:, 0, 0], (impedance - 50) / (impedance + 50), atol=1e-9)
    assert np.all(sparam.mu(sparam.common(network)) > 1)


def test_figures(folder):
    for name in ("sparam.raw", "sparam_ascii.raw"):
        results = sparam.figures(sparam.sparameter_plot(rawfile.read(folder / name)))
        assert list(results) == NAMES
        assert results["s11_db"] == pytest.approx(20 * np.log10(0.2), abs=1e-6)
        assert results["mu_min"] == pytest.approx(3.0, abs=1e-6)
        assert results["mu_cm_min"] > 1
        assert results["sdd21_db"] == pytest.approx(20 * np.log10(0.4), abs=1e-6)
        assert results["s11_centre_db"] == pytest.approx(20 * np.log10(0.2), abs=1e-6)


def test_centre_is_a_sweep_point():
    frequency = np.array([2.43e9, 2.44e9 * (1 + 1e-12), 2.45e9])
    assert sparam.point(frequency, 2.44e9) == 1
    with pytest.raises(ValueError, match="no point at 2.44e"):
        sparam.point(np.array([2.43e9, 2.45e9]), 2.44e9)


def test_scikit_rf_pairs_adjacent_ports():
    # inp to outp and inn to outn as plain lines, in the deck's port order
    frequency = skrf.Frequency(1, 2, 2, unit="GHz")
    s = np.zeros((2, 4, 4), dtype=complex)
    s[:, 0, 2] = s[:, 2, 0] = s[:, 1, 3] = s[:, 3, 1] = 1
    network = sparam.mixed_mode(skrf.Network(frequency=frequency, s=s, z0=50))
    assert np.allclose(sparam.differential(network), [[0, 1], [1, 0]])
    assert np.allclose(sparam.common(network), [[0, 1], [1, 0]])
    assert np.allclose(network.z0, [100, 100, 25, 25])

    # crossed lines invert the differential mode alone
    s = np.zeros((2, 4, 4), dtype=complex)
    s[:, 0, 3] = s[:, 3, 0] = s[:, 1, 2] = s[:, 2, 1] = 1
    network = sparam.mixed_mode(skrf.Network(frequency=frequency, s=s, z0=50))
    assert np.allclose(sparam.differential(network), [[0, -1], [-1, 0]])
    assert np.allclose(sparam.common(network), [[0, 1], [1, 0]])


def test_mu_of_an_active_two_port():
    # unilateral gain block with a mismatched output: mu = 1 / |S22|
    s = np.array([[[0.3, 0.0], [4.0, 0.5]]], dtype=complex)
    assert sparam.mu(s) == pytest.approx([1 / 0.5])
    s = np.array([[[0.3, 0.0], [4.0, 1.25]]], dtype=complex)
    assert sparam.mu(s) < 1


def test_script_prints_the_figures(folder, module):
    result = module("skirl.sparam", str(folder / "sparam.raw"))
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == NAMES
    values = dict((name, float(value)) for name, value in (line.split(" = ") for line in lines))
    assert values["s11_db"] == pytest.approx(-13.9794, abs=1e-3)
    assert values["mu_min"] == pytest.approx(3.0, abs=1e-4)


def test_script_reads_the_signoff_folder(folder, module):
    result = module("skirl.sparam", environment={"SIGNOFF_DIR": str(folder)})
    assert result.returncode == 0, result.stderr
    assert result.stdout.startswith("s11_db = ")


def test_script_fails_without_a_file(tmp_path, module):
    assert module("skirl.sparam").returncode != 0
    result = module("skirl.sparam", environment={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode != 0
    assert "sparam.raw" in result.stderr
    assert result.stdout == ""


def test_script_fails_on_a_missing_vector(folder, module):
    result = module("skirl.sparam", str(folder / "partial.raw"))
    assert result.returncode != 0
    assert "s_1_3" in result.stderr
    assert result.stdout == ""


def test_script_fails_on_a_garbled_file(folder, module):
    data = (folder / "sparam.raw").read_bytes()
    (folder / "short.raw").write_bytes(data[:len(data) // 2])
    (folder / "bad.raw").write_bytes(data.replace(b"Flags: complex", b"Flags: compound"))
    for name in ("short.raw", "bad.raw"):
        result = module("skirl.sparam", str(folder / name))
        assert result.returncode != 0
        assert result.stdout == ""


def test_script_fails_without_sparameters(ngspice, module):
    folder = ngspice("raw_values.cir", "analysis_binary.raw")
    result = module("skirl.sparam", str(folder / "analysis_binary.raw"))
    assert result.returncode != 0
    assert "no plot holds S-parameters" in result.stderr
