#!/usr/bin/env python3
"""Writes doc/trim.png, |VOD| and VOCM of output A against trim code, from the tables of make trim-drift."""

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


def main():
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.5, 5.5), sharex=True)
    codes = range(trim.CODES)
    for corner in CORNERS:
        try:
            vod, vocm = trim.read(ROOT / "build" / "trim_drift" / corner / "trim.txt")
        except WaveformError as error:
            print(f"plot_trim: {error}; run make trim-drift first", file=sys.stderr)
            return 1
        top.plot(codes, trim.tester_levels(vod), marker=".", label=corner)
        bottom.plot(codes, [(vocm["a", 1][c] + vocm["a", 0][c]) / 2 for c in codes], marker=".", label=corner)

    # LIMITS
    for level in (300, 400):
        top.axhline(level, color="grey", linestyle=":")
    for level in (1.14, 1.26):
        bottom.axhline(level, color="grey", linestyle=":")

    top.set_ylabel("|VOD| (mV)")
    bottom.set_ylabel("VOCM (V)")
    bottom.set_xlabel("TRIM code")
    bottom.set_ylim(1.12, 1.28)
    top.legend(fontsize=7)
    top.grid(alpha=0.3)
    bottom.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "trim.png", dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main())
