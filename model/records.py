"""Records too long for CI, run on the fitted model: PRBS15, trim against bias error, hysteresis
against common mode, open-line fail-safe. Each takes the parameter files that the model bench wrote,
one a corner."""

import argparse
import bisect
import datetime
import pathlib
import re
import statistics
import sys
import tempfile

from measure import failsafe as open_line
from measure.prbs import prbs7, transitions
from measure.waveform import WaveformError, crossings, fit_grid, mean_between, read_table, rises, value_at
from model import delay, simulate

CORNERS = ["tt_3v3_27", "ss_3v0_m40", "ss_3v0_85", "ff_3v6_m40", "ff_3v6_85"]
PRBS_BITS = 32767
PRBS_RATES = [400e6, 622e6]
PRBS_VCM = 1.2
PRBS_T0 = 2e-9
SKIPPED_BITS = 15          # the seed's run of ones settles the model
RECORD_STEP_NS = 0.01
BAND_V = 0.08
VID = 0.1
TARGET_MV = 350.0
BIAS_FACTORS = [0.75, 0.875, 1.0, 1.125, 1.25]
HYST_VCMS = [round(0.2 + 0.2 * k, 1) for k in range(12)]
HYST_SWING = 0.03          # V each way
HYST_SLOPE = 1e5           # V/s, 0.1 mV/ns as on the transistors
FS_VCMS = [0.2, 2.4]
FS_RATE = 400e6
FS_SOURCE_VID = 0.2        # V open at the far end, 100 mV at the pins across 100 ohm
FS_OPEN_NS = 300.0
FS_OPEN_FOR_NS = 1200.0
FS_AFTER_NS = 400.0
FS_CPINS_PF = [2.0, 0.5]


class RecordError(Exception):
    pass


# BIT ERRORS FROM EDGES
def sampled_errors(bits, start, interval, latency, edges, initial, first_bit):
    """Bits from first_bit on whose output, read at the bit centre after latency, is wrong.

    The output's sign at any time is that of its last zero-crossing edge, or initial before the first.
    """
    times = [when for when, _ in edges]
    errors = 0
    for index in range(first_bit, len(bits)):
        position = bisect.bisect_right(times, start + (index + 0.5) * interval + latency)
        level = initial if position == 0 else edges[position - 1][1]
        errors += level != (1 if bits[index] else -1)
    return errors


def prbs_figures(columns, bits, first_bit):
    """Errors on each output, and the least and largest delay of the edges from first_bit on.

    Each input edge is paired with the first output edge after it in its direction. A wrong bit
    leaves extra output edges, so only pairs within half a bit of the median delay count, and that
    median sets where each output is read.
    """
    time = columns["time"]
    inputs = crossings(time, columns["vin"], delay.INPUT_HYSTERESIS)
    expected = transitions(bits)
    if len(inputs) != len(expected):
        raise RecordError(f"{len(inputs)} input edges where the pattern has {len(expected)}")
    start, interval = fit_grid([when for when, _ in inputs], expected)
    checked = [edge for edge in inputs if edge[0] >= start + first_bit * interval]
    result = {"errors": 0}
    every = []
    for name in delay.OUTPUTS:
        edges = crossings(time, columns[name], delay.OUTPUT_HYSTERESIS)
        paired = []
        for sense in (1, -1):
            times = [when for when, direction in edges if direction == sense]
            for when, direction in checked:
                position = bisect.bisect_left(times, when)
                if direction == sense and position < len(times):
                    paired.append(times[position] - when)
        if not paired:
            raise RecordError(f"{name} follows no input edge")
        typical = statistics.median(paired)
        delays = [value for value in paired if abs(value - typical) < interval / 2]
        initial = 1 if columns[name][0] > 0 else -1
        errors = sampled_errors(bits, start, interval, statistics.median(delays), edges, initial, first_bit)
        result[f"errors_{name[-1]}"] = errors
        result["errors"] += errors
        every += delays
    result["tpd_min_ns"] = 1e9 * min(every)
    result["tpd_max_ns"] = 1e9 * max(every)
    return result


# TRIM SEARCH
def trim_search(level_at, target=TARGET_MV):
    """MSB-first search from code 8: a trial bit stays set unless |VOD| is above target."""
    code, trials = 0, []
    for bit in (8, 4, 2, 1):
        trial = code | bit
        level = level_at(trial)
        trials.append((trial, level))
        if level <= target:
            code = trial
    return code, trials


