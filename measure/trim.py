"""Production trim: the logic's four-step search in tester mode, and the code held at the corner."""

import argparse
import os
import pathlib
import sys

from measure.waveform import WaveformError, mean_between, read_table

CODES = 16
CORNER_CODES = (0, 8, 15)  # read at the corner after the held code
START = 20e-9       # s before the first window
STATE1 = 100e-9     # s of data 1 at the start of each window, where a new code settles
STATE0 = 60e-9      # s of data 0 at the end of each window
WINDOW = STATE1 + STATE0
AVERAGE = 20e-9     # s averaged near the end of each half
GUARD = 2e-9        # s left out before the data edge that ends the half
EDGE_LOGIC = 1e-9
EDGE_DATA = 375e-12
TARGET_MV = 350.0
KEYS = (("a", 1), ("a", 0), ("b", 1), ("b", 0))

# Search in tester mode through the logic
SEARCH_STOP = 0.70e-6  # s of tester mode: the reset is released at 5 ns and DONE rises near 671 ns
CLOCK_PERIOD = 20e-9   # s, 50 MHz
DECISION_LEAD = 2 * CLOCK_PERIOD  # the CMP that decides a step is taken this long before the code moves
LOGIC_HIGH = 0.6       # V, half of VDDL
EVENT_SPREAD = 2e-9    # s, bits moving within this time make one step
MARGIN_MV = 2.0        # levels this close to the target may be decided either way


def half_end(window, state):
    """End of the part of a window in data state 1 (the first) or 0 (the second)."""
    begin = START + window * WINDOW
    return begin + (STATE1 if state else WINDOW)


def step_points(levels, edge):
    """PWL pairs for a level sequence [(time, level expression), ...] with linear edges."""
    points = [("0", levels[0][1])]
    for (_, before), (when, after) in zip(levels, levels[1:]):
        if after != before:
            points.append((f"{when - edge / 2:.6g}", before))
            points.append((f"{when + edge / 2:.6g}", after))
    return points


def corner_windows():
    """Windows of the corner's record: the held code's, then one for each of CORNER_CODES."""
    return list(range(1 + len(CORNER_CODES)))


def trim_level(bit, window):
    """TRIM_IN in the corner's record: the held code, then CORNER_CODES, a window each."""
    if window == 0:
        return f"{{hold{bit}*vlog}}"
    return "{vlog}" if CORNER_CODES[window - 1] >> bit & 1 else "0"


def window_sources(windows, trim_of, data_low):
    """PWL sources of TRIM_IN (trim_of(bit, window) in each window) and of the data, which is in
    state 1 for STATE1 from the start of each window and at data_low[name] after it."""
    lines = []
    for bit in range(4):
        levels = [(START + window * WINDOW if window else 0.0, trim_of(bit, window)) for window in range(windows)]
        lines.append(f"vtrim{bit} host_trim_in{bit} 0 pwl(")
        lines += [f"+ {time} {value}" for time, value in step_points(levels, EDGE_LOGIC)]
        lines.append("+ )")
    for name, high in (("p", "{vcm+vid/2}"), ("n", "{vcm-vid/2}")):
        levels = [(0.0, high)]
        for window in range(windows):
            begin = START + window * WINDOW
            if window:
                levels.append((begin, high))
            levels.append((begin + STATE1, data_low[name]))
        lines.append(f"vdata_{name} data_{name} 0 pwl(")
        lines += [f"+ {time} {value}" for time, value in step_points(levels, EDGE_DATA)]
        lines.append("+ )")
    return lines


def source_lines():
    windows = len(corner_windows())
    lines = ["* Trim stimulus: TRIM_IN holds the searched code and then codes "
             + ", ".join(map(str, CORNER_CODES)) + ", with both data states at each. Before the hold",
             "* (hold=0) the data input stays in state 1 for the tester's search.",
             "* Written by measure/trim.py; needs the parameters vlog, vcm, vid, hold and hold0 to hold3."]
    lines += window_sources(windows, trim_level, {"p": "{hold ? vcm-vid/2 : vcm+vid/2}",
                                                  "n": "{hold ? vcm+vid/2 : vcm-vid/2}"})
    for name, value in (("trim_corner_stop", START + windows * WINDOW), ("search_stop", SEARCH_STOP)):
        lines.append(f".csparam {name}={value:.6g}")
    return lines


def sweep_lines():
    """TRIM_IN stepping through every code, with both data states at each, for a code sweep."""
    lines = ["* Code sweep stimulus: TRIM_IN steps from 0 to 15, with both data states at each.",
             "* Written by measure/trim.py; needs the parameters vlog, vcm and vid."]
    lines += window_sources(CODES, lambda bit, window: "{vlog}" if window >> bit & 1 else "0",
                            {"p": "{vcm-vid/2}", "n": "{vcm+vid/2}"})
    lines.append(f".csparam trim_stop={START + CODES * WINDOW:.6g}")
    return lines


def logic_code(columns, index):
    return sum(1 << bit for bit in range(4) if columns[f"out{bit}"][index] > LOGIC_HIGH)


