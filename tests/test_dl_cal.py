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


def test_miss_threshold_at_target_over_256(tmp_path):
    output = run_bench(tmp_path, "dl_cal_count")
    assert_passed(output, "dl_cal_count")
    rows = [tuple(map(int, row)) for row in
            re.findall(r"(?m)^threshold target (\d+) count (\d+) miss ([01])$", output)]
    assert len(rows) == 4, output
    count = rows[0][1]
    # 20 counts off is within 5140 / 256 = 20.08, 21 is not; 20 counts off 5100 is beyond 19.9
    assert [(target - count, miss) for target, _, miss in rows] == [(20, 0), (21, 1), (-19, 0), (-20, 1)], output
    assert all(row[1] == count for row in rows), output


def test_miss_on_a_stall(tmp_path):
    output = run_bench(tmp_path, "dl_cal_count")
    stalls = re.findall(r"(?m)^div held \w+ .* count +0 +stall 1 +target +(\d+) +miss ([01]) ", output)
    assert stalls == [("0", "0"), ("130", "1")], output


@pytest.mark.parametrize("old, new", [
    ("error > {13'd0, target[12:8]}", "error > {12'd0, target[12:7]}"),
    ("error > {13'd0, target[12:8]}", "error >= {13'd0, target[12:8]}"),
])
def test_wrong_miss_threshold_is_caught(tmp_path, old, new):
    source = DESIGN.read_text()
    assert source.count(old) == 1
    design = tmp_path / "dl_cal_threshold.sv"
    design.write_text(source.replace(old, new))
    image = icarus.compile_image(tmp_path, "dl_cal_count", [design, CASES / "dl_cal_count_tb.sv"])
    output = icarus.run_image(tmp_path, image, "dl_cal_count.log", timeout=300)
    assert re.search(r"(?m)^FAIL threshold: target \d+ count \d+ miss [01], expected [01]$", output), output
    with pytest.raises(AssertionError):
        assert_passed(output, "dl_cal_count")
