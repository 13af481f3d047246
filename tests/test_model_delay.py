import pytest

from measure.prbs import prbs7
from measure.waveform import WaveformError
from model import delay
from tests.synth import data_edges, ramp_wave, write_table

NS = 1e-9
BITS = prbs7(40)


def chain_record(path, delays_a, delays_b, stop=110 * NS):
    """VID and both outputs of a repeater with (rise, fall) delays on each output."""
    first, edges = data_edges(BITS, 0.1)
    vin = ramp_wave(edges, first, 375e-12)
    columns = {"vin": vin}
    for name, (rise, fall) in (("voa", delays_a), ("vob", delays_b)):
        start, moved = data_edges(BITS, 0.35, rise, fall)
        columns[name] = ramp_wave(moved, start, 500e-12)
    write_table(path, columns, stop)
    return path


def test_delays_known_answer(tmp_path):
    record = delay.read_delays(chain_record(tmp_path / "chain.txt", (2.0 * NS, 2.2 * NS), (1.9 * NS, 2.1 * NS)))
    rising = [d for _, sense, d in record["voa"] if sense > 0]
    falling = [d for _, sense, d in record["vob"] if sense < 0]
    assert rising and falling
    assert all(d == pytest.approx(2.0 * NS, abs=15e-12) for d in rising)
    assert all(d == pytest.approx(2.1 * NS, abs=15e-12) for d in falling)
    assert delay.largest(record) == pytest.approx(2.2 * NS, abs=15e-12)


@pytest.mark.parametrize("slow_a,slow_b,output,percent",
                         [((2.2, 2.0), (2.0, 2.0), "voa", 10), ((2.0, 2.0), (2.0, 2.3), "vob", 15)])
def test_compare_finds_worst_edge_in_either_output(tmp_path, slow_a, slow_b, output, percent):
    real = delay.read_delays(chain_record(tmp_path / "real.txt", (2.0 * NS, 2.0 * NS), (2.0 * NS, 2.0 * NS)))
    model = delay.read_delays(chain_record(tmp_path / "model.txt", tuple(v * NS for v in slow_a),
                                           tuple(v * NS for v in slow_b)))
    error, (name, _) = delay.compare(model, real)
    assert error == pytest.approx(percent, abs=1)
    assert name == output


def test_a_faster_model_counts_too(tmp_path):
    real = delay.read_delays(chain_record(tmp_path / "real.txt", (2.0 * NS, 2.0 * NS), (2.0 * NS, 2.0 * NS)))
    model = delay.read_delays(chain_record(tmp_path / "model.txt", (1.6 * NS, 2.0 * NS), (2.0 * NS, 2.0 * NS)))
    assert delay.compare(model, real)[0] == pytest.approx(20, abs=1)


def test_edge_counts_must_agree(tmp_path):
    real = delay.read_delays(chain_record(tmp_path / "real.txt", (2.0 * NS, 2.0 * NS), (2.0 * NS, 2.0 * NS)))
    short = delay.read_delays(chain_record(tmp_path / "short.txt", (2.0 * NS, 2.0 * NS), (2.0 * NS, 2.0 * NS),
                                           stop=62 * NS))
    with pytest.raises(WaveformError):
        delay.compare(short, real)


def test_inverted_output_fails(tmp_path):
    path = chain_record(tmp_path / "chain.txt", (2.0 * NS, 2.0 * NS), (2.0 * NS, 2.0 * NS))
    lines = path.read_text().splitlines()
    flipped = [lines[0]] + [" ".join(fields[:2] + [f"{-float(fields[2]):.6e}"] + fields[3:])
                            for fields in (line.split() for line in lines[1:])]
    path.write_text("\n".join(flipped) + "\n")
    # Each input edge now meets the output edge one run later, and the last one meets none.
    with pytest.raises(WaveformError):
        delay.read_delays(path)


def test_missing_column_fails(tmp_path):
    path = tmp_path / "chain.txt"
    path.write_text("time vin voa\n0 0.1 0.3\n1e-9 -0.1 -0.3\n")
    with pytest.raises(WaveformError):
        delay.read_delays(path)


def test_garbled_table_fails(tmp_path):
    path = chain_record(tmp_path / "chain.txt", (2.0 * NS, 2.0 * NS), (2.0 * NS, 2.0 * NS))
    text = path.read_text().splitlines()
    text[50] = text[50].replace("e", "x", 1)
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(WaveformError):
        delay.read_delays(path)
