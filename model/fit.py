"""Fit of the real-number model at one corner, and its propagation delay against the transistors."""

import argparse
import datetime
import os
import pathlib
import sys

from measure.prbs import prbs7
from measure.waveform import WaveformError, crossings, mean_between, read_table
from model import delay, driver, failsafe, receiver, simulate
from model.spice import Runner, SimulationError

VCM_POINTS = [0.2, 0.7, 1.2, 1.8, 2.4]    # V
AMPLITUDES = [0.1, 0.2]                   # V of VID at the pins
CHAIN_VCMS = [0.2, 1.2, 2.4]               # V
CHAIN_BITS = 32
SUPPLY_VCM = 1.2
RATE = 400e6
PRBS_T0 = 2e-9
VID = 0.1
DATA_EDGES_PER_S = 400e6                  # the wake run's 200 MHz clock
RX_QUIET = (1e-9, 4.5e-9)                 # s, before the first edge of rx_delay
RX_EDGES = 6


def rx_delay_run(runner, vcm, amplitude, vdd):
    folder, _ = runner.run("rx_delay", f"rx_delay_{vcm}_{amplitude}", vcm=vcm, vid=amplitude)
    table = read_table(folder / "rx_delay.txt", ["vid", "out", "irx"])
    edges = receiver.edge_delays(table["time"], table["vid"], table["out"], vdd)
    if len(edges) != RX_EDGES:
        raise receiver.FitError(f"rx_delay at {vcm} V and {amplitude} V: {len(edges)} edges, {RX_EDGES} sent")
    return table, edges


def receiver_charge(table):
    """Quiet supply current (mA) of rx_core and its extra charge (pC) for each data edge."""
    time_axis, current = table["time"], table["irx"]
    quiet = mean_between(time_axis, current, *RX_QUIET)
    busy = mean_between(time_axis, current, RX_QUIET[1], time_axis[-1])
    charge = (busy - quiet) * (time_axis[-1] - RX_QUIET[1]) / RX_EDGES
    return 1e3 * quiet, 1e12 * charge


def output_edge_time(table, vdd):
    """Mean 10 to 90 % time of rx_core's output edges."""
    low = crossings(table["time"], table["out"], 0.05 * vdd, 0.1 * vdd)
    high = crossings(table["time"], table["out"], 0.05 * vdd, 0.9 * vdd)
    spans = [abs(b[0] - a[0]) for a, b in zip(low, high) if a[1] == b[1]]
    if len(spans) != RX_EDGES:
        raise receiver.FitError("rx_core's output edges could not be timed")
    return sum(spans) / len(spans)


def fit_receiver(runner, vdd, report):
    parameters = {"vcm_points": len(VCM_POINTS)}
    extras = {}
    for index, vcm in enumerate(VCM_POINTS, start=1):
        _, trip = runner.run("rx_trip", f"rx_trip_{vcm}", vcm=vcm)
        for name in ("trip_up_mv", "trip_down_mv", "slope_mv_per_ns", "ipd_rx_ua"):
            if name not in trip:
                raise receiver.FitError(f"rx_trip at {vcm} V printed no {name}")
        runs = []
        for amplitude in AMPLITUDES:
            table, edges = rx_delay_run(runner, vcm, amplitude, vdd)
            runs.append(((table["time"], table["vid"]), edges))
            if vcm == SUPPLY_VCM and amplitude == VID:
                extras["rx_quiet_ma"], extras["rx_charge_pc"] = receiver_charge(table)
                extras["edge_s"] = output_edge_time(table, vdd)
                extras["rx_sleep_ua"] = trip["ipd_rx_ua"]
        point = receiver.fit_point(1e-3 * trip["trip_up_mv"], 1e-3 * trip["trip_down_mv"],
                                   1e6 * trip["slope_mv_per_ns"], runs[0], runs[1])
        parameters[f"rx_vcm_v_{index}"] = vcm
        for name, value in point.items():
            parameters[f"rx_{name}_{index}"] = value
        report[f"rx_hyst_mv_{index}"] = trip["trip_up_mv"] - trip["trip_down_mv"]
    if "edge_s" not in extras:
        raise receiver.FitError(f"no receiver run at {SUPPLY_VCM} V and {VID} V")
    return parameters, extras


def fit_code_table(runner):
    folder, _ = runner.run("drv_codes")
    return driver.fit_codes(driver.read_codes(folder / "drv_codes.txt"))


def fit_driver(runner, extras, report):
    codes = fit_code_table(runner)
    edge = extras["edge_s"] / 0.8
    folder, _ = runner.run("drv_wake", ibias="20u", bit3=1, bit2=0, bit1=0, bit0=0, edge=f"{1e12 * edge:.1f}p")
    columns = read_table(folder / "drv_wake.txt", ["pd", "vin", "vod", "vocm", "idd", "idrv"])
    parameters = {}
    parameters.update(driver.fit_edges(columns))
    parameters.update(driver.wake_and_currents(columns, codes, extras["rx_quiet_ma"], extras["rx_charge_pc"],
                                               extras["rx_sleep_ua"], DATA_EDGES_PER_S))
    for name in ("vod_unit_mv", "vod_units", "vod_bias_exponent", "vocm_v", "idd_drv_ma", "idd_drv_code_ua"):
        parameters[name] = codes[name]
    report["vod_fit_error_mv"] = codes["vod_fit_error_mv"]
    report["rx_edge_ps"] = 1e12 * extras["edge_s"]
    return parameters


