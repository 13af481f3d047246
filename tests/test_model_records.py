import pytest

from measure.prbs import prbs7
from measure.waveform import WaveformError, read_table
from model import records, simulate
from tests.synth import data_edges, prbs_record, ramp_wave, write_table

NS = 1e-9


def linear_vod(scale=1.0):
    return lambda code: scale * 12.9 * (19 + code)


@pytest.mark.parametrize("scale,expected", [(1.0, 8), (0.75, 15), (1.25, 2), (1.1, 5)])
def test_search_finds_highest_code_at_or_below_target(scale, expected):
    code, trials = records.trim_search(linear_vod(scale))
    assert code == expected
    assert [trial for trial, _ in trials][0] == 8
    assert linear_vod(scale)(code) <= 350 < linear_vod(scale)(code + 1) or code == 15


def test_search_tries_msb_first():
    _, trials = records.trim_search(linear_vod(1.1))
    assert [trial for trial, _ in trials] == [8, 4, 6, 5]


def test_search_passes_failures_on():
    def broken(code):
        raise records.RecordError("no output")
    with pytest.raises(records.RecordError):
        records.trim_search(broken)


def test_prbs_figures_clean(tmp_path):
    path = tmp_path / "prbs.txt"
    bits = prbs_record(path, delays_a=(1.7e-9, 1.9e-9), delays_b=(2.1e-9, 2.0e-9))
    figures = records.prbs_figures(read_table(path, ["vin", "voa", "vob"]), bits, 127)
    assert figures["errors"] == 0
    assert figures["tpd_min_ns"] == pytest.approx(1.7, abs=0.005)
    assert figures["tpd_max_ns"] == pytest.approx(2.1, abs=0.005)


@pytest.mark.parametrize("flip,count", [((130,), 1), ((140, 141, 200), 3)])
def test_prbs_figures_count_flipped_bits(tmp_path, flip, count):
    path = tmp_path / "prbs.txt"
    bits = prbs_record(path, flip_a=flip)
    figures = records.prbs_figures(read_table(path, ["vin", "voa", "vob"]), bits, 127)
    assert figures["errors_a"] == count
    assert figures["errors_b"] == 0
    assert figures["errors"] == count


def test_prbs_figures_wrong_pattern_fails(tmp_path):
    path = tmp_path / "prbs.txt"
    prbs_record(path)
    with pytest.raises((records.RecordError, WaveformError)):
        records.prbs_figures(read_table(path, ["vin", "voa", "vob"]), simulate.prbs15(254), 127)


def test_prbs15_period_and_balance():
    bits = simulate.prbs15(2 * 32767)
    assert bits[:32767] == bits[32767:]
    assert sum(bits[:32767]) == 16384
    assert bits[:16] == [1] * 15 + [0]


@pytest.mark.parametrize("up,down", [(16.0, -14.0), (12.0, -20.0)])
def test_hysteresis_reads_both_trip_points(tmp_path, up, down):
    points, stop_ns = records.triangle(1.2)
    vid = ramp_wave([(0.1e-6 + 0.3e-6, 0.03), (0.1e-6 + 0.9e-6, -0.03)], -0.03, 0.6e-6)
    out = ramp_wave([(0.1e-6 + 0.3e-6 + up * 1e-8, 0.35), (0.1e-6 + 0.9e-6 - down * 1e-8, -0.35)], -0.35, 0.5e-9)
    path = tmp_path / "hyst.txt"
    write_table(path, {"vin": vid, "voa": out, "vob": out}, stop_ns * NS, step=1e-9)
    found_up, found_down = records.hysteresis(read_table(path, ["vin", "voa", "vob"]))
    assert found_up == pytest.approx(up, abs=0.1)
    assert found_down == pytest.approx(down, abs=0.1)


