import pathlib

import pytest

from tests import bench_options

CASES = pathlib.Path(__file__).parent / "cases" / "bench_options"


def problems(name):
    path = CASES / name
    return bench_options.problems(path, path.read_text())


def test_project_decks_run_the_common_setting(capsys):
    assert bench_options.main() == 0, capsys.readouterr().out


def test_model_and_crossing_decks_are_read():
    decks = bench_options.all_decks()
    assert "benches/model/chain.sp" in decks
    assert "benches/dev/drv_predrv.sp" in decks
    assert "benches/rx_hyst.sp" in decks
    assert len(decks) == len(set(decks))


def test_common_setting_passes():
    assert problems("good.sp") == []


@pytest.mark.parametrize("name, words", [
    ("klu.sp", "options method=gear klu rshunt=1e12"),
    ("reltol.sp", "reltol=1e-4"),
    ("no_options.sp", "options missing"),
    ("nodeset.sp", ".nodeset in the deck"),
    ("control_option.sp", "solver option trtol=1 in the control block"),
    ("ideal_ibias.sp", "IBIAS of xdut on ibias, not from host_bias"),
    ("straight_cmp.sp", "logic pin 4 of xdut on host_cmp"),
])
def test_each_difference_is_named(name, words):
    found = problems(name)
    assert len(found) == 1, found
    assert words in found[0]


def test_missing_include_fails():
    with pytest.raises(FileNotFoundError):
        problems("missing_include.sp")
