import argparse
import sys

import numpy as np

from skirl import post, rawfile, spectrum

F1 = 2.44e9
F2 = 2.45e9
WINDOW = 200e-9
START = 50e-9
RESISTANCE = 100.0


def waveform(plot, name):
    # a let copy of a node voltage keeps its type, and ngspice then writes it as v(name)
    for candidate in (name, f"v({name})"):
        if candidate in plot.vectors:
            return plot.vectors[candidate]
    return plot.vector(name)


def transient_plot(plots):
    for plot in plots:
        if "time" in plot.vectors:
            return plot
    raise rawfile.RawFileError("no plot holds a transient (vector time)")


def figures(plot, start=START):
    t = plot.vector("time").real
    vin = waveform(plot, "vin")
    vout = waveform(plot, "vout")

    # the products can differ by several dB, and their mean would read the intercept high
    intercepts, levels = spectrum.intercepts(t, vin, vout, F1, F2, start, WINDOW, RESISTANCE)
    tones_in = spectrum.tone_amplitudes(t, vin, (F1, F2), start, WINDOW)
    tones_out = spectrum.tone_amplitudes(t, vout, (F1, F2), start, WINDOW)
    pin = spectrum.power_dbm(tones_in[0], RESISTANCE)
    gain = 10 * np.log10(np.mean(np.abs(tones_out) ** 2) / np.mean(np.abs(tones_in) ** 2))
    return {"iip3_dbm": spectrum.stronger_intercept(intercepts), "pin_dbm": pin, "gain_db": gain,
            "iip3_low_dbm": intercepts[0], "iip3_high_dbm": intercepts[1],
            "im3_low_dbm": levels[0], "im3_high_dbm": levels[1]}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m skirl.twotone",
                                     description="input intercept of the stronger third-order product "
                                                 "from a coherent two-tone transient")
    parser.add_argument("rawfile", nargs="?", help="ngspice raw file (default $SIGNOFF_DIR/twotone.raw)")
    parser.add_argument("--start", type=float, default=START, help="window start in seconds (default 50e-9)")
    arguments = parser.parse_args(argv)

    def compute():
        path = arguments.rawfile or post.default_raw("twotone.raw")
        return figures(transient_plot(rawfile.read(path)), arguments.start)

    return post.report("twotone", compute)


if __name__ == "__main__":
    sys.exit(main())
