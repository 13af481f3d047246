import pathlib

import pytest

from measure import trim
from tests.synth import write_table

CASES = pathlib.Path(__file__).parent / "cases"


def trim_record(path, law_a, law_b, vocm_a=lambda code: 1.2, vocm_b=lambda code: 1.2, sign=1):
    """Outputs step to law(code) mV at each code, positive in the first half window."""
    def diff(law):
        def level(when):
            code = min(trim.CODES - 1, max(0, int((when - trim.START) // trim.WINDOW)))
            first_half = when < trim.START + code * trim.WINDOW + trim.WINDOW / 2
            return sign * (1 if first_half else -1) * law(code) * 1e-3
        return level

    def common(law):
        return lambda when: law(min(trim.CODES - 1, max(0, int((when - trim.START) // trim.WINDOW))))

    stop = trim.START + trim.CODES * trim.WINDOW
    write_table(path, {"voa": diff(law_a), "cma": common(vocm_a), "vob": diff(law_b), "cmb": common(vocm_b)},
                stop, step=1e-9)


def figures(capsys, *arguments):
    code = trim.main(["search" if len(arguments) == 1 else "hold", *map(str, arguments)])
    out = capsys.readouterr().out
    values = {}
    for line in out.splitlines():
        name, value = line.split(" = ")
        values.setdefault(name, []).append(float(value))
    return code, values


def test_linear_dac(tmp_path, capsys):
    path = tmp_path / "trim.txt"
    trim_record(path, lambda code: 246 + 12.9 * code, lambda code: 240 + 13 * code,
                vocm_b=lambda code: 1.19 + 0.001 * code)
    code, values = figures(capsys, path)
    assert code == 0
    assert values["code"] == [8]
    assert values["vod_mv"][:2] == pytest.approx([349.2, 349.2], abs=0.05)
    assert values["vod_mv"][2:] == pytest.approx([344.0, 344.0], abs=0.05)
    assert values["lsb_mv"] == pytest.approx([12.9, 12.9, 13.0, 13.0], abs=0.01)
    assert values["span_up_pct"][0] == pytest.approx(100 * (439.5 / 349.2 - 1), abs=0.02)
    assert values["span_down_pct"][0] == pytest.approx(100 * (1 - 246 / 349.2), abs=0.02)
    assert values["vocm0_v"][2] == pytest.approx(1.19, abs=1e-4)
    assert values["vocm15_v"][2] == pytest.approx(1.205, abs=1e-4)


@pytest.mark.parametrize("law,expected", [(lambda code: 199 + 10 * code, 15),
                                          (lambda code: 300 + 10 * code, 5),
                                          (lambda code: 400 + 10 * code, 0)])
def test_search_finds_last_code_under_target(tmp_path, capsys, law, expected):
    path = tmp_path / "trim.txt"
    trim_record(path, law, law)
    code, values = figures(capsys, path)
    assert values["code"] == [expected]


def test_search_steps():
    table = [246 + 12.9 * code for code in range(16)]
    assert trim.search(table) == 8
    assert trim.search([500 - 12.9 * code for code in range(16)]) == 0


def test_inverted_output_fails(tmp_path, capsys):
    path = tmp_path / "trim.txt"
    trim_record(path, lambda code: 300, lambda code: 300, sign=-1)
    assert trim.main(["search", str(path)]) == 2


@pytest.mark.parametrize("name", ["garbled_prbs.txt", "no_such_file.txt"])
def test_bad_input_fails(name):
    assert trim.main(["search", str(CASES / name)]) == 2


def test_stimulus_steps_every_code(tmp_path):
    path = tmp_path / "trim.inc"
    trim.main(["stimulus", str(path)])
    text = path.read_text()
    assert text.count("pwl(") == 6
    msb = text.split("vtrim3")[1].split("vdata_p")[0]
    # MSB rises once at code 8 and falls never
    rise = trim.START + 8 * trim.WINDOW
    assert f"{rise - trim.EDGE_LOGIC / 2:.6g}" in msb and msb.count("{vddl}") == 1


def test_held_code_is_read_on_the_hold_table(tmp_path, capsys):
    search_path, hold_path = tmp_path / "search.txt", tmp_path / "hold.txt"
    trim_record(search_path, lambda code: 246 + 12.9 * code, lambda code: 246 + 12.9 * code)
    trim_record(hold_path, lambda code: 0.85 * (246 + 12.9 * code), lambda code: 200 + 10 * code,
                vocm_a=lambda code: 1.15 + 0.002 * code)
    code, values = figures(capsys, search_path, hold_path)
    assert code == 0
    assert values["code"] == [8]
    assert values["vod_mv"] == pytest.approx([296.8, 296.8, 280.0, 280.0], abs=0.05)
    assert values["vocm_v"][:2] == pytest.approx([1.166, 1.166], abs=1e-4)


def test_held_tables_in_both_orders(tmp_path, capsys):
    low, high = tmp_path / "low.txt", tmp_path / "high.txt"
    trim_record(low, lambda code: 195 + 10 * code, lambda code: 195 + 10 * code)
    trim_record(high, lambda code: 330 + 10 * code, lambda code: 330 + 10 * code)
    _, values = figures(capsys, low, high)
    assert values["code"] == [15]
    assert values["vod_mv"][0] == pytest.approx(480.0, abs=0.05)
    _, values = figures(capsys, high, low)
    assert values["code"] == [2]
    assert values["vod_mv"][0] == pytest.approx(215.0, abs=0.05)


@pytest.mark.parametrize("name", ["garbled_prbs.txt", "no_such_file.txt"])
def test_held_bad_input_fails(tmp_path, name):
    good = tmp_path / "trim.txt"
    trim_record(good, lambda code: 300, lambda code: 300)
    assert trim.main(["hold", str(good), str(CASES / name)]) == 2
    assert trim.main(["hold", str(CASES / name), str(good)]) == 2
