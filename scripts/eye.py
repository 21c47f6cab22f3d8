#!/usr/bin/env python3
import argparse
import os
import sys

import numpy as np

import prbs

WAVEFORM_NAME = "prbs.txt"
HEADERS = (
    ("time", "v(outp)", "time", "v(outn)"),
    ("time", "v(outp)", "v(outn)"),
)

# SEARCH AND WINDOW
UNIT_INTERVAL = prbs.UNIT_INTERVAL
SEARCH_SPAN = 2.5 * UNIT_INTERVAL   # sampling offsets from the input bit boundary, latency up to 2 UI
SEARCH_STEP = 1e-12
MAX_TIME_STEP = UNIT_INTERVAL / 16
WINDOW_START = prbs.FIRST_BIT_TIME - 1.5 * UNIT_INTERVAL
WINDOW_END = prbs.FIRST_BIT_TIME + (prbs.PERIOD_BITS - 0.5) * UNIT_INTERVAL + SEARCH_SPAN


class MeasurementError(Exception):
    pass


def is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def read_waveform(path):
    """Time and v(outp) - v(outn) from an ngspice wrdata file of v(outp) v(outn)."""
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: no waveform file")
    with open(path, errors="replace") as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise MeasurementError(f"{path}: empty waveform file")

    # optional header from wr_vecnames
    rows = lines
    if not all(is_number(token) for token in lines[0]):
        header = tuple(token.lower() for token in lines[0])
        if header not in HEADERS:
            raise MeasurementError(f"{path}: header {' '.join(lines[0])} is not time v(outp) [time] v(outn)")
        if len(lines) > 1 and len(lines[1]) != len(header):
            raise MeasurementError(f"{path}: header and data differ in width")
        rows = lines[1:]

    if len(rows) < 2:
        raise MeasurementError(f"{path}: fewer than two data rows")
    width = len(rows[0])
    if width not in (3, 4):
        raise MeasurementError(f"{path}: {width} columns, expected time v(outp) [time] v(outn)")
    data = np.empty((len(rows), width))
    for number, row in enumerate(rows):
        if len(row) != width:
            raise MeasurementError(f"{path}: data row {number + 1} has {len(row)} columns, not {width}")
        try:
            data[number] = [float(token) for token in row]
        except ValueError:
            raise MeasurementError(f"{path}: data row {number + 1} is not numeric: {' '.join(row)}")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: non-finite values")

    time = data[:, 0]
    if width == 4:
        if not np.array_equal(time, data[:, 2]):
            raise MeasurementError(f"{path}: the two time columns differ")
        outp, outn = data[:, 1], data[:, 3]
    else:
        outp, outn = data[:, 1], data[:, 2]
    if np.any(np.diff(time) <= 0):
        raise MeasurementError(f"{path}: time is not strictly increasing")
    return time, outp - outn


def check_window(time):
    if time[0] > WINDOW_START or time[-1] < WINDOW_END:
        raise MeasurementError(
            f"waveform covers {time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns, the {prbs.PERIOD_BITS}-bit"
            f" window and latency search need {WINDOW_START * 1e9:.3f} to {WINDOW_END * 1e9:.3f} ns")
    inside = (time >= WINDOW_START) & (time <= WINDOW_END)
    first = max(np.argmax(inside) - 1, 0)
    last = len(time) - np.argmax(inside[::-1])
    largest = np.max(np.diff(time[first:last + 1]))
    if largest > MAX_TIME_STEP:
        raise MeasurementError(
            f"time step of {largest * 1e12:.1f} ps in the window, at most {MAX_TIME_STEP * 1e12:.0f} ps allowed")


def best_eye(time, diff):
    """Largest opening (lowest one minus highest zero) over sampling offsets, and that offset."""
    bits = np.array(prbs.PATTERN, dtype=bool)
    offsets = np.arange(0.0, SEARCH_SPAN, SEARCH_STEP)
    bit_starts = prbs.FIRST_BIT_TIME + UNIT_INTERVAL * np.arange(prbs.PERIOD_BITS)
    samples = np.interp(offsets[:, None] + bit_starts[None, :], time, diff)
    openings = samples[:, bits].min(axis=1) - samples[:, ~bits].max(axis=1)
    best = int(np.argmax(openings))
    return openings[best], offsets[best]


def crossings(time, diff, start, end):
    """Interpolated zero crossings of diff between start and end."""
    high = diff > 0
    index = np.nonzero(high[:-1] != high[1:])[0]
    before, after = diff[index], diff[index + 1]
    times = time[index] - before * (time[index + 1] - time[index]) / (after - before)
    times = times[(times >= start) & (times <= end)]
    if times.size == 0:
        raise MeasurementError(
            f"no zero crossing of v(outp) - v(outn) between {start * 1e9:.3f} and {end * 1e9:.3f} ns")
    return times


def folded_arc(times):
    """Smallest arc of the unit interval that holds every crossing phase: its start and length."""
    phases = np.sort(np.mod(times - prbs.FIRST_BIT_TIME, UNIT_INTERVAL))
    gaps = np.diff(np.append(phases, phases[0] + UNIT_INTERVAL))
    widest = int(np.argmax(gaps))
    start = phases[(widest + 1) % phases.size]
    return start, UNIT_INTERVAL - gaps[widest]


def measure(time, diff, step_rule=True):
    if step_rule:
        check_window(time)
    opening, offset = best_eye(time, diff)

    # Crossings near the best sampling phase give the latency of the crossing centre, and the
    # final window runs half a unit interval either side of the 127 edges that start the bits.
    first = prbs.FIRST_BIT_TIME + offset
    rough = crossings(time, diff, first - UNIT_INTERVAL, first + (prbs.PERIOD_BITS - 1) * UNIT_INTERVAL)
    start, length = folded_arc(rough)
    centre = start + length / 2
    latency = centre + UNIT_INTERVAL * round((offset - UNIT_INTERVAL / 2 - centre) / UNIT_INTERVAL)

    begin = prbs.FIRST_BIT_TIME + latency - UNIT_INTERVAL / 2
    found = crossings(time, diff, begin, begin + prbs.PERIOD_BITS * UNIT_INTERVAL)
    return opening, folded_arc(found)[1], offset, latency, found.size


def transitions():
    return sum(prbs.bit(k) != prbs.bit(k - 1) for k in range(prbs.PERIOD_BITS))


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Eye opening and peak-to-peak jitter of the differential output over one PRBS7 period.")
    parser.add_argument("--waveform", help=f"wrdata file of v(outp) v(outn) (default: $SIGNOFF_DIR/{WAVEFORM_NAME})")
    args = parser.parse_args(argv)

    path = args.waveform
    if path is None:
        if not os.environ.get("SIGNOFF_DIR"):
            print("eye.py: error: no --waveform given and SIGNOFF_DIR is not set", file=sys.stderr)
            return 1
        path = os.path.join(os.environ["SIGNOFF_DIR"], WAVEFORM_NAME)

    try:
        time, diff = read_waveform(path)
        opening, jitter, offset, latency, count = measure(time, diff)
    except MeasurementError as error:
        print(f"eye.py: error: {error}", file=sys.stderr)
        return 1

    print(f"eye.py: best sampling {offset * 1e12:.0f} ps and crossing centre {latency * 1e12:.0f} ps"
          f" after the input bit boundaries, {count} crossings for {transitions()} pattern transitions",
          file=sys.stderr)
    print(f"eye_mv = {opening * 1e3:.2f}")
    print(f"jitter_ps = {jitter * 1e12:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
