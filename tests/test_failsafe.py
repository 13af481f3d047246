import pytest

from measure import failsafe
from measure.prbs import prbs7
from measure.waveform import rises
from tests.synth import data_edges, ramp_wave, write_table

UI = 2.5e-9
T0 = 2e-9
OPEN = 100e-9
CLOSE = 700e-9
STOP = CLOSE + 240e-9
PAUSE_AFTER = 40
DELAY = 1.7e-9
VOD = 0.35


def paused_edges(bits, amplitude, pause, delay=0.0, flip=()):
    """Data edges of a source that holds the bit before PAUSE_AFTER for a further pause."""
    initial, early = data_edges(bits, amplitude, delay, delay, start=T0, interval=UI, flip=flip)
    _, late = data_edges(bits, amplitude, delay, delay, start=T0 + pause, interval=UI, flip=flip)
    split = T0 + PAUSE_AFTER * UI + delay
    return initial, [edge for edge in early if edge[0] < split] + [edge for edge in late if edge[0] > split + pause]


def output_wave(bits, forced_at, pause, resume=5e-9, forced_level=VOD, flip=()):
    """Follows the data until the lines open, holds, goes to the forced level and follows again."""
    initial, data = paused_edges(bits, VOD, pause, DELAY, flip)
    edges = [edge for edge in data if edge[0] < OPEN + DELAY]
    edges.append((OPEN + forced_at, forced_level))
    edges += [edge for edge in data if edge[0] > CLOSE + resume]
    return ramp_wave(edges, initial, 500e-12)


def record(path, fs_at=400e-9, a_at=402e-9, b_at=403e-9, fs_fall=20e-9, b_level=VOD, flip_a=(),
           glitch=False, reconnect=True, pause=0.0):
    bits = prbs7(int(STOP / UI) + 2)
    initial, edges = paused_edges(bits, 0.1, pause)
    vsrc = ramp_wave(edges, initial, 375e-12)
    line = ramp_wave([(OPEN, 0.0)] + ([(CLOSE, 1.0)] if reconnect else []), 1.0, 1e-9)
    fs_edges = [(OPEN + fs_at, 1.0), (CLOSE + fs_fall, 0.0)]
    if glitch:
        fs_edges = [(50e-9, 1.0), (60e-9, 0.0)] + fs_edges
    columns = {
        "line": line,
        "vsrc": vsrc,
        "voa": output_wave(bits, a_at, pause, flip=flip_a),
        "vob": output_wave(bits, b_at, pause, forced_level=b_level),
        "fs": ramp_wave(fs_edges, 0.0, 200e-12),
    }
    write_table(path, columns, STOP, step=20e-12)


def figures(capsys, path):
    code = failsafe.main([str(path)])
    out = capsys.readouterr().out
    values = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    return code, {name: float(value) for name, value in values.items()}


def test_clean_open_and_reconnect(tmp_path, capsys):
    path = tmp_path / "failsafe.txt"
    record(path)
    code, values = figures(capsys, path)
    assert code == 0
    assert values["detect_ns"] == pytest.approx(403, abs=0.5)
    assert values["release_ns"] == pytest.approx(20, abs=0.5)
    assert values["release_errors"] == 0
    assert values["fs_rises_connected"] == 0
    assert values["release_bits"] >= 32


def test_source_paused_while_open(tmp_path, capsys):
    path = tmp_path / "failsafe.txt"
    record(path, pause=580e-9, flip_a=(330 - 232,))
    code, values = figures(capsys, path)
    assert code == 0
    assert values["detect_ns"] == pytest.approx(403, abs=0.5)
    assert values["errors_a"] == 1 and values["release_errors"] == 1


@pytest.mark.parametrize("fs_at,a_at,b_at,later", [(300e-9, 450e-9, 310e-9, 450),
                                                   (450e-9, 300e-9, 310e-9, 450),
                                                   (300e-9, 310e-9, 520e-9, 520)])
