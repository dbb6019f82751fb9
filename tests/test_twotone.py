import numpy as np
import pytest

from skirl import rawfile, twotone

NAMES = ["iip3_dbm", "pin_dbm", "gain_db"]


@pytest.fixture
def folder(ngspice):
    return ngspice("twotone.cir", "twotone.raw")


def test_let_copies_are_written_as_voltages(folder):
    plot = twotone.transient_plot(rawfile.read(folder / "twotone.raw"))
    assert list(plot.vectors) == ["time", "v(vin)", "v(vout)"]
    assert np.array_equal(twotone.waveform(plot, "vin"), plot.vector("v(vin)"))


def test_figures_of_a_known_cubic(folder):
    results = twotone.figures(twotone.transient_plot(rawfile.read(folder / "twotone.raw")))
    assert list(results) == NAMES
    assert results["iip3_dbm"] == pytest.approx(-10.0, abs=0.2)
    assert results["pin_dbm"] == pytest.approx(-40.0, abs=0.05)
    assert results["gain_db"] == pytest.approx(20 * np.log10(5), abs=0.1)


def test_script_prints_the_figures(folder, module):
    result = module("skirl.twotone", str(folder / "twotone.raw"), "--start", "40e-9")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == NAMES
    assert float(lines[0].split(" = ")[1]) == pytest.approx(-10.0, abs=0.2)


def test_script_reads_the_signoff_folder(folder, module):
    result = module("skirl.twotone", environment={"SIGNOFF_DIR": str(folder)})
    assert result.returncode == 0, result.stderr
    assert result.stdout.startswith("iip3_dbm = ")


@pytest.mark.parametrize("start", ["60e-9", "50.1e-9", "-1e-9"])
def test_script_refuses_a_window_outside_the_data(folder, module, start):
    result = module("skirl.twotone", str(folder / "twotone.raw"), f"--start={start}")
    assert result.returncode != 0
    assert "outside the data" in result.stderr
    assert result.stdout == ""


def test_any_start_keeps_the_window_coherent(folder, module):
    result = module("skirl.twotone", str(folder / "twotone.raw"), "--start=43.21e-9")
    assert result.returncode == 0, result.stderr
    assert float(result.stdout.splitlines()[0].split(" = ")[1]) == pytest.approx(-10.0, abs=0.2)


def test_script_fails_without_a_file(tmp_path, module):
    assert module("skirl.twotone").returncode != 0
    result = module("skirl.twotone", environment={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode != 0
    assert "twotone.raw" in result.stderr


def test_script_fails_on_a_missing_vector(folder, module):
    data = (folder / "twotone.raw").read_bytes()
    (folder / "renamed.raw").write_bytes(data.replace(b"v(vout)", b"v(xout)"))
    result = module("skirl.twotone", str(folder / "renamed.raw"))
    assert result.returncode != 0
    assert "vout" in result.stderr


def test_script_fails_on_a_truncated_file(folder, module):
    data = (folder / "twotone.raw").read_bytes()
    (folder / "short.raw").write_bytes(data[:-100])
    result = module("skirl.twotone", str(folder / "short.raw"))
    assert result.returncode != 0
    assert "truncated" in result.stderr
