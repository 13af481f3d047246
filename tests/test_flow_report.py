import pathlib
import shutil

import pytest

from measure import flow_report

CASE = pathlib.Path(__file__).parent / "cases" / "flow_run"
ROUTE = "logs/ihp-sg13g2/enarep_ctrl/base/5_2_route.json"
DRC = "reports/ihp-sg13g2/enarep_ctrl/base/6_drc.lyrdb"


@pytest.fixture
def work(tmp_path):
    copy = tmp_path / "run"
    shutil.copytree(CASE, copy)
    return copy


def figures(capsys, work):
    code = flow_report.main([str(work)])
    out = capsys.readouterr().out
    if code != 0:
        return None
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines() if " = " in line}


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def test_known_figures(capsys, work):
    assert figures(capsys, work) == {
        "drc_violations": 3,
        "gds_drc_violations": 3,
        "antenna_violations": 2,
        "setup_slack_slow_ns": 11.1111,
        "hold_slack_slow_ns": 0.274,
        "setup_slack_fast_ns": 11.6289,
        "hold_slack_fast_ns": -0.1154,
    }


def test_density_rules_are_named_not_counted(capsys, work):
    flow_report.main([str(work)])
    assert "left to the chip's fill: M1.j/k" in capsys.readouterr().out


@pytest.mark.parametrize("slow,fast,route", [(2, 0, 1), (0, 2, 1), (0, 1, 2)])
def test_antenna_takes_the_worst(capsys, work, slow, fast, route):
    edit(work / "sta_slow.log", "antenna_violations = 2", f"antenna_violations = {slow}")
    edit(work / "sta_fast.log", "antenna_violations = 0", f"antenna_violations = {fast}")
    edit(work / ROUTE, '"detailedroute__antenna__violating__nets": 1', f'"detailedroute__antenna__violating__nets": {route}')
    assert figures(capsys, work)["antenna_violations"] == 2


def test_final_route_count_not_an_iteration(capsys, work):
    edit(work / ROUTE, '"detailedroute__route__drc_errors": 3', '"detailedroute__route__drc_errors": 0')
    assert figures(capsys, work)["drc_violations"] == 0


@pytest.mark.parametrize("name", ["sta_slow.log", "sta_fast.log", ROUTE, DRC])
def test_missing_file_fails(capsys, work, name):
    (work / name).unlink()
    assert figures(capsys, work) is None


@pytest.mark.parametrize("old,new", [
    ("hold_slack_ns = 0.2740", "hold_slack_ns = 0.27.40"),
    ("hold_slack_ns = 0.2740", "hold_slack_ns = inf"),
    ("setup_slack_ns = 11.1111", "setup_slack_ns = 1.0000000433293989e+39"),
    ("setup_slack_ns = 11.1111\n", ""),
    ("antenna_violations = 2", "antenna_violations = 2\nantenna_violations = 0"),
    ("antenna_violations = 2", "antenna_violations = 1.5"),
])
def test_garbled_timing_fails(capsys, work, old, new):
    edit(work / "sta_slow.log", old, new)
    assert figures(capsys, work) is None


@pytest.mark.parametrize("old,new", [
    ('"detailedroute__route__drc_errors": 3,', ""),
    ('"detailedroute__route__drc_errors": 3', '"detailedroute__route__drc_errors": -1'),
    ("{", ""),
])
def test_garbled_route_metrics_fail(capsys, work, old, new):
    edit(work / ROUTE, old, new)
    assert figures(capsys, work) is None


@pytest.mark.parametrize("old,new", [
    ("</report-database>", ""),
    ("<multiplicity>2</multiplicity>", "<multiplicity>two</multiplicity>"),
    ("<category>'M2.b'</category>\n   <cell>enarep_ctrl</cell>\n   <multiplicity>1", "<cell>enarep_ctrl</cell>\n   <multiplicity>1"),
])
def test_garbled_drc_database_fails(capsys, work, old, new):
    edit(work / DRC, old, new)
    assert figures(capsys, work) is None
