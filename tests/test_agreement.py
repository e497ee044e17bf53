import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import pytest

import agreement

PRINTED = """t_first = 2.2e-08
f_low_top_ghz = 2.8036
f_low_bottom_ghz = 1.9926
f_high_top_ghz = 5.8891
f_high_bottom_ghz = 4.4785
"""


def test_tuning_body_drops_title_and_end_and_resolves_includes(tmp_path):
    deck = "title line\n.param band=0\n.include ../spice/dl_vco.spice\n.control\nrun\n.endc\n.end\n"
    body = agreement.tuning_body(deck, tmp_path / "benches")
    assert body == f".param band=0\n.include {tmp_path / 'spice' / 'dl_vco.spice'}\n.control\nrun\n.endc"


def test_tuning_body_needs_a_control_block():
    with pytest.raises(ValueError):
        agreement.tuning_body("title\n.param band=0\n.end\n")


def test_tuning_body_of_the_tuning_deck_names_files_that_exist():
    body = agreement.tuning_body(agreement.TUNING.read_text())
    includes = [line.split()[1] for line in body.splitlines() if line.lower().startswith(".include")]
    assert "dl_vco_sources" in body and includes
    assert all(Path(path).is_absolute() and Path(path).is_file() for path in includes)


def test_parse_transistors_by_band_and_code():
    found = agreement.parse_transistors(PRINTED)
    assert found[(0, 255)] == pytest.approx(1.9926e9)
    assert found[(1, 0)] == pytest.approx(5.8891e9)


@pytest.mark.parametrize("text", [
    PRINTED.replace("f_high_top_ghz = 5.8891\n", ""),
    PRINTED + "f_low_top_ghz = 2.81\n",
    PRINTED.replace("4.4785", "nan"),
    PRINTED.replace("4.4785", "4.4.7"),
])
def test_parse_transistors_fails_on_missing_or_garbled_values(text):
    with pytest.raises(ValueError):
        agreement.parse_transistors(text)


def test_worst_difference_in_either_order():
    transistors = {(0, 0): 2.80e9, (0, 255): 2.00e9, (1, 0): 5.90e9, (1, 127): 4.50e9}
    model = {(0, 0): 2.81e9, (0, 255): 1.97e9, (1, 0): 5.93e9, (1, 127): 4.51e9}
    difference, key = agreement.worst_difference(model, transistors)
    assert difference == pytest.approx(1.5, rel=1e-9)
    assert key == (0, 255)
    swapped = dict(transistors)
    swapped[(0, 255)], swapped[(1, 0)] = 1.985e9, 5.80e9
    difference, key = agreement.worst_difference(model, swapped)
    assert difference == pytest.approx(130 / 58, rel=1e-9)
    assert key == (1, 0)


def test_worst_difference_refuses_other_codes():
    with pytest.raises(ValueError):
        agreement.worst_difference({(0, 0): 2.8e9}, {(0, 1): 2.8e9})
