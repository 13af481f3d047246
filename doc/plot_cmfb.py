#!/usr/bin/env python3
"""Writes doc/cmfb.png, the CMFB loop gain and phase of the cmfb bench at code 8, data 1, at every corner and load."""

import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy

ROOT = pathlib.Path(__file__).resolve().parent.parent
CORNERS = ["tt_3v3_27", "ss_3v0_m40", "ss_3v0_85", "ff_3v6_m40", "ff_3v6_85"]
LOADS = {"2p": "-", "10p": "--"}
# The deck's loop runs codes 0, 8 and 15, data 1 then 0, and each pair of analyses leaves the loop
# gain in its second plot, so code 8 with data 1 is ac6.
PLOT = "ac6"


def read_loop(path):
    try:
        with open(path) as handle:
            names = handle.readline().split()
            data = numpy.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"cannot read {path}: {error}")
    wanted = ["frequency", f"{PLOT}.loop_db", f"{PLOT}.loop_deg"]
    if any(name not in names for name in wanted) or data.shape[1] != len(names) or len(data) < 10:
        raise ValueError(f"{path} does not hold {', '.join(wanted)}")
    return [data[:, names.index(name)] for name in wanted]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="folder with the cmfb bench's run folders")
    parser.add_argument("--title", default="")
    args = parser.parse_args(argv)
    figure, (gain, phase) = plt.subplots(2, 1, figsize=(5.5, 5), sharex=True)
    for number, corner in enumerate(CORNERS):
        for load, style in LOADS.items():
            try:
                frequency, loop_db, loop_deg = read_loop(pathlib.Path(args.runs) / f"{corner}_cload_{load}" / "cmfb_loop.txt")
            except ValueError as error:
                print(f"plot_cmfb: {error}", file=sys.stderr)
                return 2
            label = f"{corner}, {load}F"
            gain.semilogx(frequency, loop_db, color=f"C{number}", linestyle=style, linewidth=1, label=label)
            phase.semilogx(frequency, loop_deg + 180, color=f"C{number}", linestyle=style, linewidth=1)

    # LIMIT
    phase.axhline(50, color="grey", linestyle=":", linewidth=0.8)
    gain.axhline(0, color="grey", linewidth=0.6)

    gain.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase + 180 (deg)")
    phase.set_xlabel("frequency (Hz)")
    gain.set_ylim(-40, 45)
    gain.set_xlim(1e4, 1e9)
    phase.set_ylim(0, 200)
    gain.set_title(args.title, fontsize=8)
    gain.legend(fontsize=6, ncol=2, loc="lower left")
    gain.grid(alpha=0.3, which="both")
    phase.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "cmfb.png", dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main())
