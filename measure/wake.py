"""Wake-up time: from PD falling to the last invalid bit of either output, and the peaks on the way."""

import argparse
import os
import statistics
import sys

from measure.waveform import WaveformError, crossings, fit_grid, match_edges, read_table, rises, value_at

INPUT_HYSTERESIS = 0.02
OUTPUT_HYSTERESIS = 0.05
THRESHOLD = 0.1            # V, an LVDS receiver's input threshold
SETTLED_BITS = 20
VOD_TOLERANCE = 0.10
VOCM_TARGET = 1.2
VOCM_TOLERANCE = 0.06


def wake_time(columns):
    time = columns["time"]
    pd_fall = pd_fall_time(columns)

    edges = crossings(time, columns["vin"], INPUT_HYSTERESIS)
    if any(a[1] == b[1] for a, b in zip(edges, edges[1:])):
        raise WaveformError("input edges do not alternate")
    start, interval = fit_grid([when for when, _ in edges], list(range(len(edges))))
    last_bit = int((time[-1] - start) / interval) - 2
    first_bit = int((pd_fall - start) / interval) + 1
    if last_bit - first_bit < 2 * SETTLED_BITS:
        raise WaveformError("record too short after PD falls")
    settle_from = start + (last_bit - SETTLED_BITS) * interval

    samples = {}
    for name in ("a", "b"):
        vout, vcm = columns[f"vo{name}"], columns[f"cm{name}"]
        pairs = match_edges([edge for edge in edges if edge[0] >= settle_from],
                            crossings(time, vout, OUTPUT_HYSTERESIS))
        if not pairs:
            raise WaveformError(f"output {name} does not switch at the end of the record")
        latency = statistics.median(out - inp for inp, out, _ in pairs)
        centres = [start + (bit + 0.5) * interval for bit in range(first_bit, last_bit)]
        levels = [value_at(time, vout, when + latency) for when in centres]
        settled = statistics.median(abs(level) for level in levels[-SETTLED_BITS:])
        valid = []
        for when, level in zip(centres, levels):
            wanted = value_at(time, columns["vin"], when)
            right_sign = level * wanted > 0 and abs(level) >= THRESHOLD
            right_size = abs(abs(level) - settled) <= VOD_TOLERANCE * settled
            common = value_at(time, vcm, when + latency)
            valid.append(right_sign and right_size and abs(common - VOCM_TARGET) <= VOCM_TOLERANCE)
        samples[name] = [(when + latency, ok) for when, ok in zip(centres, valid)]

    last_bad = pd_fall
    for name, points in samples.items():
        if not points[-1][1]:
            raise WaveformError(f"output {name} is not valid at the end of the record")
        bad = [when for when, ok in points if not ok]
        if bad:
            last_bad = max(last_bad, bad[-1])
    ends = [next(when for when, ok in points if when > last_bad) for points in samples.values()]
    return max(ends) - pd_fall


def pd_fall_time(columns):
    pd_high = max(columns["pd"])
    falls = [when for when, direction in crossings(columns["time"], columns["pd"], 0.1 * pd_high, pd_high / 2)
             if direction < 0]
    if not falls:
        raise WaveformError("PD never falls")
    return falls[0]


def wake_peaks(columns):
    """Largest |VOD| and largest common mode of either output from PD falling to the end of the record."""
    pd_fall = pd_fall_time(columns)
    awake = [index for index, when in enumerate(columns["time"]) if when >= pd_fall]
    if len(awake) < 2:
        raise WaveformError("no record after PD falls")
    vod = max(abs(columns[name][index]) for name in ("voa", "vob") for index in awake)
    vocm = max(columns[name][index] for name in ("cma", "cmb") for index in awake)
    return vod, vocm


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", nargs="?", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "wake.txt"),
                        help="wrdata file with time, pd, vin, voa, cma, vob and cmb")
    parser.add_argument("--failsafe", action="store_true", help="count rises of FAILSAFE (column fs, over VDDL)")
    args = parser.parse_args(argv)
    try:
        columns = read_table(args.table, ["pd", "vin", "voa", "cma", "vob", "cmb"] + (["fs"] if args.failsafe else []))
        if args.failsafe:
            print(f"fs_rises = {rises(columns['time'], columns['fs'])}")
        t_wake = wake_time(columns)
        vod_peak, vocm_peak = wake_peaks(columns)
    except WaveformError as error:
        print(f"wake: {error}", file=sys.stderr)
        return 2
    print(f"t_ns = {1e9 * t_wake:.2f}")
    print(f"vod_peak_mv = {1e3 * vod_peak:.1f}")
    print(f"vocm_peak_v = {vocm_peak:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
