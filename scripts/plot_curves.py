#!/usr/bin/env python3
import argparse
import io
import math
import os
import re
import sys

import numpy

import prbs

# FILES THE BENCHES WRITE
AC_RESPONSE = ("ac_response.txt", ("frequency", "transimpedance", "gain"))
INPUT_NOISE = ("input_noise.txt", ("frequency", "inoise_spectrum"))
CUTOFF_COLUMNS = ("frequency", "gain")
CUTOFF_NAME = re.compile(r"^cutoff_(.+)\.txt$")
PRODTEST = ("prodtest.txt", ("time", "tck", "tmode", "hold", "inj_en", "inj_pos", "inj_big",
                             "dout", "cmp", "tpass", "tdone"))

# The model bench's period records: power-up at 1 mApp and the dark power-up
# ahead of the production test
ACQUISITION = ("model/power_up_periods.txt", "model/prodtest_after_power_up_periods.txt")
PERIOD_COLUMNS = ("period", "eye_v", "offset_ps", "duty_pct", "ctl_v", "boost", "locks")

# CORNERS
CORNER_ORDER = ("tt", "slow", "slow_cold", "fast")
CORNER_COLOURS = ("tab:blue", "tab:orange", "tab:green", "tab:red", "tab:purple", "tab:brown")
CORNER_STYLES = ("-", "--", "-.", ":")
SAMPLE_FOLDER = re.compile(r"_sample_\d+$")

SPICE_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}

# The cutoff bench takes its mid band as the largest gain from 10 to 100 MHz.
MID_BAND = (10e6, 100e6)

# Traces of the production-test plot, top to bottom, with the label shown
LOGIC_TRACES = (
    ("tck", "TCK"),
    ("tmode", "TMODE"),
    ("hold", "hold"),
    ("inj_en", "inj_en"),
    ("inj_pos", "inj_pos"),
    ("inj_big", "inj_big"),
    ("cmp", "cmp"),
    ("tpass", "TPASS"),
    ("tdone", "TDONE"),
)

FIGURE_SIZE = (7.0, 4.5)   # inches at 100 dpi
DPI = 100
PALETTE_COLOURS = 128


class CurveError(Exception):
    pass


