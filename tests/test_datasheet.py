import csv
import json
import re
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = pathlib.Path(__file__).parent / "cases" / "datasheet"
sys.path.insert(0, str(ROOT / "doc"))
import datasheet  # noqa: E402

EXTRACTED = {"prbs", "trim", "hyst"}
HELD = {"tt_3v3_27": 7, "ss_3v0_m40": 8}
IBIAS_PIN = {"tt_3v3_27": 1.28, "ss_3v0_m40": 1.41}


def folders_of(config, row, where):
    corner, params, sample, statistic, count = datasheet.parse_where(where, ["tt_3v3_27", "ss_3v0_m40"])
    bench = config.bench_of(row)
    return bench, datasheet.run_folders(pathlib.Path("spec"), bench, (corner, params, sample, statistic, count))


def make_run(base, values=None, verdict="OPEN", curves=True):
    """A run folder as signoff leaves it, from the values files of the case."""
    values = values or {"enarep": CASES / "values_enarep.csv", "rx_core": CASES / "values_rx_core.csv"}
    for name, source in values.items():
        config = datasheet.Config(name, CASES / "signoff" / f"{name}.toml", CASES)
        spec = base / name / "spec"
        spec.mkdir(parents=True)
        shutil.copy(source, spec / "values.csv")
        (base / name / "report.json").write_text(json.dumps(
            {"verdict": verdict, "checks": {"spec": {"items": [{"name": "tpd", "status": "pass"}]}}}))
        with open(source, newline="") as handle:
            records = list(csv.reader(handle))[1:]
        for row, where, *_ in records:
            bench, folders = folders_of(config, row, where)
            for folder in folders:
                folder = base / name / folder
                folder.mkdir(parents=True, exist_ok=True)
                extracted = "* rx_core, extracted by the project\n" if bench in EXTRACTED else ""
                (folder / "cells.spice").write_text(f"* The cells of bench {bench}\n{extracted}* bias\n")
                if bench == "cmfb" and curves:
                    (folder / "curve.txt").write_text("frequency loop\n")
        if name == "enarep":
            for corner, code in HELD.items():
                log = spec / "trim" / corner / "run.log"
                log.write_text(f"ibias 1.3\nheld_code = {code}\nibias {IBIAS_PIN[corner]}\n")
    return base


def generate(tmp_path, runs, netlist="enarep.sp", template="template.md"):
    out = tmp_path / "sheet.md"
    arguments = []
    for folder, name in runs:
        arguments += ["--run", str(folder), name]
    code = datasheet.main(arguments + ["--root", str(CASES), "--template", str(CASES / template),
                                       "--netlist", str(CASES / netlist), "--out", str(out)])
    return code, out.read_text() if code == 0 else None


def table_line(text, parameter, conditions_start=""):
    for line in text.splitlines():
        cells = [cell.strip() for cell in re.split(r"(?<!\\)\|", line.strip("|"))]
        if cells and cells[0] == parameter and cells[1].startswith(conditions_start):
            return cells
    raise AssertionError(f"no line {parameter} {conditions_start}")


@pytest.fixture
def run(tmp_path):
    return make_run(tmp_path / "run")


