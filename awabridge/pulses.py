"""Pulse count and period-to-period duty change of one bridge output, counted on the carrier."""

import argparse
import sys

import numpy as np


class PulseError(ValueError):
    pass


def crossings(time, signal, level):
    """Times where the signal rises through the level, linearly interpolated."""
    above = signal >= level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    share = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + share * (time[index + 1] - time[index])


def peaks(time, carrier):
    """Times of the carrier's peaks, each midway between a rising and the next falling mid-level crossing."""
    middle = 0.5 * (carrier.max() + carrier.min())
    rising = crossings(time, carrier, middle)
    falling = crossings(time, -carrier, -middle)
    found = []
    for rise in rising:
        later = falling[falling > rise]
        if len(later):
            found.append(0.5 * (rise + later[0]))
    return np.array(found)


def periods(time, output, carrier, start, count):
    """Duty and rising-edge count of the output in each of count carrier periods after start.
    A period runs from one carrier peak to the next, so a pulse centred on a valley lies wholly inside it."""
    if len(time) < 3 or np.any(np.diff(time) <= 0):
        raise PulseError("the time axis is too short or not increasing")
    marks = peaks(time, carrier)
    marks = marks[marks >= start]
    if len(marks) < count + 1:
        raise PulseError(f"only {max(len(marks) - 1, 0)} carrier periods after {start * 1e6:.3g} us, {count} needed")
    level = 0.5 * (output.max() + output.min())
    edges = crossings(time, output, level)
    duties, pulses = [], []
    for begin, end in zip(marks[:count], marks[1:count + 1]):
        inside = (time >= begin) & (time <= end)
        grid = np.linspace(begin, end, 2001)
        high = np.interp(grid, time, output) >= level
        duties.append(high.mean())
        pulses.append(int(np.count_nonzero((edges >= begin) & (edges < end))))
        if inside.sum() < 4:
            raise PulseError("a carrier period holds fewer than four time points")
    return np.array(duties), np.array(pulses)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", help="wrdata file: time and output, time and carrier")
    parser.add_argument("--start", type=float, required=True, help="first carrier crossing to count from, in seconds")
    parser.add_argument("--periods", type=int, default=20)
    args = parser.parse_args(argv)
    try:
        table = np.loadtxt(args.data, ndmin=2)
        if table.shape[1] < 4 or not np.all(np.isfinite(table)):
            raise PulseError(f"{args.data} needs two finite time and value column pairs")
        duties, pulses = periods(table[:, 0], table[:, 1], table[:, 3], args.start, args.periods)
    except (OSError, ValueError) as error:
        print(f"pulses: {error}", file=sys.stderr)
        return 1
    print(f"duty_step_pct = {100 * np.abs(np.diff(duties)).max():.4f}")
    print(f"duty_mean_pct = {100 * duties.mean():.4f}")
    print(f"pulses_min = {pulses.min()}")
    print(f"pulses_max = {pulses.max()}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
