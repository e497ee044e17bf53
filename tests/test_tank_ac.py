import pytest

import tank_ac


def rows_text(rows):
    return "\n".join(f"row {code} {f0:.6e} {g:.6e} {gm:.6e}" for code, f0, g, gm in rows)


def test_margin_known_value():
    # tank 10 mS, pair 30 mS: the pair cancels 15 mS
    assert tank_ac.margin(5e9, -5e-3, 30e-3) == pytest.approx(1.5, rel=1e-9)


def test_margin_refuses_a_negative_tank():
    with pytest.raises(ValueError):
        tank_ac.margin(5e9, -20e-3, 30e-3)


def test_parse_keeps_code_order():
    text = rows_text([(1, 4.9e9, -1e-3, 0.02), (0, 5.0e9, -2e-3, 0.02)])
    rows = tank_ac.parse(text, [0, 1])
    assert [row[0] for row in rows] == [0, 1]
    assert rows[0][1] == pytest.approx(5.0e9)
    assert rows[1][2] == pytest.approx(-1e-3)


def test_parse_fails_on_a_missing_code():
    with pytest.raises(ValueError):
        tank_ac.parse(rows_text([(0, 5.0e9, -2e-3, 0.02)]), [0, 1])


def test_parse_fails_on_a_failed_measure():
    text = rows_text([(0, 5.0e9, -2e-3, 0.02)]) + "\n meas ac f0 when yi=0 cross=1 failed!\n"
    with pytest.raises(ValueError):
        tank_ac.parse(text, [0])


def test_parse_fails_on_garbled_numbers():
    with pytest.raises(ValueError):
        tank_ac.parse("row 0 5.0e9 nonsense 0.02\n", [0])


@pytest.mark.parametrize("frequencies, worst", [
    ([5.0e9, 4.9e9, 4.7e9, 4.65e9], (4.2553, 1)),
    ([5.0e9, 4.8e9, 4.75e9, 4.74e9], (4.1667, 0)),
    ([5.0e9, 4.99e9, 4.95e9, 4.75e9], (4.2105, 2)),
])
def test_largest_step_in_any_place(frequencies, worst):
    rows = [(code, f0, 0.0, 0.0) for code, f0 in enumerate(frequencies)]
    step, code = tank_ac.largest_step(rows)
    assert step == pytest.approx(worst[0], abs=1e-3)
    assert code == worst[1]


def test_largest_step_refuses_a_rising_frequency():
    rows = [(0, 5.0e9, 0, 0), (1, 5.1e9, 0, 0)]
    with pytest.raises(ValueError):
        tank_ac.largest_step(rows)


def test_parse_reads_vtune_points():
    text = "row 0 5.0e9 -1e-3 0.02\nrow 0.45 4.9e9 -1e-3 0.02\nrow 1 4.8e9 -1e-3 0.02\n"
    rows = tank_ac.parse(text, [0.0, 0.45, 1.0])
    assert [row[0] for row in rows] == [0.0, 0.45, 1.0]
    assert rows[1][1] == pytest.approx(4.9e9)


@pytest.mark.parametrize("frequencies, worst", [
    ([5.00e9, 4.99e9, 4.98e9], (-0.2, 0.0)),
    ([5.00e9, 5.01e9, 4.98e9], (0.2, 0.0)),
    ([5.00e9, 4.99e9, 4.995e9], (0.1002, 0.5)),
])
def test_largest_rise_in_any_place(frequencies, worst):
    rows = [(share, f0, 0.0, 0.0) for share, f0 in zip((0.0, 0.5, 1.0), frequencies)]
    rise, share = tank_ac.largest_rise(rows)
    assert rise == pytest.approx(worst[0], abs=1e-3)
    assert share == worst[1]


def test_largest_rise_needs_rising_vtune_points():
    with pytest.raises(ValueError):
        tank_ac.largest_rise([(0.5, 5.0e9, 0, 0), (0.0, 5.1e9, 0, 0)])
    with pytest.raises(ValueError):
        tank_ac.largest_rise([(0.5, 5.0e9, 0, 0)])


def test_kvco_sign_and_scale():
    # 10 MHz down over 0.1 vdd at vdd 1.2 V is -83.3 MHz/V, centred at 0.45
    rows = [(0.4, 5.01e9, 0, 0), (0.5, 5.00e9, 0, 0)]
    (centre, slope), = tank_ac.kvco(rows, 1.2)
    assert centre == pytest.approx(0.45)
    assert slope == pytest.approx(-83.333, rel=1e-4)


def test_resonance_interpolates_the_rising_crossing():
    assert tank_ac.resonance([1e9, 2e9, 3e9], [-3.0, -1.0, 1.0]) == pytest.approx(2.5e9)


def test_resonance_fails_without_a_crossing():
    with pytest.raises(ValueError):
        tank_ac.resonance([1e9, 2e9], [1.0, 2.0])


def test_code_resonances_add_each_set_bit():
    # susceptance 2 pi f C - 1 / (2 pi f L) on a fine grid; bits add 1 and 2 pF to 1 pF
    import math
    frequencies = [1e9 + index * 1.5e6 for index in range(4001)]

    def susceptance(capacitance):
        return [2 * math.pi * f * capacitance - 1 / (2 * math.pi * f * 1e-9) for f in frequencies]

    rows = tank_ac.code_resonances(frequencies, susceptance(1e-12), [susceptance(2e-12), susceptance(3e-12)], 3)
    expected = [1 / (2 * math.pi * math.sqrt(1e-9 * c)) for c in (1e-12, 2e-12, 3e-12, 4e-12)]
    assert [row[0] for row in rows] == [0, 1, 2, 3]
    for row, f0 in zip(rows, expected):
        assert row[1] == pytest.approx(f0, rel=1e-5)


def test_read_spectrum_refuses_a_garbled_line():
    with pytest.raises(ValueError):
        tank_ac.read_spectrum(" 1e9 0.1\n 2e9 0.1 0.2\n")
    with pytest.raises(ValueError):
        tank_ac.read_spectrum("frequency yr yi\n 2e9 0.1 0.2\n")
    freqs, real, imag = tank_ac.read_spectrum(" 1e9 0.1 -0.2\n 2e9 0.1 0.2\n")
    assert freqs == [1e9, 2e9] and imag == [-0.2, 0.2]