def logic_steps(columns):
    """The logic's four steps from its tester-mode record: [(time, trial code, |VOD| mV, bit kept)], code.

    A step ends where TRIM_OUT moves, and the last one where DONE rises. Its |VOD| is output A's,
    averaged over AVERAGE up to the time its CMP was taken.
    """
    time = columns["time"]
    codes = [logic_code(columns, index) for index in range(len(time))]
    done = [level > LOGIC_HIGH for level in columns["done"]]
    if done[0]:
        raise WaveformError("DONE is high before the search")
    if not done[-1]:
        raise WaveformError("DONE never rises")
    done_at = time[done.index(True)]

    # Bits that move within EVENT_SPREAD of each other make one step, read after the last of them.
    events = []
    for index in range(1, len(time)):
        if codes[index] != codes[index - 1] and time[index] < done_at - EVENT_SPREAD:
            if not events or time[index] - events[-1][1] > EVENT_SPREAD:
                events.append([index, time[index]])
            events[-1][0] = index
            events[-1][1] = time[index]
    if len(events) != 3:
        raise WaveformError(f"TRIM_OUT moves {len(events)} times before DONE, not 3")
    ends = [when for _, when in events] + [done_at]
    starts = [0] + [index for index, _ in events]

    steps = []
    final = codes[-1]
    for number, (first, end) in enumerate(zip(starts, ends)):
        bit = 1 << (3 - number)
        trial = codes[first]
        taken = end - DECISION_LEAD
        level = abs(mean_between(time, columns["voa"], taken - AVERAGE, taken)) * 1e3
        after = final if number == 3 else codes[starts[number + 1]]
        steps.append((end, trial, level, bool(after & bit)))
    return steps, final


def check_steps(steps):
    """MSB first from 1000, each bit kept exactly when |VOD| was not above the target."""
    code = 0
    for number, (when, trial, level, kept) in enumerate(steps):
        bit = 1 << (3 - number)
        if trial != code | bit:
            raise WaveformError(f"step {number + 1} tries code {trial}, the search expects {code | bit}")
        if abs(level - TARGET_MV) > MARGIN_MV and kept != (level <= TARGET_MV):
            verb = "kept" if kept else "cleared"
            raise WaveformError(f"step {number + 1} {verb} bit {bit} of code {trial} at {level:.1f} mV")
        code = trial if kept else code
    return code


def table_from(columns, windows=range(CODES)):
    """{(output, state): [|VOD| mV by window]} and the same for VOCM in V."""
    time = columns["time"]
    vod, vocm = {}, {}
    for output in ("a", "b"):
        for state in (1, 0):
            vod[output, state], vocm[output, state] = [], []
            for window in windows:
                stop = half_end(window, state) - GUARD
                diff = mean_between(time, columns[f"vo{output}"], stop - AVERAGE, stop)
                common = mean_between(time, columns[f"cm{output}"], stop - AVERAGE, stop)
                if (diff > 0) != bool(state):
                    raise WaveformError(f"output {output} has the wrong sign in window {window}, data {state}")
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
    """What the tester compares in a code sweep: output A with the data held in state 1."""
    return list(vod["a", 1])


def report(code, vod, vocm):
    """Held code read at the corner, then codes 0, 8 and 15."""
    print(f"code = {code}")
    for key in KEYS:
        print(f"vod_mv = {vod[key][0]:.2f}")
        print(f"vocm_v = {vocm[key][0]:.4f}")
    for key in KEYS:
        levels = dict(zip(CORNER_CODES, vod[key][1:]))
        commons = dict(zip(CORNER_CODES, vocm[key][1:]))
        print(f"lsb_mv = {(levels[15] - levels[0]) / 15:.3f}")
        print(f"span_up_pct = {100 * (levels[15] / levels[8] - 1):.2f}")
        print(f"span_down_pct = {100 * (1 - levels[0] / levels[8]):.2f}")
        print(f"vod_code8_mv = {levels[8]:.2f}")
        print(f"vocm0_v = {commons[0]:.4f}")
        print(f"vocm15_v = {commons[15]:.4f}")


def read(path, windows=range(CODES)):
    return table_from(read_table(path, ["voa", "cma", "vob", "cmb"]), windows)


def read_code(path):
    try:
        with open(path) as handle:
            text = handle.read().strip()
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error}")
    try:
        code = float(text)
    except ValueError:
        raise WaveformError(f"{path} holds no code")
    if code != int(code) or not 0 <= code < CODES:
        raise WaveformError(f"{path}: {text} is no trim code")
    return int(code)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    write = commands.add_parser("stimulus", help="write the PWL sources")
    write.add_argument("output")
    sweep = commands.add_parser("sweep", help="write the PWL sources of a code sweep")
    sweep.add_argument("output")
    judge = commands.add_parser("judge", help="check the logic's search and the held code, print the figures")
    judge.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    if args.command in ("stimulus", "sweep"):
        lines = source_lines() if args.command == "stimulus" else sweep_lines()
        with open(args.output, "w") as handle:
            handle.write("\n".join(lines) + "\n")
        return 0
    folder = pathlib.Path(args.folder)
    try:
        steps, final = logic_steps(read_table(folder / "trim_search.txt",
                                              ["voa", "out3", "out2", "out1", "out0", "done"]))
        code = check_steps(steps)
        if final != code:
            raise WaveformError(f"the logic holds code {final} after its steps give {code}")
        held = read_code(folder / "held_code.txt")
        if held != code:
            raise WaveformError(f"the deck held code {held}, the logic found {code}")
        vod, vocm = read(folder / "trim.txt", windows=corner_windows())
    except WaveformError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 2
    for when, trial, level, kept in steps:
        print(f"trial {trial:2d} at {when * 1e9:6.1f} ns: {level:6.1f} mV, {'kept' if kept else 'cleared'}",
              file=sys.stderr)
    report(code, vod, vocm)
    return 0


if __name__ == "__main__":
    sys.exit(main())
