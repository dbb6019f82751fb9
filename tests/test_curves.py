import math
from pathlib import Path

import numpy as np
import pytest

from skirl import curves, rawfile, records
from skirl.rawfile import Plot, RawFileError

CONFIG = Path(__file__).resolve().parent.parent / "signoff" / "skirl.toml"


def lines_of(levels):
    # output levels at the eight lines, inputs of -40 dBm on the tones and far below elsewhere
    return [{"frequency": frequency, "line": line, "input_dbm": -40.0 if line == "tone" else -200.0,
             "output_dbm": level} for (frequency, line), level in zip(curves.LINES, levels)]


def sweep(name, **vectors):
    frequency = np.array([2.40e9, 2.44e9, 2.48e9], dtype=complex)
    return Plot(name=name, flags=("complex",), vectors={"frequency": frequency, **vectors})


# two-tone lines

@pytest.fixture
def twotone_folder(ngspice):
    return ngspice("twotone.cir", "twotone.raw")


def test_lines_of_a_known_cubic(twotone_folder):
    # a1 = 5 and IIP3 = -10 dBm at -40 dBm a tone: tones at -26.02 dBm, third-order products 60 dB below
    plot = rawfile.read(twotone_folder / "twotone.raw")[0]
    lines = curves.spectrum_lines(plot, 50e-9)
    assert [line["frequency"] for line in lines] == pytest.approx([2.41e9 + step * 10e6 for step in range(8)])
    levels = {line["frequency"]: line for line in lines}
    tone_out = -40 + 20 * math.log10(5)
    for frequency in (2.44e9, 2.45e9):
        assert levels[frequency]["line"] == "tone"
        assert levels[frequency]["input_dbm"] == pytest.approx(-40.0, abs=0.05)
        assert levels[frequency]["output_dbm"] == pytest.approx(tone_out, abs=0.05)
    for frequency in (2.43e9, 2.46e9):
        assert levels[frequency]["line"] == "third-order product"
        assert levels[frequency]["output_dbm"] == pytest.approx(tone_out - 60, abs=0.2)
        assert levels[frequency]["input_dbm"] < -120
    for frequency in (2.41e9, 2.42e9, 2.47e9, 2.48e9):
        assert levels[frequency]["output_dbm"] < -120
    assert curves.intercept(lines) == pytest.approx(-10.0, abs=0.2)


def test_lines_fail_on_a_missing_output(twotone_folder):
    data = (twotone_folder / "twotone.raw").read_bytes()
    (twotone_folder / "renamed.raw").write_bytes(data.replace(b"v(vout)", b"v(xout)"))
    plot = rawfile.read(twotone_folder / "renamed.raw")[0]
    with pytest.raises(RawFileError, match="vout"):
        curves.spectrum_lines(plot, 50e-9)


def test_lines_fail_on_a_truncated_file(twotone_folder):
    data = (twotone_folder / "twotone.raw").read_bytes()
    (twotone_folder / "short.raw").write_bytes(data[:-100])
    with pytest.raises(RawFileError, match="truncated"):
        rawfile.read(twotone_folder / "short.raw")


def test_lines_fail_on_a_short_window(twotone_folder):
    plot = rawfile.read(twotone_folder / "twotone.raw")[0]
    with pytest.raises(ValueError, match="outside the data"):
        curves.spectrum_lines(plot, 60e-9)


def test_intercept_of_recorded_lines():
    # 20 dB of gain and products 60 dB under the tones put the intercept 30 dB above the -40 dBm input
    assert curves.intercept(lines_of([-200, -200, -80, -20, -20, -80, -200, -200])) == pytest.approx(-10.0, abs=1e-9)

    # uneven products give the intercept of the stronger, -40 + (-20 + 77)/2 = -11.5 dBm on either side
    for levels in ([-77, -83], [-83, -77]):
        lines = lines_of([-200, -200, levels[0], -20, -20, levels[1], -200, -200])
        assert curves.intercept(lines) == pytest.approx(-11.5, abs=1e-9)


def test_intercept_needs_both_products():
    lines = [line for line in lines_of([-200, -200, -80, -20, -20, -80, -200, -200]) if line["frequency"] != 2.46e9]
    with pytest.raises(ValueError, match="third-order product"):
        curves.intercept(lines)


