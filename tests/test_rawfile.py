import numpy as np
import pytest

from skirl import rawfile
from skirl.rawfile import RawFileError

OUTPUTS = ("exact_binary.raw", "exact_ascii.raw", "analysis_binary.raw", "analysis_ascii.raw")


@pytest.fixture
def folder(ngspice):
    return ngspice("raw_values.cir", *OUTPUTS)


def corrupt(folder, name, old, new, count=1):
    data = (folder / name).read_bytes()
    assert data.count(old) >= count, f"{old!r} not in {name}"
    path = folder / f"corrupt_{name}"
    path.write_bytes(data.replace(old, new, count))
    return path


def cut(folder, name, size):
    data = (folder / name).read_bytes()
    path = folder / f"cut_{name}"
    path.write_bytes(data[:size] if size >= 0 else data[:len(data) + size])
    return path


# good files

@pytest.mark.parametrize("name", ["exact_binary.raw", "exact_ascii.raw"])
def test_exact_values(folder, name):
    real, mixed = rawfile.read(folder / name)
    ramp = np.array([0, 0.25, 0.5, 0.75, 1.0])

    assert real.name == "unknown" and real.flags == ("real",)
    assert list(real.vectors) == ["ramp", "wave"]
    assert real.vectors["ramp"].dtype == float
    assert np.array_equal(real.vectors["ramp"], ramp)
    assert np.array_equal(real.vectors["wave"], 3 * ramp - 0.5)

    assert mixed.flags == ("complex",)
    assert list(mixed.vectors) == ["ramp", "phasor"]
    assert np.array_equal(mixed.vectors["ramp"], ramp + 0j)
    assert np.array_equal(mixed.vectors["phasor"], ramp + 1j * (3 * ramp - 0.5))


@pytest.mark.parametrize("name", ["analysis_binary.raw", "analysis_ascii.raw"])
def test_analysis_plots(folder, name):
    transient, ac, operating = rawfile.read(folder / name)
    assert [transient.name, ac.name, operating.name] == ["Transient Analysis", "AC Analysis", "Operating Point"]

    time = transient.vector("time")
    assert time[0] == 0 and time[-1] == pytest.approx(2e-9)
    assert np.all(np.diff(time) > 0)
    assert np.allclose(transient.vector("v(input)"), np.sin(2 * np.pi * 1e9 * time), rtol=0, atol=1e-12)

    frequency = ac.vector("frequency").real
    expected = 1 / (1 + 2j * np.pi * frequency * 1e3 * 1e-12)
    assert frequency[0] == pytest.approx(1e6) and frequency[-1] == pytest.approx(1e9)
    assert np.allclose(ac.vector("v(output)"), expected, rtol=1e-12, atol=0)

    assert operating.vector("v(output)") == pytest.approx([1.0], abs=1e-9)


def test_binary_and_ascii_agree(folder):
    for binary, ascii in zip(rawfile.read(folder / "analysis_binary.raw"),
                             rawfile.read(folder / "analysis_ascii.raw")):
        assert binary.name == ascii.name
        assert list(binary.vectors) == list(ascii.vectors)
        for name, values in binary.vectors.items():
            assert np.allclose(values, ascii.vectors[name], rtol=1e-14, atol=1e-300)


def test_missing_vector_is_named(folder):
    transient = rawfile.read(folder / "analysis_binary.raw")[0]
    with pytest.raises(RawFileError, match="v\\(nowhere\\)"):
        transient.vector("V(nowhere)")


def test_missing_file(tmp_path):
    with pytest.raises(RawFileError, match="cannot read"):
        rawfile.read(tmp_path / "absent.raw")


