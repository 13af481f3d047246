import math

import pytest

from measure.waveform import WaveformError
from model import receiver

NS = 1e-9
AREA = 40 * receiver.AREA_UNIT   # 40 mV ns


def step_run(levels, edges, rise=1e-12):
    """Time and VID of a signal that starts at levels[0] and steps to levels[k] at edges[k - 1]."""
    time, vid = [0.0], [levels[0]]
    for when, before, after in zip(edges, levels, levels[1:]):
        time += [when, when + rise]
        vid += [before, after]
    time.append(edges[-1] + 20 * NS)
    vid.append(levels[-1])
    return time, vid


def test_flip_after_overdrive_area():
    time, vid = step_run([-0.1, 0.1], [2 * NS])
    flip = receiver.flip_time(time, vid, 1 * NS, 0.02, AREA, +1)
    # 40 mV ns at 80 mV of overdrive
    assert flip == pytest.approx(2 * NS + 0.5 * NS, abs=2e-12)


def test_falling_edge_uses_its_own_trip_point():
    time, vid = step_run([0.1, -0.1], [2 * NS])
    flip = receiver.flip_time(time, vid, 1 * NS, -0.02, AREA, -1)
    assert flip == pytest.approx(2.5 * NS, abs=2e-12)
    # the rising edge's trip point gives 120 mV of overdrive here
    assert receiver.flip_time(time, vid, 1 * NS, 0.02, AREA, -1) == pytest.approx(2 * NS + NS / 3, abs=2e-12)


def test_area_is_clamped_at_zero():
    # 5 ns far below the trip point must not delay the flip after the input steps up.
    time, vid = step_run([-0.1, -0.5, 0.1], [2 * NS, 7 * NS])
    flip = receiver.flip_time(time, vid, 1 * NS, 0.02, AREA, +1)
    assert flip == pytest.approx(7.5 * NS, abs=2e-12)


def test_zero_area_flips_at_the_trip_point():
    time, vid = [0.0, 1 * NS, 2 * NS], [-0.1, -0.1, 0.1]
    flip = receiver.flip_time(time, vid, 0.5 * NS, 0.02, 0.0, +1)
    assert flip == pytest.approx(1.6 * NS, abs=1e-15)


def test_start_outside_record_fails():
    time, vid = step_run([-0.1, 0.1], [2 * NS])
    with pytest.raises(WaveformError):
        receiver.flip_time(time, vid, 30 * NS, 0.02, AREA, +1)


def synthetic(amplitude, area_rise, area_fall, fixed_rise, fixed_fall, trip_up, trip_down):
    """A record with rising and falling edges, and the delays that the model itself gives."""
    edges = [5 * NS, 10 * NS, 12.5 * NS, 15 * NS]
    levels = [-amplitude, amplitude, -amplitude, amplitude, -amplitude]
    time, vid = [0.0], [levels[0]]
    for when, before, after in zip(edges, levels, levels[1:]):
        time += [when - 0.1875 * NS, when + 0.1875 * NS]
        vid += [before, after]
    time.append(25 * NS)
    vid.append(levels[-1])
    delays = []
    for when, before, after in zip(edges, levels, levels[1:]):
        sense = 1 if after > before else -1
        trip, area, fixed = (trip_up, area_rise, fixed_rise) if sense > 0 else (trip_down, area_fall, fixed_fall)
        flip = receiver.flip_time(time, vid, when - receiver.LEAD_TIME, trip, area, sense)
        delays.append((when, sense, flip - when + fixed))
    return (time, vid), delays


@pytest.mark.parametrize("rise,fall", [((30, 1.0), (45, 0.8)), ((45, 0.8), (30, 1.0))])
def test_fit_recovers_each_edge(rise, fall):
    up, down = 0.015, -0.013
    area_rise, area_fall = rise[0] * receiver.AREA_UNIT, fall[0] * receiver.AREA_UNIT
    small = synthetic(0.1, area_rise, area_fall, rise[1] * NS, fall[1] * NS, up, down)
    large = synthetic(0.2, area_rise, area_fall, rise[1] * NS, fall[1] * NS, up, down)
    area, fixed = receiver.fit_edge(small, large, up, +1)
    assert area / receiver.AREA_UNIT == pytest.approx(rise[0], rel=1e-3)
    assert fixed / NS == pytest.approx(rise[1], abs=1e-3)
    area, fixed = receiver.fit_edge(small, large, down, -1)
    assert area / receiver.AREA_UNIT == pytest.approx(fall[0], rel=1e-3)
    assert fixed / NS == pytest.approx(fall[1], abs=1e-3)


def test_fit_point_moves_trip_points_inside_the_measured_ones():
    up, down, slope = 0.014, -0.012, 1e5      # 0.1 mV/ns
    area = 36 * receiver.AREA_UNIT
    small = synthetic(0.1, area, area, 0.9 * NS, 0.9 * NS, up, down)
    large = synthetic(0.2, area, area, 0.9 * NS, 0.9 * NS, up, down)
    lag = receiver.ramp_lag(area, 0.9 * NS, slope)
    assert lag == pytest.approx(slope * (math.sqrt(2 * area / slope) + 0.9 * NS))
    point = receiver.fit_point(up + lag, down - lag, slope, small, large)
    assert point["trip_up_mv"] == pytest.approx(14.0, abs=0.01)
    assert point["trip_down_mv"] == pytest.approx(-12.0, abs=0.01)
    assert point["area_rise_mvns"] == pytest.approx(36, rel=1e-3)
    assert point["delay_fall_ns"] == pytest.approx(0.9, abs=1e-3)


def test_fit_point_needs_hysteresis():
    run = synthetic(0.1, AREA, AREA, NS, NS, 0.01, -0.01)
    with pytest.raises(receiver.FitError):
        receiver.fit_point(-0.01, 0.01, 1e5, run, run)


def test_fit_edge_needs_edges_of_that_direction():
    (time, vid), delays = synthetic(0.1, AREA, AREA, NS, NS, 0.01, -0.01)
    rising_only = [edge for edge in delays if edge[1] > 0]
    with pytest.raises(receiver.FitError):
        receiver.fit_edge(((time, vid), rising_only), ((time, vid), rising_only), -0.01, -1)


def test_edge_delays_to_half_supply():
    time = [k * 1e-11 for k in range(3001)]
    vid = [0.1 if 5 * NS <= t < 15 * NS else -0.1 for t in time]
    out = [3.0 if 6.5 * NS <= t < 16.2 * NS else 0.0 for t in time]
    edges = receiver.edge_delays(time, vid, out, 3.0)
    assert [sense for _, sense, _ in edges] == [1, -1]
    assert edges[0][2] == pytest.approx(1.5 * NS, abs=2e-11)
    assert edges[1][2] == pytest.approx(1.2 * NS, abs=2e-11)


def test_edge_delays_miss_an_output_edge():
    time = [k * 1e-11 for k in range(3001)]
    vid = [0.1 if 5 * NS <= t < 15 * NS else -0.1 for t in time]
    out = [3.0 if t >= 6.5 * NS else 0.0 for t in time]
    with pytest.raises(WaveformError):
        receiver.edge_delays(time, vid, out, 3.0)
