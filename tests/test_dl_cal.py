import re
from pathlib import Path

import pytest

import icarus

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "rtl" / "dl_cal.sv"
CASES = ROOT / "tests" / "cases"


def run_bench(tmp_path, bench):
    image = icarus.compile_image(tmp_path, bench, [DESIGN, CASES / f"{bench}_tb.sv"])
    return icarus.run_image(tmp_path, image, f"{bench}.log", timeout=300)


def assert_passed(output, bench):
    lines = [line for line in output.splitlines() if line.startswith("failures")]
    assert len(lines) == 1, "expected one failures line:\n" + output
    match = re.fullmatch(r"failures = (\d+)", lines[0])
    assert match, "garbled failures line:\n" + output
    assert "FAIL" not in output, output
    assert int(match[1]) == 0, output
    assert f"{bench} PASS" in output, output


def test_verdict_passes():
    assert_passed("div 80 MHz  count 16\nfailures = 0\nbench PASS\n", "bench")


@pytest.mark.parametrize("text", [
    "count 16\nbench PASS\n",
    "failures = \nbench PASS\n",
    "failures = 0x\nbench PASS\n",
    "failures=0\nbench PASS\n",
    "failures = 0\nfailures = 0\nbench PASS\n",
    "failures = 2\nbench PASS\n",
    "failures = 0\n",
    "FAIL count 15\nfailures = 0\nbench PASS\n",
])
def test_verdict_fails(text):
    with pytest.raises(AssertionError):
        assert_passed(text, "bench")


def test_count_and_stall(tmp_path):
    output = run_bench(tmp_path, "dl_cal_count")
    assert_passed(output, "dl_cal_count")
    assert re.search(r"^reset_unknowns = 0$", output, re.MULTILINE), output
    # a fixed div rate with search high ends in stall with a nonzero count
    free = re.findall(r"(?m)^div 80 MHz, search, \w+ band .* count +(\d+) +stall 1 ", output)
    assert [int(count) for count in free] == [16, 128], output


def test_band_wait_holds_band_and_code(tmp_path):
    output = run_bench(tmp_path, "dl_cal_wait")
    assert_passed(output, "dl_cal_wait")
    assert re.findall(r"vco_en low (\d+) cycles", output) == ["48"] * 4, output
