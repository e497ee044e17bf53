import pytest

import pnoise

NOISE_LOG = """small 2.4524E+09 -0.00586211 0.0201334 3.01042E-12
Index   frequency       inoise_spectrum
--------------------------------------------------------------------------------
0	2.2000000000e+09	1.7174083546e-11
1	2.4500000000e+09	1.7073359090e-11
2	2.7000000000e+09	1.7047838142e-11
"""


def test_leeson_known_value():
    # 2 F k T / P (f0 / 2 Q df)^2 with F 1, 300 K, 1 mW, Q 10, 2.45 GHz at 1 MHz is 1.2431e-13
    assert pnoise.leeson(2.45e9, 10, 1.0, 1e-3, 300.0) == pytest.approx(-129.055, abs=0.01)


def test_leeson_moves_the_right_way():
    base = pnoise.leeson(2.45e9, 10, 2.0, 1e-3, 300.0)
    assert pnoise.leeson(2.45e9, 20, 2.0, 1e-3, 300.0) == pytest.approx(base - 6.0206, abs=1e-3)
    assert pnoise.leeson(2.45e9, 10, 4.0, 1e-3, 300.0) == pytest.approx(base + 3.0103, abs=1e-3)
    assert pnoise.leeson(2.45e9, 10, 2.0, 2e-3, 300.0) == pytest.approx(base - 3.0103, abs=1e-3)


def test_small_signal_reads_the_log():
    f0, g_net, gm, capacitance, noise = pnoise.small_signal(NOISE_LOG)
    assert f0 == pytest.approx(2.4524e9)
    assert g_net == pytest.approx(-0.00586211)
    assert gm == pytest.approx(0.0201334)
    assert capacitance == pytest.approx(3.01042e-12)
    assert noise[1] == pytest.approx(1.7073359090e-11)


def test_small_signal_fails_without_noise():
    with pytest.raises(ValueError):
        pnoise.small_signal(NOISE_LOG.split("Index")[0])


def test_small_signal_fails_without_resonance():
    with pytest.raises(ValueError):
        pnoise.small_signal(NOISE_LOG.replace("small", "smell"))


RAW = """Title: noise
Plotname: Noise Spectral Density Curves
No. Variables: 4
No. Points: 2
Variables:
\t0\tfrequency\tfrequency
\t1\tonoise_spectrum\tvoltage-density
\t2\tonoise_n.xvco.xbuf.xrgp.nr1\tvoltage-density
\t3\tonoise_n.xvco.xbuf.xrgp.nr1_body thermal noise\tvoltage-density
Values:
 0\t2.2e9
\t5.0e-5
\t3.0e-5
\t3.0e-5
 1\t2.45e9
\t4.0e-5
\t2.0e-5
\t2.0e-5
"""


def test_poly_share_counts_device_totals_once():
    vectors = pnoise.read_raw(RAW)
    assert vectors["frequency"] == [2.2e9, 2.45e9]
    assert pnoise.poly_share(vectors, 1) == pytest.approx(0.25)
    assert pnoise.poly_share(vectors, 0) == pytest.approx(0.36)


def test_raw_without_values_fails():
    with pytest.raises(ValueError):
        pnoise.read_raw(RAW.split("Values:")[0])


@pytest.mark.parametrize("target, code", [(2.45e9, 127), (3.0e9, 17), (2.0e9, 255), (3.2e9, 0)])
def test_code_for_target(target, code):
    # 1/f^2 linear in code between 3.12 GHz at code 0 and 2.08 GHz at code 255
    assert pnoise.code_for(target, 3.12e9, 2.08e9) == code


GATE_LOG = """up_p = 2.6500000000e-01
up_n = 2.1500000000e-01
f_up = 5.2040000000e+09
down_p = 1.6500000000e-01
down_n = 1.8500000000e-01
f_down = 5.2000000000e+09
"""


def test_gate_sensitivity_shares_the_change_over_both_gates():
    # gate p moved 100 mV and gate n 30 mV for 4 MHz: 4 MHz / 130 mV
    assert pnoise.gate_sensitivity(GATE_LOG) == pytest.approx(4e6 / 0.13, rel=1e-9)


