import numpy as np
import pytest

from skirl import rawfile, twotone

NAMES = ["iip3_dbm", "pin_dbm", "gain_db", "iip3_low_dbm", "iip3_high_dbm", "im3_low_dbm", "im3_high_dbm"]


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
    # equal products 60 dB under the -26.02 dBm output tones
    assert results["iip3_low_dbm"] == pytest.approx(-10.0, abs=0.2)
    assert results["iip3_high_dbm"] == pytest.approx(-10.0, abs=0.2)
    assert results["im3_low_dbm"] == pytest.approx(-86.02, abs=0.2)
    assert results["im3_high_dbm"] == pytest.approx(-86.02, abs=0.2)


def test_script_prints_the_figures(folder, module):
    result = module("skirl.twotone", str(folder / "twotone.raw"), "--start", "40e-9")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == NAMES
    assert float(lines[0].split(" = ")[1]) == pytest.approx(-10.0, abs=0.2)


@pytest.fixture
def uneven(ngspice):
    return ngspice("twotone_uneven.cir", "stronger_low.raw", "stronger_high.raw")


# output tones 5A against products A/100 and A/200, A being the -40 dBm input tone
# A/100: 20 log10(500) = 53.98 dB down, intercept -40 + 53.98/2 = -13.01 dBm, level -40 - 40 = -80.00 dBm
# A/200: 20 log10(1000) = 60 dB down, intercept -40 + 60/2 = -10.00 dBm, level -40 - 46.02 = -86.02 dBm
STRONGER = [("stronger_low.raw", {"iip3_low_dbm": -13.01, "iip3_high_dbm": -10.00,
                                   "im3_low_dbm": -80.00, "im3_high_dbm": -86.02}),
            ("stronger_high.raw", {"iip3_low_dbm": -10.00, "iip3_high_dbm": -13.01,
                                    "im3_low_dbm": -86.02, "im3_high_dbm": -80.00})]


@pytest.mark.parametrize("name, expected", STRONGER, ids=["stronger_low", "stronger_high"])
def test_intercept_from_the_stronger_product(uneven, name, expected):
    results = twotone.figures(twotone.transient_plot(rawfile.read(uneven / name)))
    # the mean of the two products would read -11.99 dBm, a factor of 2 in product power 1.5 dB off
    assert results["iip3_dbm"] == pytest.approx(-13.01, abs=0.05)
    for figure, value in expected.items():
        assert results[figure] == pytest.approx(value, abs=0.05), figure
    assert results["pin_dbm"] == pytest.approx(-40.0, abs=0.05)


@pytest.mark.parametrize("name, expected", STRONGER, ids=["stronger_low", "stronger_high"])
def test_script_prints_both_intercepts(uneven, module, name, expected):
    result = module("skirl.twotone", str(uneven / name))
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert list(printed) == NAMES
    assert float(printed["iip3_dbm"]) == pytest.approx(-13.01, abs=0.05)
    for figure, value in expected.items():
        assert float(printed[figure]) == pytest.approx(value, abs=0.05), figure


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
