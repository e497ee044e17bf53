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
