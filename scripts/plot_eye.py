#!/usr/bin/env python3
import argparse
import os
import sys

import numpy

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import eye
import prbs

# Folding starts half a bit before the first measured bit, so two bits show.
FOLD = 2 * prbs.UNIT_INTERVAL


def main(argv=None):
    parser = argparse.ArgumentParser(description="Eye diagram of a prbs bench's waveform as a PNG.")
    parser.add_argument("waveform", help="prbs.txt that a prbs bench wrote")
    parser.add_argument("--title", required=True)
    parser.add_argument("--output", required=True)
    arguments = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plot

    time, difference = eye.read_waveform(arguments.waveform)
    difference = difference * 1e3
    start = prbs.FIRST_BIT_TIME - prbs.UNIT_INTERVAL / 2
    stop = prbs.FIRST_BIT_TIME + prbs.PERIOD_BITS * prbs.UNIT_INTERVAL
    inside = (time >= start) & (time <= stop)
    phase = numpy.mod(time[inside] - start, FOLD) * 1e12

    figure, axes = plot.subplots(figsize=(5, 3.2), dpi=100)
    wraps = numpy.flatnonzero(numpy.diff(phase) < 0) + 1
    for piece_time, piece_value in zip(numpy.split(phase, wraps), numpy.split(difference[inside], wraps)):
        axes.plot(piece_time, piece_value, color="tab:blue", linewidth=0.5, alpha=0.6)
    axes.set_xlim(0, FOLD * 1e12)
    axes.set_xlabel("time in two bit intervals (ps)")
    axes.set_ylabel("OUTP - OUTN (mV)")
    axes.set_title(arguments.title, fontsize=9)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(arguments.output)
    print(f"plot_eye: wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
