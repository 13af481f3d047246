"""Synthetic waveforms with known answers for the measurement tests."""

import bisect

from measure.prbs import prbs7, transitions

UI = 2.5e-9
T0 = 2e-9
STEP = 10e-12


def ramp_wave(edges, initial, ramp):
    """Callable level of a signal that moves linearly to each (centre time, level) over ramp."""
    centres = [when for when, _ in edges]

    def level(when):
        index = bisect.bisect_right(centres, when + ramp / 2) - 1
        if index < 0:
            return initial
        previous = initial if index == 0 else edges[index - 1][1]
        centre, target = edges[index]
        share = min(1.0, max(0.0, (when - centre + ramp / 2) / ramp))
        return previous + share * (target - previous)
    return level


def data_edges(bits, amplitude, delay_rise=0.0, delay_fall=0.0, start=T0, interval=UI, flip=()):
    levels = [(amplitude if bit else -amplitude) * (-1 if index in flip else 1) for index, bit in enumerate(bits)]
    edges = []
    for index in range(1, len(bits)):
        if levels[index] != levels[index - 1]:
            delay = delay_rise if levels[index] > levels[index - 1] else delay_fall
            edges.append((start + index * interval + delay, levels[index]))
    return levels[0], edges


def write_table(path, columns, stop, step=STEP):
    names = list(columns)
    count = int(stop / step) + 1
    with open(path, "w") as handle:
        handle.write(" ".join(["time", *names]) + "\n")
        for index in range(count):
            when = index * step
            handle.write(" ".join(f"{value:.6e}" for value in [when, *(columns[name](when) for name in names)]) + "\n")


def prbs_record(path, delays_a=(1.7e-9, 1.7e-9), delays_b=(2.1e-9, 2.1e-9), invert_b=False, flip_a=(),
                vid=0.1, vod=0.35, invert_input=False, interval=UI, fs=None):
    bits = prbs7(254)
    sign = -1 if invert_input else 1
    initial, edges = data_edges(bits, sign * vid / 2 * 2, start=T0, interval=interval)
    vin = ramp_wave(edges, initial, 375e-12)
    initial_a, edges_a = data_edges(bits, vod, *delays_a, start=T0, interval=interval, flip=flip_a)
    voa = ramp_wave(edges_a, initial_a, 500e-12)
    initial_b, edges_b = data_edges(bits, -vod if invert_b else vod, *delays_b, start=T0, interval=interval)
    vob = ramp_wave(edges_b, initial_b, 500e-12)
    columns = {"vin": vin, "voa": voa, "vob": vob}
    if fs is not None:
        columns["fs"] = fs
    write_table(path, columns, T0 + 254 * interval + 5e-9)
    return bits


__all__ = ["data_edges", "prbs_record", "ramp_wave", "write_table", "transitions"]
