import pathlib

import pytest

from measure import trim
from tests.synth import write_table

CASES = pathlib.Path(__file__).parent / "cases"


def trim_record(path, law_a, law_b, vocm_a=lambda window: 1.2, vocm_b=lambda window: 1.2, sign=1,
                windows=trim.CODES):
    """Outputs step to law(window) mV in each window, positive in the first half."""
    def window_at(when):
        return min(windows - 1, max(0, int((when - trim.START) // trim.WINDOW)))

    def diff(law):
        def level(when):
            window = window_at(when)
            first_half = when < trim.START + window * trim.WINDOW + trim.WINDOW / 2
            return sign * (1 if first_half else -1) * law(window) * 1e-3
        return level

    def common(law):
        return lambda when: law(window_at(when))

    stop = trim.START + windows * trim.WINDOW
    write_table(path, {"voa": diff(law_a), "cma": common(vocm_a), "vob": diff(law_b), "cmb": common(vocm_b)},
                stop, step=1e-9)


def run_folder(folder, search_law, held=None, corner_a=None, corner_b=None, vocm_b=lambda index: 1.2):
    """A trim run's folder: the search table, the held code, and the corner's record of the held code
    and codes 0, 8 and 15, whose levels default to the search table's."""
    trim_record(folder / "trim_search.txt", search_law, search_law)
    if held is None:
        held = trim.search([search_law(code) for code in range(trim.CODES)])
    (folder / "held_code.txt").write_text(f"{held}\n")
    codes = (held, *trim.CORNER_CODES)
    corner_a = corner_a or (lambda index: search_law(codes[index]))
    settled = trim.SETTLE_WINDOWS + 1

    def unsettled(law, dirt):
        # settling windows carry a wrong level, which must not be read
        return lambda window: law(window // settled) + (0 if window % settled == trim.SETTLE_WINDOWS else dirt)

    trim_record(folder / "trim.txt", unsettled(corner_a, 37.0), unsettled(corner_b or corner_a, -23.0),
                vocm_b=unsettled(vocm_b, 0.05), windows=settled * len(codes))
    return folder


def figures(capsys, folder):
    code = trim.main(["judge", str(folder)])
    values = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        values.setdefault(name, []).append(float(value))
    return code, values


def test_linear_dac(tmp_path, capsys):
    run_folder(tmp_path, lambda code: 246 + 12.9 * code,
               corner_a=lambda window: (341.0, 246.0, 349.2, 439.5)[window],
               corner_b=lambda window: (337.5, 240.0, 344.0, 435.0)[window],
               vocm_b=lambda window: (1.19, 1.18, 1.2, 1.205)[window])
    code, values = figures(capsys, tmp_path)
    assert code == 0
    assert values["code"] == [8]
    assert values["vod_mv"] == pytest.approx([341.0, 341.0, 337.5, 337.5], abs=0.05)
    assert values["vocm_v"] == pytest.approx([1.2, 1.2, 1.19, 1.19], abs=1e-4)
    assert values["lsb_mv"] == pytest.approx([12.9, 12.9, 13.0, 13.0], abs=0.01)
    assert values["span_up_pct"][0] == pytest.approx(100 * (439.5 / 349.2 - 1), abs=0.02)
    assert values["span_down_pct"][0] == pytest.approx(100 * (1 - 246 / 349.2), abs=0.02)
    assert values["vod_code8_mv"] == pytest.approx([349.2, 349.2, 344.0, 344.0], abs=0.05)
    assert values["vocm0_v"][2] == pytest.approx(1.18, abs=1e-4)
    assert values["vocm15_v"][2] == pytest.approx(1.205, abs=1e-4)


@pytest.mark.parametrize("law,expected", [(lambda code: 199 + 10 * code, 15),
                                          (lambda code: 300 + 10 * code, 5),
                                          (lambda code: 400 + 10 * code, 0)])
def test_search_finds_last_code_under_target(tmp_path, capsys, law, expected):
    run_folder(tmp_path, law)
    code, values = figures(capsys, tmp_path)
    assert code == 0
    assert values["code"] == [expected]


def test_search_steps():
    assert trim.search([246 + 12.9 * code for code in range(16)]) == 8
    assert trim.search([500 - 12.9 * code for code in range(16)]) == 0


def test_search_and_corner_in_both_orders(tmp_path, capsys):
    low, high = (lambda code: 195 + 10 * code), (lambda code: 330 + 10 * code)
    first, second = tmp_path / "first", tmp_path / "second"
    first.mkdir()
    second.mkdir()
    run_folder(first, low, corner_a=lambda window: high((15, 0, 8, 15)[window]))
    _, values = figures(capsys, first)
    assert values["code"] == [15]
    assert values["vod_mv"][0] == pytest.approx(480.0, abs=0.05)
    assert values["vod_code8_mv"][0] == pytest.approx(410.0, abs=0.05)
    run_folder(second, high, corner_a=lambda window: low((2, 0, 8, 15)[window]))
    _, values = figures(capsys, second)
    assert values["code"] == [2]
    assert values["vod_mv"][0] == pytest.approx(215.0, abs=0.05)
    assert values["vod_code8_mv"][0] == pytest.approx(275.0, abs=0.05)


def test_held_code_must_match_the_search(tmp_path):
    run_folder(tmp_path, lambda code: 246 + 12.9 * code, held=9)
    assert trim.main(["judge", str(tmp_path)]) == 2


def test_inverted_output_fails(tmp_path):
    run_folder(tmp_path, lambda code: 300)
    trim_record(tmp_path / "trim.txt", lambda window: 300, lambda window: 300, sign=-1,
                windows=trim.corner_windows()[-1] + 1)
    assert trim.main(["judge", str(tmp_path)]) == 2


@pytest.mark.parametrize("name", ["trim_search.txt", "trim.txt", "held_code.txt"])
@pytest.mark.parametrize("damage", ["missing", "garbled"])
def test_bad_input_fails(tmp_path, name, damage):
    run_folder(tmp_path, lambda code: 300 + 4 * code)
    target = tmp_path / name
    if damage == "missing":
        target.unlink()
    else:
        target.write_text((CASES / "garbled_prbs.txt").read_text())
    assert trim.main(["judge", str(tmp_path)]) == 2


@pytest.mark.parametrize("text", ["16", "7.5", "-1", ""])
def test_code_out_of_range_fails(tmp_path, text):
    run_folder(tmp_path, lambda code: 300 + 4 * code)
    (tmp_path / "held_code.txt").write_text(text)
    assert trim.main(["judge", str(tmp_path)]) == 2


def test_stimulus_steps_every_code(tmp_path):
    path = tmp_path / "trim.inc"
    trim.main(["stimulus", str(path)])
    text = path.read_text()
    assert text.count("pwl(") == 6
    msb = text.split("vtrim3")[1].split("vdata_p")[0]
    # MSB rises once at code 8 in the table; held, it is hold3, then 0, 1 and 1, two windows each
    rise = trim.START + 8 * trim.WINDOW
    assert f"{rise - trim.EDGE_LOGIC / 2:.6g}" in msb and msb.count(": vlog}") == 1
    assert "+ 0 {hold ? hold3*vlog : 0}" in msb
    held_to_zero = trim.START + 2 * trim.WINDOW - trim.EDGE_LOGIC / 2
    assert f"+ {held_to_zero:.6g} {{hold ? hold3*vlog : 0}}" in msb
    assert msb.index("{hold ? 0 : 0}") < msb.index("{hold ? vlog : 0}")
    assert trim.corner_windows() == [1, 3, 5, 7]
    assert f".csparam trim_window={trim.WINDOW:.6g}" in text
