import pathlib

import pytest

from measure import logic_report

CASES = pathlib.Path(__file__).parent / "cases"


def figures(capsys, bench, *resets):
    code = logic_report.main([str(bench)] + [str(path) for path in resets])
    out = capsys.readouterr().out
    if code != 0:
        return None
    return {line.split(" = ")[0]: int(line.split(" = ")[1]) for line in out.splitlines() if " = " in line}


def garbled(tmp_path, name, old, new):
    text = (CASES / name).read_text()
    assert old in text
    path = tmp_path / name
    path.write_text(text.replace(old, new))
    return path


def test_clean_run(capsys):
    assert figures(capsys, CASES / "logic_bench_pass.log", CASES / "reset_clean.log",
                   CASES / "reset_clean.log") == {"failures": 0, "unknown_outputs": 0}


def test_failures_and_failed_cases(capsys):
    code = logic_report.main([str(CASES / "logic_bench_fail.log"), str(CASES / "reset_clean.log")])
    out = capsys.readouterr().out
    assert code == 0
    assert "failures = 3" in out
    assert "failed case: search_code_3" in out and "failed case: strobed_code_5" in out


@pytest.mark.parametrize("order", [("reset_clean.log", "reset_unknown.log"), ("reset_unknown.log", "reset_clean.log")])
def test_unknown_outputs_add_over_views(capsys, order):
    result = figures(capsys, CASES / "logic_bench_pass.log", *(CASES / name for name in order))
    assert result["unknown_outputs"] == 336


def test_missing_log_fails(capsys, tmp_path):
    assert figures(capsys, CASES / "logic_bench_pass.log", tmp_path / "absent.log") is None
    assert figures(capsys, tmp_path / "absent.log", CASES / "reset_clean.log") is None


@pytest.mark.parametrize("name,old,new", [
    ("logic_bench_pass.log", "end of enarep_tb\n", ""),
    ("logic_bench_pass.log", "failures = 0", "failures = zero"),
    ("logic_bench_pass.log", "failures = 0\n", ""),
    ("logic_bench_pass.log", "failures = 0", "failures = 0\nfailures = 0"),
    ("logic_bench_pass.log", "case search_code_0: pass", "case search_code_0: FAIL"),
    ("logic_bench_fail.log", "failures = 3", "failures = 0"),
])
def test_garbled_bench_log_fails(capsys, tmp_path, name, old, new):
    assert figures(capsys, garbled(tmp_path, name, old, new), CASES / "reset_clean.log") is None


def test_bench_without_cases_fails(capsys, tmp_path):
    path = tmp_path / "empty.log"
    path.write_text("failures = 0\nend of enarep_tb\n")
    assert figures(capsys, path, CASES / "reset_clean.log") is None


@pytest.mark.parametrize("old,new", [
    ("end of reset_test\n", ""),
    ("unknown_outputs = 0", "unknown_outputs = -1"),
    ("unknown_outputs = 0\n", ""),
    ("reset test: 30259 samples", "reset test: 0 samples"),
])
def test_garbled_reset_log_fails(capsys, tmp_path, old, new):
    assert figures(capsys, CASES / "logic_bench_pass.log", garbled(tmp_path, "reset_clean.log", old, new)) is None
