"""State checks of the macro's operating point in one mode, from the end of a held transient."""

import argparse
import os
import sys

from measure.waveform import WaveformError, mean_between, read_table

NORMAL, SLEEP, TESTER, OPEN = 0, 1, 2, 3
MODE_NAMES = {NORMAL: "normal", SLEEP: "sleep", TESTER: "tester", OPEN: "lines open"}

END_WINDOW = 5e-9          # s, averaged at the end of the record
LEAST_VOD = 0.25           # V
LOGIC_LOW = 0.1            # of VDDL
LOGIC_HIGH = 0.9
HIZ_LIMIT = 5e-3           # V, each sleeping output pin against ground
TESTER_CODE = 8

# Supply current from VDD and VDDL, awake at code 8 and asleep. The prbs bench draws 10.4 to
# 11.1 mA at 400 Mb/s over the sign-off corners, and the awake range gives 2 mA either side, less
# than the 4.2 mA of one driver, so a sleeping driver or a bridge fighting the force falls out.
# Asleep the specification allows 2 uA.
AWAKE_MA = (8.4, 13.1)
ASLEEP_UA = (0.0, 2.0)

# ngspice falls back to a transient start when Newton, gmin and source stepping all fail, and
# says so only in its log. Such a start leaves latches undecided, so it is no operating point.
FALLBACK = "transient op"

COLUMNS = ["mode", "state", "oap", "oan", "obp", "obn", "idd", "fs", "done", "trim3", "trim2", "trim1", "trim0"]


def check_log(path):
    try:
        with open(path, errors="replace") as handle:
            text = handle.read()
    except OSError as error:
        raise WaveformError(f"cannot read the run log {path}: {error}")
    if FALLBACK in text.lower():
        raise WaveformError("the operating point converged only by the transient fallback")


def whole(columns, name, allowed):
    values = set(columns[name])
    if len(values) != 1 or next(iter(values)) not in allowed:
        raise WaveformError(f"column {name} should hold one of {sorted(allowed)} throughout")
    return int(next(iter(values)))


def end_levels(columns):
    """Means over the end window, and the levels at each point in it."""
    time = columns["time"]
    if time[-1] - time[0] < END_WINDOW:
        raise WaveformError(f"record shorter than {END_WINDOW * 1e9:.0f} ns")
    start = time[-1] - END_WINDOW
    means = {name: mean_between(time, columns[name], start, time[-1]) for name in COLUMNS[2:]}
    points = [{name: columns[name][index] for name in COLUMNS[2:]}
              for index, when in enumerate(time) if when >= start]
    return means, points


def logic(level):
    """1 or 0 for a clean level over VDDL, None in between."""
    if level >= LOGIC_HIGH:
        return 1
    if level <= LOGIC_LOW:
        return 0
    return None


def judge(mode, state, levels):
    """Figures and the names of the failed checks."""
    figures = {}
    failed = []

    def check(name, good):
        if not good:
            failed.append(name)

    if mode == SLEEP:
        pins = [abs(levels[name]) for name in ("oap", "oan", "obp", "obn")]
        figures["out_max_mv"] = 1e3 * max(pins)
        check("outputs at high impedance", max(pins) <= HIZ_LIMIT)
    else:
        wanted = 1 if mode == OPEN else state
        for name in ("a", "b"):
            vod = levels[f"o{name}p"] - levels[f"o{name}n"]
            figures[f"vod_{name}_mv"] = 1e3 * vod
            check(f"output {name} in state {wanted}", (vod > 0) == (wanted == 1) and vod != 0)
            check(f"output {name} |VOD|", abs(vod) >= LEAST_VOD)

    figures["failsafe"] = levels["fs"]
    check(f"FAILSAFE {'high' if mode == OPEN else 'low'}", logic(levels["fs"]) == (1 if mode == OPEN else 0))

    if mode == TESTER:
        bits = [logic(levels[f"trim{index}"]) for index in (3, 2, 1, 0)]
        figures["done"] = levels["done"]
        check("DONE low", logic(levels["done"]) == 0)
        code = None if None in bits else int("".join(map(str, bits)), 2)
        if code is not None:
            figures["trim_out"] = code
        check(f"TRIM_OUT {TESTER_CODE:04b}", code == TESTER_CODE)

    if mode == SLEEP:
        current = 1e6 * levels["idd"]
        figures["idd_ua"] = current
        low, high = ASLEEP_UA
    else:
        current = 1e3 * levels["idd"]
        figures["idd_ma"] = current
        low, high = AWAKE_MA
    check("supply current", low <= current <= high)

    return figures, failed


def main(argv=None):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", nargs="?", default=os.path.join(folder, "opsweep.txt"),
                        help="wrdata file with time, mode, state, the four output pins, idd and the logic outputs over VDDL")
    parser.add_argument("--log", help="ngspice log of the run (default: run.log beside the table)")
    args = parser.parse_args(argv)
    try:
        check_log(args.log or os.path.join(os.path.dirname(os.path.abspath(args.table)), "run.log"))
        columns = read_table(args.table, COLUMNS)
        mode = whole(columns, "mode", set(MODE_NAMES))
        state = whole(columns, "state", {0, 1})
        means, points = end_levels(columns)
        figures, failed = judge(mode, state, means)
        # A check must also hold at every point of the window, so a state that flips there counts.
        for levels in points:
            failed += [name for name in judge(mode, state, levels)[1] if name not in failed]
        figures["wrong_states"] = len(failed)
    except WaveformError as error:
        print(f"opsweep: {error}", file=sys.stderr)
        return 2
    for name in failed:
        print(f"opsweep: {MODE_NAMES[mode]}, state {state}: {name} wrong", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
