"""Logic bench of dl_cal in Icarus: the reset test, and the self-checking testbench around the real-number model."""

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import batch
from icarus import compile_image, run_image

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "rtl" / "dl_cal.sv"
CASES = ROOT / "tests" / "cases"
RESET_TB = CASES / "dl_cal_reset_tb.sv"
MODEL_TB = CASES / "dl_cal_model_tb.sv"
MODEL = ROOT / "model" / "dl_vco_model.sv"
PARAMS = CASES / "dl_vco_params_tt.txt"

# the model testbench runs once for each tank condition, each with its own cases
MODEL_RUNS = {
    "tank": ([], [
        "low band bottom 2.30 GHz",
        "low band top 2.60 GHz",
        "high band bottom 5.00 GHz",
        "high band top 5.45 GHz",
        "below the low band",
        "above the low band",
        "below the high band",
        "above the high band",
        "between the bands, 3.2 GHz",
        "between the bands, 3.9 GHz",
        "beyond the low band's code 0",
        "beyond the low band's code 255",
        "beyond the high band's code 0",
        "beyond the high band's code 127",
        "on low band code 100",
        "on high band code 77",
        "trial within one short count of its target",
        "doubler bottom 5.00 GHz",
        "doubler top 5.45 GHz",
        "doubler beyond code 0",
        "doubler beyond code 127",
        "window 8",
        "window 64",
        "window 512",
        "div slower than clk_ref",
        "reset in mid-search",
        "reset during a doubler search",
        "short reset with a new band_in",
        "search low, high band",
        "search low, low band",
    ]),
    "dead": (["+dl_vco_dead"], [
        "dead tank, div still",
        "dead tank, div still, window 2048",
    ]),
    "free_run": (["+dl_vco_free_run"], [
        "dead tank, div free-running, low band",
        "dead tank, div free-running, high band",
    ]),
}


def simulate(folder, design=DESIGN):
    image = compile_image(folder, "dl_cal_reset", [design, RESET_TB])
    return run_image(folder, image, "reset.log")


def simulate_model(folder, design=DESIGN, model=MODEL, params=PARAMS, runs=None):
    if not Path(params).is_file():
        raise RuntimeError(f"{params} not found")
    image = compile_image(folder, "dl_cal_model", [design, model, MODEL_TB])
    outputs = {}
    for name in runs or MODEL_RUNS:
        plusargs, _ = MODEL_RUNS[name]
        outputs[name] = run_image(folder, image, f"model_{name}.log",
                                  [f"+dl_vco_params={Path(params).resolve()}"] + plusargs)
    return outputs


def single_figure(text, name):
    lines = [line.strip() for line in text.splitlines() if line.startswith(name)]
    if len(lines) != 1:
        raise ValueError(f"expected one {name} line, found {len(lines)}")
    match = re.fullmatch(rf"{name} = (\d+)", lines[0])
    if not match:
        raise ValueError(f"garbled result: {lines[0]}")
    return int(match[1])


# the reset test's own case, judged with the model's cases
RESET_CASE = "pwr_en and dbl_en through reset"


def reset_unknowns(text):
    return single_figure(text, "reset_unknowns")


def enable_failures(text):
    return single_figure(text, "enable_failures")


def case_results(text, expected):
    """Each expected case's verdict and detail; a case missing, repeated or unknown fails the bench."""
    results = {}
    for line in text.splitlines():
        if not line.startswith("case "):
            continue
        match = re.fullmatch(r"case (.+?): (PASS|FAIL)(?:  (.*))?", line.rstrip())
        if not match:
            raise ValueError(f"garbled case line: {line}")
        name, verdict, detail = match[1], match[2], match[3] or ""
        if name not in expected:
            raise ValueError(f"unknown case: {name}")
        if name in results:
            raise ValueError(f"case reported twice: {name}")
        results[name] = (verdict == "PASS", detail)
    missing = [name for name in expected if name not in results]
    if missing:
        raise ValueError("cases not reported: " + ", ".join(missing))
    return results


def failures(text, expected):
    count = single_figure(text, "failures")
    results = case_results(text, expected)
    failed = [name for name, (passed, _) in results.items() if not passed]
    if failed and count == 0:
        raise ValueError("failures = 0 with failed cases: " + ", ".join(failed))
    if count and not failed:
        raise ValueError(f"failures = {count} with every case passed")
    return count, results


def measure(folder):
    reset_text = simulate(folder)
    unknowns = reset_unknowns(reset_text)
    total = enable_failures(reset_text)
    report = [f"case {RESET_CASE}: {'FAIL' if total else 'PASS'}  {total} wrong readings of pwr_en or dbl_en"]
    for name, text in simulate_model(folder).items():
        count, results = failures(text, MODEL_RUNS[name][1])
        total += count
        for case in MODEL_RUNS[name][1]:
            passed, detail = results[case]
            report.append(f"case {case}: {'PASS' if passed else 'FAIL'}  {detail}".rstrip())
    return unknowns, total, report


def main():
    if "SIGNOFF_DIR" in os.environ:
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        unknowns, total, report = measure(folder)
    else:
        with tempfile.TemporaryDirectory() as scratch:
            unknowns, total, report = measure(Path(scratch))
    for line in report:
        print(line)
    print(f"reset_unknowns = {unknowns}")
    print(f"failures = {total}")
    return 0


if __name__ == "__main__":
    try:
        status = main()
        batch.print_cpu()
        sys.exit(status)
    except (RuntimeError, ValueError, subprocess.TimeoutExpired) as error:
        sys.exit(f"logic bench: {error}")
