"""Draws doc/plots/startup.png from data/startup.csv and data/startup_figures.csv."""

import matplotlib

matplotlib.use("Agg")

from plot_data import band_panels, read, save

CORNERS = {"tt": "tab:blue", "slow_cold": "tab:orange"}


def main():
    rows = read("startup", ("band", "code", "time_ns", "vin_max_v", "vin_min_v"))
    figures = read("startup_figures", ("band", "code", "t90_ns"))
    figure, axes, title = band_panels(sharey=True)
    for axis, band in zip(axes, (0, 1)):
        code = None
        for corner, colour in CORNERS.items():
            picked = sorted((row["time_ns"], row["vin_max_v"], row["vin_min_v"], row["code"]) for row in rows
                            if row["corner"] == corner and row["band"] == band)
            if not picked:
                continue
            code = int(picked[0][3])
            times = [time for time, _, _, _ in picked]
            axis.plot(times, [high for _, high, _, _ in picked], color=colour, linewidth=1, label=corner)
            axis.plot(times, [low for _, _, low, _ in picked], color=colour, linewidth=1)
            t90 = [row["t90_ns"] for row in figures if row["corner"] == corner and row["band"] == band]
            if len(t90) != 1:
                raise ValueError(f"startup_figures.csv has {len(t90)} rows for {corner} band {band}")
            axis.axvline(t90[0], color=colour, linestyle="--", linewidth=0.8)
        if code is None:
            raise ValueError(f"startup.csv has no rows for band {band}")
        title(axis, band, f"code {code}")
        axis.set_xlabel("time after vco_en (ns)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("buffer input, differential (V)")
    axes[0].plot([], [], color="0.4", linestyle="--", linewidth=0.8, label="t90, tank at 90 % of final peak")
    axes[0].legend(fontsize=7, loc="lower right")
    save(figure, __file__)


if __name__ == "__main__":
    main()
