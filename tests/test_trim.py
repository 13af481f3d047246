import pathlib

import pytest

from measure import trim
from tests.synth import write_table

CASES = pathlib.Path(__file__).parent / "cases"


SETTLING = 60e-9  # s after a window starts in which the synthetic records carry dirt


def trim_record(path, law_a, law_b, vocm_a=lambda window: 1.2, vocm_b=lambda window: 1.2, sign=1,
                windows=trim.CODES, dirt=(0.0, 0.0, 0.0)):
    """Outputs step to law(window) mV in each window, positive in data state 1. The first SETTLING
    of every window but the first is off by dirt (mV of A, mV of B, V of common mode), which a
    reading must miss."""
    def window_at(when):
        return min(windows - 1, max(0, int((when - trim.START) // trim.WINDOW)))

    def settling(when):
        window = window_at(when)
        return window > 0 and when - trim.START - window * trim.WINDOW < SETTLING

    def diff(law, error):
        def level(when):
            window = window_at(when)
            state1 = when < trim.START + window * trim.WINDOW + trim.STATE1
            wrong = error if settling(when) else 0.0
            return sign * (1 if state1 else -1) * (law(window) + wrong) * 1e-3
        return level

    def common(law):
        return lambda when: law(window_at(when)) + (dirt[2] if settling(when) else 0.0)

    stop = trim.START + windows * trim.WINDOW
    write_table(path, {"voa": diff(law_a, dirt[0]), "cma": common(vocm_a), "vob": diff(law_b, dirt[1]),
                       "cmb": common(vocm_b)},
                stop, step=1e-9)


STEP_TIME = 200e-9   # s per search step in the synthetic records
FIRST_STEP = 40e-9


def search_record(path, law, flip=(), done=True, order=(8, 4, 2, 1), step=1e-9, skew=0.0):
    """A tester-mode record: the logic tries the bits of order, keeps each as law(trial) asks (a step
    in flip decides the other way), and raises DONE after the fourth step. Output A settles 30 ns after
    each code change, from 20 mV below its level. Bit n of TRIM_OUT moves n * skew late."""
    codes, code, levels = [], 0, []
    for number, bit in enumerate(order):
        trial = code | bit
        codes.append(trial)
        keep = law(trial) <= trim.TARGET_MV
        code = trial if keep != (number in flip) else code
    ends = [FIRST_STEP + (number + 1) * STEP_TIME for number in range(4)]

    def current(when):
        for number, end in enumerate(ends):
            if when < end:
                return codes[number], (ends[number - 1] if number else 0.0)
        return code, ends[-1]

    def voa(when):
        trial, since = current(when)
        return (law(trial) - (20.0 if when - since < 30e-9 else 0.0)) * 1e-3

    def out(bit):
        return lambda when: 1.2 if current(when - bit * skew)[0] >> bit & 1 else 0.0

    columns = {"voa": voa, "cma": lambda when: 1.2, "vob": voa, "cmb": lambda when: 1.2}
    columns.update({f"out{bit}": out(bit) for bit in range(4)})
    columns["done"] = lambda when: 1.2 if done and when >= ends[-1] else 0.0
    write_table(path, columns, ends[-1] + 100e-9, step=step)
    return code


def run_folder(folder, search_law, held=None, corner_a=None, corner_b=None, vocm_b=lambda index: 1.2, flip=()):
    """A trim run's folder: the logic's search, the held code, and the corner's record of the held code
    and codes 0, 8 and 15, whose levels default to the search's."""
    found = search_record(folder / "trim_search.txt", search_law, flip=flip)
    if held is None:
        held = found
    (folder / "held_code.txt").write_text(f"{held}\n")
    codes = (held, *trim.CORNER_CODES)
    corner_a = corner_a or (lambda index: search_law(codes[index]))
    trim_record(folder / "trim.txt", corner_a, corner_b or corner_a, vocm_b=vocm_b,
                windows=len(trim.corner_windows()), dirt=(37.0, -23.0, 0.05))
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
    assert trim.search([199 + 10 * code for code in range(16)]) == 15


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


@pytest.mark.parametrize("step", [0, 3])
def test_wrong_decision_fails(tmp_path, step):
    run_folder(tmp_path, lambda code: 240 + 12.9 * code, flip=(step,))
    assert trim.main(["judge", str(tmp_path)]) == 2


def test_decision_at_the_target_goes_either_way(tmp_path, capsys):
    law = lambda code: 350.4 if code == 8 else 246 + 12.9 * code
    run_folder(tmp_path, law, flip=(0,))
    code, values = figures(capsys, tmp_path)
    assert code == 0
    assert values["code"] == [8]


def test_search_in_the_wrong_order_fails(tmp_path):
    search_record(tmp_path / "trim_search.txt", lambda code: 300, order=(1, 2, 4, 8))
    run_folder(tmp_path / ".", lambda code: 300)
    search_record(tmp_path / "trim_search.txt", lambda code: 300, order=(1, 2, 4, 8))
    assert trim.main(["judge", str(tmp_path)]) == 2


def test_bits_moving_apart_make_one_step(tmp_path):
    # 1000 to 0100 passes through 1100 while bit 3 lags bit 2
    law = lambda code: 302 + 10 * code
    search_record(tmp_path / "trim_search.txt", law, step=0.25e-9, skew=0.5e-9)
    columns = trim.read_table(tmp_path / "trim_search.txt", ["voa", "out3", "out2", "out1", "out0", "done"])
    steps, final = trim.logic_steps(columns)
    assert [trial for _, trial, _, _ in steps] == [8, 4, 6, 5]
    assert trim.check_steps(steps) == final == 4


def test_done_must_rise(tmp_path):
    run_folder(tmp_path, lambda code: 300)
    search_record(tmp_path / "trim_search.txt", lambda code: 300, done=False)
    assert trim.main(["judge", str(tmp_path)]) == 2


def test_step_levels_are_read_before_the_decision(tmp_path):
    law = lambda code: 246 + 12.9 * code
    search_record(tmp_path / "trim_search.txt", law)
    columns = trim.read_table(tmp_path / "trim_search.txt", ["voa", "out3", "out2", "out1", "out0", "done"])
    steps, final = trim.logic_steps(columns)
    assert [trial for _, trial, _, _ in steps] == [8, 12, 10, 9]
    assert [kept for _, _, _, kept in steps] == [True, False, False, False]
    assert [level for _, _, level, _ in steps] == pytest.approx([law(8), law(12), law(10), law(9)], abs=0.05)
    assert [when for when, _, _, _ in steps] == pytest.approx(
        [FIRST_STEP + n * STEP_TIME for n in (1, 2, 3, 4)], abs=1.5e-9)
    assert final == 8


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


def test_stimulus_holds_the_code_then_steps(tmp_path):
    path = tmp_path / "trim.inc"
    trim.main(["stimulus", str(path)])
    text = path.read_text()
    assert text.count("pwl(") == 6
    msb = text.split("vtrim3")[1].split("vdata_p")[0]
    # held, the MSB is hold3, then 0, 1 and 1, two windows each
    assert "+ 0 {hold3*vlog}" in msb
    held_to_zero = trim.START + trim.WINDOW - trim.EDGE_LOGIC / 2
    assert f"+ {held_to_zero:.6g} {{hold3*vlog}}" in msb
    to_eight = trim.START + 2 * trim.WINDOW + trim.EDGE_LOGIC / 2
    assert f"+ {to_eight:.6g} {{vlog}}" in msb and msb.count("{vlog}") == 1
    data = text.split("vdata_p")[1].split("vdata_n")[0]
    assert "{hold ? vcm-vid/2 : vcm+vid/2}" in data
    assert trim.corner_windows() == [0, 1, 2, 3]
    to_zero = trim.START + trim.STATE1 + trim.EDGE_DATA / 2
    assert f"+ {to_zero:.6g} {{hold ? vcm-vid/2 : vcm+vid/2}}" in data
    assert f".csparam search_stop={trim.SEARCH_STOP:.6g}" in text


def test_sweep_steps_every_code(tmp_path):
    path = tmp_path / "trim_sweep.inc"
    assert trim.main(["sweep", str(path)]) == 0
    text = path.read_text()
    msb = text.split("vtrim3")[1].split("vtrim")[0]
    rise = trim.START + 8 * trim.WINDOW
    assert f"+ {rise + trim.EDGE_LOGIC / 2:.6g} {{vlog}}" in msb and msb.count("{vlog}") == 1
    lsb = text.split("vtrim0")[1].split("vtrim1")[0]
    assert lsb.count("{vlog}") == 8 + 7
    assert f".csparam trim_stop={trim.START + trim.CODES * trim.WINDOW:.6g}" in text
