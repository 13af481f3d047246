#!/usr/bin/env python3
"""Writes doc/hyst.png, the receiver's transfer over the hyst bench's VID triangle at one corner."""

import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure.waveform import WaveformError, read_table  # noqa: E402

COMMON_MODES = ["0.2", "1.2", "2.4"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="folder with the hyst bench's run folders")
    parser.add_argument("--corner", default="tt_3v3_27")
    parser.add_argument("--title", default="")
    args = parser.parse_args(argv)
    figure, axes = plt.subplots(figsize=(5.5, 3.2))
    for number, vcm in enumerate(COMMON_MODES):
        try:
            columns = read_table(pathlib.Path(args.runs) / f"{args.corner}_vcm_{vcm}" / "hyst.txt", ["vid", "v(out)"])
        except WaveformError as error:
            print(f"plot_hyst: {error}", file=sys.stderr)
            return 2
        turn = columns["vid"].index(max(columns["vid"]))
        vid = [1e3 * value for value in columns["vid"]]
        out = columns["v(out)"]
        axes.plot(vid[:turn + 1], out[:turn + 1], color=f"C{number}", linewidth=1, label=f"VCM {vcm} V, rising")
        axes.plot(vid[turn:], out[turn:], color=f"C{number}", linewidth=1, linestyle="--", label=f"VCM {vcm} V, falling")
    axes.set_xlabel("VID at the pins (mV)")
    axes.set_ylabel("OUT (V)")
    axes.set_xlim(-40, 40)
    axes.set_title(args.title, fontsize=8)
    axes.legend(fontsize=6)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "hyst.png", dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main())
