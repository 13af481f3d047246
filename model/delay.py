"""Input-to-output delay of every edge on both outputs, and the model's error against the transistors.

The transistor run and the model run are measured by the same code: an input edge is a zero
crossing of the pin voltage VID, and its output edge is the next zero crossing of VOD in the same
direction.
"""

from measure.waveform import WaveformError, crossings, match_edges, read_table

INPUT_HYSTERESIS = 0.02    # V
OUTPUT_HYSTERESIS = 0.05   # V
OUTPUTS = ("voa", "vob")
SAME_EDGE = 50e-12         # s, input edges of the two runs closer than this are the same edge


def edge_delays(columns, first=0.0):
    """{output: [(input time, sense, delay)]} for input edges from first on."""
    time = columns["time"]
    inputs = [edge for edge in crossings(time, columns["vin"], INPUT_HYSTERESIS) if edge[0] >= first]
    if not inputs:
        raise WaveformError("the input has no edge")
    result = {}
    for name in OUTPUTS:
        pairs = match_edges(inputs, crossings(time, columns[name], OUTPUT_HYSTERESIS))
        if len(pairs) != len(inputs):
            raise WaveformError(f"{len(inputs)} input edges, but {name} follows only {len(pairs)}")
        result[name] = [(when, sense, out - when) for when, out, sense in pairs]
    return result


def read_delays(path, first=0.0):
    return edge_delays(read_table(path, ["vin", *OUTPUTS]), first)


def compare(model, transistors):
    """Worst |model - transistor| / transistor delay in percent over every edge of both outputs.

    Returns the error and the (output, input time) of the edge that gave it.
    """
    worst, where = -1.0, None
    for name in OUTPUTS:
        ours, theirs = model[name], transistors[name]
        if len(ours) != len(theirs):
            raise WaveformError(f"{name}: the model has {len(ours)} edges and the transistors {len(theirs)}")
        for (t_model, s_model, d_model), (t_real, s_real, d_real) in zip(ours, theirs):
            if s_model != s_real or abs(t_model - t_real) > SAME_EDGE:
                raise WaveformError(f"{name}: input edges at {t_model:.4g} s and {t_real:.4g} s differ")
            if d_real <= 0:
                raise WaveformError(f"{name}: transistor delay {d_real:.4g} s at {t_real:.4g} s is not positive")
            error = 100 * abs(d_model - d_real) / d_real
            if error > worst:
                worst, where = error, (name, t_real)
    return worst, where


def largest(delays):
    return max(delay for edges in delays.values() for _, _, delay in edges)
