"""Draws doc/plots/calibration_error.png from data/calibration_error.csv."""

import matplotlib

matplotlib.use("Agg")

from plot_data import band_panels, read, save


def main():
    rows = read("calibration_error", ("target_hz", "error_pct"))
    if any(not (2.0e9 <= row["target_hz"] <= 3.0e9 or 4.5e9 <= row["target_hz"] <= 6.0e9) for row in rows):
        raise ValueError("calibration_error.csv holds a target outside both bands")
    figure, axes, title = band_panels(sharey=True, gridspec_kw={"width_ratios": (0.30, 0.45)})
    # panels by target range, so a search that ends in the wrong band shows as a large error
    for axis, band, (low, high) in zip(axes, (0, 1), ((2.0e9, 3.0e9), (4.5e9, 6.0e9))):
        picked = sorted((row["target_hz"], row["error_pct"]) for row in rows if low <= row["target_hz"] <= high)
        if not picked:
            raise ValueError(f"calibration_error.csv has no rows for band {band}")
        axis.plot([target / 1e9 for target, _ in picked], [error for _, error in picked], marker=".",
                  markersize=4, linestyle="none")
        axis.axhline(0, color="0.5", linewidth=0.6)
        title(axis, band)
        axis.set_xlabel("target (GHz)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("error after calibration (%)")
    save(figure, __file__)


if __name__ == "__main__":
    main()
