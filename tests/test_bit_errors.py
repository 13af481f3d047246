import pathlib

import pytest

from measure import bit_errors
from tests.synth import prbs_record

CASES = pathlib.Path(__file__).parent / "cases"


def figures(capsys, path, *options):
    code = bit_errors.main([str(path), *options])
    out = capsys.readouterr().out
    values = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    return code, {name: float(value) for name, value in values.items()}


def test_clean_record(tmp_path, capsys):
    path = tmp_path / "prbs.txt"
    prbs_record(path)
    code, values = figures(capsys, path)
    assert code == 0
    assert values["errors"] == 0
    assert values["latency_a_ns"] == pytest.approx(1.7, abs=0.002)
    assert values["tpd_ns"] == pytest.approx(2.1, abs=0.002)
    assert values["vid_pin_mv"] == pytest.approx(100, abs=0.5)
    assert values["rate_mbps"] == pytest.approx(400, rel=1e-4)


@pytest.mark.parametrize("delays_a,delays_b", [((1.2e-9, 1.2e-9), (2.6e-9, 2.6e-9)),
                                               ((2.6e-9, 2.6e-9), (1.2e-9, 1.2e-9))])
def test_worst_output_in_both_orders(tmp_path, capsys, delays_a, delays_b):
    path = tmp_path / "prbs.txt"
    prbs_record(path, delays_a=delays_a, delays_b=delays_b)
    code, values = figures(capsys, path)
    assert code == 0 and values["errors"] == 0
    assert values["tpd_ns"] == pytest.approx(2.6, abs=0.002)


@pytest.mark.parametrize("rise,fall", [(1.0e-9, 1.9e-9), (1.9e-9, 1.0e-9)])
def test_slower_edge_sets_delay(tmp_path, capsys, rise, fall):
    path = tmp_path / "prbs.txt"
    prbs_record(path, delays_a=(rise, fall), delays_b=(1.0e-9, 1.0e-9))
    code, values = figures(capsys, path)
    assert code == 0
    assert values["tpd_ns"] == pytest.approx(1.9, abs=0.002)


def test_inverted_output_counts_every_bit(tmp_path, capsys):
    path = tmp_path / "prbs.txt"
    prbs_record(path, invert_b=True)
    code, values = figures(capsys, path)
    assert values["errors_b"] > 40 and values["errors_a"] == 0


def test_flipped_bits_are_counted(tmp_path, capsys):
    path = tmp_path / "prbs.txt"
    prbs_record(path, flip_a=(130, 131, 200))
    code, values = figures(capsys, path)
    assert values["errors_a"] == 3 and values["errors"] == 3


def test_small_output_is_an_error(tmp_path, capsys):
    path = tmp_path / "prbs.txt"
    prbs_record(path, vod=0.08)
    code, values = figures(capsys, path)
    assert values["errors"] == 254


def test_622_rate(tmp_path, capsys):
    path = tmp_path / "prbs.txt"
    prbs_record(path, interval=1 / 622e6, delays_a=(1.5e-9, 1.5e-9), delays_b=(1.5e-9, 1.5e-9))
    code, values = figures(capsys, path)
    assert code == 0 and values["errors"] == 0
    assert values["rate_mbps"] == pytest.approx(622, rel=1e-3)


def test_inverted_input_fails(tmp_path, capsys):
    path = tmp_path / "prbs.txt"
    prbs_record(path, invert_input=True)
    assert bit_errors.main([str(path)]) == 2


@pytest.mark.parametrize("name", ["garbled_prbs.txt", "prbs_missing_column.txt", "no_such_file.txt"])
def test_bad_input_fails(name, capsys):
    assert bit_errors.main([str(CASES / name)]) == 2


@pytest.mark.parametrize("pulses,count", [((), 0), (((100e-9, 110e-9),), 1), (((100e-9, 110e-9), (300e-9, 302e-9)), 2)])
def test_failsafe_rises_are_counted(tmp_path, capsys, pulses, count):
    path = tmp_path / "prbs.txt"
    prbs_record(path, fs=lambda when: 1.0 if any(a < when < b for a, b in pulses) else 0.0)
    code, values = figures(capsys, path, "--failsafe")
    assert code == 0
    assert values["fs_rises"] == count and values["errors"] == 0


def test_failsafe_column_missing_fails(tmp_path, capsys):
    path = tmp_path / "prbs.txt"
    prbs_record(path)
    code, _ = figures(capsys, path, "--failsafe")
    assert code == 2
