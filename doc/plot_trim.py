#!/usr/bin/env python3
"""Writes doc/trim.png from the code sweeps of benches/dev/trim_sweep.sp: |VOD| and VOCM of output A
against the trim code at each corner, at 20 uA into IBIAS and 25 % either side."""

import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure import trim  # noqa: E402
from measure.waveform import WaveformError  # noqa: E402

CORNERS = ["tt_3v3_27", "ss_3v0_m40", "ss_3v0_85", "ff_3v6_m40", "ff_3v6_85"]
BIASES = {"20u": "-", "15u": ":", "25u": "--"}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="folder with the trim_sweep run folders, one for each corner and bias")
    parser.add_argument("--title", default="")
    args = parser.parse_args(argv)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.5, 5.5), sharex=True)
    codes = range(trim.CODES)
    for number, corner in enumerate(CORNERS):
        for bias, style in BIASES.items():
            folder = pathlib.Path(args.runs) / f"{corner}_ibias_host_{bias}"
            try:
                vod, vocm = trim.read(folder / "trim_sweep.txt")
            except WaveformError as error:
                print(f"plot_trim: {error}", file=sys.stderr)
                return 2
            levels = [(vod["a", 1][code] + vod["a", 0][code]) / 2 for code in codes]
            commons = [(vocm["a", 1][code] + vocm["a", 0][code]) / 2 for code in codes]
            label = corner if bias == "20u" else None
            width = 1.2 if bias == "20u" else 0.8
            top.plot(codes, levels, color=f"C{number}", linestyle=style, linewidth=width, marker=".", label=label)
            bottom.plot(codes, commons, color=f"C{number}", linestyle=style, linewidth=width, marker=".")

    # LIMITS
    for level in (300, 400):
        top.axhline(level, color="grey", linestyle="--", linewidth=0.8)
    for level in (1.14, 1.26):
        bottom.axhline(level, color="grey", linestyle="--", linewidth=0.8)

    top.set_ylabel("|VOD| of output A (mV)")
    bottom.set_ylabel("VOCM of output A (V)")
    bottom.set_xlabel("TRIM code")
    bottom.set_ylim(1.12, 1.28)
    top.set_title(args.title, fontsize=8)
    top.legend(fontsize=7)
    top.grid(alpha=0.3)
    bottom.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "trim.png", dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main())
