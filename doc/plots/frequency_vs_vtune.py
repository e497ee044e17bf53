"""Draws doc/plots/frequency_vs_vtune.png from data/frequency_vs_vtune.csv."""

import matplotlib

matplotlib.use("Agg")

from plot_data import band_panels, read, save


def main():
    rows = read("frequency_vs_vtune", ("band", "code", "vtune_v", "frequency_hz"))
    figure, axes, title = band_panels()
    for axis, band in zip(axes, (0, 1)):
        picked = sorted((row["vtune_v"], row["frequency_hz"], row["code"]) for row in rows if row["band"] == band)
        if len(picked) < 5:
            raise ValueError(f"frequency_vs_vtune.csv has {len(picked)} points for band {band}")
        axis.plot([volts for volts, _, _ in picked], [f / 1e9 for _, f, _ in picked], marker="o", markersize=4)
        title(axis, band, f"code {int(picked[0][2])}")
        axis.set_xlabel("vtune (V)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("frequency (GHz)")
    save(figure, __file__)


if __name__ == "__main__":
    main()
