#!/usr/bin/env python3
"""Types out doc/datasheet.md from its template and the values that signoff runs left behind."""

import argparse
import csv
import fnmatch
import json
import math
import pathlib
import re
import statistics
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure import trim  # noqa: E402
from measure.waveform import WaveformError  # noqa: E402

CONFIGS = {"enarep": "signoff/enarep.toml", "rx_core": "signoff/rx_core.toml"}
TYPICAL = "tt_3v3_27"
HEADER = ["row", "where", "value", "unit", "netlist"]
WHERE = re.compile(r"^(?P<corner>[A-Za-z0-9_]+)(?P<params>(?: [A-Za-z_]\w*=[^ ,]+)*)"
                   r"(?: sample (?P<sample>\d+))?(?:, (?P<statistic>[a-z0-9/]+) of (?P<count>\d+) samples)?$")
PLACEHOLDER = re.compile(r"\{\{(.*?)\}\}")
UNITS = {"uA": "µA", "deg": "°", "bits": "bits", "": ""}

# SOURCES OF COMMAND BENCHES
# Command benches write no cells.spice, so their source is named here.
COMMAND_SOURCES = {"model": "model", "model_fit": "model", "logic": "RTL and gate netlists", "flow": "logic layout"}

# DATASHEET WORDING OF EACH ROW
LABELS = {
    "repeat_tt": ("Bit errors, PRBS7 at 400 Mb/s", "both outputs, VID 100 mV"),
    "prbs400": ("Bit errors, PRBS7 at 400 Mb/s", "both outputs, VID 100 mV"),
    "prbs622": ("Bit errors, PRBS7 at 622 Mb/s", "both outputs, VID 100 mV"),
    "tpd": ("Propagation delay, input to either output", "worst edge of PRBS7"),
    "idd_400": ("Supply current, VDD and VDDL", "400 Mb/s, both drivers loaded"),
    "vod_trimmed": ("\\|VOD\\| after trim", "each output and data state"),
    "vocm": ("Output common mode after trim", "each output and data state"),
    "trim_lsb": ("Trim step", "mean of 15 steps"),
    "trim_span_up": ("Trim range above code 8", "code 15 against code 8"),
    "trim_span_down": ("Trim range below code 8", "code 0 against code 8"),
    "vod_code8": ("\\|VOD\\| at code 8, untrimmed", "each output and data state"),
    "vocm_code0": ("Output common mode at code 0", "each output and data state"),
    "vocm_code15": ("Output common mode at code 15", "each output and data state"),
    "vocm_mismatch": ("Output common mode with mismatch", "codes 0 and 15, each data state"),
    "vocm_3sigma": ("Output common mode, spread", "code 8, driver A"),
    "cmfb_pm": ("CMFB loop phase margin", "codes 0, 8 and 15, each data state"),
    "dyncm_pp": ("Dynamic common mode, peak-to-peak", "2 × 49.9 Ω, midpoint tapped"),
    "hysteresis": ("Hysteresis with mismatch", ""),
    "hyst_3sigma": ("Hysteresis, spread", ""),
    "hysteresis_alone": ("Hysteresis, receiver core alone", "no mismatch"),
    "offset_3sigma": ("Input offset, spread", ""),
    "wakeup": ("Wake-up time to a valid output", "from the end of sleep, 200 MHz clock data"),
    "wake_vod_peak": ("Largest \\|VOD\\| while waking", "either output"),
    "wake_vocm_peak": ("Largest common mode while waking", "either output"),
    "ipd": ("Power-down current, VDD and VDDL", "asleep"),
    "startup": ("Bit errors after power-up", "1 µs ramps, PRBS7 at 400 Mb/s"),
    "vddl_off_idd": ("Supply current with VDDL at 0 V", "VDD on for 1 ms"),
    "vddl_off_hiz": ("Output current with VDDL at 0 V", "each output held at 1.2 V through 50 Ω"),
    "model_tpd": ("Model against transistors, delay error", "receiver to output"),
    "model_vod_step": ("Model's \\|VOD\\| step of one code", "fitted at codes 0, 8 and 15"),
    "logic_bench": ("Logic bench failures", "self-checking, around the model"),
    "logic_reset": ("Unknown outputs after reset", "Icarus"),
    "normal_mode_netlist": ("Normal-mode logic against the whole netlist, outputs that differ", "TM low, Yosys proof"),
    "flow_drc": ("Routing violations of the logic", "stock OpenROAD flow"),
    "flow_antenna": ("Antenna violations of the logic", "stock OpenROAD flow"),
    "flow_setup_slow": ("Setup slack, slow Liberty", "5 % derate"),
    "flow_hold_slow": ("Hold slack, slow Liberty", "5 % derate"),
    "flow_setup_fast": ("Setup slack, fast Liberty", "5 % derate"),
    "flow_hold_fast": ("Hold slack, fast Liberty", "5 % derate"),
    "fs_detect": ("Open-line detection time", "100 Ω across the pins, 2 pF a pin, to state 1"),
    "fs_release": ("Errors after reconnection", "from 100 ns on, both outputs and FAILSAFE"),
    "fs_connected": ("FAILSAFE rises with the lines connected", "PRBS7 before the opening"),
    "fs_detect_fast": ("Open-line detection time, 0.5 pF a pin", "to state 1"),
    "fs_vt": ("Fail-safe threshold V_T, rising", "pins tied through 100 Ω"),
    "fs_vt_margin": ("VDD − 0.3 V − V_T", "highest threshold allowed"),
    "fs_hyst": ("Fail-safe hysteresis", ""),
    "fs_vt_3sigma": ("Fail-safe threshold, spread", ""),
    "fs_vt_margin_3sigma": ("VDD − 0.3 V − V_T, spread", ""),
    "fs_asserts_prbs": ("FAILSAFE rises during PRBS7", "every common mode"),
    "fs_asserts_wake": ("FAILSAFE rises through the wake", "200 MHz clock data"),
}

