"""Draws doc/plots/frequency_vs_vtune.png from data/frequency_vs_vtune.csv."""

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from plot_data import output, read


def main():
    rows = read("frequency_vs_vtune", ("band", "code", "vtune_v", "frequency_hz"))
    figure, axes = plt.subplots(1, 2, figsize=(6, 3.4), dpi=100)
    for axis, band in zip(axes, (0, 1)):
        picked = sorted((row["vtune_v"], row["frequency_hz"], row["code"]) for row in rows if row["band"] == band)
        if len(picked) < 5:
            raise ValueError(f"frequency_vs_vtune.csv has {len(picked)} points for band {band}")
        axis.plot([volts for volts, _, _ in picked], [f / 1e9 for _, f, _ in picked], marker="o", markersize=4)
        axis.set_title(f"{'low' if band == 0 else 'high'} band, code {int(picked[0][2])}", fontsize=9)
        axis.set_xlabel("vtune (V)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("frequency (GHz)")
    figure.tight_layout()
    figure.savefig(output(__file__))


if __name__ == "__main__":
    main()
