import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
import performance_table  # noqa: E402


def record(row, where, value):
    return {"row": row, "where": where, "value": str(value), "unit": "x", "netlist": "schematic"}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_follows_the_bound_in_either_order(order):
    values = [record("swing", "slow_cold band=0 end=1", 480), record("swing", "slow_cold band=1 end=1", 520),
              record("swing", "tt band=0 end=0", 600)][::order]
    assert performance_table.worst_by_corner(values, "swing", "min") == {"slow_cold": 480.0, "tt": 600.0}
    assert performance_table.worst_by_corner(values, "swing", "max") == {"slow_cold": 520.0, "tt": 600.0}


def test_samples_count_at_their_corner():
    values = [record("function_mismatch", "tt band=1 sample 1", 0.6), record("function_mismatch", "tt band=1 sample 2", 0.7)]
    assert performance_table.worst_by_corner(values, "function_mismatch", "max") == {"tt": 0.7}


def test_an_unknown_corner_fails():
    with pytest.raises(ValueError):
        performance_table.worst_by_corner([record("swing", "nokit_corner band=0", 1.0)], "swing", "min")


def test_a_table_without_its_columns_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("name,value\nswing,480\n")
    with pytest.raises(ValueError):
        performance_table.read_values(path)


def test_every_row_is_rendered_even_without_values():
    text = performance_table.render([record("swing", "slow_cold band=0 end=1", 474)], "a test run")
    assert "     - 474 mVpp" in text
    assert text.count("   * - ") == len(performance_table.rows()) + 1
