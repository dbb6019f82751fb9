import numpy as np
import pytest

from skirl import spectrum

F1 = 2.44e9
F2 = 2.45e9
START = 50e-9
WINDOW = 200e-9
RESISTANCE = 100.0


def amplitude(dbm):
    return np.sqrt(2 * RESISTANCE * 1e-3 * 10 ** (dbm / 10))


def uneven_time(seed, end=255e-9):
    # steps of 0.5 to 4 ps at random, as a simulator's own time points would fall
    steps = np.random.default_rng(seed).uniform(0.5e-12, 4e-12, size=int(end / 2.25e-12) + 1000)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= end]


def two_tone(time, level_dbm):
    tone = amplitude(level_dbm)
    return tone * np.cos(2 * np.pi * F1 * time + 0.3) + tone * np.cos(2 * np.pi * F2 * time - 1.1)


def cubic(x, gain, intercept_dbm, sign=-1):
    # A_IIP3^2 = 4/3 |a1/a3|
    a3 = sign * 4 / 3 * gain / amplitude(intercept_dbm) ** 2
    return gain * x + a3 * x ** 3


def test_amplitude_and_phase_of_tones():
    time = uneven_time(3)
    wave = 0.2 + 0.5 * np.cos(2 * np.pi * F1 * time + 0.7) + 0.01 * np.sin(2 * np.pi * 2.43e9 * time)
    tones = spectrum.tone_amplitudes(time, wave, [0, F1, 2.43e9, F2], START, WINDOW)
    assert tones[0] == pytest.approx(0.2, abs=1e-4)
    assert abs(tones[1]) == pytest.approx(0.5, rel=2e-3)
    assert np.angle(tones[1]) == pytest.approx(0.7, abs=1e-3)
    # phases are taken at the window start, half a cycle of 2.43 GHz after 50 ns
    assert tones[2] == pytest.approx(0.01 * np.exp(0.5j * np.pi), abs=2e-4)
    assert abs(tones[3]) < 1e-4


@pytest.mark.parametrize("intercept_dbm", [-10.0, -20.0, 5.0])
@pytest.mark.parametrize("sign", [-1, 1])
def test_intercept_of_a_cubic(intercept_dbm, sign):
    time = uneven_time(11)
    level = intercept_dbm - 30
    x = two_tone(time, level)
    y = cubic(x, 5.0, intercept_dbm, sign)

    # a factor of 2 in amplitude moves the answer 3 or 6 dB and a swapped sign 60 dB
    assert spectrum.iip3_dbm(time, x, y, F1, F2, START, WINDOW) == pytest.approx(intercept_dbm, abs=0.2)
    assert spectrum.power_dbm(spectrum.tone_amplitudes(time, x, [F1], START, WINDOW)[0], RESISTANCE) \
        == pytest.approx(level, abs=0.05)


def products(time, low, high):
    return low * np.cos(2 * np.pi * (2 * F1 - F2) * time + 0.4) + high * np.cos(2 * np.pi * (2 * F2 - F1) * time - 2.0)


# tones of -40 dBm in and a gain of 5, with products of 1/100 and 1/200 of a tone's input amplitude
# A/100 against the output tone 5A is 1/500 or 53.98 dB, so the intercept is -40 + 53.98/2 = -13.01 dBm
# A/200 is 1/1000 or 60 dB, so -40 + 60/2 = -10.00 dBm
# at the output A/100 is -40 - 40 = -80.00 dBm and A/200 is -40 - 46.02 = -86.02 dBm
UNEVEN = [((1 / 100, 1 / 200), (-13.01, -10.00), (-80.00, -86.02)),
          ((1 / 200, 1 / 100), (-10.00, -13.01), (-86.02, -80.00))]


