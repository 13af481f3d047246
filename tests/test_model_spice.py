import pathlib

import pytest

from model import spice

CASES = pathlib.Path(__file__).parent / "cases"


def test_compose_puts_includes_after_the_title():
    text = spice.compose("Title line\nr1 a 0 1k\n.end\n", "/h.spice", "/n.spice", {"vcm": 1.2, "vid": 0.1})
    lines = text.splitlines()
    assert lines[:4] == ["Title line", ".include /h.spice", ".include /n.spice", ".param vcm=1.2 vid=0.1"]
    assert lines[4] == "r1 a 0 1k"


def test_compose_needs_a_title():
    with pytest.raises(spice.SimulationError):
        spice.compose(".include x\nr1 a 0 1k\n", "/h.spice", "/n.spice", {})


def test_figures_and_failures_from_a_log():
    log = "\n".join(["trip_up_mv = 1.6026060000e+01", "vid_up = -0.0125", "Note: gmin stepping",
                     "OSDI(debug) n.x1: WARNING: V(i1,c) is greater than vmax", "half = 2"])
    assert spice.figures(log) == {"trip_up_mv": 16.02606, "vid_up": -0.0125, "half": 2.0}
    assert spice.failures(log) == []
    assert spice.failures(log + "\nError: Transient op failed, timestep too small\n")


def runner(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=3.0\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    return spice.Runner(tmp_path / "runs", header, netlist, decks=CASES)


def test_run_reads_printed_figures(tmp_path):
    folder, printed = runner(tmp_path).run("model_deck_ok")
    assert printed["half"] == pytest.approx(1.5)
    assert printed["ratio"] == 0.5
    assert (folder / "run.log").is_file()


def test_run_fails_on_an_ngspice_error(tmp_path):
    with pytest.raises(spice.SimulationError):
        runner(tmp_path).run("model_deck_error")


def test_run_fails_on_a_missing_deck(tmp_path):
    with pytest.raises(spice.SimulationError):
        runner(tmp_path).run("no_such_deck")


def test_missing_header_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.Runner(tmp_path / "runs", tmp_path / "none.spice", tmp_path / "none.spice")
