import math

import pytest

from skirl import noise, rawfile
from skirl.noise import BOLTZMANN


def read_noise(folder):
    single, quiet, differential = rawfile.read(folder / "noise.raw")
    return [plot.vector("inoise_spectrum") for plot in (single, quiet, differential)]


def test_equal_load_resistor(ngspice):
    single, _, _ = read_noise(ngspice("resistor_noise.cir", "noise.raw"))
    for density in single:
        assert noise.nf_db(density, 50.0) == pytest.approx(10 * math.log10(2), abs=0.05)


def test_noiseless_load(ngspice):
    _, quiet, _ = read_noise(ngspice("resistor_noise.cir", "noise.raw"))
    for density in quiet:
        assert noise.noise_factor(density, 50.0) == pytest.approx(1.0, abs=0.005)
        assert noise.nf_db(density, 50.0) == pytest.approx(0.0, abs=0.05)


def test_differential_source(ngspice):
    # side p is the bench's input source, and side n follows it at -1
    _, _, differential = read_noise(ngspice("resistor_noise.cir", "noise.raw"))
    for density in differential:
        assert noise.nf_db(density, 100.0, emf_per_input=2.0) == pytest.approx(10 * math.log10(2), abs=0.05)
        assert noise.nf_db(density, 100.0, emf_per_input=1.0) == pytest.approx(-10 * math.log10(2), abs=0.05)


def test_factor_from_the_definition():
    density = math.sqrt(4 * BOLTZMANN * 290 * 50)
    assert noise.noise_factor(density, 50.0) == pytest.approx(1.0, rel=1e-12)
    assert noise.noise_factor(math.sqrt(2) * density, 50.0) == pytest.approx(2.0, rel=1e-12)
    assert noise.noise_factor(density / 2, 100.0, emf_per_input=2.0) == pytest.approx(0.5, rel=1e-12)
    assert noise.noise_factor(density, 50.0, temperature=580.0) == pytest.approx(0.5, rel=1e-12)


@pytest.mark.parametrize("arguments", [
    (0.0, 50.0), (-1e-9, 50.0), (math.nan, 50.0), (math.inf, 50.0),
    (1e-9, 0.0), (1e-9, -50.0), (1e-9, math.nan),
    (1e-9, 50.0, 0.0), (1e-9, 50.0, -2.0), (1e-9, 50.0, 1.0, 0.0), (1e-9, 50.0, 1.0, math.inf),
])
def test_rejected_values(arguments):
    with pytest.raises(ValueError):
        noise.noise_factor(*arguments)
    with pytest.raises(ValueError):
        noise.nf_db(*arguments)