def test_known_answer(tmp_path):
    run = make_run(tmp_path / "run", curves=False)
    curves = tmp_path / "curves"
    for corner in ("tt_3v3_27", "ss_3v0_m40"):
        (curves / "enarep" / "spec" / "cmfb" / corner).mkdir(parents=True)
        (curves / "enarep" / "spec" / "cmfb" / corner / "curve.txt").write_text("frequency loop\n")
    code, text = generate(tmp_path, [(run, "CI run of commit abc1234, 2026-12-25 12:00 UTC"), (curves, "curves")])
    assert code == 0
    assert "values of run A, CI run of commit abc1234, 2026-12-25 12:00 UTC" in text.splitlines()[2]

    # min, median at tt and max
    hysteresis = table_line(text, "Hysteresis with mismatch")
    assert hysteresis[2:6] == ["20", "32", "40", "mV"]
    assert hysteresis[6] == "15 to 45"
    assert hysteresis[7] == "extracted rx_core, other blocks schematic"
    assert hysteresis[8] == "A"
    assert hysteresis[1] == "every corner, 2 mismatch samples"

    # one line per common mode, stretch limit
    low = table_line(text, "Propagation delay, input to either output", "worst edge of PRBS7; every corner, VCM 0.2")
    high = table_line(text, "Propagation delay, input to either output", "worst edge of PRBS7; every corner, VCM 2.4")
    assert low[2:5] == ["2", "2", "3"] and high[2:5] == ["1.5", "1.5", "2.5"]
    assert low[6] == "≤ 3.5 (stretch)"

    # mean and three sigma bounds, schematic source, one-sided limit
    offset = table_line(text, "Input offset, spread")
    assert offset[2:5] == ["-21", "1", "23"]
    assert offset[1] == "tt_3v3_27, mean ± 3σ of 3 mismatch samples"
    pm_2p = table_line(text, "CMFB loop phase margin", "codes 0, 8 and 15, each data state; every corner, 2 pF")
    assert pm_2p[2:5] == ["55", "60", "60"] and pm_2p[6] == "≥ 50" and pm_2p[7] == "schematic"
    assert table_line(text, "Hysteresis, receiver core alone")[2:5] == ["31", "31", "33"]

    # corner table and inline values
    assert "| tt_3v3_27 | 352 | 7 | 340 | 1.2 | A |" in text
    assert "| ss_3v0_m40 | 347 to 348 | 8 | 330 | 1.19 to 1.21 | A |" in text
    assert "Code 8 spans 347 mV (run A) to 352 mV (run A), typical 352 mV (run A)." in text
    assert "Eye from run A, core alone from run A, curves from run B." in text
    assert "IBIAS at 1.28 to 1.41 V (run A, extracted rx_core, other blocks schematic)." in text

    # pins, conditions, optional rows, verdict
    assert "| TRIM_IN[3:0] | input |" in text and "| DONE | output |" in text and "| PD |" not in text
    assert "| Supply VDD | 3 | 3.3 | 3.3 | V |" in text
    assert "| Temperature | -40 | 27 | 27 | °C |" in text
    assert "No run holds a value yet for model_tpd, flow_setup_slow." in text
    assert "Run A ended SIGNOFF OPEN for enarep." in text
    assert "{{" not in text


def test_rows_in_either_order(tmp_path):
    reversed_values = tmp_path / "reversed.csv"
    lines = (CASES / "values_enarep.csv").read_text().splitlines()
    reversed_values.write_text("\n".join([lines[0], *reversed(lines[1:])]) + "\n")
    run = make_run(tmp_path / "run", {"enarep": reversed_values, "rx_core": CASES / "values_rx_core.csv"})
    code, text = generate(tmp_path, [(run, "reversed run")])
    assert code == 0
    assert table_line(text, "Hysteresis with mismatch")[2:5] == ["20", "32", "40"]
    assert table_line(text, "CMFB loop phase margin", "codes 0, 8 and 15, each data state; every corner, 10 pF")[2:5] == ["70", "70", "72"]
    assert "| ss_3v0_m40 | 347 to 348 | 8 | 330 | 1.19 to 1.21 | A |" in text


