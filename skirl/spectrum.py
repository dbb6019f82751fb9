import numpy as np

STEP = 5e-12
BIN_TOLERANCE = 1e-6


def resample(t, v, window_start, window_length, step=STEP):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v)
    if np.iscomplexobj(v):
        if np.any(v.imag != 0):
            raise ValueError("a transient waveform must be real")
        v = v.real
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise ValueError("time and waveform must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("time or waveform is not finite")
    if np.any(np.diff(t) < 0):
        raise ValueError("time must not decrease")
    if not (window_length > 0 and step > 0):
        raise ValueError("window length and step must be positive")

    points = int(round(window_length / step))
    if points < 2 or abs(points * step - window_length) > BIN_TOLERANCE * step:
        raise ValueError(f"window of {window_length:g} s is not a whole number of {step:g} s steps")
    window_end = window_start + window_length
    slack = BIN_TOLERANCE * step
    if window_start < t[0] - slack or window_end > t[-1] + slack:
        raise ValueError(f"window {window_start:g} s to {window_end:g} s lies outside the data "
                         f"({t[0]:g} s to {t[-1]:g} s)")

    # the window is periodic, so its last sample is one step before the end
    samples = window_start + step * np.arange(points)
    return np.interp(samples, t, v)


def tone_amplitudes(t, v, frequencies, window_start, window_length, step=STEP):
    samples = resample(t, v, window_start, window_length, step)
    points = samples.size
    spectrum = np.fft.rfft(samples) / points

    amplitudes = []
    for frequency in np.atleast_1d(frequencies):
        position = frequency * window_length
        index = int(round(position))
        if abs(position - index) > BIN_TOLERANCE:
            raise ValueError(f"{frequency:g} Hz is not on a bin of the {window_length:g} s window "
                             f"(bin {position:.6f})")
        if index < 0 or 2 * index >= points:
            raise ValueError(f"{frequency:g} Hz is outside the band of a {step:g} s step")
        scale = 1 if index == 0 else 2
        amplitudes.append(scale * spectrum[index])
    return np.array(amplitudes)


def power_dbm(amplitude, resistance):
    power = abs(amplitude) ** 2 / (2 * resistance)
    if not (np.isfinite(power) and power > 0):
        raise ValueError(f"tone power {power} W has no level in dBm")
    return 10 * np.log10(power / 1e-3)


def intercepts(t, vin, vout, f1, f2, window_start, window_length, resistance=100.0, step=STEP):
    """Input intercept and output level in dBm of each third-order product, 2 f1 - f2 first."""
    products = (2 * f1 - f2, 2 * f2 - f1)
    tones_in = tone_amplitudes(t, vin, (f1, f2), window_start, window_length, step)
    tones_out = tone_amplitudes(t, vout, (f1, f2) + products, window_start, window_length, step)

    input_dbm = power_dbm(tones_in[0], resistance)
    powers = np.abs(tones_out) ** 2
    labels = (f"fundamental at {f1:g} Hz", f"fundamental at {f2:g} Hz",
              f"third-order product at {products[0]:g} Hz", f"third-order product at {products[1]:g} Hz")
    for label, power in zip(labels, powers):
        if not (np.isfinite(power) and power > 0):
            raise ValueError(f"output {label} has power {power}, so the intercept is undefined")

    fundamental = np.mean(powers[:2])
    values = input_dbm + 10 * np.log10(fundamental / powers[2:]) / 2
    levels = np.array([power_dbm(amplitude, resistance) for amplitude in tones_out[2:]])
    return values, levels


def stronger_intercept(values):
    """Intercept of the stronger third-order product, which is the lower of the two."""
    values = np.asarray(values, dtype=float)
    if values.shape != (2,) or not np.all(np.isfinite(values)):
        raise ValueError(f"two finite intercepts are needed, not {values}")
    return float(values.min())


def iip3_dbm(t, vin, vout, f1, f2, window_start, window_length, resistance=100.0, step=STEP):
    values, _ = intercepts(t, vin, vout, f1, f2, window_start, window_length, resistance, step)
    return stronger_intercept(values)
