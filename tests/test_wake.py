import math
import pathlib

import pytest

from measure import wake
from tests.synth import ramp_wave, write_table

CASES = pathlib.Path(__file__).parent / "cases"
UI = 2.5e-9
PD_FALL = 300e-9


def bump(when, centre, width):
    """Triangle of height 1 at centre, zero beyond width/2 either side."""
    return max(0.0, 1 - abs(when - centre) / (width / 2))


def wake_record(path, settle_a=120e-9, settle_b=150e-9, vocm_settle=80e-9, delay=1.5e-9,
                overshoot_a=0.0, overshoot_b=0.0, vocm_overshoot=0.0, asleep_glitch=0.0, fs=None):
    edges = [(1e-9 + k * UI, 0.05 if k % 2 else -0.05) for k in range(1, 320)]
    vin = ramp_wave(edges, 0.05, 375e-12)

    def output(settle, overshoot):
        def level(when):
            sign = 1 if vin(when - delay) > 0 else -1
            if when < PD_FALL:
                return asleep_glitch * bump(when, PD_FALL / 2, 20e-9)
            if when < PD_FALL + settle:
                return sign * (0.35 * (when - PD_FALL) / settle * 0.8 + overshoot * bump(when, PD_FALL + settle / 2, settle))
            return sign * 0.35
        return level

    def common(when):
        if when < PD_FALL:
            return 2 * asleep_glitch * bump(when, PD_FALL / 2, 20e-9)
        return 1.2 * (1 - math.exp(-(when - PD_FALL) / (vocm_settle / 5))) + vocm_overshoot * bump(
            when, PD_FALL + vocm_settle, vocm_settle)

    pd = lambda when: 1.2 if when < PD_FALL else 0.0
    columns = {"pd": pd, "vin": vin, "voa": output(settle_a, overshoot_a), "cma": common,
               "vob": output(settle_b, overshoot_b), "cmb": common}
    if fs is not None:
        columns["fs"] = fs
    write_table(path, columns, PD_FALL + 500e-9, step=50e-12)


def figures(capsys, path, *options):
    code = wake.main([str(path), *options])
    out = capsys.readouterr().out
    if code:
        return code, {}
    return code, {name: float(value) for name, value in (line.split(" = ") for line in out.splitlines())}


def run(capsys, path):
    code, printed = figures(capsys, path)
    return code, printed.get("t_ns")


@pytest.mark.parametrize("settle_a,settle_b", [(120e-9, 150e-9), (150e-9, 120e-9)])
def test_slower_output_sets_time(tmp_path, capsys, settle_a, settle_b):
    path = tmp_path / "wake.txt"
    wake_record(path, settle_a, settle_b)
    code, t_ns = run(capsys, path)
    assert code == 0
    assert 150 <= t_ns <= 150 + 2.5 + 1.5 + 0.1


def test_common_mode_sets_time(tmp_path, capsys):
    path = tmp_path / "wake.txt"
    wake_record(path, 20e-9, 20e-9, vocm_settle=200e-9)
    code, t_ns = run(capsys, path)
    # 1.2 (1 - exp(-t/40 ns)) reaches 1.14 V at 40 ns ln 20 = 119.8 ns
    assert 119.8 <= t_ns <= 119.8 + 2.5 + 0.1


@pytest.mark.parametrize("overshoot_a,overshoot_b", [(0.3, 0.1), (0.1, 0.3)])
def test_peaks_take_the_larger_output(tmp_path, capsys, overshoot_a, overshoot_b):
    path = tmp_path / "wake.txt"
    wake_record(path, overshoot_a=overshoot_a, overshoot_b=overshoot_b, vocm_overshoot=0.15)
    code, printed = figures(capsys, path)
    assert code == 0
    # 0.35 * 0.4 ramp plus 0.3 at the middle of the settling, give or take a bit period
    assert 430 <= printed["vod_peak_mv"] <= 445
    # exp(-5) of 1.2 V is left at 80 ns, where the bump peaks
    assert 1.2 * (1 - math.exp(-5)) + 0.15 - 0.002 <= printed["vocm_peak_v"] <= 1.35 + 0.001


def test_peaks_ignore_sleep(tmp_path, capsys):
    path = tmp_path / "wake.txt"
    wake_record(path, asleep_glitch=0.9)
    code, printed = figures(capsys, path)
    assert code == 0
    assert 345 <= printed["vod_peak_mv"] <= 351
    assert 1.195 <= printed["vocm_peak_v"] <= 1.2 + 1e-3


def test_dead_output_fails(tmp_path, capsys):
    path = tmp_path / "wake.txt"
    wake_record(path, 1e-3, 20e-9)
    assert wake.main([str(path)]) == 2


@pytest.mark.parametrize("name", ["garbled_prbs.txt", "no_such_file.txt"])
def test_bad_input_fails(name):
    assert wake.main([str(CASES / name)]) == 2


def test_failsafe_rises_through_the_wake(tmp_path, capsys):
    path = tmp_path / "wake.txt"
    wake_record(path, fs=lambda when: 1.0 if PD_FALL + 30e-9 < when < PD_FALL + 40e-9 else 0.0)
    code, printed = figures(capsys, path, "--failsafe")
    assert code == 0
    assert printed["fs_rises"] == 1


def test_failsafe_quiet_through_the_wake(tmp_path, capsys):
    path = tmp_path / "wake.txt"
    wake_record(path, fs=lambda when: 0.0)
    code, printed = figures(capsys, path, "--failsafe")
    assert code == 0
    assert printed["fs_rises"] == 0


def test_failsafe_column_missing_fails(tmp_path, capsys):
    path = tmp_path / "wake.txt"
    wake_record(path)
    code, _ = figures(capsys, path, "--failsafe")
    assert code == 2
