import math
import pathlib

import pytest

from measure import wake
from tests.synth import ramp_wave, write_table

CASES = pathlib.Path(__file__).parent / "cases"
UI = 2.5e-9
PD_FALL = 300e-9


def wake_record(path, settle_a=120e-9, settle_b=150e-9, vocm_settle=80e-9, delay=1.5e-9):
    edges = [(1e-9 + k * UI, 0.05 if k % 2 else -0.05) for k in range(1, 320)]
    vin = ramp_wave(edges, 0.05, 375e-12)

    def output(settle):
        def level(when):
            sign = 1 if vin(when - delay) > 0 else -1
            if when < PD_FALL + settle:
                return sign * 0.35 * max(0.0, (when - PD_FALL) / settle) * 0.8
            return sign * 0.35
        return level

    def common(when):
        if when < PD_FALL:
            return 0.0
        return 1.2 * (1 - math.exp(-(when - PD_FALL) / (vocm_settle / 5)))

    pd = lambda when: 1.2 if when < PD_FALL else 0.0
    write_table(path, {"pd": pd, "vin": vin, "voa": output(settle_a), "cma": common,
                       "vob": output(settle_b), "cmb": common}, PD_FALL + 500e-9, step=50e-12)


def run(capsys, path):
    code = wake.main([str(path)])
    out = capsys.readouterr().out
    return code, float(out.split(" = ")[1]) if code == 0 else None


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


def test_dead_output_fails(tmp_path, capsys):
    path = tmp_path / "wake.txt"
    wake_record(path, 1e-3, 20e-9)
    assert wake.main([str(path)]) == 2


@pytest.mark.parametrize("name", ["garbled_prbs.txt", "no_such_file.txt"])
def test_bad_input_fails(name):
    assert wake.main([str(CASES / name)]) == 2
