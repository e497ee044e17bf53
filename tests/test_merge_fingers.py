import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))
import merge_fingers  # noqa: E402

import batch  # noqa: E402  (benches/ is on the path from conftest)

CASE = ROOT / "tests" / "cases" / "merge_fingers_in.spice"


def devices(text):
    rows = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("Xm"):
            rows[fields[5]] = (fields[1:5], dict(field.split("=") for field in fields[6:]))
    return rows


def test_fingers_merge_with_swapped_terminals_summed_the_right_way_round():
    rows = devices(merge_fingers.merge(CASE.read_text()))
    nets, params = rows["sg13_lv_pmos"]
    assert nets == ["d", "g", "s", "vdd"]
    assert params["ng"] == "3"
    assert float(params["w"]) == pytest.approx(3e-6)
    # X1 is written s-to-d, so its as and ps belong to the merged drain
    assert float(params["ad"]) == pytest.approx(0.6e-12)
    assert float(params["as"]) == pytest.approx(0.9e-12)
    assert float(params["pd"]) == pytest.approx(4.2e-6)
    assert float(params["ps"]) == pytest.approx(7.2e-6)
    assert rows["sg13_lv_nmos"][1]["ng"] == "1"


def test_wiring_caps_and_subcircuit_lines_are_kept_in_order():
    lines = merge_fingers.merge(CASE.read_text()).splitlines()
    assert lines[1].startswith(".subckt cell")
    assert "C0 d vss 1.5e-15" in lines
    assert lines[-1] == ".ends"


def test_two_subcircuits_are_refused():
    with pytest.raises(ValueError):
        merge_fingers.merge(CASE.read_text() * 2)


def test_a_device_line_it_cannot_read_is_refused():
    with pytest.raises(ValueError):
        merge_fingers.merge(CASE.read_text().replace("w=0.5u", "w 0.5u"))


def test_pair_device_found_by_terminals_in_either_netlist(tmp_path):
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(".subckt dl_core vdd vss ibias en band tank_p tank_n\n"
                         "xpair_n tank_n tank_p tail tail sg13_lv_pmos w=480u l=0.13u ng=96\n"
                         "xpair_p tank_p tank_n tail tail sg13_lv_pmos w=480u l=0.13u ng=96\n.ends\n")
    assert batch.pair_device(schematic) == "xpair_p"
    extracted = tmp_path / "extracted.spice"
    extracted.write_text(".subckt dl_core vdd vss ibias en band tank_p tank_n\n"
                         "Xm1 tail tank_p tank_n tail sg13_lv_pmos w=0.00048 l=0.13u ng=96\n"
                         "Xm0 tail tank_n tank_p tail sg13_lv_pmos w=0.00048 l=0.13u ng=96\n.ends\n")
    assert batch.pair_device(extracted) == "xm0"


def test_pair_device_missing_is_an_error(tmp_path):
    netlist = tmp_path / "other.spice"
    netlist.write_text(".subckt dl_tune a b\nR1 a b 1k\n.ends\n")
    with pytest.raises(ValueError):
        batch.pair_device(netlist)


@pytest.mark.parametrize("finger", ["X0 d g s vdd sg13_lv_pmos ad=0.2p pd=1.4u as=0.3p ps=2.4u w=1u",
                                    "X1 s g d vdd sg13_lv_pmos ad=0.3p pd=2.4u as=0.2p ps=1.4u w=1u"])
def test_unequal_finger_widths_are_refused_whichever_comes_first(finger):
    text = CASE.read_text()
    assert finger in text
    with pytest.raises(ValueError, match="average"):
        merge_fingers.merge(text.replace(finger, finger[:-4] + "w=1.05u"))


def test_equal_fingers_given_with_ng_merge():
    text = CASE.read_text().replace("X2 d g s vdd sg13_lv_pmos ad=0.2p pd=1.4u as=0.3p ps=2.4u w=1u",
                                    "X2 d g s vdd sg13_lv_pmos ad=0.2p pd=1.4u as=0.3p ps=2.4u w=2u ng=2")
    nets, params = devices(merge_fingers.merge(text))["sg13_lv_pmos"]
    assert params["ng"] == "4"
    assert float(params["w"]) == pytest.approx(4e-6)


@pytest.mark.parametrize("extra", ["m=2", "nf=2", "mult=2"])
def test_a_parameter_it_does_not_carry_is_refused(extra):
    text = CASE.read_text().replace("X3 d g vss vss sg13_lv_nmos", f"X3 d g vss vss sg13_lv_nmos {extra}")
    with pytest.raises(ValueError, match="drop"):
        merge_fingers.merge(text)


def test_fingers_differing_in_pre_layout_stay_apart_and_keep_it():
    text = CASE.read_text().replace("ps=1.2u w=0.5u l=0.13u pre_layout=0", "ps=1.2u w=0.5u l=0.13u pre_layout=1")
    lines = merge_fingers.merge(text).splitlines()
    assert any("sg13_lv_nmos" in line and line.endswith("pre_layout=1") for line in lines)
    assert any("sg13_lv_pmos" in line and line.endswith("pre_layout=0") for line in lines)


@pytest.mark.parametrize("old, new", [
    ("as=0.3p ps=2.4u w=1u l=0.13u pre_layout=0\nX1", "ps=2.4u w=1u l=0.13u pre_layout=0\nX1"),
    ("w=0.5u", "w=0.5x"),
    ("w=0.5u", "w="),
    ("X3 d g vss vss sg13_lv_nmos", "X3 d g vss sg13_lv_nmos"),
    ("X3 d g vss vss sg13_lv_nmos ad=0.1p", "X3 d g vss vss sg13_lv_nmos ad=0.1p\n+ m=1"),
])
def test_garbled_device_lines_are_refused(old, new):
    text = CASE.read_text()
    assert old in text
    with pytest.raises(ValueError):
        merge_fingers.merge(text.replace(old, new))


def test_the_script_stops_with_a_message(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text(CASE.read_text().replace("X3 d g vss vss sg13_lv_nmos", "X3 d g vss vss sg13_lv_nmos m=2"))
    out = tmp_path / "out.spice"
    run = subprocess.run([sys.executable, str(ROOT / "flow" / "merge_fingers.py"), str(bad), str(out)],
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "X3 has m" in run.stderr
    assert not out.exists()
    missing = subprocess.run([sys.executable, str(ROOT / "flow" / "merge_fingers.py"), str(tmp_path / "none.spice"),
                              str(out)], capture_output=True, text=True)
    assert missing.returncode != 0
    good = subprocess.run([sys.executable, str(ROOT / "flow" / "merge_fingers.py"), str(CASE), str(out)],
                          capture_output=True, text=True)
    assert good.returncode == 0
    assert "ng=3" in out.read_text()