# PINS
# Keyed by pin or bus name; the pin list itself is read from the macro's subcircuit line.
PINS = {
    "VDD": ("supply", "3.0 to 3.6 V", "analog supply, sg13_hv devices"),
    "VDDL": ("supply", "1.08 to 1.32 V", "logic and level-shifter inputs"),
    "VSS": ("supply", "0 V", "ground, tied to the substrate"),
    "INP": ("input", "VCM 0.2 to 2.4 V", "receiver input, gates only, no termination"),
    "INN": ("input", "VCM 0.2 to 2.4 V", "receiver input, gates only, no termination"),
    "OAP": ("output", "LVDS", "driver A, high impedance in sleep"),
    "OAN": ("output", "LVDS", "driver A, high impedance in sleep"),
    "OBP": ("output", "LVDS", "driver B, high impedance in sleep"),
    "OBN": ("output", "LVDS", "driver B, high impedance in sleep"),
    "IBIAS": ("input", "20 µA into the pin", "bias current from the host, into its diode in sleep too"),
    "CLK": ("input", "VDDL logic", "tester clock, 50 MHz, gated by TM"),
    "RST_N": ("input", "VDDL logic", "asynchronous reset, active low"),
    "TM": ("input", "VDDL logic", "tester mode: awake, runs the trim search"),
    "CMP": ("input", "VDDL logic", "1 when \\|VOD\\| is above 350 mV, from the tester"),
    "SLEEP": ("input", "VDDL logic", "1 = sleep in normal mode; the macro also sleeps without VDDL"),
    "TRIM_IN[3:0]": ("input", "VDDL logic", "code stored by the host, used in normal mode"),
    "DONE": ("output", "VDDL logic", "the search has ended and TRIM_OUT holds its code"),
    "TRIM_OUT[3:0]": ("output", "VDDL logic", "the code that drives the DACs"),
    "FAILSAFE": ("output", "VDDL logic", "1 = input lines open, both outputs forced to state 1; low in sleep"),
}

