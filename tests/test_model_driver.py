import math

import pytest

from model import driver

NS = 1e-9
CASES_HEADER = "ibias_ua code vod_mv vocm_v idrv_ma idd_ma irx_line_ma"


def code_table(path, unit=12.9, units=19.0, exponent=1.0, rows=None):
    lines = [CASES_HEADER]
    for bias, code in rows or [(20, 0), (20, 8), (20, 15), (15, 0), (15, 15), (25, 0), (25, 15)]:
        vod = unit * (units + code) * (bias / 20) ** exponent
        lines.append(f"{bias} {code} {vod:.4f} 1.2 {3.0 + 0.13 * code:.4f} {3.2 + 0.13 * code:.4f} 0.02")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_codes_known_answer(tmp_path):
    fit = driver.fit_codes(driver.read_codes(code_table(tmp_path / "codes.txt", exponent=0.9)))
    assert fit["vod_unit_mv"] == pytest.approx(12.9, rel=1e-4)
    assert fit["vod_units"] == pytest.approx(19.0, abs=1e-3)
    assert fit["vod_bias_exponent"] == pytest.approx(0.9, abs=1e-3)
    assert fit["vod_fit_error_mv"] < 0.01
    assert fit["idd_drv_ma"] == pytest.approx(3.0, abs=1e-4)
    assert fit["idd_drv_code_ua"] == pytest.approx(130, abs=0.1)
    assert fit["code8_idrv_ma"] == pytest.approx(3.0 + 0.13 * 8, abs=1e-4)


def test_codes_with_negative_vod_read_as_magnitudes(tmp_path):
    path = code_table(tmp_path / "codes.txt")
    path.write_text(path.read_text().replace(" 245.1000 ", " -245.1000 "))
    fit = driver.fit_codes(driver.read_codes(path))
    assert fit["vod_unit_mv"] == pytest.approx(12.9, rel=1e-4)


def test_codes_that_fall_fail(tmp_path):
    path = code_table(tmp_path / "codes.txt", units=-30.0)
    with pytest.raises(driver.FitError):
        driver.fit_codes(driver.read_codes(path))


def test_codes_without_other_bias_fail(tmp_path):
    path = code_table(tmp_path / "codes.txt", rows=[(20, 0), (20, 8), (20, 15)])
    with pytest.raises(driver.FitError):
        driver.fit_codes(driver.read_codes(path))


@pytest.mark.parametrize("text", ["", CASES_HEADER + "\n20 0 245 1.2 3.0\n", CASES_HEADER + "\n20 0 x 1.2 3 3 0\n",
                                  "ibias_ua code vod_mv\n20 0 245\n"])
def test_garbled_code_table_fails(tmp_path, text):
    path = tmp_path / "codes.txt"
    path.write_text(text)
    with pytest.raises(driver.FitError):
        driver.fit_codes(driver.read_codes(path))


def test_missing_code_table_fails(tmp_path):
    with pytest.raises(driver.FitError):
        driver.read_codes(tmp_path / "none.txt")


def driver_record(delay_rise, delay_fall, tau, level=0.35, stop=100 * NS, step=5e-12):
    """Clock at the driver input from 5 ns with a 2.5 ns bit, and a first-order output."""
    time, vin, vod = [], [], []
    edges = [5 * NS + k * 2.5 * NS for k in range(int((stop - 6 * NS) / (2.5 * NS)))]
    count = int(stop / step) + 1
    out, target, last, pending = -level, -level, 0.0, []
    edge_index = 0
    for index in range(count):
        now = index * step
        while edge_index < len(edges) and edges[edge_index] <= now:
            sense = 1 if edge_index % 2 == 0 else -1
            pending.append((edges[edge_index] + (delay_rise if sense > 0 else delay_fall), sense))
            edge_index += 1
        out = target + (out - target) * math.exp(-(now - last) / tau)
        last = now
        while pending and pending[0][0] <= now:
            switch, sense = pending.pop(0)
            out = target + (out - target) * math.exp(-(switch - now) / tau)
            target = sense * level
            out = target + (out - target) * math.exp(-(now - switch) / tau)
        high = edge_index % 2 == 1
        time.append(now)
        vin.append(3.0 if high else -3.0)
        vod.append(out)
    return {"time": time, "vin": vin, "vod": vod}


@pytest.mark.parametrize("rise,fall", [(0.3 * NS, 0.4 * NS), (0.4 * NS, 0.3 * NS)])
def test_edges_known_answer(rise, fall):
    fit = driver.fit_edges(driver_record(rise, fall, 0.5 * NS))
    assert fit["drv_tau_ns"] == pytest.approx(0.5, abs=0.01)
    assert fit["drv_delay_rise_ns"] == pytest.approx(rise / NS, abs=0.01)
    assert fit["drv_delay_fall_ns"] == pytest.approx(fall / NS, abs=0.01)


def test_edges_of_a_dead_output_fail():
    record = driver_record(0.3 * NS, 0.3 * NS, 0.5 * NS)
    record["vod"] = [0.35] * len(record["vod"])
    with pytest.raises(driver.FitError):
        driver.fit_edges(record)


def wake_record(settle_ns=40.0, pd_fall=20 * NS, stop=300 * NS, step=50e-12):
    """Sleep until pd_fall, then VOCM rising as 1.2 (1 - exp(-t / settle_ns)) and a 200 MHz clock."""
    columns = {name: [] for name in ("time", "pd", "vin", "vod", "vocm", "idd", "idrv")}
    for index in range(int(stop / step) + 1):
        now = index * step
        awake = now > pd_fall
        high = (int((now - 1 * NS) / (2.5 * NS)) % 2 == 0) if now > 1 * NS else False
        columns["time"].append(now)
        columns["pd"].append(0.0 if awake else 1.2)
        columns["vin"].append(3.0 if high else -3.0)
        level = 0.35 if awake else 0.0
        lagged = (int((now - 1.7 * NS) / (2.5 * NS)) % 2 == 0) if now > 1.7 * NS else False
        columns["vod"].append(level if lagged else -level)
        columns["vocm"].append(1.2 * (1 - math.exp(-(now - pd_fall) / (settle_ns * NS))) if awake else 0.0)
        columns["idd"].append(5e-3 if awake else 2e-8)
        columns["idrv"].append(4e-3 if awake else 1e-8)
    return columns


CODES = {"code8_idd_ma": 4.5, "code8_idrv_ma": 3.8, "code8_irx_line_ma": 0.02}


def test_wake_and_currents_known_answer():
    fit = driver.wake_and_currents(wake_record(), CODES, 2.5, 0.3, 0.05, 400e6)
    # VOCM enters 1.14 V at 40 ns ln 20 = 119.8 ns, and validity is read at bit centres 2.5 ns apart
    assert 119.8 <= fit["wake_ns"] <= 119.8 + 2.5 + 1.8
    assert fit["ipd_ua"] == pytest.approx(0.02 + 0.01 + 0.05, rel=1e-6)
    assert fit["edge_charge_pc"] == pytest.approx((0.5 + 0.2) / 0.4 + 0.3, rel=1e-6)
    assert fit["idd_fixed_ma"] == pytest.approx(4.5 - 3.8 - 0.02 + 2.5, rel=1e-9)


def test_wake_that_never_settles_fails():
    with pytest.raises(driver.FitError):
        driver.wake_and_currents(wake_record(settle_ns=400.0), CODES, 2.5, 0.3, 0.05, 400e6)