def test_empty_file(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")
    with pytest.raises(RawFileError, match="no plot"):
        rawfile.read(path)


def test_error_is_a_value_error():
    assert issubclass(RawFileError, ValueError)


# truncated files

@pytest.mark.parametrize("name", OUTPUTS)
@pytest.mark.parametrize("fraction", [0.05, 0.5, 0.9])
def test_cut_short(folder, name, fraction):
    size = int((folder / name).stat().st_size * fraction)
    with pytest.raises(RawFileError):
        rawfile.read(cut(folder, name, size))


@pytest.mark.parametrize("name", OUTPUTS)
def test_last_bytes_missing(folder, name):
    # the ascii files end in a newline and a blank line, so cut into the last number
    with pytest.raises(RawFileError, match="truncated|not a number"):
        rawfile.read(cut(folder, name, -8))


@pytest.mark.parametrize("name", ["exact_binary.raw", "analysis_binary.raw"])
def test_binary_cut_after_data_marker(folder, name):
    data = (folder / name).read_bytes()
    with pytest.raises(RawFileError, match="truncated"):
        rawfile.read(cut(folder, name, data.index(b"Binary:\n") + 8))


# garbled headers

@pytest.mark.parametrize("name", OUTPUTS)
@pytest.mark.parametrize("old, new, message", [
    (b"Flags: real", b"Flags: real wobbly", "unknown flag 'wobbly'"),
    (b"Flags: complex", b"Flags: complex real", "exactly one"),
    (b"No. Points: ", b"No. Points: x", "not a count"),
    (b"Variables:\n", b"Varibles:\n", "garbled header"),
    (b"Plotname:", b"Plot name:", "garbled header"),
    (b"No. Variables: 2", b"No. Variables: 3", "3 variables but 2"),
    (b"No. Variables: 2", b"No. Variables: 1", "more variable lines"),
    (b"No. Variables: 2\n", b"", "no 'no. variables' line"),
])
def test_garbled_header(folder, name, old, new, message):
    with pytest.raises(RawFileError, match=message):
        rawfile.read(corrupt(folder, name, old, new))


@pytest.mark.parametrize("name", OUTPUTS)
def test_garbled_variable_line(folder, name):
    data = (folder / name).read_bytes()
    line = data[data.index(b"\t1\t"):].split(b"\n")[0]
    with pytest.raises(RawFileError, match="variable line"):
        rawfile.read(corrupt(folder, name, line, b"\t7" + line[2:]))


@pytest.mark.parametrize("name", OUTPUTS)
def test_stray_header_line(folder, name):
    with pytest.raises(RawFileError, match="garbled header"):
        rawfile.read(corrupt(folder, name, b"Flags:", b"noise in the header\nFlags:"))


# point counts that disagree with the data

@pytest.mark.parametrize("name, points", [
    ("exact_binary.raw", 5), ("exact_ascii.raw", 5), ("analysis_binary.raw", 208), ("analysis_ascii.raw", 208)])
@pytest.mark.parametrize("change", [1, -1])
def test_point_count_changed(folder, name, points, change):
    old = f"No. Points: {points}".encode()
    new = f"No. Points: {points + change}".encode()
    # a binary plot read too long runs into the next plot's header
    with pytest.raises(RawFileError, match="truncated|garbled header|more values"):
        rawfile.read(corrupt(folder, name, old, new))


@pytest.mark.parametrize("name", ["exact_ascii.raw", "analysis_ascii.raw"])
def test_non_numeric_value(folder, name):
    data = (folder / name).read_bytes()
    values = data.index(b"Values:\n")
    number = data[values:].split(b"\n")[2].split()[-1]
    path = folder / "letters.raw"
    path.write_bytes(data[:values] + data[values:].replace(number, number[:3] + b"O" + number[4:], 1))
    with pytest.raises(RawFileError, match="not a number"):
        rawfile.read(path)


@pytest.mark.parametrize("name", ["exact_ascii.raw", "analysis_ascii.raw"])
def test_point_numbered_wrong(folder, name):
    with pytest.raises(RawFileError, match="numbered"):
        rawfile.read(corrupt(folder, name, b"\n 2\t", b"\n 9\t"))


def test_vector_names_with_spaces_read_from_tab_fields(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text("Title: noise names\nDate: now\nPlotname: Noise Spectral Density Curves\nFlags: real\n"
                    "No. Variables: 2\nNo. Points: 2\nVariables:\n\t0\tfrequency\tfrequency\tgrid=3\n"
                    "\t1\tonoise_n.xr.nr1_body thermal noise\tvoltage-density\nValues:\n"
                    " 0\t1e9\n\t2e-9\n\n 1\t2e9\n\t3e-9\n\n")
    plot = rawfile.read(path)[0]
    assert list(plot.vectors) == ["frequency", "onoise_n.xr.nr1_body thermal noise"]
    assert plot.vectors["onoise_n.xr.nr1_body thermal noise"].tolist() == [2e-9, 3e-9]
