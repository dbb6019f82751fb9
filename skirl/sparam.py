import argparse
import sys

import numpy as np
import skrf

from skirl import band, post, rawfile

PORT_IMPEDANCE = 50.0
DIFFERENTIAL_IMPEDANCE = 100.0
COMMON_IMPEDANCE = 25.0

# scikit-rf pairs adjacent single-ended ports (0 with 1, 2 with 3) and returns the
# mixed-mode ports as d1, d2, c1, c2, so each pair must sit together in this order
PORTS = {"inp": 1, "inn": 2, "outp": 3, "outn": 4}
ORDER = ("inp", "inn", "outp", "outn")

MATCH_BAND = (2.40e9, 2.48e9)
STABILITY_BAND = (0.1e9, 10e9)
CENTRE = 2.44e9


def sparameter_plot(plots):
    for plot in plots:
        if "s_1_1" in plot.vectors:
            return plot
    raise rawfile.RawFileError("no plot holds S-parameters (vector s_1_1)")


def network(plot):
    frequency = plot.vector("frequency").real
    s = np.empty((frequency.size, 4, 4), dtype=complex)
    for row, to_port in enumerate(ORDER):
        for column, from_port in enumerate(ORDER):
            s[:, row, column] = plot.vector(f"s_{PORTS[to_port]}_{PORTS[from_port]}")
    if not np.all(np.isfinite(s)):
        raise ValueError("S-parameters are not finite")
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=s, z0=PORT_IMPEDANCE)


def mixed_mode(single_ended):
    mixed = single_ended.copy()
    impedances = [DIFFERENTIAL_IMPEDANCE, DIFFERENTIAL_IMPEDANCE, COMMON_IMPEDANCE, COMMON_IMPEDANCE]
    mixed.se2gmm(p=2, z0_mm=np.array(impedances))
    return mixed


def differential(mixed):
    return mixed.s[:, 0:2, 0:2]


def common(mixed):
    return mixed.s[:, 2:4, 2:4]


def mu(s):
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


def db(s):
    # floor at -300 dB so that an exact match prints a number, not -inf
    return 20 * np.log10(np.maximum(np.abs(s), 1e-15))


def check_sweep(frequency, low, high):
    slack = band.EDGE_TOLERANCE
    if frequency[0] > low * (1 + slack) or frequency[-1] < high * (1 - slack):
        raise ValueError(f"sweep {frequency[0]:g} to {frequency[-1]:g} Hz does not cover {low:g} to {high:g} Hz")


def point(frequency, where):
    index = np.flatnonzero(np.abs(frequency - where) <= band.EDGE_TOLERANCE * where)
    if index.size != 1:
        raise ValueError(f"sweep has no point at {where:g} Hz")
    return index[0]


def figures(plot):
    mixed = mixed_mode(network(plot))
    frequency = mixed.f
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("sweep frequencies must rise")
    for low, high in (MATCH_BAND, STABILITY_BAND, (CENTRE, CENTRE)):
        check_sweep(frequency, low, high)
    sdd = differential(mixed)
    scc = common(mixed)

    s11_db, _ = band.worst(frequency, db(sdd[:, 0, 0]), *MATCH_BAND, "max")
    mu_min, _ = band.worst(frequency, mu(sdd), *STABILITY_BAND, "min")
    mu_cm_min, _ = band.worst(frequency, mu(scc), *STABILITY_BAND, "min")
    sdd21_db = db(np.interp(CENTRE, frequency, np.abs(sdd[:, 1, 0])))
    # read at a sweep point rather than interpolated, so that a Touchstone file of the run gives it back
    s11_centre_db = float(db(sdd[point(frequency, CENTRE), 0, 0]))
    return {"s11_db": s11_db, "mu_min": mu_min, "mu_cm_min": mu_cm_min, "sdd21_db": sdd21_db,
            "s11_centre_db": s11_centre_db}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m skirl.sparam",
                                     description="mixed-mode match and stability of a 4-port .sp run")
    parser.add_argument("rawfile", nargs="?", help="ngspice raw file (default $SIGNOFF_DIR/sparam.raw)")
    arguments = parser.parse_args(argv)

    def compute():
        path = arguments.rawfile or post.default_raw("sparam.raw")
        return figures(sparameter_plot(rawfile.read(path)))

    return post.report("sparam", compute)


if __name__ == "__main__":
    sys.exit(main())
