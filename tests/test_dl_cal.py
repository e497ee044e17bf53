import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "rtl" / "dl_cal.sv"
CASES = ROOT / "tests" / "cases"


def run_bench(tmp_path, bench):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} not found"
    image = tmp_path / f"{bench}.vvp"
    build = subprocess.run(
        ["iverilog", "-g2012", "-o", str(image), str(DESIGN), str(CASES / f"{bench}_tb.sv")],
        capture_output=True, text=True, timeout=120,
    )
    assert build.returncode == 0, build.stdout + build.stderr
    run = subprocess.run(
        ["vvp", "-n", str(image)],
        capture_output=True, text=True, timeout=300, cwd=tmp_path,
    )
    assert run.returncode == 0, run.stdout + run.stderr
    return run.stdout


def assert_passed(output, bench):
    failures = re.findall(r"^failures = (\d+)$", output, re.MULTILINE)
    assert failures, "no result line:\n" + output
    assert "FAIL" not in output, output
    assert int(failures[-1]) == 0, output
    assert f"{bench} PASS" in output, output


def test_count_and_stall(tmp_path):
    output = run_bench(tmp_path, "dl_cal_count")
    assert_passed(output, "dl_cal_count")
    assert re.search(r"^reset_unknowns = 0$", output, re.MULTILINE), output


def test_band_wait_holds_band_and_code(tmp_path):
    output = run_bench(tmp_path, "dl_cal_wait")
    assert_passed(output, "dl_cal_wait")
    assert re.findall(r"vco_en low (\d+) cycles", output) == ["48"] * 4, output
