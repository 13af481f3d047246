from measure.prbs import PERIOD, prbs7, pwl_points, source_lines, transitions


def test_known_start():
    # first 28 bits of PRBS7 from the all-ones seed
    assert "".join(map(str, prbs7(28))) == "1111111000000100000110000101"


def test_period_and_balance():
    bits = prbs7(3 * PERIOD)
    assert bits[:PERIOD] == bits[PERIOD:2 * PERIOD] == bits[2 * PERIOD:]
    assert sum(bits[:PERIOD]) == 64
    assert all(bits[n] == bits[n - 7] ^ bits[n - 6] for n in range(7, len(bits)))


def test_polarity_and_edges():
    bits = prbs7(PERIOD)
    p_points = pwl_points(bits, 1)
    n_points = pwl_points(bits, -1)
    assert p_points[0][1] == "{vcm+vid/2}" and n_points[0][1] == "{vcm-vid/2}"
    first = transitions(bits)[0]
    assert first == 7
    assert p_points[1] == ("{prbs_t0+7/rate-1.875e-10}", "{vcm+vid/2}")
    assert p_points[2] == ("{prbs_t0+7/rate+1.875e-10}", "{vcm-vid/2}")


def test_source_has_both_pins():
    text = "\n".join(source_lines(2))
    assert text.count("pwl(") == 2
    assert "vprbs_p prbs_p 0" in text and "vprbs_n prbs_n 0" in text


def test_bad_seed_fails():
    import pytest
    with pytest.raises(ValueError):
        prbs7(10, seed=0)


def test_pause_delays_only_later_bits():
    bits = prbs7(PERIOD)
    points = pwl_points(bits, 1, pause_after=14)
    assert points[1] == ("{prbs_t0+7/rate-1.875e-10}", "{vcm+vid/2}")
    assert points[4] == ("{prbs_t0+13/rate+1.875e-10}", "{vcm+vid/2}")
    assert points[6] == ("{prbs_t0+14/rate+t_pause+1.875e-10}", "{vcm-vid/2}")
    assert all("t_pause" in time for time, _ in points[5:])


def test_pause_outside_the_pattern_fails(tmp_path):
    import pytest
    from measure import prbs
    with pytest.raises(SystemExit):
        prbs.main([str(tmp_path / "p.inc"), "--periods", "1", "--pause-after", str(PERIOD)])
