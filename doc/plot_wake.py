#!/usr/bin/env python3
"""Writes doc/wake.png, output A of the wake bench from the end of sleep, at every corner."""

import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure.wake import pd_fall_time  # noqa: E402
from measure.waveform import WaveformError, read_table  # noqa: E402

CORNERS = ["tt_3v3_27", "ss_3v0_m40", "ss_3v0_85", "ff_3v6_m40", "ff_3v6_85"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="folder with the wake bench's run folders")
    parser.add_argument("--title", default="")
    args = parser.parse_args(argv)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.5, 5), sharex=True)
    for number, corner in enumerate(CORNERS):
        try:
            columns = read_table(pathlib.Path(args.runs) / corner / "wake.txt", ["pd", "voa", "cma"])
            start = pd_fall_time(columns)
        except WaveformError as error:
            print(f"plot_wake: {error}", file=sys.stderr)
            return 2
        time = [1e9 * (when - start) for when in columns["time"]]
        top.plot(time, [1e3 * value for value in columns["voa"]], color=f"C{number}", linewidth=0.6, label=corner)
        bottom.plot(time, columns["cma"], color=f"C{number}", linewidth=0.8, label=corner)

    # LIMITS
    for level in (1.14, 1.26):
        bottom.axhline(level, color="grey", linestyle="--", linewidth=0.8)
    bottom.axvline(200, color="grey", linestyle=":", linewidth=0.8)

    top.set_ylabel("VOD of output A (mV)")
    bottom.set_ylabel("VOCM of output A (V)")
    bottom.set_xlabel("time from the end of sleep (ns)")
    bottom.set_xlim(-10, 250)
    top.set_title(args.title, fontsize=8)
    bottom.legend(fontsize=6, loc="lower right")
    top.grid(alpha=0.3)
    bottom.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "wake.png", dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main())