def test_optional_and_later_runs(tmp_path, run):
    extra = tmp_path / "extra"
    spec = extra / "enarep" / "spec"
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text("row,where,value,unit,netlist\nmodel_tpd,tt_3v3_27,4.5,%,schematic\n"
                                     "model_tpd,ss_3v0_m40,7.5,%,schematic\n")
    (spec / "model" / "tt_3v3_27").mkdir(parents=True)
    code, text = generate(tmp_path, [(run, "first"), (extra, "model run")])
    assert code == 0
    model = table_line(text, "Model against transistors, delay error")
    assert model[2:5] == ["4.5", "4.5", "7.5"] and model[7] == "model" and model[8] == "B"
    assert "No run holds a value yet for flow_setup_slow." in text

    with open(spec / "values.csv", "a") as handle:
        handle.write("flow_setup_slow,tt_3v3_27,1.25,ns,schematic\n")
    code, text = generate(tmp_path, [(run, "first"), (extra, "model and flow run")])
    assert code == 0
    flow = table_line(text, "Setup slack, slow Liberty")
    assert flow[2:5] == ["1.25", "1.25", "1.25"] and flow[6] == "≥ 0" and flow[7] == "logic layout"
    assert "No run holds a value yet" not in text
    assert "| B | model and flow run |" in text


def test_first_run_wins(tmp_path, run):
    extra = tmp_path / "extra"
    spec = extra / "enarep" / "spec"
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text("row,where,value,unit,netlist\nvod_trimmed,tt_3v3_27,399.0,mV,schematic\n")
    code, text = generate(tmp_path, [(run, "first"), (extra, "second")])
    assert code == 0
    assert table_line(text, "\\|VOD\\| after trim")[2:5] == ["330", "340", "340"]


def drop_line(path, start):
    lines = path.read_text().splitlines()
    path.write_text("\n".join(line for line in lines if not line.startswith(start)) + "\n")


@pytest.mark.parametrize("damage,message", [
    ("missing row", "row hysteresis has no value"),
    ("missing run folder", "prbs/ss_3v0_m40_vcm_2.4 is missing"),
    ("missing cells", "tt_3v3_27_sample_2 is missing or has no cells.spice"),
    ("missing trim log", "trim/ss_3v0_m40 is missing or has no run.log"),
    ("missing held code", "holds 0 held_code lines"),
    ("garbled value", "'3a2.0' is not a number"),
    ("garbled where", "cannot be read"),
    ("garbled header", "header is not"),
    ("unknown row", "row vod_mystery is not in"),
    ("unknown corner", "names no corner"),
    ("missing report", "report.json is missing"),
    ("missing values", "values.csv is missing"),
    ("mixed netlists", "disagree on their netlists"),
    ("missing corner of code 8", "vod_code8 has no value at ss_3v0_m40"),
])
def test_damaged_run_fails(tmp_path, capsys, run, damage, message):
    spec = run / "enarep" / "spec"
    values = spec / "values.csv"
    if damage == "missing row":
        drop_line(values, "hysteresis,")
    elif damage == "missing run folder":
        shutil.rmtree(spec / "prbs" / "ss_3v0_m40_vcm_2.4")
    elif damage == "missing cells":
        (spec / "hyst" / "tt_3v3_27_sample_2" / "cells.spice").unlink()
    elif damage == "missing trim log":
        (spec / "trim" / "ss_3v0_m40" / "run.log").unlink()
    elif damage == "missing held code":
        (spec / "trim" / "tt_3v3_27" / "run.log").write_text("ibias 1.3\nibias 1.28\n")
    elif damage == "garbled value":
        values.write_text(values.read_text().replace("352.0", "3a2.0"))
    elif damage == "garbled where":
        values.write_text(values.read_text().replace("tt_3v3_27 sample 1", "tt_3v3_27 sample one"))
    elif damage == "garbled header":
        values.write_text(values.read_text().replace("row,where", "row;where"))
    elif damage == "unknown row":
        values.write_text(values.read_text() + "vod_mystery,tt_3v3_27,1.0,mV,schematic\n")
    elif damage == "unknown corner":
        values.write_text(values.read_text() + "vocm,ff_3v6_85,1.2,V,schematic\n")
    elif damage == "missing report":
        (run / "rx_core" / "report.json").unlink()
    elif damage == "missing values":
        (run / "rx_core" / "spec" / "values.csv").unlink()
    elif damage == "mixed netlists":
        (spec / "hyst" / "tt_3v3_27_sample_2" / "cells.spice").write_text("* The cells of bench hyst\n* rx_core\n")
    elif damage == "missing corner of code 8":
        drop_line(values, "vod_code8,ss_3v0_m40")
    code, _ = generate(tmp_path, [(run, "damaged run")])
    assert code == 2
    assert message in capsys.readouterr().err


