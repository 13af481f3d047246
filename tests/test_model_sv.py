import math
import shutil
import subprocess

import pytest

from measure.waveform import read_table, value_at
from model import delay, simulate

NS = 1e-9


def parameters(**changes):
    values = {
        "vcm_points": 2,
        "drv_delay_rise_ns": 0.3, "drv_delay_fall_ns": 0.3, "drv_tau_ns": 0.5,
        "vod_unit_mv": 12.9, "vod_units": 19.0, "vod_bias_exponent": 1.0, "vocm_v": 1.2,
        "wake_ns": 100.0, "idd_fixed_ma": 2.0, "idd_drv_ma": 3.0, "idd_drv_code_ua": 130.0,
        "edge_charge_pc": 3.0, "ipd_ua": 0.05,
        "fs_pullup_kohm": 180.0, "fs_drop_v": 0.4, "fs_hyst_mv": 40.0, "fs_detect_ns": 30.0,
        "fs_release_ns": 10.0, "fs_force_ns": 2.0, "fs_unforce_ns": 0.5, "fs_idd_ua": 20.0,
    }
    for index, vcm in ((1, 0.2), (2, 2.4)):
        values.update({f"rx_vcm_v_{index}": vcm, f"rx_trip_up_mv_{index}": 10.0, f"rx_trip_down_mv_{index}": -10.0,
                       f"rx_delay_rise_ns_{index}": 1.0, f"rx_delay_fall_ns_{index}": 1.2,
                       f"rx_area_rise_mvns_{index}": 0.0, f"rx_area_fall_mvns_{index}": 0.0})
    values.update(changes)
    return values


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus (iverilog and vvp) is not on PATH")
    return simulate.compile_model(tmp_path_factory.mktemp("icarus"))


def run(binary, folder, values, points, stop_ns, **options):
    simulate.write_parameters(folder / "params.txt", values, ["test parameters"])
    simulate.write_stimulus(folder / "stimulus.txt", points)
    simulate.run_model(binary, folder / "params.txt", folder / "stimulus.txt", folder / "out.txt", stop_ns, **options)
    return read_table(folder / "out.txt", ["vin", "voa", "vob", "idd", "vcma"])


def steps(vcm, vid, edges, rise_ns=0.001):
    """Pin voltages that start low and toggle at each edge time (ns) within rise_ns."""
    points, level = [(0.0, vcm - vid / 2, vcm + vid / 2)], -1
    for when in edges:
        points.append((when, vcm + level * vid / 2, vcm - level * vid / 2))
        level = -level
        points.append((when + rise_ns, vcm + level * vid / 2, vcm - level * vid / 2))
    return points


def test_vod_follows_code_and_bias(binary, tmp_path):
    table = run(binary, tmp_path, parameters(), steps(1.2, 0.1, [5.0]), 20, code=8)
    assert table["voa"][-1] == pytest.approx(0.0129 * 27, abs=1e-4)
    assert table["vob"][-1] == pytest.approx(0.0129 * 27, abs=1e-4)
    assert table["vcma"][-1] == pytest.approx(1.2, abs=1e-6)
    table = run(binary, tmp_path, parameters(vod_bias_exponent=0.5), steps(1.2, 0.1, []), 20, code=0, ibias=25e-6)
    assert table["voa"][-1] == pytest.approx(-0.0129 * 19 * math.sqrt(1.25), abs=1e-4)


@pytest.mark.parametrize("rise,fall", [(1.0, 1.2), (1.2, 1.0)])
def test_delay_of_each_edge(binary, tmp_path, rise, fall):
    values = parameters(**{f"rx_delay_{edge}_ns_{k}": value for k in (1, 2)
                           for edge, value in (("rise", rise), ("fall", fall))})
    table = run(binary, tmp_path, values, steps(1.2, 0.1, [10.0, 20.0, 30.0, 40.0]), 50)
    edges = delay.edge_delays(table)
    lag = 0.5 * math.log(2)
    for name in delay.OUTPUTS:
        for _, sense, measured in edges[name]:
            expected = (rise if sense > 0 else fall) + 0.3 + lag
            assert measured / NS == pytest.approx(expected, abs=0.012)


