"""Fail-safe figures of the model from the fs_trip run of the fail-safe cell with its bias."""

from measure.waveform import WaveformError, crossings, mean_between, value_at

PULLUP_WINDOWS = [(0.3e-6, 0.4e-6), (0.7e-6, 0.8e-6)]   # s, common mode held at 0.2 V and VDD - 0.6 V
RAMP_UP = (0.8e-6, 20.8e-6)
RAMP_DOWN = (21e-6, 41e-6)
STEP_UP = 42e-6
STEP_DOWN = 45e-6
STEP_WINDOW = 3e-6          # s after each step in which its edges must come
LOGIC_HYSTERESIS = 0.1      # of the signal's supply


class FitError(Exception):
    pass


def _edges(time, values, supply):
    return crossings(time, values, LOGIC_HYSTERESIS * supply, 0.5 * supply)


def _one_edge(edges, sense, start, stop, name):
    found = [when for when, direction in edges if direction == sense and start <= when < stop]
    if len(found) != 1:
        word = "rise" if sense > 0 else "fall"
        raise FitError(f"{name} makes {len(found)} edges of {word} between {start:.3g} and {stop:.3g} s, 1 expected")
    return found[0]


def _crossing(time, values, level, sense, start, stop):
    """First time after start at which values pass level in the direction of sense."""
    for index in range(1, len(time)):
        if time[index] <= start or time[index - 1] >= stop:
            continue
        before, after = values[index - 1] - level, values[index] - level
        if before * sense < 0 <= after * sense:
            return time[index - 1] + (time[index] - time[index - 1]) * before / (before - after)
    raise FitError(f"the common mode does not pass {level:.4g} V between {start:.3g} and {stop:.3g} s")


def _slope(time, values, window):
    start, stop = window
    return (value_at(time, values, stop) - value_at(time, values, start)) / (stop - start)


def fit(columns, drv_delay_rise_ns, drv_delay_fall_ns):
    """Pull-up resistance, threshold, hysteresis, delays and supply current of the fail-safe.

    The thresholds are read where FAILSAFE switches on the ramps, less the model's own delay on that
    ramp, so the model switches where the cell does. The delays run from the steps' crossings of
    those thresholds to FAILSAFE. The force acts through the predrivers from FS_H, one driver delay
    after it.
    """
    try:
        time = columns["time"]
        vdd = columns["supply"][0]
        vddl = columns["logic"][0]
        if vdd <= 0 or vddl <= 0:
            raise FitError("the run has no supply")
        fail = _edges(time, columns["fail"], vddl)
        high = _edges(time, columns["fsh"], vdd)

        if any(direction > 0 for when, direction in fail if when < RAMP_UP[0]):
            raise FitError("FAILSAFE rises while the common mode is held low")
        ramp_rise = _one_edge(fail, +1, *RAMP_UP, "FAILSAFE")
        ramp_fall = _one_edge(fail, -1, *RAMP_DOWN, "FAILSAFE")
        step_rise = _one_edge(fail, +1, STEP_UP, STEP_UP + STEP_WINDOW, "FAILSAFE")
        step_fall = _one_edge(fail, -1, STEP_DOWN, STEP_DOWN + STEP_WINDOW, "FAILSAFE")
        high_rise = _one_edge(high, +1, STEP_UP, STEP_UP + STEP_WINDOW, "FS_H")
        high_fall = _one_edge(high, -1, STEP_DOWN, STEP_DOWN + STEP_WINDOW, "FS_H")

        vcm = columns["vcm"]
        rise_ramp_v = value_at(time, vcm, ramp_rise)
        fall_ramp_v = value_at(time, vcm, ramp_fall)
        detect = step_rise - _crossing(time, vcm, rise_ramp_v, +1, STEP_UP, STEP_UP + STEP_WINDOW)
        release = step_fall - _crossing(time, vcm, fall_ramp_v, -1, STEP_DOWN, STEP_DOWN + STEP_WINDOW)
        if detect <= 0 or release <= 0:
            raise FitError("FAILSAFE switches before the common mode crosses its threshold")
        rise_v = rise_ramp_v - _slope(time, vcm, RAMP_UP) * detect
        fall_v = fall_ramp_v - _slope(time, vcm, RAMP_DOWN) * release
        if rise_v <= fall_v:
            raise FitError(f"the falling threshold {fall_v:.4g} V is not below the rising one {rise_v:.4g} V")

        resistances, pullups = [], {}
        for start, stop in PULLUP_WINDOWS:
            pins = mean_between(time, vcm, start, stop)
            currents = [mean_between(time, columns[name], start, stop) for name in ("ipu_p", "ipu_n")]
            if min(currents) <= 0:
                raise FitError(f"no pull-up current at {pins:.3g} V")
            resistances += [(vdd - pins) / current for current in currents]
            pullups[start] = currents
        start, stop = PULLUP_WINDOWS[0]
        cell = mean_between(time, columns["ifs"], start, stop) - sum(pullups[start])
        if detect + high_rise - step_rise + 1e-9 * drv_delay_rise_ns < 0:
            raise FitError("the drivers would be forced before the common mode crosses the threshold")
    except (KeyError, IndexError) as error:
        raise FitError(f"the fail-safe run lacks {error}")
    except WaveformError as error:
        raise FitError(f"fail-safe run: {error}")

    parameters = {
        "fs_pullup_kohm": 1e-3 * sum(resistances) / len(resistances),
        "fs_drop_v": vdd - rise_v,
        "fs_hyst_mv": 1e3 * (rise_v - fall_v),
        "fs_detect_ns": 1e9 * detect,
        "fs_release_ns": 1e9 * release,
        "fs_force_ns": 1e9 * (high_rise - step_rise) + drv_delay_rise_ns,
        "fs_unforce_ns": 1e9 * (high_fall - step_fall) + drv_delay_fall_ns,
        "fs_idd_ua": 1e6 * cell,
    }
    report = {
        "fs_vt_v": rise_v,
        "fs_pullup_kohm_low": 1e-3 * sum(resistances[:2]) / 2,
        "fs_pullup_kohm_high": 1e-3 * sum(resistances[2:]) / 2,
        "fs_pullup_ua": 1e6 * max(pullups[PULLUP_WINDOWS[0][0]]),
    }
    return parameters, report