def test_unnamed_run_and_unknown_pin_fail(tmp_path, run):
    assert generate(tmp_path, [(run, "  ")])[0] == 2
    netlist = tmp_path / "odd.sp"
    netlist.write_text(".subckt enarep VDD VSS FOO\n.ends\n")
    code, _ = generate(tmp_path, [(run, "run")], netlist=str(netlist))
    assert code == 2


def test_bad_template_fails(tmp_path, run):
    for text in ("{{table no_such_row}}\n", "{{frobnicate}}\n", "{{max model_tpd}}\n",
                 "{{run cmfb other.txt}}\n", "{{run no_bench}}\n"):
        template = tmp_path / "bad.md"
        template.write_text(text)
        assert generate(tmp_path, [(run, "run")], template=str(template))[0] == 2


def test_command_line_exit_code(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "doc" / "datasheet.py"), "--run", str(tmp_path / "none"), "x",
                             "--root", str(CASES)], capture_output=True, text=True)
    assert result.returncode == 2
    assert "missing" in result.stderr


def make_sweep(base, biases, skip=()):
    """Code sweeps where |VOD| is (19 + code) units of 13 mV scaled with the bias, 6 mV lower at ss_3v0_m40."""
    from tests.test_trim import trim_record
    for bias, scale in biases.items():
        for corner, offset in (("tt_3v3_27", 0.0), ("ss_3v0_m40", -6.0)):
            if (corner, bias) in skip:
                continue
            folder = base / "dev" / "spec" / "trim_sweep" / f"{corner}_ibias_host_{bias}"
            folder.mkdir(parents=True)
            law = lambda code, scale=scale, offset=offset: scale * 13.0 * (19 + code) + offset
            trim_record(folder / "trim_sweep.txt", law, law, vocm_a=lambda code: 1.19 + 0.001 * code,
                        vocm_b=lambda code: 1.2)
            (folder / "cells.spice").write_text("* The cells of bench trim_sweep\n* rx_core, extracted by the project\n")
    return base


def test_bias_table(tmp_path, run):
    template = tmp_path / "bias.md"
    template.write_text("{{bias_table}}\n")
    sweep = make_sweep(tmp_path / "sweep", {"24u": 1.2, "16u": 0.8})
    code, text = generate(tmp_path, [(run, "run"), (sweep, "sweeps")], template=str(template))
    assert code == 0
    lines = text.splitlines()
    # 16 uA: code 15 reads 353.6 mV at tt, just above 350, so the search stops at 14 there
    assert lines[2] == "| 16 | 191.6 to 197.6 | 274.8 to 280.8 | 347.6 to 353.6 | 14 to 15 | 343.2 to 347.6 | 1.19 to 1.205 | extracted rx_core, other blocks schematic | B |"
    # 24 uA: code 8 reads 421.2 mV, and the search goes down to code 3
    assert lines[3] == "| 24 | 290.4 to 296.4 | 415.2 to 421.2 | 524.4 to 530.4 | 3 | 337.2 to 343.2 | 1.19 to 1.205 | extracted rx_core, other blocks schematic | B |"


def test_bias_table_missing_corner_fails(tmp_path, run, capsys):
    template = tmp_path / "bias.md"
    template.write_text("{{bias_table}}\n")
    sweep = make_sweep(tmp_path / "sweep", {"24u": 1.2, "16u": 0.8}, skip=[("ss_3v0_m40", "16u")])
    code, _ = generate(tmp_path, [(run, "run"), (sweep, "sweeps")], template=str(template))
    assert code == 2
    assert "no sweep at ss_3v0_m40 with ibias_host 16u" in capsys.readouterr().err
