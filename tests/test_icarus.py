from pathlib import Path

import pytest

import icarus

CASES = Path(__file__).resolve().parent / "cases"


def test_a_fatal_run_raises(tmp_path):
    image = icarus.compile_image(tmp_path, "fatal", [CASES / "icarus_fatal_tb.sv"])
    with pytest.raises(RuntimeError, match="vvp failed"):
        icarus.run_image(tmp_path, image, "fatal.log")
    assert "stopped on purpose" in (tmp_path / "fatal.log").read_text()


def test_a_missing_source_raises(tmp_path):
    with pytest.raises(RuntimeError, match="not found"):
        icarus.compile_image(tmp_path, "none", [CASES / "no_such_tb.sv"])


def test_a_compile_error_raises(tmp_path):
    with pytest.raises(RuntimeError, match="iverilog failed"):
        icarus.compile_image(tmp_path, "broken", [CASES / "icarus_fatal_tb.sv", CASES / "icarus_fatal_tb.sv"])
