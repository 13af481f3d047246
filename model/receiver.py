"""The model's receiver equations, and their fit to rx_core's delay and trip-point runs.

The receiver integrates its overdrive past the trip point of its present state, clamped at zero,
and flips when the area reaches a fitted value. The data then takes a fixed delay to the output.
A larger input reaches the area sooner, so the delay falls with amplitude, while a clamped
integrator keeps no memory of earlier bits.
"""

import math
import statistics

from measure.waveform import WaveformError, crossings, match_edges, value_at

INPUT_HYSTERESIS = 0.02   # V
LEAD_TIME = 1e-9          # s, integration starts this long before an input edge
AREA_UNIT = 1e-12         # V s in one mV ns
LARGEST_AREA = 2e-9       # V s
ITERATIONS = 8


class FitError(Exception):
    pass


def flip_time(time, vid, start, trip, area, sense):
    """First time after start at which the clamped overdrive area reaches area (V s).

    sense is +1 for a receiver in its low state (overdrive vid - trip) and -1 in its high state
    (overdrive trip - vid). The input is linear between samples. Returns None if it never flips.
    """
    if start < time[0] or start > time[-1]:
        raise WaveformError(f"integration start {start:.4g} s lies outside the record")
    index = next(k for k in range(1, len(time)) if time[k] >= start)
    t0, v0 = start, value_at(time, vid, start)
    total = 0.0
    for k in range(index, len(time)):
        t1, v1 = time[k], vid[k]
        if t1 <= t0:
            continue
        d0, d1 = sense * (v0 - trip), sense * (v1 - trip)
        pieces = [(t0, d0, t1, d1)]
        if d0 * d1 < 0:
            cross = t0 + (t1 - t0) * d0 / (d0 - d1)
            pieces = [(t0, d0, cross, 0.0), (cross, 0.0, t1, d1)]
        for a, da, b, db in pieces:
            rising_area = total + 0.5 * (da + db) * (b - a)
            if da >= 0 and db >= 0 and (db > 0 or da > 0) and rising_area >= area:
                return a + _reach(total, da, db, b - a, area)
            total = max(0.0, rising_area)
        t0, v0 = t1, v1
    return None


def _reach(total, start_level, end_level, span, area):
    """Time into a segment at which total + integral of a linear overdrive reaches area."""
    need = area - total
    if need <= 0:
        return 0.0
    slope = (end_level - start_level) / span
    if abs(slope) < 1e-30:
        return need / start_level
    root = start_level ** 2 + 2 * slope * need
    return (-start_level + math.sqrt(max(root, 0.0))) / slope


def edge_delays(time, vid, out, vdd):
    """(input time, sense, delay) of each input edge to rx_core's output crossing VDD/2."""
    inputs = crossings(time, vid, INPUT_HYSTERESIS)
    outputs = crossings(time, out, 0.3 * vdd, vdd / 2)
    if not inputs:
        raise WaveformError("the input has no edge")
    pairs = match_edges(inputs, outputs)
    if len(pairs) != len(inputs):
        raise WaveformError(f"{len(inputs)} input edges but {len(pairs)} output edges follow them")
    return [(when, sense, out_time - when) for when, out_time, sense in pairs]


def _lags(run, edges, trip, area, sense):
    time, vid = run
    lags = []
    for when, edge_sense, _ in edges:
        if edge_sense != sense:
            continue
        flip = flip_time(time, vid, when - LEAD_TIME, trip, area, sense)
        lags.append(math.inf if flip is None else flip - when)
    return lags


def _delays(edges, sense):
    return [delay for _, edge_sense, delay in edges if edge_sense == sense]


def fit_edge(small, large, trip, sense):
    """Overdrive area (V s) and fixed delay (s) of one edge direction from two amplitudes.

    small and large are (run, edges) with run = (time, vid) and edges from edge_delays.
    """
    for _, edges in (small, large):
        if not _delays(edges, sense):
            raise FitError(f"no {'rising' if sense > 0 else 'falling'} edge to fit")
    wanted = statistics.mean(_delays(small[1], sense)) - statistics.mean(_delays(large[1], sense))

    def spread(area):
        return (statistics.mean(_lags(*small, trip, area, sense))
                - statistics.mean(_lags(*large, trip, area, sense)))

    if spread(0.0) >= wanted:
        area = 0.0
    else:
        low, high = 0.0, 1e-12
        while spread(high) < wanted:
            low, high = high, 2 * high
            if high > LARGEST_AREA:
                raise FitError("the delay falls with amplitude faster than any overdrive area explains")
        for _ in range(60):
            middle = 0.5 * (low + high)
            if spread(middle) < wanted:
                low = middle
            else:
                high = middle
        area = 0.5 * (low + high)

    fixed = []
    for run, edges in (small, large):
        for lag, delay in zip(_lags(run, edges, trip, area, sense), _delays(edges, sense)):
            fixed.append(delay - lag)
    if any(math.isinf(value) for value in fixed):
        raise FitError("the fitted receiver never flips on one of its edges")
    return area, statistics.mean(fixed)


def ramp_lag(area, fixed, slope):
    """How far past its trip point a ramp of slope (V/s) is when the receiver's output moves."""
    return slope * (math.sqrt(2 * area / slope) + fixed)


def fit_point(trip_up, trip_down, slope, small, large):
    """Receiver parameters at one common mode.

    trip_up and trip_down are the trip points (V) measured with a triangle of slope (V/s).
    The model's own trip points sit inside them by its lag on that triangle.
    """
    if slope <= 0:
        raise FitError("the trip-point triangle has no slope")
    if trip_up <= trip_down:
        raise FitError(f"trip points {trip_up:.4g} V and {trip_down:.4g} V show no hysteresis")
    up, down = trip_up, trip_down
    for _ in range(ITERATIONS):
        area_rise, fixed_rise = fit_edge(small, large, up, +1)
        area_fall, fixed_fall = fit_edge(small, large, down, -1)
        up = trip_up - ramp_lag(area_rise, fixed_rise, slope)
        down = trip_down + ramp_lag(area_fall, fixed_fall, slope)
    return {
        "trip_up_mv": 1e3 * up,
        "trip_down_mv": 1e3 * down,
        "delay_rise_ns": 1e9 * fixed_rise,
        "delay_fall_ns": 1e9 * fixed_fall,
        "area_rise_mvns": area_rise / AREA_UNIT,
        "area_fall_mvns": area_fall / AREA_UNIT,
    }
