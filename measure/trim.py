"""Trim table from a stepped static run, and the tester's four-step search on it."""

import argparse
import os
import sys

from measure.waveform import WaveformError, mean_between, read_table

CODES = 16
START = 100e-9      # s, first code held while the macro settles
WINDOW = 160e-9     # s per code: data 1 in the first half, data 0 in the second
AVERAGE = 20e-9     # s averaged near the end of each half
GUARD = 2e-9        # s left out before the data edge that ends the half
EDGE_LOGIC = 1e-9
EDGE_DATA = 375e-12
TARGET_MV = 350.0


def half_end(code, state):
    """End of the half window of code in data state 1 (first half) or 0 (second half)."""
    begin = START + code * WINDOW
    return begin + (WINDOW / 2 if state else WINDOW)


def step_points(levels, edge):
    """PWL pairs for a level sequence [(time, level expression), ...] with linear edges."""
    points = [("0", levels[0][1])]
    for (_, before), (when, after) in zip(levels, levels[1:]):
        if after != before:
            points.append((f"{when - edge / 2:.6g}", before))
            points.append((f"{when + edge / 2:.6g}", after))
    return points


def source_lines():
    lines = ["* Trim table stimulus: TRIM stepping 0 to 15, both data states at each code.",
             "* Written by measure/trim.py; needs the parameters vddl, vcm and vid."]
    for bit in range(4):
        levels = [(START + code * WINDOW if code else 0.0, "{vddl}" if code >> bit & 1 else "0")
                  for code in range(CODES)]
        lines.append(f"vtrim{bit} trim{bit}_src 0 pwl(")
        lines += [f"+ {time} {value}" for time, value in step_points(levels, EDGE_LOGIC)]
        lines.append("+ )")
    for name, sign in (("p", 1), ("n", -1)):
        high, low = ("{vcm+vid/2}", "{vcm-vid/2}") if sign > 0 else ("{vcm-vid/2}", "{vcm+vid/2}")
        levels = [(0.0, high)]
        for code in range(CODES):
            begin = START + code * WINDOW
            if code:
                levels.append((begin, high))
            levels.append((begin + WINDOW / 2, low))
        lines.append(f"vdata_{name} data_{name} 0 pwl(")
        lines += [f"+ {time} {value}" for time, value in step_points(levels, EDGE_DATA)]
        lines.append("+ )")
    lines.append(f".param trim_stop={START + CODES * WINDOW:.6g}")
    return lines


def table_from(columns):
    """{(output, state): [|VOD| mV by code]} and the same for VOCM in V."""
    time = columns["time"]
    vod, vocm = {}, {}
    for output in ("a", "b"):
        for state in (1, 0):
            vod[output, state], vocm[output, state] = [], []
            for code in range(CODES):
                stop = half_end(code, state) - GUARD
                diff = mean_between(time, columns[f"vo{output}"], stop - AVERAGE, stop)
                common = mean_between(time, columns[f"cm{output}"], stop - AVERAGE, stop)
                if (diff > 0) != bool(state):
                    raise WaveformError(f"output {output} has the wrong sign at code {code}, data {state}")
                vod[output, state].append(abs(diff) * 1e3)
                vocm[output, state].append(common)
    return vod, vocm


def search(levels_mv):
    """MSB first from 1000: set the trial bit and clear it when |VOD| is above the target."""
    code = 0
    for bit in (8, 4, 2, 1):
        code |= bit
        if levels_mv[code] > TARGET_MV:
            code &= ~bit
    return code


def tester_levels(vod):
    """What the tester compares: output A, mean of both data states."""
    return [(vod["a", 1][code] + vod["a", 0][code]) / 2 for code in range(CODES)]


def report(vod, vocm):
    found = search(tester_levels(vod))
    print(f"code = {found}")
    for key in (("a", 1), ("a", 0), ("b", 1), ("b", 0)):
        levels = vod[key]
        print(f"vod_mv = {levels[found]:.2f}")
        print(f"vocm_v = {vocm[key][found]:.4f}")
        print(f"lsb_mv = {(levels[15] - levels[0]) / 15:.3f}")
        print(f"span_up_pct = {100 * (levels[15] / levels[8] - 1):.2f}")
        print(f"span_down_pct = {100 * (1 - levels[0] / levels[8]):.2f}")
        print(f"vod_code8_mv = {levels[8]:.2f}")
        print(f"vocm0_v = {vocm[key][0]:.4f}")
        print(f"vocm15_v = {vocm[key][15]:.4f}")


def report_held(search_vod, vod, vocm):
    """Code found on one table, held and read on another."""
    found = search(tester_levels(search_vod))
    print(f"code = {found}")
    for key in (("a", 1), ("a", 0), ("b", 1), ("b", 0)):
        print(f"vod_mv = {vod[key][found]:.2f}")
        print(f"vocm_v = {vocm[key][found]:.4f}")


def read(path):
    return table_from(read_table(path, ["voa", "cma", "vob", "cmb"]))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    write = commands.add_parser("stimulus", help="write the PWL sources")
    write.add_argument("output")
    judge = commands.add_parser("search", help="read the table and print the figures")
    judge.add_argument("table", nargs="?", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "trim.txt"))
    held = commands.add_parser("hold", help="search on one table, read the held code on another")
    held.add_argument("search_table")
    held.add_argument("hold_table")
    args = parser.parse_args(argv)
    if args.command == "stimulus":
        with open(args.output, "w") as handle:
            handle.write("\n".join(source_lines()) + "\n")
        return 0
    try:
        if args.command == "hold":
            search_vod, _ = read(args.search_table)
            vod, vocm = read(args.hold_table)
        else:
            vod, vocm = read(args.table)
    except WaveformError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 2
    if args.command == "hold":
        report_held(search_vod, vod, vocm)
    else:
        report(vod, vocm)
    return 0


if __name__ == "__main__":
    sys.exit(main())
