#!/usr/bin/env python3
"""Writes doc/failsafe.png, the pins, FAILSAFE and output A of the failsafe bench as the lines open and reconnect."""

import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure.failsafe import line_events  # noqa: E402
from measure.waveform import WaveformError, read_table  # noqa: E402

CORNERS = ["tt_3v3_27", "ss_3v0_m40", "ss_3v0_85", "ff_3v6_m40", "ff_3v6_85"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="folder with the failsafe bench's run folders")
    parser.add_argument("--vcm", default="0.2")
    parser.add_argument("--title", default="")
    args = parser.parse_args(argv)
    figure, (pins, flag, output) = plt.subplots(3, 1, figsize=(5.5, 6), sharex=True)
    for number, corner in enumerate(CORNERS):
        try:
            columns = read_table(pathlib.Path(args.runs) / f"{corner}_vcm_{args.vcm}" / "failsafe.txt",
                                 ["line", "voa", "fs", "vinp", "vinn"])
            opened, closed = line_events(columns["time"], columns["line"])
        except WaveformError as error:
            print(f"plot_failsafe: {error}", file=sys.stderr)
            return 2
        time = [1e9 * when for when in columns["time"]]
        colour = f"C{number}"
        pins.plot(time, [(p + n) / 2 for p, n in zip(columns["vinp"], columns["vinn"])], color=colour,
                  linewidth=0.8, label=corner)
        flag.plot(time, columns["fs"], color=colour, linewidth=0.8)
        output.plot(time, [1e3 * value for value in columns["voa"]], color=colour, linewidth=0.4)

    # LINES OPEN
    for axis in (pins, flag, output):
        axis.axvspan(1e9 * opened, 1e9 * closed, color="grey", alpha=0.12)
        axis.grid(alpha=0.3)
    output.axhline(250, color="grey", linestyle="--", linewidth=0.8)

    pins.set_ylabel("pin common mode (V)")
    flag.set_ylabel("FAILSAFE / VDDL")
    output.set_ylabel("VOD of output A (mV)")
    output.set_xlabel("time (ns), lines open in the shaded span")
    pins.set_title(args.title, fontsize=8)
    pins.legend(fontsize=6, loc="upper left")
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "failsafe.png", dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main())
