import pytest

from measure.waveform import WaveformError, read_table
from model import failsafe
from tests.synth import ramp_wave, write_table

NS = 1e-9
VDD = 3.3
VDDL = 1.2
LOW, HIGH = VDD - 0.6, VDD - 0.2
STEP_HIGH = VDD - 0.1
NAMES = ["vcm", "fsh", "fail", "ipu_p", "ipu_n", "ifs", "supply", "logic"]


def common_mode(when):
    points = [(0, 0.2), (0.4e-6, 0.2), (0.45e-6, LOW), (0.8e-6, LOW), (20.8e-6, HIGH), (21e-6, HIGH),
              (41e-6, LOW), (42e-6, LOW), (42.002e-6, STEP_HIGH), (45e-6, STEP_HIGH), (45.002e-6, LOW), (48e-6, LOW)]
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= when <= t1:
            return v0 + (v1 - v0) * (when - t0) / (t1 - t0) if t1 > t0 else v1
    return points[-1][1]


def run_table(path, rise_v=2.92, fall_v=2.88, detect=40 * NS, release=15 * NS, shift_rise=1.5 * NS,
              shift_fall=2 * NS, r_p=180e3, r_n=182e3, cell=18e-6, glitch=False, drop=()):
    slope = (HIGH - LOW) / 20e-6
    ramp_rise = 0.8e-6 + (rise_v - LOW) / slope + detect
    ramp_fall = 21e-6 + (HIGH - fall_v) / slope + release
    step_rise = 42e-6 + 2 * NS * (rise_v + slope * detect - LOW) / (STEP_HIGH - LOW) + detect
    step_fall = 45e-6 + 2 * NS * (STEP_HIGH - fall_v + slope * release) / (STEP_HIGH - LOW) + release
    fail_edges = [(ramp_rise, VDDL), (ramp_fall, 0.0), (step_rise, VDDL), (step_fall, 0.0)]
    if glitch:
        fail_edges = [(5e-6, VDDL), (5.1e-6, 0.0)] + fail_edges
    high_edges = [(ramp_rise - shift_rise, VDD), (ramp_fall - shift_fall, 0.0), (step_rise - shift_rise, VDD),
                  (step_fall - shift_fall, 0.0)]
    fail = ramp_wave(fail_edges, 0.0, 2 * NS)
    high = ramp_wave(high_edges, 0.0, 2 * NS)
    columns = {
        "vcm": common_mode,
        "fsh": high,
        "fail": fail,
        "ipu_p": lambda when: (VDD - common_mode(when)) / r_p,
        "ipu_n": lambda when: (VDD - common_mode(when)) / r_n,
        "ifs": lambda when: (VDD - common_mode(when)) * (1 / r_p + 1 / r_n) + cell,
        "supply": lambda when: VDD,
        "logic": lambda when: VDDL,
    }
    for name in drop:
        del columns[name]
    write_table(path, columns, 48e-6, step=1 * NS)
    return read_table(path, [name for name in NAMES if name not in drop])


def test_known_answers(tmp_path):
    parameters, report = failsafe.fit(run_table(tmp_path / "fs.txt"), 0.25, 0.3)
    assert parameters["fs_pullup_kohm"] == pytest.approx(181.0, rel=1e-3)
    assert parameters["fs_drop_v"] == pytest.approx(VDD - 2.92, abs=1e-4)
    assert parameters["fs_hyst_mv"] == pytest.approx(40.0, abs=0.1)
    assert parameters["fs_detect_ns"] == pytest.approx(40.0, abs=0.1)
    assert parameters["fs_release_ns"] == pytest.approx(15.0, abs=0.1)
    assert parameters["fs_force_ns"] == pytest.approx(-1.5 + 0.25, abs=0.05)
    assert parameters["fs_unforce_ns"] == pytest.approx(-2.0 + 0.3, abs=0.05)
    assert parameters["fs_idd_ua"] == pytest.approx(18.0, rel=1e-3)
    assert report["fs_vt_v"] == pytest.approx(2.92, abs=1e-4)


@pytest.mark.parametrize("r_p,r_n", [(170e3, 190e3), (190e3, 170e3)])
def test_largest_pull_up_current_either_pin(tmp_path, r_p, r_n):
    _, report = failsafe.fit(run_table(tmp_path / "fs.txt", r_p=r_p, r_n=r_n), 0.25, 0.3)
    assert report["fs_pullup_ua"] == pytest.approx(1e6 * (VDD - 0.2) / 170e3, rel=1e-3)


@pytest.mark.parametrize("detect,release", [(80 * NS, 15 * NS), (15 * NS, 80 * NS)])
def test_delays_keep_their_edges(tmp_path, detect, release):
    parameters, _ = failsafe.fit(run_table(tmp_path / "fs.txt", detect=detect, release=release), 0.25, 0.3)
    assert parameters["fs_detect_ns"] == pytest.approx(detect / NS, abs=0.1)
    assert parameters["fs_release_ns"] == pytest.approx(release / NS, abs=0.1)
    assert parameters["fs_hyst_mv"] == pytest.approx(40.0, abs=0.1)


def test_glitch_while_low_fails(tmp_path):
    with pytest.raises(failsafe.FitError):
        failsafe.fit(run_table(tmp_path / "fs.txt", glitch=True), 0.25, 0.3)


def test_missing_column_fails(tmp_path):
    with pytest.raises(failsafe.FitError):
        failsafe.fit(run_table(tmp_path / "fs.txt", drop=("ifs",)), 0.25, 0.3)


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "fs.txt"
    run_table(path)
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveformError):
        read_table(path, NAMES)


def test_force_before_the_crossing_fails(tmp_path):
    with pytest.raises(failsafe.FitError):
        failsafe.fit(run_table(tmp_path / "fs.txt"), -45.0, 0.3)


def test_negative_hysteresis_fails(tmp_path):
    with pytest.raises(failsafe.FitError):
        failsafe.fit(run_table(tmp_path / "fs.txt", rise_v=2.88, fall_v=2.92), 0.25, 0.3)
