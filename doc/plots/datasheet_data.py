"""Runs the simulations behind the datasheet's plots and writes their data to doc/plots/data/.

Usage: python3 doc/plots/datasheet_data.py {codes,startup,vtune,calibration,all} [--no-run]. Runs go to build/plots.
With --no-run the run folders that an earlier call left are read again, and their record of the command and the
working tree is kept.
"""

import argparse
import csv
import json
import math
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import calibration as calibration_bench  # noqa: E402

DATA = ROOT / "doc" / "plots" / "data"
RUNS = ROOT / "build" / "plots"
CONFIG = "signoff/dawnlock.toml"
CORNERS = ("tt", "slow_cold", "fast_hot")
STARTUP_CORNERS = ("tt", "slow_cold")
TOPS = {0: 255, 1: 127}
ENVELOPE_WINDOW = 0.5e-9
SIM_TIMEOUT = 1800
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


class RunError(Exception):
    pass


def tree_state():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode:
        raise RunError(f"git rev-parse failed: {head.stderr.strip()}")
    # the curves' own data files are left out, since an earlier step of the same call writes them
    changes = subprocess.run(["git", "status", "--porcelain", "--", ".", ":(exclude)doc/plots/data"], cwd=ROOT,
                             capture_output=True, text=True)
    if changes.returncode:
        raise RunError(f"git status failed: {changes.stderr.strip()}")
    commit = head.stdout.strip()
    return f"working tree on {commit} with uncommitted changes" if changes.stdout.strip() else f"commit {commit}"


def netlists(output, schematic=False):
    """Which cells were simulated from their layout and which from their schematic, as signoff ran them."""
    config = tomllib.loads((ROOT / CONFIG).read_text())
    drawn = [cell["name"] for cell in config.get("cell", []) if "layout" in cell and not schematic]
    match = re.search(r"Schematic of ([\w, ]+?);", output)
    others = match[1] if match else "no other cell"
    if not drawn:
        return f"schematic of every cell ({others})"
    return f"extracted {' and '.join(drawn)}, schematic of {others}"


