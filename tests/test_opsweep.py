import pathlib
import shutil

import pytest

from measure import opsweep
from tests.synth import write_table

CASES = pathlib.Path(__file__).parent / "cases" / "opsweep"
STOP = 30e-9
OUTPUT_CM = 1.2


def record(folder, mode=0, state=1, vod_a=0.35, vod_b=0.35, pins=None, idd=10e-3, fs=0.0, done=0.0,
           trim=(1, 0, 0, 0), log="gmin.log", change_at=None, before=None):
    """Levels held over the record, or changed at change_at from the levels in before."""
    if pins is None:
        pins = (OUTPUT_CM + vod_a / 2, OUTPUT_CM - vod_a / 2, OUTPUT_CM + vod_b / 2, OUTPUT_CM - vod_b / 2)
    levels = dict(mode=mode, state=state, oap=pins[0], oan=pins[1], obp=pins[2], obn=pins[3], idd=idd,
                  fs=fs, done=done, trim3=trim[0], trim2=trim[1], trim1=trim[2], trim0=trim[3])
    early = dict(levels, **(before or {}))

    def column(name):
        return lambda when: early[name] if change_at is not None and when < change_at else levels[name]

    path = folder / "opsweep.txt"
    write_table(path, {name: column(name) for name in opsweep.COLUMNS}, STOP, step=100e-12)
    if log:
        shutil.copy(CASES / log, folder / "run.log")
    return path


def figures(capsys, path, *options):
    code = opsweep.main([str(path), *options])
    out = capsys.readouterr().out
    values = {name: float(value) for name, value in (line.split(" = ") for line in out.splitlines())}
    return code, values


def test_normal_state_one(tmp_path, capsys):
    code, values = figures(capsys, record(tmp_path, vod_a=0.35, vod_b=0.33))
    assert code == 0
    assert values["wrong_states"] == 0
    assert values["vod_a_mv"] == pytest.approx(350, abs=0.01)
    assert values["vod_b_mv"] == pytest.approx(330, abs=0.01)
    assert values["idd_ma"] == pytest.approx(10, abs=1e-3)


def test_normal_state_zero(tmp_path, capsys):
    code, values = figures(capsys, record(tmp_path, state=0, vod_a=-0.35, vod_b=-0.34))
    assert code == 0
    assert values["wrong_states"] == 0
    assert values["vod_b_mv"] == pytest.approx(-340, abs=0.01)


@pytest.mark.parametrize("state,vod", [(0, 0.35), (1, -0.35)])
def test_outputs_in_the_other_state(tmp_path, capsys, state, vod):
    code, values = figures(capsys, record(tmp_path, state=state, vod_a=vod, vod_b=vod))
    assert code == 0
    assert values["wrong_states"] == 2


@pytest.mark.parametrize("vod_a,vod_b", [(0.24, 0.35), (0.35, 0.24)])
def test_small_vod_on_either_output(tmp_path, capsys, vod_a, vod_b):
    code, values = figures(capsys, record(tmp_path, vod_a=vod_a, vod_b=vod_b))
    assert code == 0
    assert values["wrong_states"] == 1


@pytest.mark.parametrize("vod,wrong", [(0.251, 0), (0.249, 1)])
def test_vod_limit(tmp_path, capsys, vod, wrong):
    code, values = figures(capsys, record(tmp_path, vod_a=vod))
    assert values["wrong_states"] == wrong


@pytest.mark.parametrize("fs,wrong", [(0.05, 0), (0.5, 1), (0.98, 1)])
def test_failsafe_must_be_low_with_data(tmp_path, capsys, fs, wrong):
    code, values = figures(capsys, record(tmp_path, fs=fs))
    assert values["wrong_states"] == wrong
    assert values["failsafe"] == pytest.approx(fs)


@pytest.mark.parametrize("idd,wrong", [(10e-3, 0), (8.3e-3, 1), (13.2e-3, 1), (8.5e-3, 0), (13.0e-3, 0)])
def test_awake_supply_range(tmp_path, capsys, idd, wrong):
    code, values = figures(capsys, record(tmp_path, idd=idd))
    assert values["wrong_states"] == wrong


def test_lines_open_forced_to_state_one(tmp_path, capsys):
    code, values = figures(capsys, record(tmp_path, mode=3, state=0, fs=1.0, vod_a=0.36, vod_b=0.37))
    assert code == 0
    assert values["wrong_states"] == 0
    assert values["vod_b_mv"] == pytest.approx(370, abs=0.01)


@pytest.mark.parametrize("vod_a,vod_b,fs,wrong", [(-0.36, 0.36, 1.0, 1), (0.36, -0.36, 1.0, 1),
                                                  (0.36, 0.36, 0.0, 1), (-0.36, -0.36, 0.0, 3)])
def test_lines_open_wrong(tmp_path, capsys, vod_a, vod_b, fs, wrong):
    code, values = figures(capsys, record(tmp_path, mode=3, fs=fs, vod_a=vod_a, vod_b=vod_b))
    assert code == 0
    assert values["wrong_states"] == wrong


