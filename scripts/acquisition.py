#!/usr/bin/env python3
import argparse
import sys

import numpy as np

import eye
import prbs

PERIOD = prbs.PERIOD_BITS * prbs.UNIT_INTERVAL
EYE_MIN = 0.200     # V, the live-traffic eye limit
JITTER_MAX = 200e-12


def read(path):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 4:
        raise eye.MeasurementError(f"{path}: expected time v(outp) v(outn) v(ctl) with one time column")
    return data[:, 0], data[:, 1] - data[:, 2], data[:, 3]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Eye and jitter of every PRBS7 period of a long traffic run.")
    parser.add_argument("--waveform", required=True, help="wrdata file of v(outp) v(outn) v(ctl), one time column")
    parser.add_argument("--delay-us", type=float, required=True, help="dark time before the stimulus, in us")
    parser.add_argument("--periods", type=int, required=True, help="pattern periods in the stimulus")
    args = parser.parse_args(argv)

    try:
        time, diff, ctl = read(args.waveform)
    except (OSError, ValueError, eye.MeasurementError) as error:
        print(f"acquisition.py: error: {error}", file=sys.stderr)
        return 1

    delay = args.delay_us * 1e-6
    periods = min(int((time[-1] - delay - eye.WINDOW_END) // PERIOD) + 1, args.periods)
    if periods < 1:
        print("acquisition.py: error: the run holds no whole period", file=sys.stderr)
        return 1

    # EVERY PERIOD
    # The period is shifted onto the first one's window and measured as the
    # live-traffic benches measure theirs. A period with no crossing has no eye.
    print("period  start_us  ctl_v  eye_mv  jitter_ps  met")
    last_failure = None
    for k in range(periods):
        shift = delay + k * PERIOD
        start = shift + prbs.FIRST_BIT_TIME
        ctl_now = float(np.interp(start, time, ctl))
        # The run takes steps of up to 1 ns. They fall on the flat parts of the
        # output between transitions, where interpolation holds, so the
        # benches' 50 ps step rule is left out.
        try:
            opening, jitter, *_ = eye.measure(time - shift, diff, step_rule=False)
        except eye.MeasurementError:
            opening, jitter = float("nan"), float("nan")
        met = opening >= EYE_MIN and jitter <= JITTER_MAX
        if not met:
            last_failure = k
        print(f"{k:6d}  {start * 1e6:8.3f}  {ctl_now:.4f}  {opening * 1e3:6.1f}  {jitter * 1e12:9.1f}  {int(met)}")

    if last_failure == periods - 1:
        print("acquired_us = none: the last period misses the limits")
        return 0
    first_good = 0 if last_failure is None else last_failure + 1
    print(f"acquired_us = {(delay + first_good * PERIOD + prbs.FIRST_BIT_TIME) * 1e6:.3f}"
          f" (every period from {first_good} of {periods} meets both limits; time from power-up)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
