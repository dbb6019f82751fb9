import numpy as np

from skirl import noise, rawfile, sparam, spectrum, twotone

SOURCE_RESISTANCE = 100.0
EMF_PER_INPUT = 2.0

# lines of the two-tone spectrum, in steps of the tone spacing below the first tone and above the second
SPACING = twotone.F2 - twotone.F1
LINES = (
    (twotone.F1 - 3 * SPACING, "seventh-order product"),
    (twotone.F1 - 2 * SPACING, "fifth-order product"),
    (twotone.F1 - SPACING, "third-order product"),
    (twotone.F1, "tone"),
    (twotone.F2, "tone"),
    (twotone.F2 + SPACING, "third-order product"),
    (twotone.F2 + 2 * SPACING, "fifth-order product"),
    (twotone.F2 + 3 * SPACING, "seventh-order product"),
)


def spectrum_lines(plot, start, window=twotone.WINDOW):
    """Input and output level of every line in LINES, in dBm into 100 ohm differential."""
    t = plot.vector("time").real
    vin = twotone.waveform(plot, "vin")
    vout = twotone.waveform(plot, "vout")
    frequencies = [frequency for frequency, _ in LINES]
    inputs = spectrum.tone_amplitudes(t, vin, frequencies, start, window)
    outputs = spectrum.tone_amplitudes(t, vout, frequencies, start, window)
    return [{"frequency": frequency, "line": line,
             "input_dbm": spectrum.power_dbm(tone_in, twotone.RESISTANCE),
             "output_dbm": spectrum.power_dbm(tone_out, twotone.RESISTANCE)}
            for (frequency, line), tone_in, tone_out in zip(LINES, inputs, outputs)]


def intercept(lines):
    """Input intercept from the recorded lines, as skirl.spectrum takes it from the waveforms."""
    def powers(label):
        found = sorted((line["frequency"], 10 ** (line["output_dbm"] / 10)) for line in lines if line["line"] == label)
        if len(found) != 2:
            raise ValueError(f"{len(found)} lines are labelled {label}, not 2")
        return np.array([power for _, power in found])

    tone_in = next(line["input_dbm"] for line in lines if line["line"] == "tone")
    values = tone_in + 10 * np.log10(np.mean(powers("tone")) / powers("third-order product")) / 2
    return spectrum.stronger_intercept(values)


def frequency_of(plot):
    frequency = plot.vector("frequency")
    if np.any(frequency.imag != 0):
        raise ValueError(f"plot '{plot.name}' has a complex frequency scale")
    frequency = frequency.real
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise ValueError(f"plot '{plot.name}' holds no rising frequency sweep")
    return frequency


def real_vector(plot, name):
    values = plot.vector(name)
    if np.iscomplexobj(values):
        if np.any(values.imag != 0):
            raise ValueError(f"vector '{name}' of plot '{plot.name}' is not real")
        values = values.real
    if not np.all(np.isfinite(values)):
        raise ValueError(f"vector '{name}' of plot '{plot.name}' is not finite")
    return values


def gain_curve(plot):
    """Frequency and voltage gain in dB, from the vector gain that the gain_curve deck writes."""
    return frequency_of(plot), real_vector(plot, "gain")


def s11_curve(plot):
    """Frequency and differential S11 against 100 ohm in dB, from a four-port S-parameter plot."""
    frequency_of(plot)
    mixed = sparam.mixed_mode(sparam.network(plot))
    return mixed.f, sparam.db(sparam.differential(mixed)[:, 0, 0])


def nf_curve(plot):
    """Frequency and noise figure in dB, with the bench's 2 x 50 ohm source driven from one side."""
    frequency = frequency_of(plot)
    density = real_vector(plot, "inoise_spectrum")
    figure = [noise.nf_db(value, SOURCE_RESISTANCE, EMF_PER_INPUT) for value in density]
    return frequency, np.array(figure)


def single_plot(path):
    plots = rawfile.read(path)
    if len(plots) != 1:
        raise rawfile.RawFileError(f"{path}: {len(plots)} plots, not one")
    return plots[0]