def test_gate_sensitivity_keeps_its_sign():
    swapped = GATE_LOG.replace("f_up = 5.204", "f_up = 5.196")
    assert pnoise.gate_sensitivity(swapped) == pytest.approx(-4e6 / 0.13, rel=1e-9)


@pytest.mark.parametrize("text", [
    GATE_LOG.replace("f_down = 5.2000000000e+09\n", ""),
    GATE_LOG + "f_up = 5.3e9\n",
    GATE_LOG.replace("1.8500000000e-01", "1.85.0e-01"),
    GATE_LOG.replace("2.1500000000e-01", "nan"),
    GATE_LOG.replace("up_p = 2.65", "up_p = 1.65").replace("up_n = 2.15", "up_n = 1.85"),
])
def test_gate_sensitivity_fails_on_missing_garbled_or_unmoved_gates(text):
    with pytest.raises(ValueError):
        pnoise.gate_sensitivity(text)


GATE_RAW = """Title: noise
Plotname: Noise Spectral Density Curves
No. Variables: 5
No. Points: 1
Variables:
\t0\tfrequency\tfrequency
\t1\tinoise_spectrum\tvoltage-density
\t2\tonoise_n.xvco.xtune.xrg_p.nr1\tvoltage-density
\t3\tonoise_r.xsources.rtune\tvoltage-density
\t4\tonoise_spectrum\tvoltage-density
Values:
 0\t1e6
\t1.0e-3
\t4.0e-8
\t3.0e-8
\t5.0e-8
"""


def test_split_source_removes_the_bench_source_in_power():
    rest, source = pnoise.split_source(pnoise.read_raw(GATE_RAW))
    assert rest == pytest.approx(4e-8)
    assert source == pytest.approx(3e-8)


@pytest.mark.parametrize("raw", [
    GATE_RAW.replace("onoise_r.xsources.rtune", "onoise_r.xsources.rother"),
    GATE_RAW.replace("\t5.0e-8", "\t2.0e-8"),
    GATE_RAW.replace("\t4\tonoise_spectrum", "\t4\tonoise_total"),
])
def test_split_source_fails_without_its_source_or_total(raw):
    with pytest.raises(ValueError):
        pnoise.split_source(pnoise.read_raw(raw))


def test_fm_term_known_value():
    # 100 MHz/V and 10 nV/rtHz at 1 MHz: (1 Hz/rtHz)^2 / (2 * 1e12) is -123.01 dBc/Hz
    assert pnoise.fm_term(100e6, 10e-9) == pytest.approx(-123.0103, abs=1e-3)
    # twice the sensitivity or the noise is 6 dB more, twice the offset 6 dB less
    assert pnoise.fm_term(200e6, 10e-9) == pytest.approx(-116.9897, abs=1e-3)
    assert pnoise.fm_term(100e6, 20e-9) == pytest.approx(-116.9897, abs=1e-3)
    assert pnoise.fm_term(100e6, 10e-9, 2e6) == pytest.approx(-129.0309, abs=1e-3)
    # the sign of the sensitivity does not matter
    assert pnoise.fm_term(-100e6, 10e-9) == pytest.approx(-123.0103, abs=1e-3)


def test_fm_term_fails_without_noise():
    with pytest.raises(ValueError):
        pnoise.fm_term(100e6, 0.0)


def test_power_sum_of_equal_and_unequal_terms():
    assert pnoise.power_sum(-120, -120) == pytest.approx(-116.9897, abs=1e-3)
    assert pnoise.power_sum(-110, -120) == pytest.approx(-109.5861, abs=1e-3)
    assert pnoise.power_sum(-120, -110) == pytest.approx(-109.5861, abs=1e-3)


@pytest.mark.parametrize("target, code", [(5.2e9, 56), (5.9e9, 0), (4.4e9, 127)])
def test_code_for_target_in_the_high_band(target, code):
    # 1/f^2 linear in code between 5.87 GHz at code 0 and 4.61 GHz at code 127
    assert pnoise.code_for(target, 5.87e9, 4.61e9, 127) == code