# S11

@pytest.fixture
def attenuator_folder(ngspice):
    return ngspice("attenuator.cir", "sparam.raw", "partial.raw")


def test_s11_of_the_attenuator(attenuator_folder):
    frequency, s11 = curves.s11_curve(rawfile.read(attenuator_folder / "sparam.raw")[0])
    assert frequency[0] == pytest.approx(0.1e9) and frequency[-1] == pytest.approx(10e9)
    assert np.allclose(s11, 20 * math.log10(0.2), atol=1e-6)


def test_s11_fails_without_every_port(attenuator_folder):
    with pytest.raises(RawFileError, match="s_1_3"):
        curves.s11_curve(rawfile.read(attenuator_folder / "partial.raw")[0])


# noise figure

def test_noise_figure_of_a_matched_resistor(ngspice):
    # 2 x 50 ohm source into a 100 ohm load at 290 K, driven from side p alone
    differential = rawfile.read(ngspice("resistor_noise.cir", "noise.raw") / "noise.raw")[2]
    frequency, figure = curves.nf_curve(differential)
    assert frequency == pytest.approx([2.43e9, 2.44e9, 2.45e9])
    assert figure == pytest.approx([10 * math.log10(2)] * 3, abs=0.05)


def test_noise_figure_from_the_definition():
    density = math.sqrt(4 * 1.380649e-23 * 290 * 100) / 2
    _, figure = curves.nf_curve(sweep("noise", inoise_spectrum=np.full(3, density)))
    assert figure == pytest.approx([0.0] * 3, abs=1e-9)
    _, figure = curves.nf_curve(sweep("noise", inoise_spectrum=np.full(3, 2 * density)))
    assert figure == pytest.approx([10 * math.log10(4)] * 3, abs=1e-9)


@pytest.mark.parametrize("density", [[1e-9, 0.0, 1e-9], [1e-9, np.nan, 1e-9], [1e-9, -1e-9, 1e-9]])
def test_noise_figure_refuses_bad_densities(density):
    with pytest.raises(ValueError):
        curves.nf_curve(sweep("noise", inoise_spectrum=np.array(density)))


def test_noise_figure_needs_the_input_noise():
    with pytest.raises(RawFileError, match="inoise_spectrum"):
        curves.nf_curve(sweep("noise", onoise_spectrum=np.full(3, 1e-9)))


# gain

def test_gain_is_read_as_written():
    frequency, gain = curves.gain_curve(sweep("ac", gain=np.array([14.0, 14.2, 14.1], dtype=complex)))
    assert frequency == pytest.approx([2.40e9, 2.44e9, 2.48e9])
    assert gain == pytest.approx([14.0, 14.2, 14.1])


@pytest.mark.parametrize("gain", [[14.0, 14.2 + 0.1j, 14.1], [14.0, np.nan, 14.1]])
def test_gain_refuses_a_value_that_is_not_a_level(gain):
    with pytest.raises(ValueError):
        curves.gain_curve(sweep("ac", gain=np.array(gain, dtype=complex)))


def test_gain_refuses_a_falling_sweep():
    plot = sweep("ac", gain=np.array([14.0, 14.2, 14.1], dtype=complex))
    plot.vectors["frequency"] = plot.vectors["frequency"][::-1]
    with pytest.raises(ValueError, match="rising"):
        curves.gain_curve(plot)


# signoff output

def test_bench_figures():
    output = ("gain_curve typ: trim_code=6, gain_code8_db=14.494, gain_db=14.148\n"
              "noise_curve slow_hot: trim_code=8, nf_db=5.6034, other=-1.5e-3\n")
    assert records.bench_figures(output, "noise_curve", "slow_hot") == {"trim_code": 8, "nf_db": 5.6034, "other": -1.5e-3}
    with pytest.raises(records.RecordError, match="no figures"):
        records.bench_figures(output, "noise_curve", "typ")
    with pytest.raises(records.RecordError, match="unreadable"):
        records.bench_figures("gain_curve typ: trim_code=six\n", "gain_curve", "typ")


def test_post_start_of_the_twotone_bench():
    assert records.post_start(CONFIG, "twotone") == pytest.approx(250e-9)
    with pytest.raises(records.RecordError):
        records.post_start(CONFIG, "gain")
