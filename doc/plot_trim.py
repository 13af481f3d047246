#!/usr/bin/env python3
"""Writes doc/trim.png from the trim bench's runs: the tester's table of output A at 3.3 V and 27 C,
and the held code with codes 0, 8 and 15 read at each corner."""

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


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="folder with one trim run folder a corner")
    parser.add_argument("--title", default="")
    args = parser.parse_args(argv)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.5, 5.5), sharex=True)
    for number, corner in enumerate(CORNERS):
        folder = pathlib.Path(args.runs) / corner
        try:
            search_vod, _ = trim.read(folder / "trim_search.txt")
            vod, vocm = trim.read(folder / "trim.txt", windows=trim.corner_windows())
            code = trim.read_code(folder / "held_code.txt")
        except WaveformError as error:
            print(f"plot_trim: {error}", file=sys.stderr)
            return 1
        colour = f"C{number}"
        codes = [code, *trim.CORNER_CODES]
        levels = [(vod["a", 1][index] + vod["a", 0][index]) / 2 for index in range(len(codes))]
        commons = [(vocm["a", 1][index] + vocm["a", 0][index]) / 2 for index in range(len(codes))]
        top.plot(range(trim.CODES), trim.tester_levels(search_vod), color=colour, linestyle=":", linewidth=1)
        top.plot(codes[1:], levels[1:], color=colour, marker="o", linestyle="none", label=corner)
        top.plot(codes[:1], levels[:1], color=colour, marker="*", markersize=11, linestyle="none")
        bottom.plot(codes[1:], commons[1:], color=colour, marker="o", linestyle="none", label=corner)
        bottom.plot(codes[:1], commons[:1], color=colour, marker="*", markersize=11, linestyle="none")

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