def test_overdrive_area_delays_small_inputs(binary, tmp_path):
    values = parameters(**{f"rx_area_{edge}_mvns_{k}": 40.0 for k in (1, 2) for edge in ("rise", "fall")})
    small = delay.edge_delays(run(binary, tmp_path, values, steps(1.2, 0.1, [10.0, 20.0]), 30))
    large = delay.edge_delays(run(binary, tmp_path, values, steps(1.2, 0.2, [10.0, 20.0]), 30))
    # 40 mV ns at 90 and 190 mV of overdrive
    gap = small["voa"][0][2] - large["voa"][0][2]
    assert gap / NS == pytest.approx(40 / 90 - 40 / 190, abs=0.012)


def test_trip_points_and_common_mode(binary, tmp_path):
    values = parameters(rx_trip_up_mv_1=20.0, rx_trip_down_mv_1=-5.0, rx_trip_up_mv_2=40.0, rx_trip_down_mv_2=-25.0)
    # VID ramps -60 to +60 mV over 120 ns and back at 1.3 V, halfway between the points
    points = [(0.0, 1.27, 1.33), (10.0, 1.27, 1.33), (130.0, 1.33, 1.27), (250.0, 1.27, 1.33)]
    table = run(binary, tmp_path, values, points, 260)
    edges = delay.edge_delays(table)["voa"]
    assert [sense for _, sense, _ in edges] == [1, -1]
    time = table["time"]
    up = value_at(time, table["vin"], edges[0][0] + edges[0][2] - (1.0 + 0.3 + 0.5 * math.log(2)) * NS)
    down = value_at(time, table["vin"], edges[1][0] + edges[1][2] - (1.2 + 0.3 + 0.5 * math.log(2)) * NS)
    assert 1e3 * up == pytest.approx(30.0, abs=0.2)
    assert 1e3 * down == pytest.approx(-15.0, abs=0.2)


def test_wake_after_sleep(binary, tmp_path):
    table = run(binary, tmp_path, parameters(), steps(1.2, 0.1, [5.0]), 300, sleep_until_ns=50.0)
    time = table["time"]
    assert value_at(time, table["vcma"], 40 * NS) == pytest.approx(0.0, abs=1e-6)
    assert value_at(time, table["idd"], 40 * NS) == pytest.approx(0.05e-6, rel=1e-6)
    valid = next(t for t, cm in zip(time, table["vcma"]) if cm >= 1.14)
    assert valid / NS == pytest.approx(150.0, abs=0.05)


def test_supply_current(binary, tmp_path):
    table = run(binary, tmp_path, parameters(), steps(1.2, 0.1, []), 40, code=8)
    # the fail-safe's 20 uA and both pull-ups from 3.3 V at 1.15 and 1.25 V
    assert table["idd"][-1] == pytest.approx(1e-3 * (2.0 + 2 * (3.0 + 0.13 * 8)) + 20e-6 + (2.15 + 2.05) / 180e3,
                                             rel=1e-6)
    toggling = run(binary, tmp_path, parameters(), steps(1.2, 0.1, [2.5 * k for k in range(1, 400)]), 1000)
    time = toggling["time"]
    mean = sum(toggling["idd"][k] for k in range(len(time)) if 200 * NS <= time[k] < 900 * NS)
    mean /= sum(1 for t in time if 200 * NS <= t < 900 * NS)
    # one edge every 2.5 ns at 3 pC each adds 1.2 mA
    assert mean == pytest.approx(1e-3 * (2.0 + 2 * (3.0 + 0.13 * 8) + 1.2) + 20e-6 + 4.2 / 180e3, rel=0.01)