def test_detection_waits_for_the_latest(tmp_path, capsys, fs_at, a_at, b_at, later):
    path = tmp_path / "failsafe.txt"
    record(path, fs_at=fs_at, a_at=a_at, b_at=b_at)
    code, values = figures(capsys, path)
    assert code == 0
    assert values["detect_ns"] == pytest.approx(later, abs=0.5)


def test_output_forced_to_state_zero_is_no_detection(tmp_path, capsys):
    path = tmp_path / "failsafe.txt"
    record(path, b_level=-VOD)
    code, _ = figures(capsys, path)
    assert code == 2


def test_late_release_counts_bits_with_failsafe_high(tmp_path, capsys):
    path = tmp_path / "failsafe.txt"
    record(path, fs_fall=150e-9)
    code, values = figures(capsys, path)
    assert code == 0
    assert values["fs_high_bits"] == pytest.approx(20, abs=1)
    assert values["release_errors"] == values["fs_high_bits"]
    assert values["release_ns"] == pytest.approx(150, abs=0.5)


def test_flipped_bits_after_reconnection_are_counted(tmp_path, capsys):
    path = tmp_path / "failsafe.txt"
    record(path, flip_a=(330, 331, 350))
    code, values = figures(capsys, path)
    assert code == 0
    assert values["errors_a"] == 3 and values["errors_b"] == 0
    assert values["release_errors"] == 3


def test_flipped_bit_before_the_wait_is_not_counted(tmp_path, capsys):
    path = tmp_path / "failsafe.txt"
    record(path, flip_a=(285,))
    code, values = figures(capsys, path)
    assert code == 0
    assert values["release_errors"] == 0


def test_glitch_while_connected_is_counted(tmp_path, capsys):
    path = tmp_path / "failsafe.txt"
    record(path, glitch=True)
    code, values = figures(capsys, path)
    assert code == 0
    assert values["fs_rises_connected"] == 1


def test_lines_never_reconnected_fail(tmp_path, capsys):
    path = tmp_path / "failsafe.txt"
    record(path, reconnect=False)
    code, _ = figures(capsys, path)
    assert code == 2


def test_missing_column_fails(tmp_path, capsys):
    path = tmp_path / "failsafe.txt"
    path.write_text("time line vsrc voa vob\n0 1 0.1 0.3 0.3\n1e-9 1 0.1 0.3 0.3\n")
    assert failsafe.main([str(path)]) == 2


def test_garbled_table_fails(tmp_path, capsys):
    path = tmp_path / "failsafe.txt"
    path.write_text("time line vsrc voa vob fs\n0 1 0.1 0.3 0.3 0\n1e-9 1 x 0.3 0.3 0\n")
    assert failsafe.main([str(path)]) == 2


def test_missing_file_fails(tmp_path, capsys):
    assert failsafe.main([str(tmp_path / "none.txt")]) == 2


def test_rises_counts_each_rising_edge():
    time = [index * 1e-9 for index in range(8)]
    assert rises(time, [0, 1, 1, 0, 0, 1, 0, 0]) == 2
    assert rises(time, [1, 1, 0, 0, 0, 0, 0, 0]) == 0
    assert rises(time, [0, 0.55, 0.45, 0.55, 0, 0, 0, 0]) == 0


def test_clock_of_a_long_source():
    bits = prbs7(5 * 127)
    initial, edges = data_edges(bits, 0.1, start=T0, interval=UI)
    wave = ramp_wave(edges, initial, 375e-12)
    time = [index * 100e-12 for index in range(int((T0 + len(bits) * UI) / 100e-12))]
    start, interval, _, late = failsafe.source_clock(time, [wave(when) for when in time], 1.2e-6)
    assert interval == pytest.approx(UI, rel=1e-4)
    assert start == pytest.approx(T0, abs=20e-12)
    assert all(when > 1.2e-6 for when, _ in late)