def read_table(path, columns):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, by name."""
    if not os.path.isfile(path):
        raise CurveError(f"{path}: no such file")
    with open(path, errors="replace") as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise CurveError(f"{path}: empty file")

    header = tuple(token.lower() for token in lines[0])
    if header != columns:
        raise CurveError(f"{path}: header '{' '.join(lines[0])}' is not '{' '.join(columns)}'")
    rows = lines[1:]
    if len(rows) < 2:
        raise CurveError(f"{path}: fewer than two data rows")

    data = numpy.empty((len(rows), len(columns)))
    for number, row in enumerate(rows):
        if len(row) != len(columns):
            raise CurveError(f"{path}: data row {number + 1} has {len(row)} columns, not {len(columns)}")
        try:
            data[number] = [float(token) for token in row]
        except ValueError:
            raise CurveError(f"{path}: data row {number + 1} is not numeric: {' '.join(row)}")
    if not numpy.all(numpy.isfinite(data)):
        raise CurveError(f"{path}: non-finite values")
    if numpy.any(numpy.diff(data[:, 0]) <= 0):
        raise CurveError(f"{path}: {columns[0]} is not strictly increasing")
    return {name: data[:, index] for index, name in enumerate(columns)}


def read_positive(path, columns):
    table = read_table(path, columns)
    for name in columns:
        if numpy.any(table[name] <= 0):
            raise CurveError(f"{path}: {name} has values at or below zero")
    return table


def read_ac_response(path):
    return read_positive(path, AC_RESPONSE[1])


def read_input_noise(path):
    return read_positive(path, INPUT_NOISE[1])


def read_cutoff(path):
    table = read_positive(path, CUTOFF_COLUMNS)
    frequency = table["frequency"]
    if not numpy.any((frequency >= MID_BAND[0]) & (frequency <= MID_BAND[1])):
        raise CurveError(f"{path}: no points from 10 to 100 MHz")
    return table


def read_prodtest(path):
    table = read_table(path, PRODTEST[1])
    if table["tck"].max() <= 0:
        raise CurveError(f"{path}: TCK never rises")
    return table


def read_periods(path):
    """A model record of one line per PRBS7 period, with its time in us added."""
    if not os.path.isfile(path):
        raise CurveError(f"{path}: no such file")
    try:
        data = numpy.loadtxt(path, ndmin=2)
    except ValueError:
        raise CurveError(f"{path}: not numeric")
    if data.shape[0] < 2 or data.shape[1] != len(PERIOD_COLUMNS) or not numpy.all(numpy.isfinite(data)):
        raise CurveError(f"{path}: short, ragged or non-finite")
    if numpy.any(data[:, 0] != numpy.arange(data.shape[0])):
        raise CurveError(f"{path}: periods missing")
    table = {name: data[:, index] for index, name in enumerate(PERIOD_COLUMNS)}
    period = prbs.PERIOD_BITS * prbs.UNIT_INTERVAL
    table["time_us"] = (prbs.FIRST_BIT_TIME + period * (table["period"] + 1)) * 1e6
    return table


def read_acquisition(folder):
    return tuple(read_periods(os.path.join(folder, name)) for name in ACQUISITION)


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise CurveError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * SPICE_SCALE.get(match.group(2), 1.0)


def corner_folders(runs):
    """Corner run folders of one bench, known corners first, mismatch samples left out."""
    if not os.path.isdir(runs):
        raise CurveError(f"{runs}: no such run folder")
    names = [name for name in os.listdir(runs)
             if os.path.isdir(os.path.join(runs, name)) and not SAMPLE_FOLDER.search(name)]
    if not names:
        raise CurveError(f"{runs}: no corner folders")
    known = [name for name in CORNER_ORDER if name in names]
    return [(name, os.path.join(runs, name)) for name in known + sorted(set(names) - set(known))]


def read_corners(runs, name, reader):
    return [(corner, reader(os.path.join(folder, name))) for corner, folder in corner_folders(runs)]


def read_cutoff_corners(runs):
    """Per corner, the cutoff curves in order of input average, each as (average in A, table)."""
    result = []
    for corner, folder in corner_folders(runs):
        curves = []
        for name in sorted(os.listdir(folder)):
            match = CUTOFF_NAME.match(name)
            if not match:
                continue
            path = os.path.join(folder, name)
            try:
                average = spice_number(match.group(1))
            except CurveError as error:
                raise CurveError(f"{path}: the input average {error}")
            curves.append((average, read_cutoff(path)))
        if not curves:
            raise CurveError(f"{folder}: no cutoff_*.txt files")
        result.append((corner, sorted(curves, key=lambda curve: curve[0])))
    return result


def corner_colour(index):
    return CORNER_COLOURS[index % len(CORNER_COLOURS)]


def average_label(average):
    return "dark" if average == 0 else f"{average * 1e6:g} uA"


def title(what, corners, view):
    if len(corners) == 1:
        return f"{what} ({corners[0]}, {view})"
    return f"{what} ({view})"


# PLOTS
def save(figure, output):
    """Writes the figure as a palette PNG, which keeps a plot of many curves well below 100 kB."""
    from PIL import Image

    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=PALETTE_COLOURS).save(output, optimize=True)


def new_axes(plot):
    figure, axes = plot.subplots(figsize=FIGURE_SIZE, dpi=DPI)
    axes.grid(True, which="major", linewidth=0.3)
    return figure, axes


def plot_frequency(plot, curves, ylabel, heading, output, transform):
    figure, axes = new_axes(plot)
    for index, (corner, table) in enumerate(curves):
        axes.semilogx(table["frequency"], transform(table), color=corner_colour(index), label=corner)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel(ylabel)
    axes.set_title(heading, fontsize=9)
    if len(curves) > 1:
        axes.legend(fontsize=8)
    figure.tight_layout()
    save(figure, output)


def plot_cutoff(plot, corners, heading, output):
    figure, axes = new_axes(plot)
    averages = sorted({average for _, curves in corners for average, _ in curves})
    for corner_index, (corner, curves) in enumerate(corners):
        style = CORNER_STYLES[corner_index % len(CORNER_STYLES)]
        for average, table in curves:
            frequency, gain = table["frequency"], table["gain"]
            band = (frequency >= MID_BAND[0]) & (frequency <= MID_BAND[1])
            relative = 20 * numpy.log10(gain / gain[band].max())
            axes.semilogx(frequency, relative, linestyle=style, linewidth=1,
                          color=corner_colour(averages.index(average)))
    axes.axhline(-20 * math.log10(math.sqrt(2)), color="black", linewidth=0.6, linestyle=":")
    axes.set_xlim(1e3, max(table["frequency"][-1] for _, curves in corners for _, table in curves))
    axes.set_ylim(-30, 4)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("IN to OUTP - OUTN, relative to mid band (dB)")
    axes.set_title(heading, fontsize=9)

    from matplotlib.lines import Line2D
    average_keys = [Line2D([], [], color=corner_colour(index), label=average_label(average))
                    for index, average in enumerate(averages)]
    first = axes.legend(handles=average_keys, title="input average", fontsize=7, title_fontsize=7,
                        loc="lower right")
    if len(corners) > 1:
        axes.add_artist(first)
        corner_keys = [Line2D([], [], color="black", linestyle=CORNER_STYLES[index % len(CORNER_STYLES)],
                              label=corner) for index, (corner, _) in enumerate(corners)]
        axes.legend(handles=corner_keys, title="corner", fontsize=7, title_fontsize=7, loc="center right")
    figure.tight_layout()
    save(figure, output)


def plot_prodtest(plot, corners, heading, output):
    figure, (logic, driver) = plot.subplots(2, 1, sharex=True, figsize=FIGURE_SIZE, dpi=DPI,
                                            gridspec_kw={"height_ratios": (3, 1)})
    spacing = 1.4
    for index, (corner, table) in enumerate(corners):
        time = table["time"] * 1e9
        supply = table["tck"].max()
        for position, (name, _) in enumerate(LOGIC_TRACES):
            offset = (len(LOGIC_TRACES) - 1 - position) * spacing
            logic.plot(time, table[name] / supply + offset, color=corner_colour(index), linewidth=0.6)
        driver.plot(time, table["dout"] * 1e3, color=corner_colour(index), linewidth=0.8, label=corner)

    logic.set_yticks([(len(LOGIC_TRACES) - 1 - position) * spacing + 0.5
                      for position in range(len(LOGIC_TRACES))])
    logic.set_yticklabels([label for _, label in LOGIC_TRACES], fontsize=7)
    logic.tick_params(axis="y", length=0)
    logic.set_ylim(-0.3, (len(LOGIC_TRACES) - 1) * spacing + 1.3)
    logic.grid(True, axis="x", linewidth=0.3)
    logic.set_title(heading, fontsize=9)

    driver.set_xlim(0, corners[0][1]["time"][-1] * 1e9)
    driver.set_xlabel("time (ns)")
    driver.set_ylabel("OUTP - OUTN (mV)", fontsize=7)
    driver.tick_params(labelsize=7)
    driver.grid(True, linewidth=0.3)
    if len(corners) > 1:
        driver.legend(fontsize=6, ncol=len(corners), loc="upper right")
    figure.tight_layout(h_pad=0.3)
    save(figure, output)


def plot_acquisition(plot, corners, heading, output):
    figure, (control, duty) = plot.subplots(2, 1, sharex=True, figsize=FIGURE_SIZE, dpi=DPI)
    for index, (corner, (light, dark)) in enumerate(corners):
        colour = corner_colour(index)
        control.plot(light["time_us"], light["ctl_v"], color=colour, linewidth=1, label=f"{corner}, 1 mApp")
        control.plot(dark["time_us"], dark["ctl_v"], color=colour, linewidth=0.8, linestyle="--",
                     label=f"{corner}, dark")
        duty.plot(light["time_us"], light["duty_pct"], color=colour, linewidth=1, label=corner)
    control.set_ylabel("ctl (V)")
    control.set_title(heading, fontsize=9)
    control.grid(True, linewidth=0.3)
    control.legend(fontsize=6, ncol=2, loc="lower right")
    duty.axhline(100.0 * sum(prbs.PATTERN) / prbs.PERIOD_BITS, color="black", linewidth=0.6, linestyle=":")
    duty.set_ylim(40, 100)
    duty.set_xlim(0, max(light["time_us"][-1] for _, (light, _) in corners))
    duty.set_xlabel("time after power-up (us)")
    duty.set_ylabel("duty cycle at 1 mApp (%)")
    duty.grid(True, linewidth=0.3)
    figure.tight_layout(h_pad=0.3)
    save(figure, output)


# CURVES
def read_acquisition_corners(runs):
    return [(corner, read_acquisition(folder)) for corner, folder in corner_folders(runs)]


def read_ac_corners(runs):
    return read_corners(runs, AC_RESPONSE[0], read_ac_response)


def read_noise_corners(runs):
    return read_corners(runs, INPUT_NOISE[0], read_input_noise)


def read_prodtest_corners(runs):
    return read_corners(runs, PRODTEST[0], read_prodtest)


def plot_transimpedance(plot, curves, heading, output):
    plot_frequency(plot, curves, "|Z_T| (dB ohm)", heading, output,
                   lambda table: 20 * numpy.log10(table["transimpedance"]))


def plot_limiter(plot, curves, heading, output):
    plot_frequency(plot, curves, "|A| (dB)", heading, output, lambda table: 20 * numpy.log10(table["gain"]))


def plot_noise(plot, curves, heading, output):
    plot_frequency(plot, curves, "noise current density (pA/sqrt(Hz))", heading, output,
                   lambda table: table["inoise_spectrum"] * 1e12)


# reader of a bench's corner folders, heading, drawing
CURVES = {
    "transimpedance": (read_ac_corners, "Transimpedance from IN to the TIA output", plot_transimpedance),
    "limiter": (read_ac_corners, "Limiter gain, loaded by the driver", plot_limiter),
    "noise": (read_noise_corners, "Input-referred noise current", plot_noise),
    "cutoff": (read_cutoff_corners, "Lower cutoff of the DC loop", plot_cutoff),
    "prodtest": (read_prodtest_corners, "Production test", plot_prodtest),
    "acquisition": (read_acquisition_corners, "Acquisition from power-up with C_I discharged", plot_acquisition),
}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet curves from the files that the benches write.")
    parser.add_argument("curve", choices=sorted(CURVES))
    parser.add_argument("runs", help="a bench's folder of corner runs, such as build/signoff/carlimo/spec/noise")
    parser.add_argument("--view", required=True, help="which cells run from layout, for the title")
    parser.add_argument("--output", required=True)
    arguments = parser.parse_args(argv)

    reader, what, draw = CURVES[arguments.curve]
    try:
        curves = reader(arguments.runs)
    except CurveError as error:
        print(f"plot_curves: error: {error}", file=sys.stderr)
        return 1

    # Loaded after the files are read, so a bad file fails the same way without matplotlib
    try:
        import matplotlib
    except ImportError:
        print("plot_curves: error: matplotlib is not installed", file=sys.stderr)
        return 1
    matplotlib.use("Agg")
    import matplotlib.pyplot as plot

    os.makedirs(os.path.dirname(os.path.abspath(arguments.output)), exist_ok=True)
    draw(plot, curves, title(what, [corner for corner, _ in curves], arguments.view), arguments.output)
    print(f"plot_curves: wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
