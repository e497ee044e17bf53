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
