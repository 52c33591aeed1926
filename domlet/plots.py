"""Plots of the characterisation tables."""

import matplotlib

matplotlib.use("Agg")

import numpy as np  # noqa: E402
from matplotlib import pyplot  # noqa: E402

from domlet import char, kit  # noqa: E402


def plot_tables(device, corner_name, tables, target):
    figure, axes = pyplot.subplots(1, 3, figsize=(13, 4))
    figure.subplots_adjust(left=0.06, right=0.98, bottom=0.13, top=0.85, wspace=0.25)
    for length, rows in sorted(tables.items()):
        curve = char.at_vds(rows)
        keep = np.isfinite(curve["gm_id"]) & (curve["gm_id"] > 0)
        label = f"L {length:g} um"
        axes[0].semilogy(curve["gm_id"][keep], curve["id_w"][keep], label=label)
        axes[1].plot(curve["gm_id"][keep], curve["gm_gds"][keep], label=label)
        axes[2].semilogy(curve["gm_id"][keep], curve["ft"][keep], label=label)
    for axis, title in zip(axes, ("ID/W (A/um)", "gm/gds", "fT (Hz)")):
        axis.set_xlabel("gm/ID (1/V)")
        axis.set_title(title)
        axis.grid(True, alpha=0.3)
        axis.legend()
    figure.suptitle(f"{device.name} at {corner_name}, W {char.REFERENCE_W:g} um, VDS {char.TABLE_VDS:g} V")
    figure.savefig(target, dpi=80)
    pyplot.close(figure)


def plot_off(device, rows, target):
    figure, axis = pyplot.subplots(figsize=(6, 4.5))
    figure.subplots_adjust(left=0.15, right=0.96, bottom=0.12, top=0.9)
    for corner in kit.CORNERS:
        points = sorted((length, current) for name, width, length, current in rows
                        if name == corner and width == char.OFF_WIDTHS[0])
        if points:
            axis.loglog(*zip(*points), marker="o", label=corner)
    axis.set_xticks(device.off_lengths, [f"{length:g}" for length in device.off_lengths])
    axis.minorticks_off()
    axis.set_xlabel("L (um)")
    axis.set_ylabel("ID (A)")
    axis.set_title(f"{device.name} off-current, W {char.OFF_WIDTHS[0]:g} um, VGS 0, VDS {char.VDD:g} V")
    axis.grid(True, alpha=0.3)
    axis.legend()
    figure.savefig(target, dpi=80)
    pyplot.close(figure)