def static_pins(vcm, vid, flip_ns):
    """Data 1 until flip_ns, then 0."""
    high, low = (vcm + vid / 2, vcm - vid / 2), (vcm - vid / 2, vcm + vid / 2)
    return [(0.0, *high), (flip_ns, *high), (flip_ns + 0.375, *low)]


class Model:
    def __init__(self, folder, step_ns=RECORD_STEP_NS):
        self.folder = pathlib.Path(folder)
        self.binary = simulate.compile_model(self.folder, step_ns)
        self.count = 0

    def run(self, parameters, points, stop_ns, names=("vin", "voa", "vob", "idd"), **options):
        self.count += 1
        stimulus = self.folder / f"stimulus_{self.count}.txt"
        table = self.folder / f"table_{self.count}.txt"
        simulate.write_stimulus(stimulus, points)
        simulate.run_model(self.binary, parameters, stimulus, table, stop_ns, **options)
        columns = read_table(table, list(names))
        stimulus.unlink()
        table.unlink()
        return columns

    def vod_mv(self, parameters, code, ibias):
        """Mean |VOD| of output A in both data states, each read over its last 10 ns."""
        columns = self.run(parameters, static_pins(PRBS_VCM, VID, 40.0), 80.0, print_ns=0.1, code=code,
                           ibias=ibias)
        time, voa = columns["time"], columns["voa"]
        high = mean_between(time, voa, 30e-9, 40e-9)
        low = mean_between(time, voa, 70e-9, 79.9e-9)
        if high <= 0 or low >= 0:
            raise RecordError(f"|VOD| has the wrong sign at code {code}")
        return 1e3 * (high - low) / 2


def hysteresis(columns):
    """Trip points (mV): VID when VOD crosses zero going up and going down."""
    time = columns["time"]
    edges = crossings(time, columns["voa"], delay.OUTPUT_HYSTERESIS)
    if [sense for _, sense in edges] != [1, -1]:
        raise RecordError(f"the output made {len(edges)} edges on the triangle, 2 expected")
    up, down = (1e3 * value_at(time, columns["vin"], when) for when, _ in edges)
    return up, down


def triangle(vcm):
    ramp_ns = 1e9 * 2 * HYST_SWING / HYST_SLOPE
    low, high = (vcm - HYST_SWING / 2, vcm + HYST_SWING / 2), (vcm + HYST_SWING / 2, vcm - HYST_SWING / 2)
    return [(0.0, *low), (100.0, *low), (100.0 + ramp_ns, *high), (100.0 + 2 * ramp_ns, *low)], 110 + 2 * ramp_ns


# OPEN LINES
def corner_supply(corner):
    """VDD of a corner named like tt_3v3_27."""
    match = re.fullmatch(r"[a-z]{2}_(\d)v(\d)_m?\d+", corner)
    if not match:
        raise RecordError(f"corner {corner} does not name its supply")
    return float(f"{match.group(1)}.{match.group(2)}")


def open_line_pattern(vcm):
    """Far-end PRBS7 source for the whole run, and the run's length in ns."""
    stop_ns = FS_OPEN_NS + FS_OPEN_FOR_NS + FS_AFTER_NS
    bits = prbs7(int(1e-9 * stop_ns * FS_RATE) + 1)
    return simulate.pwl_table(bits, FS_RATE, vcm, FS_SOURCE_VID, PRBS_T0), stop_ns


def open_line_figures(columns):
    """Detection and release times (ns), FAILSAFE rises before the opening, and the bit errors of
    both outputs from 100 ns after reconnection."""
    time = columns["time"]
    opened, closed = open_line.line_events(time, columns["line"])
    start, interval, bits, edges = open_line.source_clock(time, columns["vsrc"], closed)
    before = bisect.bisect_left(time, opened)
    figures = {
        "detect_ns": 1e9 * open_line.detection_time(time, columns, opened, closed),
        "release_ns": 1e9 * open_line.release_time(time, columns["fs"], closed),
        "fs_rises_connected": rises(time[:before], columns["fs"][:before]),
    }
    figures.update(open_line.release(time, columns, closed, start, interval, bits, edges))
    return figures


# COMMANDS
def parameter_files(folder, corners):
    files = {}
    for corner in corners:
        path = pathlib.Path(folder) / corner / "params.txt"
        simulate.read_parameters(path)
        files[corner] = path
    return files