# CONDITIONS NOT SET BY THE CORNERS
CONDITIONS = [
    ("Bias current into IBIAS", "", "20", "", "µA"),
    ("Input common mode", "0.2", "1.2", "2.4", "V"),
    ("Input differential voltage \\|VID\\|", "100", "", "", "mV"),
    ("Data rate", "", "400", "", "Mb/s"),
    ("Load per output pair", "", "100 Ω, 10 pF per side", "", ""),
]


class DatasheetError(Exception):
    pass


def number(value):
    if value == 0:
        return "0"
    text = f"{value:.4g}"
    if "e" in text:
        mantissa, exponent = text.split("e")
        return f"{mantissa}e{int(exponent)}"
    return text


# CONFIGURATION
def load_config(path, root):
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"cannot read {path}: {error}")
    merged = {"corner": [], "bench": [], "spec": []}
    includes = data.pop("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        for key, value in load_config(root / include, root).items():
            if key in merged:
                merged[key] += value
    for key in merged:
        merged[key] += data.get(key, [])
    return merged


class Config:
    def __init__(self, name, path, root):
        data = load_config(path, root)
        self.name = name
        self.corners = [corner["name"] for corner in data["corner"]]
        self.corner_data = {corner["name"]: corner for corner in data["corner"]}
        self.benches = {bench["name"]: bench for bench in data["bench"]}
        self.rows = {row["name"]: row for row in data["spec"]}
        if not self.corners:
            raise DatasheetError(f"{path} names no corner")

    def bench_of(self, row):
        figure = self.rows[row]["figure"]
        return figure.split(".")[0]


# VALUES OF ONE RUN
def parse_where(text, corners):
    match = WHERE.match(text)
    if not match:
        raise DatasheetError(f"where '{text}' cannot be read")
    if match["corner"] not in corners:
        raise DatasheetError(f"where '{text}' names no corner of the configuration")
    params = tuple(tuple(item.split("=", 1)) for item in match["params"].split())
    sample = int(match["sample"]) if match["sample"] else None
    count = int(match["count"]) if match["count"] else None
    return match["corner"], params, sample, match["statistic"], count


def read_values(path, config):
    """{row: [(corner, params, sample, statistic, count, value, unit)]} from a values.csv."""
    try:
        with open(path, newline="") as handle:
            records = list(csv.reader(handle))
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}")
    if not records or records[0] != HEADER:
        raise DatasheetError(f"{path}: header is not {','.join(HEADER)}")
    values = {}
    for line_number, record in enumerate(records[1:], start=2):
        if len(record) != len(HEADER):
            raise DatasheetError(f"{path} line {line_number}: {len(record)} fields")
        row, where, text, unit, _ = record
        if row not in config.rows:
            raise DatasheetError(f"{path} line {line_number}: row {row} is not in {config.name}'s configuration")
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path} line {line_number}: '{text}' is not a number")
        if not math.isfinite(value):
            raise DatasheetError(f"{path} line {line_number}: value is not finite")
        values.setdefault(row, []).append((*parse_where(where, config.corners), value, unit))
    return values


def run_folders(spec, bench, record):
    corner, params, sample, statistic, count = record[:5]
    stem = "_".join([corner, *(f"{key}_{value}" for key, value in params)])
    if statistic:
        return [spec / bench / f"{stem}_sample_{index}" for index in range(1, count + 1)]
    if sample:
        return [spec / bench / f"{stem}_sample_{sample}"]
    return [spec / bench / stem]


class Run:
    """One signoff output folder. The first run must be complete; later ones may hold single benches."""

    def __init__(self, key, folder, name, configs, primary):
        self.key, self.folder, self.name = key, pathlib.Path(folder), name
        self.values, self.reports = {}, {}
        if not self.folder.is_dir():
            raise DatasheetError(f"run folder {self.folder} is missing")
        for config in configs.values():
            spec = self.folder / config.name / "spec"
            if (spec / "values.csv").exists():
                for row, records in read_values(spec / "values.csv", config).items():
                    self.values[config.name, row] = records
            elif primary:
                raise DatasheetError(f"{spec / 'values.csv'} is missing")
            if primary:
                self.reports[config.name] = self.folder / config.name / "report.json"
                if not self.reports[config.name].exists():
                    raise DatasheetError(f"{self.reports[config.name]} is missing")


