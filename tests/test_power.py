import pytest

import power


def test_analog_current_is_the_supply_current_drawn():
    assert power.analog_current("x\nanalog -0.00912\n") == pytest.approx(9.12e-3)


def test_analog_current_fails_without_a_figure():
    with pytest.raises(ValueError):
        power.analog_current("analog\n")


def test_analog_current_fails_on_garbled_numbers():
    with pytest.raises(ValueError):
        power.analog_current("analog -9.1z\n")


def test_logic_power_reads_its_figure():
    text = "count_read = 16\nstall_end = 0\ni_logic_ma = 0.0655\np_logic_mw = 0.0786\n"
    assert power.logic_power(text) == pytest.approx(0.0786)


def test_logic_power_fails_on_a_wrong_count_or_a_stall():
    with pytest.raises(ValueError):
        power.logic_power("count_read = 15\nstall_end = 0\np_logic_mw = 0.0786\n")
    with pytest.raises(ValueError):
        power.logic_power("count_read = 16\nstall_end = 1\np_logic_mw = 0.0786\n")
    with pytest.raises(ValueError):
        power.logic_power("p_logic_mw = 0.0786\n")


def test_logic_power_fails_without_a_figure():
    with pytest.raises(ValueError):
        power.logic_power("i_logic_ma = 0.0655\n")


def test_logic_deck_takes_the_corner_header(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    deck = power.logic_deck("/run/header.spice")
    lines = deck.split("\n")
    assert lines[1] == ".include /run/header.spice"
    assert not any(line.lower().replace(" ", "").startswith(".paramvdd=") for line in lines)
    assert "$ROOT" not in deck and "$PDK_ROOT" not in deck
