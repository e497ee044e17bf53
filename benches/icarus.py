"""Icarus Verilog for the benches: compile sources into an image, and run it in a folder with its log beside it."""

import re
import shutil
import subprocess
from pathlib import Path


def check_tools():
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise RuntimeError(f"{tool} not found")


def compile_image(folder, name, sources, timeout=600):
    """folder/name.vvp from the sources, with name_compile.log; a missing source or a compile error raises."""
    check_tools()
    for source in sources:
        if not Path(source).is_file():
            raise RuntimeError(f"{source} not found")
    image = (Path(folder) / f"{name}.vvp").resolve()
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, sources)],
                           capture_output=True, text=True, timeout=timeout)
    (Path(folder) / f"{name}_compile.log").write_text(build.stdout + build.stderr)
    if build.returncode:
        raise RuntimeError(f"iverilog failed on {name}:\n{build.stdout}{build.stderr}")
    return image


def run_image(folder, image, log_name, arguments=(), timeout=900):
    """What the image printed, run in folder with its output in folder/log_name. A non-zero exit or a FATAL or
    ERROR line raises."""
    run = subprocess.run(["vvp", "-n", str(image), *arguments], capture_output=True, text=True, timeout=timeout,
                         cwd=folder)
    text = run.stdout + run.stderr
    (Path(folder) / log_name).write_text(text)
    if run.returncode or re.search(r"(?m)^(FATAL|ERROR)", text):
        raise RuntimeError(f"vvp failed in {Path(folder) / log_name}:\n{text[-2000:]}")
    return run.stdout
