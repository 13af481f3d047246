"""Reading ngspice wrdata tables and finding edges and levels in them."""

import bisect
import math


class WaveformError(Exception):
    pass


def read_columns(path, names):
    """Columns of a table of numbers under a header line, as ngspice's wrdata and echo write them."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error}")
    if not lines:
        raise WaveformError(f"{path} is empty")
    header = [name.lower() for name in lines[0]]
    missing = [name for name in names if name not in header]
    if missing:
        raise WaveformError(f"{path} has no column {', '.join(missing)}")
    columns = {name: [] for name in header}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise WaveformError(f"{path} line {number}: {len(fields)} fields, header has {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise WaveformError(f"{path} line {number}: not a number")
        if not all(math.isfinite(value) for value in values):
            raise WaveformError(f"{path} line {number}: not finite")
        for name, value in zip(header, values):
            columns[name].append(value)
    return columns


def read_table(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    columns = read_columns(path, ["time", *names])
    time = columns["time"]
    if len(time) < 2:
        raise WaveformError(f"{path} holds fewer than two points")
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise WaveformError(f"{path}: time runs backwards")
    return columns


def value_at(time, values, when):
    """Linear interpolation; fails outside the record."""
    if when < time[0] or when > time[-1]:
        raise WaveformError(f"no data at {when:.4g} s (record {time[0]:.4g} to {time[-1]:.4g} s)")
    index = bisect.bisect_right(time, when)
    if index >= len(time):
        return values[-1]
    left = index - 1
    span = time[index] - time[left]
    if span <= 0:
        return values[index]
    share = (when - time[left]) / span
    return values[left] + share * (values[index] - values[left])


def mean_between(time, values, start, stop):
    """Time average over [start, stop] by the trapezoid rule."""
    if not time[0] <= start < stop <= time[-1]:
        raise WaveformError(f"window {start:.4g} to {stop:.4g} s lies outside the record")
    points = [start] + [t for t in time if start < t < stop] + [stop]
    area = 0.0
    for left, right in zip(points, points[1:]):
        area += (right - left) * (value_at(time, values, left) + value_at(time, values, right)) / 2
    return area / (stop - start)


def crossings(time, values, hysteresis, level=0.0):
    """Edges through level, each (time, +1 rising or -1 falling).

    An edge counts once the signal has moved hysteresis beyond level on the far side,
    so ripple near the level makes no extra edges; its time is the last level crossing
    before that point.
    """
    edges = []
    state = 0
    for index, value in enumerate(values):
        side = 1 if value > level + hysteresis else -1 if value < level - hysteresis else 0
        if side == 0 or side == state:
            continue
        if state != 0:
            back = index
            while back > 0 and (values[back - 1] - level) * side > 0:
                back -= 1
            if back == 0:
                raise WaveformError("edge with no crossing before it")
            v0, v1 = values[back - 1] - level, values[back] - level
            t0, t1 = time[back - 1], time[back]
            edges.append((t0 + (t1 - t0) * v0 / (v0 - v1) if v0 != v1 else t1, side))
        state = side
    return edges


def rises(time, level):
    """Rising edges of a logic signal given as a share of its supply, with 10 % hysteresis about half."""
    return sum(1 for _, sense in crossings(time, level, 0.1, 0.5) if sense > 0)


def fit_grid(edge_times, indices):
    """Least-squares start and unit interval of edges that fall on bit boundaries."""
    count = len(edge_times)
    if count < 2 or count != len(indices):
        raise WaveformError("too few edges to find the bit clock")
    mean_index = sum(indices) / count
    mean_time = sum(edge_times) / count
    spread = sum((index - mean_index) ** 2 for index in indices)
    if spread == 0:
        raise WaveformError("edges give no bit clock")
    interval = sum((index - mean_index) * (t - mean_time) for index, t in zip(indices, edge_times)) / spread
    start = mean_time - interval * mean_index
    worst = max(abs(t - start - interval * index) for index, t in zip(indices, edge_times))
    if interval <= 0 or worst > 0.1 * interval:
        raise WaveformError("input edges do not lie on one bit clock")
    return start, interval


def match_edges(inputs, outputs):
    """Pairs each input edge, in order, with the next unused output edge of the same direction."""
    pairs = []
    position = 0
    for when, direction in inputs:
        while position < len(outputs) and (outputs[position][0] < when or outputs[position][1] != direction):
            position += 1
        if position == len(outputs):
            break
        pairs.append((when, outputs[position][0], direction))
        position += 1
    return pairs
