#!/usr/bin/env python3
"""Writes doc/eye.png, the eye of both outputs over the PRBS7 period of one prbs bench run."""

import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure.bit_errors import bit_clock  # noqa: E402
from measure.waveform import WaveformError, read_table  # noqa: E402


def latency_of(log):
    """Output A's latency in seconds, as the bit-error counter printed it."""
    try:
        lines = log.read_text().splitlines()
    except OSError as error:
        raise WaveformError(f"cannot read {log}: {error}")
    for line in lines:
        name, _, value = line.partition(" = ")
        if name == "latency_a_ns":
            try:
                return float(value) * 1e-9
            except ValueError:
                raise WaveformError(f"{log}: latency_a_ns is not a number")
    raise WaveformError(f"{log} has no latency_a_ns")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="folder of one prbs bench run, with prbs.txt and post.log")
    parser.add_argument("--title", default="")
    args = parser.parse_args(argv)
    run = pathlib.Path(args.run)
    try:
        columns = read_table(run / "prbs.txt", ["vin", "voa", "vob"])
        start, interval, bits, _ = bit_clock(columns["time"], columns["vin"])
        latency = latency_of(run / "post.log")
    except WaveformError as error:
        print(f"plot_prbs: {error}", file=sys.stderr)
        return 2

    # ONE TRACE EACH TWO UNIT INTERVALS
    origin = start + latency - interval / 2
    figure, axes = plt.subplots(figsize=(5.5, 3.2))
    for name, colour in (("voa", "tab:blue"), ("vob", "tab:orange")):
        phase, level = [], []
        for when, value in zip(columns["time"], columns[name]):
            offset = when - origin
            if 0 <= offset < 127 * interval:
                phase.append((offset % (2 * interval)) * 1e9)
                level.append(value * 1e3)
        axes.scatter(phase, level, s=0.3, color=colour, label=name.replace("vo", "output "))
    axes.set_xlabel("time in two unit intervals (ns)")
    axes.set_ylabel("VOD (mV)")
    axes.set_title(args.title, fontsize=9)
    axes.legend(fontsize=7, markerscale=10)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "eye.png", dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main())