def fit_failsafe(runner, driver_parameters, report):
    folder, _ = runner.run("fs_trip")
    columns = read_table(folder / "fs_trip.txt", ["vcm", "fsh", "fail", "ipu_p", "ipu_n", "ifs", "supply", "logic"])
    parameters, figures = failsafe.fit(columns, driver_parameters["drv_delay_rise_ns"],
                                       driver_parameters["drv_delay_fall_ns"])
    report.update(figures)
    report["fs_cpu_s"] = runner.cpu["fs_trip"]
    return parameters


def chain_run(runner, vcm):
    folder, printed = runner.run("chain", f"chain_{vcm}", vcm=vcm, vid=VID, rate=RATE, prbs_t0=PRBS_T0,
                                 bits=CHAIN_BITS)
    if "idd_ma" not in printed:
        raise SimulationError(f"the chain run at {vcm} V printed no idd_ma")
    return folder / "chain.txt", printed["idd_ma"]


def model_run(folder, binary, parameters_path, vcm, vdd):
    folder = pathlib.Path(folder)
    stimulus = folder / f"model_stimulus_{vcm}.txt"
    simulate.write_stimulus(stimulus, simulate.pwl_table(prbs7(CHAIN_BITS), RATE, vcm, VID, PRBS_T0))
    table = folder / f"model_{vcm}.txt"
    stop_ns = 1e9 * (PRBS_T0 + CHAIN_BITS / RATE + 5e-9)
    simulate.run_model(binary, parameters_path, stimulus, table, stop_ns, vdd=vdd)
    return table


def model_supply(table_path):
    columns = read_table(table_path, ["idd"])
    return 1e3 * mean_between(columns["time"], columns["idd"], PRBS_T0 + 7 / RATE, PRBS_T0 + CHAIN_BITS / RATE)


def print_codes(runner):
    for name, value in fit_code_table(runner).items():
        print(f"{name} = {value:.6g}")
    print(f"ngspice_cpu_s = {sum(runner.cpu.values()):.1f}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    parser.add_argument("--codes-only", action="store_true",
                        help="fit and print only the driver's |VOD| against code and bias")
    args = parser.parse_args(argv)
    missing = [name for name in ("corner", "header", "netlist", "folder") if not getattr(args, name)]
    if missing or args.vdd != args.vdd:
        print(f"fit: no {', '.join(missing or ['vdd'])} (run it from signoff or give the options)", file=sys.stderr)
        return 2

    report = {}
    try:
        runner = Runner(args.folder, args.header, args.netlist)
        if args.codes_only:
            return print_codes(runner)
        parameters, extras = fit_receiver(runner, args.vdd, report)
        parameters.update(fit_driver(runner, extras, report))
        parameters.update(fit_failsafe(runner, parameters, report))

        path = pathlib.Path(args.folder) / "params.txt"
        stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
        simulate.write_parameters(path, parameters, [
            "Generated by model/fit.py (the model bench of signoff/enarep.toml) from block runs",
            f"at {args.corner}, {stamp}. Do not edit."])

        results = {}
        binary = simulate.compile_model(args.folder)
        for vcm in CHAIN_VCMS:
            chain_table, chain_idd = chain_run(runner, vcm)
            model_table = model_run(args.folder, binary, path, vcm, args.vdd)
            transistors = delay.read_delays(chain_table, PRBS_T0)
            model = delay.read_delays(model_table, PRBS_T0)
            results[vcm] = (delay.compare(model, transistors), transistors, model, chain_idd,
                            model_supply(model_table))
    except (SimulationError, receiver.FitError, driver.FitError, failsafe.FitError, simulate.ModelError,
            WaveformError) as failure:
        print(f"fit: {failure}", file=sys.stderr)
        return 1

    for line in simulate.parameter_lines(parameters):
        print(line)
    for name, value in report.items():
        print(f"{name} = {value:.6g}")
    for vcm, ((error, (output, when)), transistors, model, chain_idd, model_idd) in results.items():
        tag = f"{vcm}".replace(".", "p")
        print(f"tpd_ns_transistors_{tag} = {1e9 * delay.largest(transistors):.4f}")
        print(f"tpd_ns_model_{tag} = {1e9 * delay.largest(model):.4f}")
        print(f"tpd_err_pct_{tag} = {error:.3f}")
        print(f"worst edge at {vcm} V: output {output[-1]}, input edge at {1e9 * when:.2f} ns")
        if vcm == SUPPLY_VCM:
            print(f"idd_ma_transistors = {chain_idd:.4f}")
            print(f"idd_ma_model = {model_idd:.4f}")
    print(f"ngspice_cpu_s = {sum(runner.cpu.values()):.1f}")
    if results:
        print(f"tpd_err_pct = {max(result[0][0] for result in results.values()):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
