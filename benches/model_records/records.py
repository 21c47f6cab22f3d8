#!/usr/bin/env python3
import argparse
import math
import sys

import numpy as np

PATTERN_DUTY_PCT = 100.0 * 64 / 127
COLUMNS = ["time_us", "duty_pct", "eye_mv", "phase_ps", "ctl_v", "sink_ua"]
PERIOD_US = 127 * 800e-6
TAIL_ERROR_PCT = 5.0


class RecordError(Exception):
    pass


def read_record(path):
    """Columns of a record written by tb_model_records, one row per pattern period."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip() and not line.startswith("#")]
    except OSError as error:
        raise RecordError(f"{path}: {error.strerror}")
    if not lines or lines[0] != COLUMNS:
        raise RecordError(f"{path}: header is not {' '.join(COLUMNS)}")
    try:
        data = np.array([[float(token) for token in row] for row in lines[1:]])
    except ValueError:
        raise RecordError(f"{path}: non-numeric data")
    if data.ndim != 2 or len(data) < 10 or data.shape[1] != len(COLUMNS) or not np.all(np.isfinite(data)):
        raise RecordError(f"{path}: ragged, short or non-finite data")
    return {name: data[:, index] for index, name in enumerate(COLUMNS)}


def settled_from(time, inside):
    """Time of the first period after which every period is inside, or nan if the last is not."""
    if not inside[-1]:
        return math.nan
    outside = np.flatnonzero(~inside)
    if len(outside) == 0:
        return time[0] - PERIOD_US
    return time[outside[-1]]


# EXPONENTIAL FIT
# error = final + step * exp(-t / tau); for a given tau the other two are a
# linear least-squares fit, so only tau is searched.
def fit_at(time, error, tau):
    basis = np.column_stack([np.ones_like(time), np.exp(-(time - time[0]) / tau)])
    coefficients, _, _, _ = np.linalg.lstsq(basis, error, rcond=None)
    residual = error - basis @ coefficients
    return float(np.sum(residual ** 2)), coefficients


def fit_exponential(time, error):
    span = time[-1] - time[0]
    grid = np.geomspace(span / 1000.0, span * 100.0, 400)
    costs = [fit_at(time, error, tau)[0] for tau in grid]
    best = int(np.argmin(costs))
    low = grid[max(best - 1, 0)]
    high = grid[min(best + 1, len(grid) - 1)]
    ratio = (math.sqrt(5.0) - 1.0) / 2.0
    for _ in range(60):
        left = high - ratio * (high - low)
        right = low + ratio * (high - low)
        if fit_at(time, error, left)[0] < fit_at(time, error, right)[0]:
            high = right
        else:
            low = left
    tau = 0.5 * (low + high)
    cost, (final, step) = fit_at(time, error, tau)
    return tau, final, step, math.sqrt(cost / len(time)), best in (0, len(grid) - 1)


def settling(record):
    # The first period holds the front end's own start from the dark state.
    time = record["time_us"][1:]
    error = record["duty_pct"][1:] - PATTERN_DUTY_PCT
    tau, final, step, rms, at_edge = fit_exponential(time, error)
    within = settled_from(time, np.abs(error) <= 0.1)
    within_final = settled_from(time, np.abs(error - final) <= 0.1)
    figures = {
        "duty_pattern_pct": PATTERN_DUTY_PCT,
        "duty_error_start_pct": error[0],
        "duty_error_end_pct": error[-1],
        "tau_us": tau,
        "fit_final_error_pct": final,
        "fit_rms_pct": rms,
        "within_0p1_us": within,
        "within_0p1_of_final_us": within_final,
        "record_us": time[-1],
        "sink_end_ua": record["sink_ua"][-1],
        "ctl_end_v": record["ctl_v"][-1],
    }
    notes = [
        f"The duty error goes from {error[0]:+.3f} to {error[-1]:+.3f} points in {time[-1]:.0f} us;"
        f" the fit gives a time constant of {tau:.1f} us and a final error of {final:+.3f} points"
        f" ({rms:.4f} points rms off the fit).",
    ]
    if at_edge:
        notes.append("The fit's time constant lies at the end of its search range, so it does not hold.")
    if math.isnan(within):
        notes.append("The error is not within 0.1 points of the pattern's duty cycle at the end of the record.")
    else:
        notes.append(f"It stays within 0.1 points of the pattern's duty cycle from {within:.0f} us on.")
    if not math.isnan(within_final):
        notes.append(f"It stays within 0.1 points of the fit's final value from {within_final:.0f} us on.")
    if time[-1] < 3.0 * tau:
        notes.append("The record is shorter than three time constants.")
    return figures, notes, []


def acquisition(record, traffic_us):
    time = record["time_us"]
    light = time > traffic_us + 0.5 * PERIOD_US
    if np.count_nonzero(light) < 10:
        raise RecordError("fewer than ten periods of traffic")
    time_light = time[light]
    error = record["duty_pct"][light] - PATTERN_DUTY_PCT
    eye = record["eye_mv"][light]
    final_eye = eye[-1]
    duty_in = settled_from(time_light, np.abs(error) <= 1.0) - traffic_us
    eye_in = math.nan
    if final_eye > 0.0:
        eye_in = settled_from(time_light, (eye > 0.0) & (np.abs(eye - final_eye) <= 0.05 * final_eye)) - traffic_us
    # The loop's own time constant, once the integrator has left its current limit
    tail = np.flatnonzero(np.abs(error) <= TAIL_ERROR_PCT)
    tail_tau = tail_final = math.nan
    if len(tail) >= 10 and tail[0] < len(error) - 10:
        tail_tau, tail_final, _, _, at_edge = fit_exponential(time_light[tail[0]:], error[tail[0]:])
        if at_edge:
            tail_tau = tail_final = math.nan

    figures = {
        "traffic_start_us": traffic_us,
        "ctl_at_traffic_v": record["ctl_v"][~light][-1] if np.any(~light) else record["ctl_v"][0],
        "duty_within_1pt_us": duty_in,
        "eye_within_5pct_us": eye_in,
        "eye_end_mv": final_eye,
        "duty_error_end_pct": error[-1],
        "tail_tau_us": tail_tau,
        "tail_final_error_pct": tail_final,
        "record_us": time[-1],
        "sink_end_ua": record["sink_ua"][-1],
        "ctl_end_v": record["ctl_v"][-1],
    }
    notes = []
    if not math.isnan(tail_tau):
        notes.append(f"From a duty error of {TAIL_ERROR_PCT:.0f} points on, the error decays with a time constant"
                     f" of {tail_tau:.0f} us toward {tail_final:+.2f} points.")
    if math.isnan(duty_in):
        notes.append("The duty error is not within 1 point at the end of the record.")
    else:
        notes.append(f"The duty error stays within 1 point from {duty_in:.0f} us after the traffic starts.")
    if math.isnan(eye_in):
        notes.append("The eye is not open at the end of the record.")
    else:
        notes.append(f"The eye is open and stays within 5 % of its final {final_eye:.0f} mV"
                     f" from {eye_in:.0f} us after the traffic starts.")

    # LOOP AGAINST TIME
    # One row for every millisecond, and the last period
    rows = []
    marks = np.arange(0.0, time[-1], 1000.0)
    for mark in marks:
        index = int(np.searchsorted(time, mark))
        rows.append(index if index < len(time) else len(time) - 1)
    rows.append(len(time) - 1)
    table = ["time_us ctl_v sink_ua duty_pct eye_mv"]
    for index in sorted(set(rows)):
        table.append(f"{time[index]:.1f} {record['ctl_v'][index]:.4f} {record['sink_ua'][index]:.2f}"
                     f" {record['duty_pct'][index]:.3f} {record['eye_mv'][index]:.1f}")
    return figures, notes, table


def main(argv=None):
    parser = argparse.ArgumentParser(description="Results of a long record of the receiver model.")
    parser.add_argument("kind", choices=["settling", "acquisition"])
    parser.add_argument("record", help="file written by tb_model_records")
    parser.add_argument("--traffic-us", type=float, default=0.0, help="start of the traffic, acquisition only")
    parser.add_argument("--table", help="file for the loop's state against time, acquisition only")
    args = parser.parse_args(argv)

    try:
        record = read_record(args.record)
        if args.kind == "settling":
            figures, notes, table = settling(record)
        else:
            figures, notes, table = acquisition(record, args.traffic_us)
    except RecordError as error:
        print(f"records: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for note in notes:
        print(note)
    if table:
        if args.table:
            with open(args.table, "w") as handle:
                handle.write("\n".join(table) + "\n")
        print("Loop against time:")
        for line in table:
            print("  " + line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
