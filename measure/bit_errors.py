"""Bit-error count and propagation delay of both driver outputs against the PRBS7 input."""

import argparse
import os
import statistics
import sys

from measure.prbs import PERIOD, prbs7, transitions
from measure.waveform import WaveformError, crossings, fit_grid, read_table, rises, value_at

INPUT_HYSTERESIS = 0.02    # V, against the 100 mV input
OUTPUT_HYSTERESIS = 0.05   # V, against the 350 mV output
THRESHOLD = 0.1            # V, an LVDS receiver's input threshold
LONGEST_DELAY = 8e-9       # s, latency search range
LATENCY_STEP = 10e-12


def bit_clock(time, vin):
    """Start, unit interval, bit count and edges of the PRBS7 record at the pins."""
    edges = crossings(time, vin, INPUT_HYSTERESIS)
    for periods in range(1, 9):
        bits = prbs7(periods * PERIOD)
        expected = transitions(bits)
        if len(expected) == len(edges):
            break
    else:
        raise WaveformError(f"{len(edges)} input edges fit no whole number of PRBS7 periods")
    for (when, direction), index in zip(edges, expected):
        if direction != (1 if bits[index] else -1):
            raise WaveformError(f"input edge at {when:.4g} s has the wrong sign for the pattern")
    start, interval = fit_grid([when for when, _ in edges], expected)
    return start, interval, bits, edges


def sampled_errors(time, vout, start, interval, bits, first_bit, latency):
    errors = 0
    for index in range(first_bit, len(bits)):
        level = value_at(time, vout, start + (index + 0.5) * interval + latency)
        errors += not (level >= THRESHOLD if bits[index] else level <= -THRESHOLD)
    return errors


def eye_latency(time, vout, start, interval, bits, first_bit):
    """Middle of the widest run of sampling delays that gives the fewest errors."""
    room = time[-1] - (start + (len(bits) - 0.5) * interval)
    count = int(min(LONGEST_DELAY, room) / LATENCY_STEP) + 1
    scores = [sampled_errors(time, vout, start, interval, bits, first_bit, step * LATENCY_STEP)
              for step in range(count)]
    fewest = min(scores)
    best_run, run_start = (0, 0), None
    for step, score in enumerate(scores + [None]):
        if score == fewest and run_start is None:
            run_start = step
        elif score != fewest and run_start is not None:
            if step - run_start > best_run[1] - best_run[0]:
                best_run = (run_start, step)
            run_start = None
    return LATENCY_STEP * (best_run[0] + best_run[1] - 1) / 2


def check_output(time, vout, start, interval, bits, edges, first_bit):
    """Errors in bits first_bit onward, and the delays of the input edges there."""
    guess = eye_latency(time, vout, start, interval, bits, first_bit)
    outputs = crossings(time, vout, OUTPUT_HYSTERESIS)
    delays = []
    for when, direction in edges:
        if when < start + first_bit * interval:
            continue
        near = [out for out, sense in outputs if sense == direction and abs(out - when - guess) < interval / 2]
        if near:
            delays.append(min(near, key=lambda out: abs(out - when - guess)) - when)
    latency = statistics.median(delays) if delays else guess
    errors = sampled_errors(time, vout, start, interval, bits, first_bit, latency)
    return errors, delays, latency if delays else None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", nargs="?", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "prbs.txt"),
                        help="wrdata file with time, vin, voa and vob")
    parser.add_argument("--skip-periods", type=int, default=1, help="PRBS7 periods before the checked ones")
    parser.add_argument("--failsafe", action="store_true", help="count rises of FAILSAFE (column fs, over VDDL)")
    args = parser.parse_args(argv)
    try:
        table = read_table(args.table, ["vin", "voa", "vob"] + (["fs"] if args.failsafe else []))
        time = table["time"]
        if args.failsafe:
            print(f"fs_rises = {rises(time, table['fs'])}")
        start, interval, bits, edges = bit_clock(time, table["vin"])
        first_bit = args.skip_periods * PERIOD
        if first_bit >= len(bits):
            raise WaveformError("no PRBS7 period is left to check")
        centres = [abs(value_at(time, table["vin"], start + (index + 0.5) * interval))
                   for index in range(first_bit, len(bits))]
        print(f"rate_mbps = {1e-6 / interval:.2f}")
        print(f"vid_pin_mv = {1e3 * statistics.median(centres):.1f}")
        total = 0
        worst = []
        for name in ("a", "b"):
            errors, delays, latency = check_output(time, table[f"vo{name}"], start, interval, bits, edges, first_bit)
            total += errors
            print(f"errors_{name} = {errors}")
            if latency is None:
                print(f"output {name} has no edge to time")
            else:
                print(f"latency_{name}_ns = {1e9 * latency:.4f}")
                worst.append(max(delays))
        print(f"errors = {total}")
        if len(worst) == 2:
            print(f"tpd_ns = {1e9 * max(worst):.4f}")
    except WaveformError as error:
        print(f"bit_errors: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
