"""Driver, wake-up and supply figures of the model from the driver's block runs."""

import math
import statistics

from measure.wake import wake_time
from measure.waveform import WaveformError, crossings, match_edges, mean_between, read_columns, value_at

OUTPUT_HYSTERESIS = 0.05   # V
FINAL_SHARE = 0.8          # the time constant is read from zero to this share of the next level
NOMINAL_BIAS_UA = 20
EDGES_WINDOW = 50e-9       # s at the end of the wake run, with data settled
SLEEP_WINDOW = (5e-9, 19e-9)


class FitError(Exception):
    pass


def read_codes(path):
    """Rows of the drv_codes table as dictionaries of numbers."""
    needed = ["ibias_ua", "code", "vod_mv", "vocm_v", "idrv_ma", "idd_ma", "irx_line_ma"]
    try:
        columns = read_columns(path, needed)
    except WaveformError as error:
        raise FitError(str(error))
    return [dict(zip(columns, values)) for values in zip(*columns.values())]


def _row(rows, bias, code):
    found = [row for row in rows if row["ibias_ua"] == bias and row["code"] == code]
    if len(found) != 1:
        raise FitError(f"the code table has {len(found)} rows for code {code} at {bias} uA")
    return found[0]


def fit_codes(rows):
    """|VOD| = unit (units + code) (ibias / 20 uA)^exponent, VOCM and static currents."""
    nominal = sorted({int(row["code"]) for row in rows if row["ibias_ua"] == NOMINAL_BIAS_UA})
    if len(nominal) < 2:
        raise FitError("the code table needs two codes at the nominal bias")
    levels = [abs(_row(rows, NOMINAL_BIAS_UA, code)["vod_mv"]) for code in nominal]
    mean_code, mean_level = statistics.mean(nominal), statistics.mean(levels)
    slope = (sum((code - mean_code) * (level - mean_level) for code, level in zip(nominal, levels))
             / sum((code - mean_code) ** 2 for code in nominal))
    if slope <= 0:
        raise FitError(f"|VOD| does not rise with the trim code ({slope:.3g} mV a step)")
    units = mean_level / slope - mean_code

    ratios, logs = [], []
    for row in rows:
        if row["ibias_ua"] == NOMINAL_BIAS_UA:
            continue
        base = abs(_row(rows, NOMINAL_BIAS_UA, int(row["code"]))["vod_mv"])
        ratios.append(math.log(row["ibias_ua"] / NOMINAL_BIAS_UA))
        logs.append(math.log(abs(row["vod_mv"]) / base))
    if not ratios:
        raise FitError("the code table has no run at another bias current")
    exponent = sum(r * l for r, l in zip(ratios, logs)) / sum(r * r for r in ratios)

    worst = 0.0
    for row in rows:
        model = slope * (units + row["code"]) * (row["ibias_ua"] / NOMINAL_BIAS_UA) ** exponent
        worst = max(worst, abs(model - abs(row["vod_mv"])))

    low, high = _row(rows, NOMINAL_BIAS_UA, nominal[0]), _row(rows, NOMINAL_BIAS_UA, nominal[-1])
    middle = _row(rows, NOMINAL_BIAS_UA, 8) if 8 in nominal else low
    drive_step = (high["idrv_ma"] - low["idrv_ma"]) / (nominal[-1] - nominal[0])
    return {
        "vod_unit_mv": slope,
        "vod_units": units,
        "vod_bias_exponent": exponent,
        "vod_fit_error_mv": worst,
        "vocm_v": statistics.mean(row["vocm_v"] for row in rows if row["ibias_ua"] == NOMINAL_BIAS_UA),
        "idd_drv_ma": low["idrv_ma"] - drive_step * nominal[0],
        "idd_drv_code_ua": 1e3 * drive_step,
        "code8_idd_ma": middle["idd_ma"],
        "code8_idrv_ma": middle["idrv_ma"],
        "code8_irx_line_ma": middle["irx_line_ma"],
    }