def test_hysteresis_without_a_flip_fails(tmp_path):
    path = tmp_path / "hyst.txt"
    write_table(path, {"vin": lambda t: 0.0, "voa": lambda t: 0.35, "vob": lambda t: 0.35}, 1e-6, step=1e-9)
    with pytest.raises(records.RecordError):
        records.hysteresis(read_table(path, ["vin", "voa", "vob"]))


def test_parameter_files_must_exist(tmp_path):
    with pytest.raises(simulate.ModelError):
        records.parameter_files(tmp_path, ["tt_3v3_27"])


# OPEN LINES
OPEN, CLOSE, STOP = 300e-9, 1500e-9, 1900e-9


def open_line_record(path, a_at=502e-9, b_at=503e-9, fs_at=500e-9, fs_fall=20e-9, flip_a=(), glitch=False):
    """Source PRBS7 through the whole run, longer than two periods; outputs follow it but for the open lines."""
    bits = prbs7(int(STOP / 2.5e-9) + 2)
    initial, edges = data_edges(bits, 0.2, start=2e-9, interval=2.5e-9)
    vsrc = ramp_wave(edges, initial, 375e-12)

    def output(forced_at, flip=()):
        start, data = data_edges(bits, 0.35, 1.7e-9, 1.7e-9, start=2e-9, interval=2.5e-9, flip=flip)
        kept = [edge for edge in data if edge[0] < OPEN + 1.7e-9]
        kept.append((OPEN + forced_at, 0.35))
        kept += [edge for edge in data if edge[0] > CLOSE + 5e-9]
        return ramp_wave(kept, start, 500e-12)

    fs_edges = [(OPEN + fs_at, 1.0), (CLOSE + fs_fall, 0.0)]
    if glitch:
        fs_edges = [(100e-9, 1.0), (110e-9, 0.0)] + fs_edges
    columns = {"line": ramp_wave([(OPEN, 0.0), (CLOSE, 1.0)], 1.0, 10e-12), "vsrc": vsrc,
               "voa": output(a_at, flip_a), "vob": output(b_at), "fs": ramp_wave(fs_edges, 0.0, 200e-12)}
    write_table(path, columns, STOP, step=20e-12)
    return read_table(path, list(columns))


@pytest.mark.parametrize("a_at,b_at", [(502e-9, 503e-9), (505e-9, 501e-9)])
def test_open_line_detection_waits_for_both_outputs(tmp_path, a_at, b_at):
    figures = records.open_line_figures(open_line_record(tmp_path / "fs.txt", a_at=a_at, b_at=b_at))
    assert figures["detect_ns"] == pytest.approx(1e9 * max(a_at, b_at), abs=0.5)
    assert figures["release_ns"] == pytest.approx(20, abs=0.5)
    assert figures["errors_a"] == 0 and figures["errors_b"] == 0
    assert figures["fs_rises_connected"] == 0
    assert figures["release_bits"] > 100


def test_open_line_counts_errors_and_early_rises(tmp_path):
    flipped = (int((CLOSE + 150e-9) / 2.5e-9), int((CLOSE + 250e-9) / 2.5e-9))
    figures = records.open_line_figures(open_line_record(tmp_path / "fs.txt", flip_a=flipped, glitch=True))
    assert figures["errors_a"] == 2
    assert figures["errors_b"] == 0
    assert figures["fs_rises_connected"] == 1


def test_open_line_without_reconnection_fails(tmp_path):
    path = tmp_path / "fs.txt"
    columns = open_line_record(path)
    columns["line"] = [min(value, 1.0) if when < OPEN else 0.0 for when, value in zip(columns["time"], columns["line"])]
    with pytest.raises(WaveformError):
        records.open_line_figures(columns)


@pytest.mark.parametrize("corner,supply", [("ss_3v0_m40", 3.0), ("ff_3v6_85", 3.6), ("tt_3v3_27", 3.3)])
def test_corner_supply(corner, supply):
    assert records.corner_supply(corner) == supply


def test_corner_without_supply_fails():
    with pytest.raises(records.RecordError):
        records.corner_supply("nokit_typical")
