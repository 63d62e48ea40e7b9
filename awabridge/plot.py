"""Plot of the speaker voltage from a channel run (ngspice wrdata: time and value columns)."""

import argparse
import sys

import numpy as np


def load(path):
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"cannot read {path}: {error}") from None
    if table.shape[0] < 10 or table.shape[1] < 2 or not np.all(np.isfinite(table)):
        raise ValueError(f"{path} holds no usable waveform")
    return table[:, 0], table[:, 1]


def plot(time, volts, target, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    axes.plot(time * 1e3, volts, linewidth=0.6)
    axes.set_xlabel("time (ms)")
    axes.set_ylabel("speaker voltage (V)")
    axes.set_title(title)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data")
    parser.add_argument("png")
    parser.add_argument("--title", default="awabridge at 1 kHz, typical corner (schematic)")
    args = parser.parse_args(argv)
    try:
        time, volts = load(args.data)
    except ValueError as error:
        print(f"plot: {error}", file=sys.stderr)
        return 1
    plot(time, volts, args.png, args.title)
    print(f"wrote {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