def test_tester_mode(tmp_path, capsys):
    code, values = figures(capsys, record(tmp_path, mode=2, state=0, vod_a=-0.35, vod_b=-0.35))
    assert code == 0
    assert values["wrong_states"] == 0
    assert values["trim_out"] == 8
    assert values["done"] == 0


@pytest.mark.parametrize("trim,done,wrong", [((0, 1, 1, 1), 0.0, 1), ((0, 0, 0, 1), 0.0, 1),
                                             ((1, 0, 0, 0), 1.0, 1), ((1, 0.5, 0, 0), 0.0, 1)])
def test_tester_mode_wrong(tmp_path, capsys, trim, done, wrong):
    code, values = figures(capsys, record(tmp_path, mode=2, trim=trim, done=done))
    assert code == 0
    assert values["wrong_states"] == wrong


def test_tester_mode_undecided_bit_gives_no_code(tmp_path, capsys):
    code, values = figures(capsys, record(tmp_path, mode=2, trim=(1, 0.5, 0, 0)))
    assert "trim_out" not in values


def test_sleep(tmp_path, capsys):
    path = record(tmp_path, mode=1, pins=(1e-3, 1e-3, 2e-3, -1e-3), idd=0.6e-6)
    code, values = figures(capsys, path)
    assert code == 0
    assert values["wrong_states"] == 0
    assert values["out_max_mv"] == pytest.approx(2, abs=1e-3)
    assert values["idd_ua"] == pytest.approx(0.6, abs=1e-4)
    assert "vod_a_mv" not in values


@pytest.mark.parametrize("pins", [(8e-3, 1e-3, 1e-3, 1e-3), (1e-3, 1e-3, 1e-3, -8e-3)])
def test_sleep_output_off_ground(tmp_path, capsys, pins):
    code, values = figures(capsys, record(tmp_path, mode=1, pins=pins, idd=0.6e-6))
    assert values["wrong_states"] == 1
    assert values["out_max_mv"] == pytest.approx(8, abs=1e-3)


@pytest.mark.parametrize("idd,fs,wrong", [(2.1e-6, 0.0, 1), (1.9e-6, 0.0, 0), (0.6e-6, 1.0, 1), (10e-3, 0.0, 1), (-0.05e-6, 0.0, 1)])
def test_sleep_current_and_failsafe(tmp_path, capsys, idd, fs, wrong):
    code, values = figures(capsys, record(tmp_path, mode=1, pins=(0, 0, 0, 0), idd=idd, fs=fs))
    assert values["wrong_states"] == wrong


def test_end_of_record_decides(tmp_path, capsys):
    path = record(tmp_path, state=1, change_at=10e-9, before=dict(oap=1.0, oan=1.4, fs=1.0))
    code, values = figures(capsys, path)
    assert values["wrong_states"] == 0


def test_late_flip_is_caught(tmp_path, capsys):
    path = record(tmp_path, state=1, vod_a=-0.35, change_at=STOP - 2e-9, before=dict(oap=1.375, oan=1.025))
    code, values = figures(capsys, path)
    assert values["wrong_states"] == 2


def test_newton_log_passes(tmp_path, capsys):
    code, values = figures(capsys, record(tmp_path, log="newton.log"))
    assert code == 0 and values["wrong_states"] == 0


def test_transient_fallback_gives_no_figure(tmp_path, capsys):
    code, values = figures(capsys, record(tmp_path, log="fallback.log"))
    assert code == 2
    assert values == {}


def test_missing_log_fails(tmp_path, capsys):
    code, values = figures(capsys, record(tmp_path, log=None))
    assert code == 2 and values == {}


def test_log_given_apart(tmp_path, capsys):
    path = record(tmp_path, log=None)
    code, values = figures(capsys, path, "--log", str(CASES / "fallback.log"))
    assert code == 2
    code, values = figures(capsys, path, "--log", str(CASES / "newton.log"))
    assert code == 0


def test_garbled_table_fails(tmp_path, capsys):
    shutil.copy(CASES / "garbled.txt", tmp_path / "opsweep.txt")
    shutil.copy(CASES / "newton.log", tmp_path / "run.log")
    code, values = figures(capsys, tmp_path / "opsweep.txt")
    assert code == 2 and values == {}


def test_missing_column_fails(tmp_path, capsys):
    path = record(tmp_path)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(" ".join(line.split()[:-1]) for line in lines) + "\n")
    assert opsweep.main([str(path)]) == 2


def test_missing_table_fails(tmp_path, capsys):
    shutil.copy(CASES / "newton.log", tmp_path / "run.log")
    assert opsweep.main([str(tmp_path / "opsweep.txt")]) == 2


@pytest.mark.parametrize("mode,state", [(4, 1), (0, 2), (0.5, 1)])
def test_unknown_mode_or_state_fails(tmp_path, capsys, mode, state):
    assert opsweep.main([str(record(tmp_path, mode=mode, state=state))]) == 2


def test_record_too_short_fails(tmp_path, capsys):
    path = tmp_path / "opsweep.txt"
    write_table(path, {name: (lambda when: 0.0) for name in opsweep.COLUMNS}, 3e-9, step=100e-12)
    shutil.copy(CASES / "newton.log", tmp_path / "run.log")
    assert opsweep.main([str(path)]) == 2