def test_missing_parameter_fails(tmp_path):
    values = parameters()
    del values["wake_ns"]
    with pytest.raises(simulate.ModelError):
        simulate.write_parameters(tmp_path / "params.txt", values, [])


def test_model_refuses_short_file(binary, tmp_path):
    simulate.write_parameters(tmp_path / "params.txt", parameters(), [])
    lines = (tmp_path / "params.txt").read_text().splitlines()
    (tmp_path / "params.txt").write_text("\n".join(line for line in lines if not line.startswith("ipd_ua")) + "\n")
    simulate.write_stimulus(tmp_path / "stimulus.txt", steps(1.2, 0.1, []))
    with pytest.raises(simulate.ModelError):
        simulate.run_model(binary, tmp_path / "params.txt", tmp_path / "stimulus.txt", tmp_path / "out.txt", 10)


def test_model_refuses_unknown_name(binary, tmp_path):
    simulate.write_parameters(tmp_path / "params.txt", parameters(), [])
    with open(tmp_path / "params.txt", "a") as handle:
        handle.write("vod_gain = 2\n")
    simulate.write_stimulus(tmp_path / "stimulus.txt", steps(1.2, 0.1, []))
    with pytest.raises(simulate.ModelError):
        simulate.run_model(binary, tmp_path / "params.txt", tmp_path / "stimulus.txt", tmp_path / "out.txt", 10)


def test_parameter_file_round_trip_and_garbled_line(tmp_path):
    simulate.write_parameters(tmp_path / "params.txt", parameters(), ["a comment"])
    read = simulate.read_parameters(tmp_path / "params.txt")
    assert read["vod_units"] == 19.0 and read["vcm_points"] == 2
    with open(tmp_path / "params.txt", "a") as handle:
        handle.write("wake_ns 100\n")
    with pytest.raises(simulate.ModelError):
        simulate.read_parameters(tmp_path / "params.txt")


def test_wrapper_follows_the_fixed_ports(tmp_path):
    cases = simulate.ROOT / "tests" / "cases"
    simulate.write_parameters(tmp_path / "params.txt", parameters(), [])
    binary = tmp_path / "wrapper.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-s", "enarep_wrapper_tb", "-o", str(binary),
                            str(simulate.ROOT / "model" / "enarep.sv"), str(cases / "enarep_ctrl_stub.sv"),
                            str(cases / "enarep_wrapper_tb.sv")], capture_output=True, text=True)
    assert built.returncode == 0, built.stderr
    ran = subprocess.run(["vvp", "-n", str(binary), f"+enarep_params={tmp_path / 'params.txt'}"],
                         capture_output=True, text=True)
    assert ran.returncode == 0, ran.stdout + ran.stderr
    printed = dict(line.split(" = ") for line in ran.stdout.splitlines() if " = " in line)
    assert float(printed["vod_a"]) == pytest.approx(0.0129 * 27, abs=1e-4)
    assert float(printed["vod_b"]) == pytest.approx(0.0129 * 27, abs=1e-4)
    assert printed["trim_out"] == "8"
    assert float(printed["idd_sleep"]) == pytest.approx(0.05e-6, rel=1e-3)


def fail_safe_run(binary, folder, points, stop_ns, **options):
    simulate.write_parameters(folder / "params.txt", parameters(), ["test parameters"])
    simulate.write_stimulus(folder / "stimulus.txt", points)
    simulate.run_model(binary, folder / "params.txt", folder / "stimulus.txt", folder / "out.txt", stop_ns, **options)
    return read_table(folder / "out.txt", ["vin", "voa", "vcmi", "line", "fs"])


def edge_times(table, name, level):
    time, values = table["time"], table[name]
    return [(time[k], 1 if values[k] > values[k - 1] else -1) for k in range(1, len(time))
            if (values[k - 1] - level) * (values[k] - level) < 0]


