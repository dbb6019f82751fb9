import numpy as np

# ngspice sums its sweep steps, so a point meant for a band edge can land a hair outside
EDGE_TOLERANCE = 1e-9


def worst(frequencies, values, low, high, kind):
    frequencies = np.asarray(frequencies, dtype=float)
    values = np.asarray(values, dtype=float)
    if frequencies.ndim != 1 or frequencies.shape != values.shape:
        raise ValueError("frequencies and values must be one-dimensional and of equal length")
    if kind not in ("max", "min"):
        raise ValueError(f"kind must be 'max' or 'min', not {kind!r}")
    if not low <= high:
        raise ValueError(f"band {low:g} to {high:g} Hz is empty")

    inside = (frequencies >= low - EDGE_TOLERANCE * abs(low)) & (frequencies <= high + EDGE_TOLERANCE * abs(high))
    if not np.any(inside):
        raise ValueError(f"no point lies in the band {low:g} to {high:g} Hz")
    band_frequencies = frequencies[inside]
    band_values = values[inside]
    if np.any(np.isnan(band_values)):
        where = band_frequencies[np.isnan(band_values)][0]
        raise ValueError(f"value at {where:g} Hz is NaN")

    index = np.argmax(band_values) if kind == "max" else np.argmin(band_values)
    return float(band_values[index]), float(band_frequencies[index])
