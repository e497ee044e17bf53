"""Reads the CSVs under doc/plots/data that doc/plots/datasheet_data.py writes."""

import csv
import math
from pathlib import Path

DATA = Path(__file__).resolve().parent / "data"


def read(name, columns):
    """Rows of data/NAME.csv as dicts of floats for the given columns (strings for the others). The first line is
    the comment that names the run."""
    path = DATA / f"{name}.csv"
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("# "):
        raise ValueError(f"{path} does not begin with its comment line")
    reader = csv.DictReader(lines[1:])
    missing = [column for column in columns if column not in (reader.fieldnames or [])]
    if missing:
        raise ValueError(f"{path} has no column {', '.join(missing)}")
    rows = []
    for number, row in enumerate(reader, start=3):
        try:
            values = {column: float(row[column]) for column in columns}
        except (TypeError, ValueError):
            raise ValueError(f"{path} line {number} can't be read") from None
        if not all(math.isfinite(value) for value in values.values()):
            raise ValueError(f"{path} line {number} holds a value that is not finite")
        rows.append({**row, **values})
    if not rows:
        raise ValueError(f"{path} holds no rows")
    return rows


BAND_NAMES = ("low", "high")


def band_panels(**options):
    """A figure of two panels side by side, low band then high band, each titled by its band and an optional
    detail; returns the figure, its axes and the title function."""
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 2, figsize=(6, 3.4), dpi=100, **options)

    def title(axis, band, detail=""):
        axis.set_title(f"{BAND_NAMES[band]} band{', ' + detail if detail else ''}", fontsize=9)

    return figure, axes, title


def save(figure, script):
    """Lays out the figure and writes it beside its script, as the script's name with .png."""
    figure.tight_layout()
    figure.savefig(Path(script).resolve().with_suffix(".png"))