@pytest.mark.parametrize("ratios, expected, levels", UNEVEN, ids=["stronger_low", "stronger_high"])
def test_intercept_of_each_product(ratios, expected, levels):
    time = uneven_time(13)
    x = two_tone(time, -40)
    tone = amplitude(-40)
    y = 5 * x + products(time, ratios[0] * tone, ratios[1] * tone)

    intercepts, outputs = spectrum.intercepts(time, x, y, F1, F2, START, WINDOW)
    # a factor of 2 in power moves an intercept 1.5 dB, a swapped side 3 dB and the mean of the products 1 dB
    assert intercepts == pytest.approx(expected, abs=0.05)
    assert outputs == pytest.approx(levels, abs=0.05)
    assert spectrum.iip3_dbm(time, x, y, F1, F2, START, WINDOW) == pytest.approx(-13.01, abs=0.05)


@pytest.mark.parametrize("values", [(-13.01, -10.0), (-10.0, -13.01)])
def test_stronger_intercept_is_the_lower(values):
    assert spectrum.stronger_intercept(values) == min(values)


@pytest.mark.parametrize("values", [(-13.01,), (-13.01, -10.0, -9.0), (float("nan"), -10.0), (-10.0, float("inf"))])
def test_stronger_intercept_needs_two_finite_values(values):
    with pytest.raises(ValueError):
        spectrum.stronger_intercept(values)


def test_intercept_follows_the_reference_resistance():
    time = uneven_time(5)
    x = two_tone(time, -40)
    y = cubic(x, 5.0, -10)
    at_50 = spectrum.iip3_dbm(time, x, y, F1, F2, START, WINDOW, resistance=50.0)
    assert at_50 == pytest.approx(-10 + 10 * np.log10(2), abs=0.2)


def test_window_off_the_bins():
    time = uneven_time(7)
    x = two_tone(time, -40)
    with pytest.raises(ValueError, match="not on a bin"):
        spectrum.iip3_dbm(time, x, cubic(x, 5.0, -10), F1, F2, START, 199.9e-9)
    with pytest.raises(ValueError, match="not on a bin"):
        spectrum.tone_amplitudes(time, x, [2.4425e9], START, WINDOW)


def test_window_outside_the_data():
    time = uneven_time(7)
    x = two_tone(time, -40)
    with pytest.raises(ValueError, match="outside the data"):
        spectrum.tone_amplitudes(time, x, [F1], 60e-9, WINDOW)
    with pytest.raises(ValueError, match="outside the data"):
        spectrum.tone_amplitudes(time + 1e-9, x, [F1], 0.0, WINDOW)


def test_window_not_a_whole_number_of_steps():
    time = uneven_time(7)
    with pytest.raises(ValueError, match="whole number"):
        spectrum.tone_amplitudes(time, two_tone(time, -40), [F1], START, WINDOW, step=3e-12)


def test_tone_above_the_sample_band():
    time = uneven_time(7)
    with pytest.raises(ValueError, match="outside the band"):
        spectrum.tone_amplitudes(time, two_tone(time, -40), [100e9], START, WINDOW)


def test_bad_waveforms():
    time = uneven_time(7)
    x = two_tone(time, -40)
    spoiled = x.copy()
    spoiled[1000] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        spectrum.tone_amplitudes(time, spoiled, [F1], START, WINDOW)
    with pytest.raises(ValueError, match="must not decrease"):
        spectrum.tone_amplitudes(time[::-1], x, [F1], START, WINDOW)


@pytest.mark.parametrize("product", [0.0, np.nan])
def test_missing_third_order_product(monkeypatch, product):
    time = uneven_time(7)
    x = two_tone(time, -40)
    measured = {2: [1.0, 1.0], 4: [5.0, 5.0, product, 1e-3]}
    monkeypatch.setattr(spectrum, "tone_amplitudes",
                        lambda t, v, frequencies, *rest, **options: np.array(measured[len(frequencies)]))
    with pytest.raises(ValueError, match="third-order product"):
        spectrum.iip3_dbm(time, x, x, F1, F2, START, WINDOW)


def test_silent_output():
    time = uneven_time(7)
    x = two_tone(time, -40)
    with pytest.raises(ValueError, match="fundamental"):
        spectrum.iip3_dbm(time, x, np.zeros_like(x), F1, F2, START, WINDOW)