def run_prbs(model, files, rates):
    lines = ["| corner | rate (Mb/s) | bits checked | errors A | errors B | tpd min (ns) | tpd max (ns) |",
             "|---|---|---|---|---|---|---|"]
    bits = simulate.prbs15(PRBS_BITS)
    for corner, path in files.items():
        for rate in rates:
            stop_ns = 1e9 * (PRBS_T0 + PRBS_BITS / rate + 5e-9)
            columns = model.run(path, simulate.pwl_table(bits, rate, PRBS_VCM, VID, PRBS_T0), stop_ns,
                                print_ns=0.01, band_v=BAND_V)
            figures = prbs_figures(columns, bits, SKIPPED_BITS)
            lines.append(f"| {corner} | {rate / 1e6:.0f} | {PRBS_BITS - SKIPPED_BITS} | {figures['errors_a']} "
                         f"| {figures['errors_b']} | {figures['tpd_min_ns']:.3f} | {figures['tpd_max_ns']:.3f} |")
            print(lines[-1], flush=True)
    return lines


def run_trim(model, files):
    lines = ["| corner | IBIAS | code found | \\|VOD\\| held (mV) | in 300 to 400 mV |", "|---|---|---|---|---|"]
    for corner, path in files.items():
        for factor in BIAS_FACTORS:
            ibias = 20e-6 * factor
            code, _ = trim_search(lambda trial: model.vod_mv(path, trial, ibias))
            held = model.vod_mv(path, code, ibias)
            lines.append(f"| {corner} | {factor - 1:+.1%} | {code} | {held:.1f} | {'yes' if 300 <= held <= 400 else 'no'} |")
            print(lines[-1], flush=True)
    return lines


def run_hyst(model, files):
    lines = ["| corner | " + " | ".join(f"{vcm:.1f}" for vcm in HYST_VCMS) + " |",
             "|---|" + "---|" * len(HYST_VCMS)]
    for corner, path in files.items():
        cells = []
        for vcm in HYST_VCMS:
            points, stop_ns = triangle(vcm)
            up, down = hysteresis(model.run(path, points, stop_ns, print_ns=0.05))
            cells.append(f"{up - down:.1f}")
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
        print(lines[-1], flush=True)
    return lines


def run_failsafe(model, files):
    lines = ["| corner | common mode (V) | detection, 2 pF (ns) | release (ns) | bits checked | errors A | errors B "
             "| FAILSAFE rises before opening | detection, 0.5 pF (ns) |", "|---|---|---|---|---|---|---|---|---|"]
    for corner, path in files.items():
        supply = corner_supply(corner)
        for vcm in FS_VCMS:
            points, stop_ns = open_line_pattern(vcm)
            figures = {}
            for cpin in FS_CPINS_PF:
                columns = model.run(path, points, stop_ns, ["line", "vsrc", "voa", "vob", "fs"], print_ns=0.01,
                                    vdd=supply, lines=(FS_OPEN_NS, FS_OPEN_NS + FS_OPEN_FOR_NS), cpin_pf=cpin)
                figures[cpin] = open_line_figures(columns)
            main_run, small = figures[FS_CPINS_PF[0]], figures[FS_CPINS_PF[1]]
            lines.append(f"| {corner} | {vcm:.1f} | {main_run['detect_ns']:.1f} | {main_run['release_ns']:.1f} "
                         f"| {main_run['release_bits']} | {main_run['errors_a']} | {main_run['errors_b']} "
                         f"| {main_run['fs_rises_connected']} | {small['detect_ns']:.1f} |")
            print(lines[-1], flush=True)
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", choices=["prbs", "trim", "hyst", "failsafe"])
    parser.add_argument("fits", help="folder with one folder a corner, each holding params.txt")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--rates", default=",".join(f"{rate:.0f}" for rate in PRBS_RATES), help="bit rates of prbs (b/s)")
    parser.add_argument("--out", help="markdown file for the table")
    args = parser.parse_args(argv)
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    try:
        files = parameter_files(args.fits, args.corners.split(","))
        with tempfile.TemporaryDirectory(prefix="enarep_model_") as folder:
            model = Model(folder)
            if args.record == "prbs":
                lines = run_prbs(model, files, [float(rate) for rate in args.rates.split(",")])
            else:
                lines = {"trim": run_trim, "hyst": run_hyst, "failsafe": run_failsafe}[args.record](model, files)
    except (simulate.ModelError, RecordError, WaveformError) as failure:
        print(f"records: {failure}", file=sys.stderr)
        return 1
    text = "\n".join([f"model record {args.record}, parameters from {args.fits}, started {stamp}", "", *lines]) + "\n"
    if args.out:
        pathlib.Path(args.out).parent.mkdir(parents=True, exist_ok=True)
        pathlib.Path(args.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
