"""Parameter files, pin stimuli and runs of the model in Icarus."""

import math
import pathlib
import subprocess

from measure.prbs import EDGE_FULL, transitions

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model" / "enarep.sv", ROOT / "model" / "analog_tb.sv"]

SCALARS = ["drv_delay_rise_ns", "drv_delay_fall_ns", "drv_tau_ns", "vod_unit_mv", "vod_units",
           "vod_bias_exponent", "vocm_v", "wake_ns", "idd_fixed_ma", "idd_drv_ma", "idd_drv_code_ua",
           "edge_charge_pc", "ipd_ua", "fs_pullup_kohm", "fs_drop_v", "fs_hyst_mv", "fs_detect_ns", "fs_release_ns",
           "fs_force_ns", "fs_unforce_ns", "fs_idd_ua"]
POINT_FIGURES = ["rx_vcm_v", "rx_trip_up_mv", "rx_trip_down_mv", "rx_delay_rise_ns", "rx_delay_fall_ns",
                 "rx_area_rise_mvns", "rx_area_fall_mvns"]


class ModelError(Exception):
    pass


def parameter_lines(parameters):
    """The model's parameters in file order, as 'name = value' lines."""
    points = parameters.get("vcm_points")
    if not isinstance(points, int) or points < 1:
        raise ModelError("vcm_points must be a whole number of at least 1")
    lines = [f"vcm_points = {points}"]
    for name in SCALARS:
        lines.append(f"{name} = {_number(parameters, name):.6g}")
    for index in range(1, points + 1):
        for base in POINT_FIGURES:
            lines.append(f"{base}_{index} = {_number(parameters, f'{base}_{index}'):.6g}")
    return lines


def _number(parameters, name):
    if name not in parameters:
        raise ModelError(f"parameter {name} is missing")
    value = parameters[name]
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"parameter {name} is {value!r}")
    return value


def write_parameters(path, parameters, comments):
    with open(path, "w") as handle:
        for line in comments:
            handle.write(f"# {line}\n")
        handle.write("\n".join(parameter_lines(parameters)) + "\n")


def read_parameters(path):
    """The parameters of a file written by write_parameters, checked for completeness."""
    values = {}
    try:
        with open(path) as handle:
            lines = handle.readlines()
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error}")
    for number, line in enumerate(lines, start=1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        name, equals, value = text.partition("=")
        try:
            values[name.strip()] = float(value)
        except ValueError:
            raise ModelError(f"{path} line {number}: {text!r} is not 'name = number'")
        if not equals or not name.strip():
            raise ModelError(f"{path} line {number}: {text!r} is not 'name = number'")
    if "vcm_points" not in values or values["vcm_points"] != int(values["vcm_points"]):
        raise ModelError(f"{path} has no whole vcm_points")
    values["vcm_points"] = int(values["vcm_points"])
    parameter_lines(values)
    return values


def prbs15(count, seed=0x7FFF):
    """Bits of x^15 + x^14 + 1, first bit first, starting from a fifteen-bit seed."""
    if not 0 < seed < 1 << 15:
        raise ModelError("PRBS15 seed must be a nonzero fifteen-bit value")
    bits = [(seed >> (14 - index)) & 1 for index in range(15)]
    while len(bits) < count:
        bits.append(bits[-15] ^ bits[-14])
    return bits[:count]


def pwl_table(bits, rate, vcm, vid, start, hold=5e-9):
    """Pin voltages of a bit stream as (time_ns, inp, inn) points, with the prbs bench's edges."""
    half = EDGE_FULL / 2

    def pins(bit):
        level = vid / 2 if bit else -vid / 2
        return vcm + level, vcm - level

    points = [(0.0, *pins(bits[0]))]
    for index in transitions(bits):
        centre = start + index / rate
        points.append((1e9 * (centre - half), *pins(bits[index - 1])))
        points.append((1e9 * (centre + half), *pins(bits[index])))
    points.append((1e9 * (start + len(bits) / rate + hold), *pins(bits[-1])))
    return points


def write_stimulus(path, points):
    with open(path, "w") as handle:
        for when, positive, negative in points:
            handle.write(f"{when:.6f} {positive:.6f} {negative:.6f}\n")


def compile_model(folder, step_ns=None):
    binary = pathlib.Path(folder) / "analog_tb.vvp"
    command = ["iverilog", "-g2012", "-s", "analog_tb", "-o", str(binary), *map(str, SOURCES)]
    if step_ns is not None:
        command[1:1] = [f"-Panalog_tb.STEP_NS={step_ns}"]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"iverilog failed: {(result.stdout + result.stderr).strip()}")
    return binary


def run_model(binary, parameters_path, stimulus_path, table_path, stop_ns, print_ns=0.01, code=8,
              ibias=20e-6, sleep_until_ns=None, band_v=None, vdd=3.3, lines=None, cpin_pf=None):
    """One run; lines = (open_ns, close_ns) makes the table the far-end source behind the lines."""
    command = ["vvp", "-n", str(binary), f"+enarep_params={parameters_path}", f"+stimulus={stimulus_path}",
               f"+table={table_path}", f"+stop_ns={stop_ns}", f"+print_ns={print_ns}", f"+code={code}",
               f"+ibias={ibias}", f"+vdd={vdd}"]
    if sleep_until_ns is not None:
        command.append(f"+sleep_until_ns={sleep_until_ns}")
    if band_v is not None:
        command.append(f"+band_v={band_v}")
    if lines is not None:
        command += [f"+open_ns={lines[0]}", f"+close_ns={lines[1]}"]
    if cpin_pf is not None:
        command.append(f"+cpin_pf={cpin_pf}")
    result = subprocess.run(command, capture_output=True, text=True)
    log = result.stdout + result.stderr
    if result.returncode != 0 or "FATAL" in log.upper() or "ERROR" in log.upper():
        raise ModelError(f"the model run failed: {log.strip()}")
    return log