def fit_edges(columns, end_window=EDGES_WINDOW):
    """Delay from the driver's input crossing to |VOD| crossing zero, and the output time constant."""
    time = columns["time"]
    start = time[-1] - end_window
    inputs = [edge for edge in crossings(time, columns["vin"], 0.2) if edge[0] >= start]
    outputs = crossings(time, columns["vod"], OUTPUT_HYSTERESIS)
    pairs = match_edges(inputs, outputs)
    if len(pairs) < 4 or len(pairs) != len(inputs):
        raise FitError(f"{len(inputs)} driver input edges at the end of the wake run, {len(pairs)} outputs follow")

    records, constants = [], []
    for k, (when, out_time, sense) in enumerate(pairs):
        before = value_at(time, columns["vod"], when)
        end = pairs[k + 1][0] if k + 1 < len(pairs) else time[-1]
        after = value_at(time, columns["vod"], end)
        if before * sense >= 0 or after * sense <= 0:
            raise FitError(f"the output at {when:.4g} s does not swing across zero")
        target = FINAL_SHARE * after
        index = next((i for i in range(len(time)) if time[i] > out_time
                      and (columns["vod"][i] - target) * sense >= 0), None)
        if index is None or time[index] > end:
            raise FitError(f"the output after {when:.4g} s never reaches {FINAL_SHARE:.0%} of its level")
        v0, v1 = columns["vod"][index - 1], columns["vod"][index]
        t0, t1 = time[index - 1], time[index]
        reach = t0 + (t1 - t0) * (target - v0) / (v1 - v0) if v1 != v0 else t1
        constants.append(_time_constant(reach - out_time, end - out_time))
        records.append((when, out_time, sense, before, after, end))
    tau = statistics.median(constants)

    # The model switches its target after the fitted delay and reaches zero one lag later.
    delays = {+1: [], -1: []}
    for when, out_time, sense, before, after, end in records:
        final = after / (1 - math.exp(-(end - out_time) / tau))
        lag = tau * math.log((final - before) / final)
        delays[sense].append(out_time - when - lag)
    return {
        "drv_delay_rise_ns": 1e9 * statistics.median(delays[+1]),
        "drv_delay_fall_ns": 1e9 * statistics.median(delays[-1]),
        "drv_tau_ns": 1e9 * tau,
    }


def _time_constant(reach, end):
    """Time constant of an exponential that leaves zero and reaches FINAL_SHARE of its value at end
    at reach (both times from the zero crossing)."""
    def share(tau):
        return (1 - math.exp(-reach / tau)) / (1 - math.exp(-end / tau))

    if not 0 < reach < end or reach / end >= FINAL_SHARE:
        raise FitError("the output edge is not exponential enough to time")
    low, high = 1e-15, 1e-6
    for _ in range(200):
        middle = math.sqrt(low * high)
        if share(middle) > FINAL_SHARE:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def wake_and_currents(columns, codes, rx_quiet_ma, rx_charge_pc, rx_sleep_ua, edge_rate):
    """Wake-up time, sleep current and the supply charge of one data edge.

    The run holds one driver, so its branch current is counted twice for the macro.
    """
    table = {"pd": columns["pd"], "vin": columns["vin"], "voa": columns["vod"], "cma": columns["vocm"],
             "vob": columns["vod"], "cmb": columns["vocm"], "time": columns["time"]}
    try:
        wake = wake_time(table)
    except WaveformError as error:
        raise FitError(f"wake run: {error}")
    time = columns["time"]
    sleep = (1e3 * mean_between(time, columns["idd"], *SLEEP_WINDOW)
             + 1e3 * mean_between(time, columns["idrv"], *SLEEP_WINDOW))
    end = time[-1]
    busy_idd = 1e3 * mean_between(time, columns["idd"], end - EDGES_WINDOW, end)
    busy_idrv = 1e3 * mean_between(time, columns["idrv"], end - EDGES_WINDOW, end)
    charge = ((busy_idd - codes["code8_idd_ma"]) + (busy_idrv - codes["code8_idrv_ma"])) / (edge_rate * 1e-9)
    fixed = codes["code8_idd_ma"] - codes["code8_idrv_ma"] - codes["code8_irx_line_ma"] + rx_quiet_ma
    return {
        "wake_ns": 1e9 * wake,
        "idd_fixed_ma": fixed,
        "edge_charge_pc": charge + rx_charge_pc,
        "ipd_ua": 1e3 * sleep + rx_sleep_ua,
    }