# DATASHEET CONTENTS
class Datasheet:
    def __init__(self, runs, configs, netlist):
        self.runs, self.configs, self.netlist = runs, configs, netlist
        self.used = set()

    def locate(self, row):
        """(config, run, records) of the first run that holds the row."""
        for config in self.configs.values():
            if row not in config.rows:
                continue
            for run in self.runs:
                if (config.name, row) in run.values:
                    return config, run, run.values[config.name, row]
            return config, None, None
        raise DatasheetError(f"row {row} is in no configuration")

    def source(self, config, run, bench, records):
        settings = config.benches.get(bench)
        if settings is None:
            raise DatasheetError(f"bench {bench} is not in {config.name}'s configuration")
        if "command" in settings:
            if bench not in COMMAND_SOURCES:
                raise DatasheetError(f"command bench {bench} has no source named in the datasheet script")
            return COMMAND_SOURCES[bench]
        spec = run.folder / config.name / "spec"
        return netlist_label([folder for record in records for folder in run_folders(spec, bench, record)])

    def line(self, row, split=None):
        config, run, records = self.locate(row)
        if run is None:
            return None
        self.used.add(row)
        settings = config.rows[row]
        bench = config.bench_of(row)
        lines = []
        groups = {}
        for record in records:
            params = dict(record[1])
            if split and split not in params:
                raise DatasheetError(f"row {row} has no parameter {split}")
            groups.setdefault(params.get(split) if split else None, []).append(record)
        for level, members in groups.items():
            values = [record[5] for record in members]
            typical = [record[5] for record in members if record[0] == TYPICAL]
            units = {record[6] for record in members}
            if len(units) != 1:
                raise DatasheetError(f"row {row} mixes units {sorted(units)}")
            parameter, fixed = LABELS.get(row, (settings.get("about", row), ""))
            lines.append([
                parameter,
                "; ".join(part for part in (fixed, self.conditions(config, members, split, level)) if part),
                number(min(values)),
                number(statistics.median(typical)) if typical else "",
                number(max(values)),
                UNITS.get(units.pop(), members[0][6]),
                limit_text(settings),
                self.source(config, run, bench, members),
                run.key,
            ])
        return lines

    def conditions(self, config, records, split, level):
        corners = sorted({record[0] for record in records}, key=config.corners.index)
        parts = ["every corner" if corners == config.corners else ", ".join(corners)]
        keys = []
        for record in records:
            keys += [key for key, _ in record[1] if key not in keys]
        for key in keys:
            levels = sorted({dict(record[1]).get(key) for record in records} - {None}, key=sort_key)
            parts.append(param_text(key, levels))
        samples = {record[2] for record in records} - {None}
        if samples:
            parts.append(f"{len(samples)} mismatch samples")
        statistic = {(record[3], record[4]) for record in records} - {(None, None)}
        for name, count in sorted(statistic):
            words = "mean ± 3σ" if name == "3sigma" else name
            parts.append(f"{words} of {count} mismatch samples")
        return ", ".join(parts)

    def table(self, items):
        rows, missing = [], []
        for item in items:
            optional = item.endswith("?")
            item = item.rstrip("?")
            name, _, split = item.partition("/")
            names = self.expand(name)
            if not names and not optional:
                raise DatasheetError(f"no row matches {name}")
            for row in names:
                lines = self.line(row, split or None)
                if lines is None:
                    if not optional:
                        raise DatasheetError(f"row {row} has no value in any run")
                    missing.append(row)
                    continue
                rows += lines
        text = []
        if rows:
            text += ["| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Source | Run |",
                     "|---|---|---|---|---|---|---|---|---|"]
            text += ["| " + " | ".join(line) + " |" for line in rows]
        if missing:
            if text:
                text.append("")
            text.append("No run holds a value yet for " + ", ".join(missing) + ".")
        return "\n".join(text)

    def expand(self, pattern):
        names = []
        for config in self.configs.values():
            names += [row for row in config.rows if fnmatch.fnmatchcase(row, pattern) and row not in names]
        return names

    def others(self):
        rows = []
        for run in self.runs:
            for (_, row) in run.values:
                if row not in self.used and row not in rows:
                    rows.append(row)
        return self.table(rows) if rows else "Every row of the runs is in the tables above."

    def inline(self, kind, row):
        config, run, records = self.locate(row)
        if run is None:
            raise DatasheetError(f"row {row} has no value in any run")
        values = [record[5] for record in records]
        if kind == "min":
            value = min(values)
        elif kind == "max":
            value = max(values)
        else:
            typical = [record[5] for record in records if record[0] == TYPICAL]
            if not typical:
                raise DatasheetError(f"row {row} has no value at {TYPICAL}")
            value = statistics.median(typical)
        unit = UNITS.get(records[0][6], records[0][6])
        return f"{number(value)} {unit} (run {run.key})".replace("  ", " ")

    def bench_run(self, bench, wanted=None):
        """Key of the first run with run folders of CONFIG:BENCH (or BENCH), each holding the wanted file."""
        config, _, name = bench.rpartition(":")
        names = [config] if config else list(self.configs)
        for run in self.runs:
            for config_name in names:
                folder = run.folder / config_name / "spec" / name
                folders = [path for path in folder.iterdir() if path.is_dir()] if folder.is_dir() else []
                if folders and all((path / wanted).exists() for path in folders if wanted):
                    return run.key
        raise DatasheetError(f"no run holds bench {bench}" + (f" with {wanted}" if wanted else ""))

    def ibias_pin(self):
        """IBIAS pin voltage at every corner, from the trim runs' last operating point."""
        config, run, _ = self.locate("vod_trimmed")
        if run is None:
            raise DatasheetError("row vod_trimmed has no value in any run")
        levels, folders = [], []
        for corner in config.corners:
            folders.append(run.folder / config.name / "spec" / config.bench_of("vod_trimmed") / corner)
            log = folders[-1] / "run.log"
            try:
                lines = log.read_text().splitlines()
            except OSError:
                raise DatasheetError(f"run {log.parent} is missing or has no run.log")
            found = []
            for line in lines:
                fields = line.split()
                if len(fields) == 2 and fields[0] == "ibias":
                    try:
                        found.append(float(fields[1]))
                    except ValueError:
                        raise DatasheetError(f"{log}: ibias '{fields[1]}' is not a number")
            if len(found) != 2:
                raise DatasheetError(f"{log} holds {len(found)} operating points of ibias, not 2")
            levels.append(found[-1])
        return f"{number(min(levels))} to {number(max(levels))} V (run {run.key}, {netlist_label(folders)})"

    def code8(self):
        config, run, records = self.locate("vod_code8")
        if run is None:
            raise DatasheetError("row vod_code8 has no value in any run")
        self.used.add("vod_code8")
        by_corner = {}
        for record in records:
            by_corner.setdefault(record[0], []).append(record[5])
        held = {}
        for row in ("vod_trimmed", "vocm"):
            _, held_run, held_records = self.locate(row)
            if held_run is None:
                raise DatasheetError(f"row {row} has no value in any run")
            self.used.add(row)
            for record in held_records:
                held.setdefault((row, record[0]), []).append(record[5])
        text = ["| Corner | \\|VOD\\| at code 8 (mV) | Code found | \\|VOD\\| at that code (mV) | VOCM (V) | Run |",
                "|---|---|---|---|---|---|"]
        for corner in config.corners:
            if corner not in by_corner:
                raise DatasheetError(f"row vod_code8 has no value at {corner}")
            code = held_code(run.folder / config.name / "spec" / config.bench_of("vod_code8") / corner)
            levels = by_corner[corner]
            span = number(min(levels)) if min(levels) == max(levels) else f"{number(min(levels))} to {number(max(levels))}"
            for row in ("vod_trimmed", "vocm"):
                if (row, corner) not in held:
                    raise DatasheetError(f"row {row} has no value at {corner}")
            text.append(f"| {corner} | {span} | {code} | {number(min(held['vod_trimmed', corner]))} | "
                        f"{range_text(held['vocm', corner])} | {run.key} |")
        return "\n".join(text)

    def bias_table(self, bench="dev:trim_sweep", table="trim_sweep.txt"):
        """Code sweeps at the corners for each host bias: the trim's reach and the common mode."""
        config_name, _, name = bench.rpartition(":")
        corners = self.configs["enarep"].corners
        run = next((run for run in self.runs if (run.folder / config_name / "spec" / name).is_dir()), None)
        if run is None:
            raise DatasheetError(f"no run holds bench {bench}")
        folder = run.folder / config_name / "spec" / name
        sweeps = {}
        for path in folder.iterdir():
            for corner in corners:
                prefix = f"{corner}_ibias_host_"
                if path.name.startswith(prefix):
                    sweeps.setdefault(path.name[len(prefix):], {})[corner] = path
        if not sweeps:
            raise DatasheetError(f"{folder} holds no sweep of ibias_host")
        text = ["| IBIAS (µA) | \\|VOD\\| at code 0 (mV) | at code 8 (mV) | at code 15 (mV) | Code found "
                "| \\|VOD\\| at that code (mV) | VOCM over every code (V) | Source | Run |",
                "|---|---|---|---|---|---|---|---|---|"]
        for bias in sorted(sweeps, key=sort_key):
            columns = {"low": [], "middle": [], "high": [], "code": [], "found": [], "vocm": []}
            for corner in corners:
                if corner not in sweeps[bias]:
                    raise DatasheetError(f"{folder} has no sweep at {corner} with ibias_host {bias}")
                try:
                    vod, vocm = trim.read(sweeps[bias][corner] / table)
                except WaveformError as error:
                    raise DatasheetError(str(error))
                levels = trim.tester_levels(vod)
                code = trim.search(levels)
                columns["low"].append(levels[0])
                columns["middle"].append(levels[trim.CODES // 2])
                columns["high"].append(levels[-1])
                columns["code"].append(code)
                columns["found"].append(levels[code])
                columns["vocm"] += [value for values in vocm.values() for value in values]
            label = bias[:-1] if bias.endswith("u") else bias
            source = netlist_label([sweeps[bias][corner] for corner in corners])
            text.append(f"| {label} | " + " | ".join(range_text(columns[key]) for key in columns)
                        + f" | {source} | {run.key} |")
        return "\n".join(text)

    def pins(self):
        text = ["| Pin | Direction | Level | Function |", "|---|---|---|---|"]
        for name in pin_groups(subckt_pins(self.netlist)):
            if name not in PINS:
                raise DatasheetError(f"pin {name} has no description in the datasheet script")
            text.append(f"| {name} | " + " | ".join(PINS[name]) + " |")
        return "\n".join(text)

    def operating(self):
        config = self.configs["enarep"]
        text = ["| Condition | Min | Typ | Max | Unit |", "|---|---|---|---|---|"]
        for label, key in (("Supply VDD", "vdd"), ("Logic supply VDDL", "vddl"), ("Temperature", "temp")):
            levels = []
            for corner in config.corners:
                data = config.corner_data[corner]
                level = data.get(key, data.get("params", {}).get(key))
                if level is None:
                    raise DatasheetError(f"corner {corner} sets no {key}")
                levels.append(level)
            typical = config.corner_data[TYPICAL]
            typical = typical.get(key, typical.get("params", {}).get(key))
            unit = "°C" if key == "temp" else "V"
            text.append(f"| {label} | {number(min(levels))} | {number(typical)} | {number(max(levels))} | {unit} |")
        for label, low, typical, high, unit in CONDITIONS:
            text.append(f"| {label} | {low} | {typical} | {high} | {unit} |")
        return "\n".join(text)

    def runs_table(self):
        text = ["| Run | Name |", "|---|---|"]
        for run in self.runs:
            text.append(f"| {run.key} | {run.name} |")
        return "\n".join(text)

    def verdict(self):
        run = self.runs[0]
        sentences = []
        for name, path in run.reports.items():
            try:
                report = json.loads(path.read_text())
                verdict = report["verdict"]
                items = report["checks"]["spec"]["items"]
            except (OSError, ValueError, KeyError, TypeError) as error:
                raise DatasheetError(f"cannot read the verdict in {path}: {error}")
            failed = [item["name"] for item in items if item.get("status") == "fail"]
            sentence = f"Run {run.key} ended SIGNOFF {verdict} for {name}"
            if failed:
                pending = [item["name"] for item in items if item.get("status") == "fail" and item.get("pending")]
                sentence += f", with {len(failed)} rows not met ({', '.join(failed)})"
                if len(pending) == len(failed):
                    sentence += ", every one of them on the pending list"
            sentences.append(sentence + ".")
        return " ".join(sentences)


def netlist_label(folders):
    """What the runs simulated, from the header lines of their cells.spice."""
    labels = set()
    for folder in folders:
        try:
            text = (folder / "cells.spice").read_text()
        except OSError:
            raise DatasheetError(f"run {folder} is missing or has no cells.spice")
        extracted = sorted(re.findall(r"^\* (\w+), extracted by the project", text, re.M))
        labels.add(", ".join(f"extracted {cell}" for cell in extracted) or "schematic")
    if len(labels) != 1:
        raise DatasheetError(f"runs in {folders[0].parent} disagree on their netlists: {sorted(labels)}")
    label = labels.pop()
    return label + (", other blocks schematic" if label != "schematic" else "")


def limit_text(settings):
    low, high = settings.get("min"), settings.get("max")
    if low is not None and high is not None:
        text = f"{number(low)} to {number(high)}"
    elif high is not None:
        text = f"≤ {number(high)}"
    elif low is not None:
        text = f"≥ {number(low)}"
    else:
        text = "none"
    return text + (" (stretch)" if settings.get("stretch") and text != "none" else "")


def range_text(values):
    low, high = min(values), max(values)
    return number(low) if low == high else f"{number(low)} to {number(high)}"


def sort_key(level):
    match = re.match(r"^([-+0-9.e]+)([a-zA-Z]*)$", level)
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    if match and match[2].lower() in scale:
        try:
            return (0, float(match[1]) * scale[match[2].lower()], level)
        except ValueError:
            pass
    return (1, 0.0, level)


def param_text(key, levels):
    if key == "vcm":
        return "VCM " + join_levels(levels) + " V"
    if key == "cload":
        return join_levels([level.rstrip("pP") for level in levels]) + " pF per output"
    if key == "rate":
        return join_levels([number(float(level) / 1e6) for level in levels]) + " Mb/s"
    if key == "order":
        words = {"0": "VDD first", "1": "VDDL first"}
        return " and ".join(words.get(level, f"order {level}") for level in levels)
    return f"{key} " + join_levels(levels)


def join_levels(levels):
    return levels[0] if len(levels) == 1 else ", ".join(levels[:-1]) + " and " + levels[-1]


def held_code(folder):
    log = folder / "run.log"
    try:
        lines = log.read_text().splitlines()
    except OSError:
        raise DatasheetError(f"run {folder} is missing or has no run.log")
    codes = [line.split("=", 1)[1].strip() for line in lines if line.startswith("held_code =")]
    if len(codes) != 1:
        raise DatasheetError(f"{log} holds {len(codes)} held_code lines")
    try:
        code = float(codes[0])
    except ValueError:
        raise DatasheetError(f"{log}: held_code '{codes[0]}' is not a number")
    if code != int(code) or not 0 <= code <= 15:
        raise DatasheetError(f"{log}: {codes[0]} is no trim code")
    return int(code)


def subckt_pins(path):
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}")
    for index, line in enumerate(lines):
        fields = line.split()
        if len(fields) > 2 and fields[0].lower() == ".subckt" and fields[1] == "enarep":
            pins = fields[2:]
            for more in lines[index + 1:]:
                if not more.startswith("+"):
                    break
                pins += more[1:].split()
            return pins
    raise DatasheetError(f"{path} has no subcircuit enarep")


def pin_groups(pins):
    """Pins in order, with numbered pins of one stem folded into a bus such as TRIM[3:0]."""
    groups = []
    for pin in pins:
        match = re.match(r"^(.*\D)(\d+)$", pin)
        if match and groups and groups[-1][0] == match[1] and groups[-1][2] is not None:
            groups[-1][2].append(int(match[2]))
        elif match:
            groups.append([match[1], pin, [int(match[2])]])
        else:
            groups.append([pin, pin, None])
    names = []
    for stem, first, bits in groups:
        if bits is None:
            names.append(first)
        elif len(bits) == 1:
            names.append(first)
        else:
            names.append(f"{stem}[{bits[0]}:{bits[-1]}]")
    return names


# TEMPLATE
def render(template, sheet, runs):
    text = template if template.endswith("\n") else template + "\n"

    # Tables first, so that the table of other rows knows what the others used.
    def fill(match, late):
        words = match[1].split()
        if not words:
            raise DatasheetError("template: empty placeholder")
        kind, arguments = words[0], words[1:]
        if kind == "others":
            return sheet.others() if late else match[0]
        if late:
            return match[0]
        if kind == "table":
            return sheet.table(arguments)
        if kind in ("min", "typ", "max") and len(arguments) == 1:
            return sheet.inline(kind, arguments[0])
        if kind == "run" and len(arguments) in (1, 2):
            return sheet.bench_run(*arguments)
        simple = {"header": lambda: header(runs), "runs": sheet.runs_table, "pins": sheet.pins,
                  "conditions": sheet.operating, "code8": sheet.code8, "verdict": sheet.verdict,
                  "ibias_pin": sheet.ibias_pin, "bias_table": sheet.bias_table}
        if kind in simple and not arguments:
            return simple[kind]()
        raise DatasheetError(f"template: unknown placeholder {{{{{match[1]}}}}}")

    text = PLACEHOLDER.sub(lambda match: fill(match, False), text)
    text = PLACEHOLDER.sub(lambda match: fill(match, True), text)
    return text


def header(runs):
    names = "; ".join(f"run {run.key}, {run.name}" for run in runs)
    return (f"The tables and figures of this datasheet are generated by doc/datasheet.py from "
            f"doc/datasheet_template.md and the values of {names}. Edit the template, not this file.")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", nargs=2, action="append", metavar=("FOLDER", "NAME"), required=True,
                        help="signoff output folder holding enarep/ and rx_core/, and the run's name "
                             "(commit, date); the first is the complete run, later ones add rows it lacks")
    parser.add_argument("--template", default=str(ROOT / "doc" / "datasheet_template.md"))
    parser.add_argument("--netlist", default=str(ROOT / "spice" / "enarep.sp"))
    parser.add_argument("--root", default=str(ROOT), help="project folder whose signoff/ configurations are read")
    parser.add_argument("--out", default=str(ROOT / "doc" / "datasheet.md"))
    args = parser.parse_args(argv)
    try:
        root = pathlib.Path(args.root)
        configs = {name: Config(name, root / path, root) for name, path in CONFIGS.items()}
        runs = []
        for index, (folder, name) in enumerate(args.run):
            if not name.strip():
                raise DatasheetError(f"run {folder} has no name")
            runs.append(Run(chr(ord("A") + index), folder, name.strip(), configs, primary=index == 0))
        sheet = Datasheet(runs, configs, args.netlist)
        try:
            template = pathlib.Path(args.template).read_text()
        except OSError as error:
            raise DatasheetError(f"cannot read {args.template}: {error}")
        text = render(template, sheet, runs)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 2
    pathlib.Path(args.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
