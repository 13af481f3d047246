import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).parent.parent
SCRIPT = ROOT / "layout" / "merge_fingers.py"
CASES = pathlib.Path(__file__).parent / "cases"
SCALES = {"p": 1e-12, "u": 1e-6}


def run(source, target):
    return subprocess.run([sys.executable, str(SCRIPT), str(source), str(target)],
                          capture_output=True, text=True)


def devices(path):
    found = {}
    for line in path.read_text().splitlines():
        if line.startswith("X"):
            tokens = line.split()
            params = dict(token.split("=") for token in tokens if "=" in token)
            found[tokens[0]] = {"nodes": tokens[1:5], "model": tokens[5], "params": params,
                                "line": line}
    return found


def number(text):
    return float(text[:-1]) * SCALES[text[-1]]


def device_lines(path, reverse):
    lines = path.read_text().splitlines()
    body = [line for line in lines if line.startswith("X")]
    if reverse:
        body.reverse()
    rest = iter(body)
    return "\n".join(next(rest) if line.startswith("X") else line for line in lines) + "\n"


# KNOWN ANSWER
def test_swapped_fingers_merge(tmp_path):
    target = tmp_path / "merged.spice"
    result = run(CASES / "fingers_swapped.spice", target)
    assert result.returncode == 0, result.stderr
    assert "2 transistors merged into 1" in result.stdout

    found = devices(target)
    assert list(found) == ["X1"]
    merged = found["X1"]
    assert merged["nodes"] == ["a", "g", "b", "VSS"]
    assert merged["model"] == "sg13_hv_nmos"
    params = merged["params"]
    assert params["ng"] == "2"
    assert params["l"] == "0.45u"
    assert number(params["w"]) == pytest.approx(4e-6, rel=1e-6)

    # drain on a takes the first finger's drain and the second finger's source
    assert number(params["ad"]) == pytest.approx(1.38e-12, rel=1e-6)
    assert number(params["pd"]) == pytest.approx(9.38e-6, rel=1e-6)
    assert number(params["as"]) == pytest.approx(0.68e-12, rel=1e-6)
    assert number(params["ps"]) == pytest.approx(4.68e-6, rel=1e-6)
    assert params["pre_layout"] == "0"


def test_capacitors_kept(tmp_path):
    source = CASES / "fingers_swapped.spice"
    target = tmp_path / "merged.spice"
    assert run(source, target).returncode == 0
    capacitors = [line for line in source.read_text().splitlines() if line.startswith("C")]
    kept = [line for line in target.read_text().splitlines() if line.startswith("C")]
    assert kept == capacitors and len(kept) == 2
    assert target.read_text().splitlines()[-1] == ".ends pair"


# DEVICES KEPT APART
@pytest.mark.parametrize("reverse", [False, True])
def test_different_devices_stay_apart(tmp_path, reverse):
    source = tmp_path / "apart.spice"
    source.write_text(device_lines(CASES / "fingers_apart.spice", reverse))
    target = tmp_path / "merged.spice"
    result = run(source, target)
    assert result.returncode == 0, result.stderr
    assert "8 transistors merged into 8" in result.stdout

    before = devices(source)
    after = devices(target)
    assert sorted(after) == sorted(before)
    for name, device in before.items():
        assert after[name]["line"] == device["line"]


# BAD INPUT
def test_missing_input_fails(tmp_path):
    target = tmp_path / "merged.spice"
    result = run(tmp_path / "no_such.spice", target)
    assert result.returncode != 0
    assert "cannot read" in result.stderr
    assert not target.exists()


@pytest.mark.parametrize("case,message", [
    ("netlist_truncated.spice", "no .ends"),
    ("netlist_three_nodes.spice", "four nodes"),
    ("netlist_bad_unit.spice", "'2um'"),
    ("netlist_bad_capacitor.spice", "'1,5e-15'"),
    ("netlist_no_area.spice", "no as, ps"),
    ("netlist_binary.spice", "cannot read"),
])
def test_garbled_input_fails(tmp_path, case, message):
    target = tmp_path / "merged.spice"
    result = run(CASES / case, target)
    assert result.returncode != 0
    assert message in result.stderr
    assert not target.exists()