def signoff(arguments, name, rerun):
    """One signoff sim into build/plots/NAME; returns its record (command, tree, netlists). With rerun False the
    record that the earlier run left is read back, and its folder must be there."""
    out = RUNS / name
    record_path = RUNS / f"{name}.json"
    command = ["signoff", "sim", *arguments, "-j", "1", "--out", str(out.relative_to(ROOT))]
    if not rerun:
        if not record_path.is_file() or not out.is_dir():
            raise RunError(f"no earlier run in {out.relative_to(ROOT)}; run without --no-run")
        record = json.loads(record_path.read_text())
        if record["command"] != " ".join(command):
            raise RunError(f"{out.relative_to(ROOT)} was left by `{record['command']}`, not `{' '.join(command)}`")
        return record
    RUNS.mkdir(parents=True, exist_ok=True)
    record_path.unlink(missing_ok=True)
    state = tree_state()
    print(f"running {' '.join(command)}", flush=True)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=SIM_TIMEOUT)
    (RUNS / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise RunError(f"`{' '.join(command)}` exited {done.returncode}; see build/plots/{name}.log")
    record = {"command": " ".join(command), "tree": state,
              "netlists": netlists(done.stdout + done.stderr, "--schematic" in arguments)}
    record_path.write_text(json.dumps(record, indent=1) + "\n")
    return record


def run_folder(name, bench, pattern):
    found = sorted((RUNS / name / "spec" / bench).glob(pattern))
    if len(found) != 1:
        raise RunError(f"expected one run folder {pattern} under build/plots/{name}/spec/{bench}, found {len(found)}")
    return found[0]


def spice_number(token):
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", token)
    if not match:
        raise RunError(f"not a SPICE number: {token}")
    suffix = match[2].lower()
    if suffix.startswith("meg"):
        return float(match[1]) * 1e6
    if suffix and suffix[0] not in SUFFIXES:
        raise RunError(f"unknown suffix in {token}")
    return float(match[1]) * (SUFFIXES[suffix[0]] if suffix else 1.0)


def figure(text, name, where):
    found = re.findall(rf"(?m)^{name} = (\S+)\s*$", text)
    if len(found) != 1:
        raise RunError(f"{where} prints {name} {len(found)} times")
    value = float(found[0])
    if not math.isfinite(value):
        raise RunError(f"{where}: {name} = {found[0]}")
    return value


def write_csv(name, comment, header, rows):
    if not rows:
        raise RunError(f"no rows for {name}")
    DATA.mkdir(parents=True, exist_ok=True)
    path = DATA / f"{name}.csv"
    with path.open("w", newline="") as handle:
        handle.write(f"# {comment}\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(header)
        writer.writerows(rows)
    print(f"wrote {path.relative_to(ROOT)} ({len(rows)} rows)")


def provenance(subcommand, records, source):
    commands = "; ".join(f"`{record['command']}`" for record in records)
    trees = sorted({record["tree"] for record in records})
    return f"doc/plots/datasheet_data.py {subcommand} from {commands}, {' and '.join(trees)}; {source}"


# frequency against code on the model, parameters from block runs at each corner

def codes(rerun):
    records, rows = [], []
    for corner in CORNERS:
        name = f"params_{corner}"
        records.append(signoff(["benches/model_params.toml", "model_params", "--corner", corner], name, rerun))
        parameters = RUNS / name / "spec" / "model_params" / corner / "dl_vco_params.txt"
        if not parameters.is_file():
            raise RunError(f"{parameters.relative_to(ROOT)} is missing")
        folder = RUNS / f"codes_{corner}"
        folder.mkdir(parents=True, exist_ok=True)
        frequencies = calibration_bench.model_codes(folder, parameters)
        rows += [(corner, band, code, f"{frequency:.6e}")
                 for band, by_code in sorted(frequencies.items()) for code, frequency in enumerate(by_code)]
    netlist = records[0]["netlists"]
    source = (f"real-number model (model/dl_vco_model.sv, model/codes_tb.sv) with parameters from block runs "
              f"(benches/model_params.py) on {netlist}")
    write_csv("frequency_vs_code_corners", provenance("codes", records, source),
              ("corner", "band", "code", "frequency_hz"), rows)


# start-up at the slowest end code of each band, the bench's deck rerun with the buffer input written out

def rerun_startup(folder, spiceinit, target):
    deck = (folder / "run.sp").read_text()
    enable = re.search(r"(?m)^ven en_src 0 pwl\(0 0 \S+ 0 (\S+) ", deck)
    if not enable:
        raise RunError(f"{folder / 'run.sp'} has no enable source as benches/startup.sp drives it")
    lines = deck.splitlines()
    transient = [index for index, line in enumerate(lines) if re.match(r"\s*tran\s", line)]
    if len(transient) != 1:
        raise RunError(f"{folder / 'run.sp'} holds {len(transient)} transients, not one")
    lines[transient[0] + 1:transient[0] + 1] = [
        "set wr_singlescale", "set wr_vecnames",
        "wrdata buffer_input.txt v(xvco.xbuf.gate_p) v(xvco.xbuf.gate_n)"]
    if target.exists():
        shutil.rmtree(target)
    target.mkdir(parents=True)
    (target / "run.sp").write_text("\n".join(lines) + "\n")
    shutil.copy(folder / "cells.spice", target / "cells.spice")
    shutil.copy(spiceinit, target / ".spiceinit")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=target, capture_output=True, text=True,
                          timeout=SIM_TIMEOUT)
    (target / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode or re.search(r"(?mi)^error", done.stdout + done.stderr):
        raise RunError(f"ngspice failed on {target.relative_to(ROOT)}/run.sp; see run.log there")
    return spice_number(enable[1]), done.stdout, target / "buffer_input.txt"


def envelope(path, start):
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2 or lines[0][:1] != ["time"] or len(lines[0]) != 3:
        raise RunError(f"{path} is not a wrdata table of time and two vectors")
    samples = []
    for fields in lines[1:]:
        try:
            time, positive, negative = map(float, fields)
        except ValueError:
            raise RunError(f"{path} has a line that is not three numbers: {' '.join(fields)[:60]}") from None
        samples.append((time - start, positive - negative))
    end = samples[-1][0]
    windows = []
    left = 0.0
    while left + ENVELOPE_WINDOW <= end + 1e-15:
        inside = [value for time, value in samples if left <= time < left + ENVELOPE_WINDOW]
        if len(inside) < 2:
            raise RunError(f"{path}: fewer than two points between {left * 1e9:.2f} and "
                           f"{(left + ENVELOPE_WINDOW) * 1e9:.2f} ns after enable")
        windows.append((left + ENVELOPE_WINDOW / 2, max(inside), min(inside)))
        left += ENVELOPE_WINDOW
    return windows


def startup(rerun):
    records, rows, figures = [], [], []
    for corner in STARTUP_CORNERS:
        name = f"startup_{corner}"
        records.append(signoff([CONFIG, "startup", "--corner", corner, "--at", "band=0,1", "--at", "end=1"],
                               name, rerun))
        for band, code in TOPS.items():
            folder = run_folder(name, "startup", f"{corner}_band_{band}*_end_1*")
            bench_log = (folder / "run.log").read_text()
            t90 = figure(bench_log, "t90_ns", folder / "run.log")
            swing = figure(bench_log, "swing_mvpp", folder / "run.log")
            target = RUNS / f"{name}_waves" / f"band_{band}"
            if rerun or not (target / "buffer_input.txt").is_file():
                start, text, waves = rerun_startup(folder, RUNS / name / "spice" / ".spiceinit", target)
            else:
                deck = (target / "run.sp").read_text()
                start = spice_number(re.search(r"(?m)^ven en_src 0 pwl\(0 0 \S+ 0 (\S+) ", deck)[1])
                text, waves = (target / "run.log").read_text(), target / "buffer_input.txt"

            # the copy must reproduce the bench's own figure
            again = figure(text, "t90_ns", target / "run.log")
            if abs(again - t90) > 1e-6 * abs(t90):
                raise RunError(f"{corner} band {band}: the rerun gives t90 {again} ns, the bench {t90} ns")
            figures.append((corner, band, code, f"{t90:.4g}", f"{swing:.4g}"))
            rows += [(corner, band, code, f"{time * 1e9:.3f}", f"{high:.5g}", f"{low:.5g}")
                     for time, high, low in envelope(waves, start)]
    source = (f"dl_vco with {records[0]['netlists']}, benches/startup.sp copied from each run folder with "
              f"a wrdata of the buffer input added and rerun; envelope of v(xvco.xbuf.gate_p) - v(xvco.xbuf.gate_n) "
              f"over {ENVELOPE_WINDOW * 1e9:g} ns windows after vco_en")
    write_csv("startup", provenance("startup", records, source),
              ("corner", "band", "code", "time_ns", "vin_max_v", "vin_min_v"), rows)
    write_csv("startup_figures", provenance("startup", records, f"figures that benches/startup.sp printed, "
                                            f"on {records[0]['netlists']}"),
              ("corner", "band", "code", "t90_ns", "swing_mvpp"), figures)


# frequency against vtune at a middle code, seven points through a copy of the vtune bench

def vtune(rerun):
    name = "vtune_tt"
    record = signoff(["doc/plots/datasheet.toml", "vtune_sweep", "--corner", "tt", "--at", "band=0,1"], name, rerun)
    rows = []
    for band in TOPS:
        log = run_folder(name, "vtune_sweep", f"tt_band_{band}*") / "run.log"
        text = log.read_text()
        count = int(figure(text, "points", log))
        points = re.findall(r"(?m)^point (\S+) (\S+) (\S+)\s*$", text)
        if count != 7 or len(points) != count:
            raise RunError(f"{log} gives {len(points)} points of {count}, not 7")
        for index, (_, volts, gigahertz) in enumerate(points):
            frequency = float(gigahertz) * 1e9
            if not (math.isfinite(frequency) and frequency > 0 and math.isfinite(float(volts))):
                raise RunError(f"{log}: point {index} reads {volts} V, {gigahertz} GHz")
            rows.append((band, 128 - 64 * band, f"{float(volts):.4f}", f"{frequency:.6e}"))
    source = f"dl_vco with {record['netlists']}, doc/plots/vtune_sweep.sp (benches/vtune.sp at seven points)"
    write_csv("frequency_vs_vtune", provenance("vtune", [record], source),
              ("band", "code", "vtune_v", "frequency_hz"), rows)


# calibration error for every target of the calibration bench

def calibration(rerun):
    name = "calibration"
    # the mismatch row would add eight sampled runs, which the plot does not use
    record = signoff([CONFIG, "calibration", "--corner", "tt", "--samples", "0"], name, rerun)
    folder = RUNS / name / "spec" / "calibration" / "tt"
    for needed in ("calibration.log", "targets.txt"):
        if not (folder / needed).is_file():
            raise RunError(f"{(folder / needed).relative_to(ROOT)} is missing")
    targets = [float(line) for line in (folder / "targets.txt").read_text().split()]
    text = (folder / "calibration.log").read_text()
    rows = [(f"{target:.6e}", band, code, f"{frequency:.6e}", f"{(frequency - target) / target * 100:.4f}")
            for target, band, code, frequency in calibration_bench.parse_results(text, len(targets))]
    source = (f"dl_cal (rtl/dl_cal.sv) searching on the real-number model, parameters from block runs on "
              f"{record['netlists']}")
    write_csv("calibration_error", provenance("calibration", [record], source),
              ("target_hz", "band", "code", "frequency_hz", "error_pct"), rows)


def main():
    steps = {"codes": codes, "startup": startup, "vtune": vtune, "calibration": calibration}
    parser = argparse.ArgumentParser()
    parser.add_argument("step", choices=[*steps, "all"])
    parser.add_argument("--no-run", action="store_true", help="read the run folders of an earlier call")
    args = parser.parse_args()
    try:
        for step in steps if args.step == "all" else [args.step]:
            steps[step](not args.no_run)
    except (RunError, RuntimeError, ValueError, OSError, subprocess.TimeoutExpired) as error:
        sys.exit(f"datasheet_data.py: {error}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
