"""Draws doc/plots/frequency_vs_code_corners.png from data/frequency_vs_code_corners.csv."""

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from plot_data import read, save

CORNERS = {"tt": "tab:blue", "slow_cold": "tab:orange", "fast_hot": "tab:red"}


def main():
    rows = read("frequency_vs_code_corners", ("band", "code", "frequency_hz"))
    figure, axis = plt.subplots(figsize=(6, 3.4), dpi=100)
    for low, high in ((2.30, 2.60), (5.00, 5.45)):
        axis.axhspan(low, high, color="0.9")
    for corner, colour in CORNERS.items():
        for band in (0, 1):
            picked = sorted((row["code"], row["frequency_hz"]) for row in rows
                            if row["corner"] == corner and row["band"] == band)
            if not picked:
                raise ValueError(f"no rows for {corner} band {band}")
            axis.plot([code for code, _ in picked], [f / 1e9 for _, f in picked], color=colour,
                      label=corner if band == 0 else None)
    axis.set_xlabel("code")
    axis.set_ylabel("frequency (GHz)")
    axis.set_title("Model frequency, parameters from block runs at each corner (extracted core, band switch)",
                   fontsize=8)
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    save(figure, __file__)


if __name__ == "__main__":
    main()
