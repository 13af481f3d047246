"""Open-line detection and release of the fail-safe: lines opened and reconnected under PRBS7."""

import argparse
import bisect
import os
import sys

from measure import bit_errors
from measure.prbs import PERIOD, prbs7, transitions
from measure.waveform import WaveformError, crossings, fit_grid, read_table, rises, value_at

LOGIC_HYSTERESIS = 0.1     # of VDDL, on FAILSAFE and the line switch
STATE_ONE = 0.25           # V, least |VOD| of a forced output
RELEASE_WAIT = 100e-9      # s, from reconnection to the first checked bit
LEAST_BITS = 32


def line_events(time, line):
    """Times at which the far-end switch opens and closes again, the first of each."""
    edges = crossings(time, line, LOGIC_HYSTERESIS, 0.5)
    opened = next((when for when, sense in edges if sense < 0), None)
    if opened is None:
        raise WaveformError("the lines are never opened")
    closed = next((when for when, sense in edges if sense > 0 and when > opened), None)
    if closed is None:
        raise WaveformError("the lines are never reconnected")
    return opened, closed


def source_clock(time, vsrc):
    """Bit clock and pattern of the far-end source, which runs on through the open lines."""
    edges = crossings(time, vsrc, bit_errors.INPUT_HYSTERESIS)
    periods = 2 * len(edges) // PERIOD + 2
    bits = prbs7(periods * PERIOD)
    expected = transitions(bits)[:len(edges)]
    if len(edges) < 2:
        raise WaveformError("the source has too few edges for a bit clock")
    for (when, direction), index in zip(edges, expected):
        if direction != (1 if bits[index] else -1):
            raise WaveformError(f"source edge at {when:.4g} s has the wrong sign for the pattern")
    start, interval = fit_grid([when for when, _ in edges], expected)
    return start, interval, bits, edges


def detection_time(time, columns, opened, closed):
    """From the opening to the point after which FAILSAFE and state 1 on both outputs hold until reconnection."""
    held_from = None
    for when, fs, voa, vob in zip(time, columns["fs"], columns["voa"], columns["vob"]):
        if when < opened:
            continue
        if when > closed:
            break
        if fs >= 0.5 and voa >= STATE_ONE and vob >= STATE_ONE:
            if held_from is None:
                held_from = when
        else:
            held_from = None
    if held_from is None or held_from >= closed:
        raise WaveformError("FAILSAFE with both outputs in state 1 never holds before reconnection")
    return held_from - opened


def release(time, columns, closed, start, interval, bits, edges):
    """Bit errors of both outputs and bits with FAILSAFE high, from RELEASE_WAIT after reconnection."""
    first_bit = int((closed + RELEASE_WAIT - start) / interval + 0.999999)
    last_bit = int((time[-1] - bit_errors.LONGEST_DELAY - start) / interval - 0.5)
    if last_bit - first_bit + 1 < LEAST_BITS:
        raise WaveformError(f"only {max(0, last_bit - first_bit + 1)} bits to check after reconnection")
    checked = bits[:last_bit + 1]
    figures = {}
    latencies = []
    for name in ("a", "b"):
        errors, _, latency = bit_errors.check_output(time, columns[f"vo{name}"], start, interval,
                                                     checked, edges, first_bit)
        if latency is None:
            raise WaveformError(f"output {name} does not switch after reconnection")
        figures[f"errors_{name}"] = errors
        latencies.append(latency)
    latency = max(latencies)
    figures["fs_high_bits"] = sum(
        value_at(time, columns["fs"], start + (index + 0.5) * interval + latency) >= 0.5
        for index in range(first_bit, last_bit + 1))
    figures["release_bits"] = last_bit - first_bit + 1
    figures["release_errors"] = figures["errors_a"] + figures["errors_b"] + figures["fs_high_bits"]
    return figures


def release_time(time, fs, closed):
    """From reconnection to the last fall of FAILSAFE."""
    falls = [when for when, sense in crossings(time, fs, LOGIC_HYSTERESIS, 0.5) if sense < 0 and when > closed]
    if not falls:
        raise WaveformError("FAILSAFE does not fall after reconnection")
    return falls[-1] - closed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", nargs="?", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "failsafe.txt"),
                        help="wrdata file with time, line, vsrc, voa, vob and fs (FAILSAFE over VDDL)")
    args = parser.parse_args(argv)
    try:
        columns = read_table(args.table, ["line", "vsrc", "voa", "vob", "fs"])
        time = columns["time"]
        opened, closed = line_events(time, columns["line"])
        start, interval, bits, edges = source_clock(time, columns["vsrc"])
        before = bisect.bisect_left(time, opened)
        print(f"fs_rises_connected = {rises(time[:before], columns['fs'][:before])}")
        print(f"detect_ns = {1e9 * detection_time(time, columns, opened, closed):.2f}")
        print(f"release_ns = {1e9 * release_time(time, columns['fs'], closed):.2f}")
        for name, value in release(time, columns, closed, start, interval, bits, edges).items():
            print(f"{name} = {value}")
    except WaveformError as error:
        print(f"failsafe: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