def test_open_lines_pull_up_detect_and_release(binary, tmp_path):
    # data 0 at 0.2 V, 200 mV at the source; lines open from 50 to 400 ns, 0.5 pF per pin
    points = [(0.0, 0.1, 0.3), (500.0, 0.1, 0.3)]
    table = fail_safe_run(binary, tmp_path, points, 480, vdd=3.3, lines=(50.0, 400.0), cpin_pf=0.5, print_ns=0.005)
    time = table["time"]
    tau = 180e3 * 0.5e-12
    assert value_at(time, table["vin"], 40 * NS) == pytest.approx(-0.1, abs=1e-3)
    assert value_at(time, table["vcmi"], 50 * NS + tau) == pytest.approx(3.3 - 3.1 / math.e, abs=3e-3)
    trip = 50 * NS + tau * math.log(3.1 / 0.4)
    lag = 0.5 * math.log(2) * NS
    assert [sense for _, sense in edge_times(table, "fs", 0.5)] == [1, -1]
    rise, fall = (when for when, _ in edge_times(table, "fs", 0.5))
    assert rise == pytest.approx(trip + 30 * NS, abs=0.1 * NS)
    assert fall == pytest.approx(400 * NS + 10 * NS, abs=0.05 * NS)
    outputs = edge_times(table, "voa", 0.0)
    assert [sense for _, sense in outputs] == [1, -1]
    assert outputs[0][0] == pytest.approx(rise + 2 * NS + lag, abs=0.05 * NS)
    assert outputs[1][0] == pytest.approx(fall + 0.5 * NS + lag, abs=0.05 * NS)


def test_no_pull_up_and_no_failsafe_in_sleep(binary, tmp_path):
    points = [(0.0, 0.1, 0.3), (700.0, 0.1, 0.3)]
    table = fail_safe_run(binary, tmp_path, points, 600, vdd=3.3, lines=(10.0, 1000.0), cpin_pf=0.5,
                          sleep_until_ns=300.0)
    time = table["time"]
    assert value_at(time, table["vcmi"], 290 * NS) == pytest.approx(0.2, abs=1e-6)
    assert max(table["fs"][k] for k in range(len(time)) if time[k] < 300 * NS) == 0
    rise = edge_times(table, "fs", 0.5)[0][0]
    assert rise == pytest.approx(300 * NS + 90 * NS * math.log(3.1 / 0.4) + 30 * NS, abs=0.1 * NS)


@pytest.mark.parametrize("ibias,rise_v", [(20e-6, 2.9), (25e-6, 2.8)])
def test_threshold_and_hysteresis_on_a_ramp(binary, tmp_path, ibias, rise_v):
    # common mode 2.7 to 3.0 V and back at 1 mV/ns, pins equal
    points = [(0.0, 2.7, 2.7), (300.0, 3.0, 3.0), (600.0, 2.7, 2.7)]
    table = fail_safe_run(binary, tmp_path, points, 600, vdd=3.3, ibias=ibias)
    edges = edge_times(table, "fs", 0.5)
    assert [sense for _, sense in edges] == [1, -1]
    crossed_up = 1e-9 * (rise_v - 2.7) / 1e-3
    crossed_down = 300e-9 + 1e-9 * (3.0 - rise_v + 0.04) / 1e-3
    assert edges[0][0] == pytest.approx(crossed_up + 30 * NS, abs=0.1 * NS)
    assert edges[1][0] == pytest.approx(crossed_down + 10 * NS, abs=0.1 * NS)


def test_model_refuses_force_before_crossing(binary, tmp_path):
    simulate.write_parameters(tmp_path / "params.txt", parameters(fs_force_ns=-40.0), [])
    simulate.write_stimulus(tmp_path / "stimulus.txt", steps(1.2, 0.1, []))
    with pytest.raises(simulate.ModelError):
        simulate.run_model(binary, tmp_path / "params.txt", tmp_path / "stimulus.txt", tmp_path / "out.txt", 10)
