"""Plots of the characterisation, noise, matching and jitter figures."""

import matplotlib

matplotlib.use("Agg")

import numpy as np  # noqa: E402
from matplotlib import pyplot  # noqa: E402

from domlet import kit  # noqa: E402
from domlet.tables import OFF_WIDTHS, REFERENCE_W, TABLE_VDS, VDD, at_vds  # noqa: E402


def plot_tables(device, corner_name, tables, target):
    figure, axes = pyplot.subplots(1, 3, figsize=(13, 4))
    figure.subplots_adjust(left=0.06, right=0.98, bottom=0.13, top=0.85, wspace=0.25)
    for length, rows in sorted(tables.items()):
        curve = at_vds(rows)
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
    figure.suptitle(f"{device.name} at {corner_name}, W {REFERENCE_W:g} um, VDS {TABLE_VDS:g} V")
    figure.savefig(target, dpi=80)
    pyplot.close(figure)


def plot_off(device, rows, target):
    figure, axis = pyplot.subplots(figsize=(6, 4.5))
    figure.subplots_adjust(left=0.15, right=0.96, bottom=0.12, top=0.9)
    for corner in kit.CORNERS:
        points = sorted((length, current) for name, width, length, current in rows
                        if name == corner and width == OFF_WIDTHS[0])
        if points:
            axis.loglog(*zip(*points), marker="o", label=corner)
    axis.set_xticks(device.off_lengths, [f"{length:g}" for length in device.off_lengths])
    axis.minorticks_off()
    axis.set_xlabel("L (um)")
    axis.set_ylabel("ID (A)")
    axis.set_title(f"{device.name} off-current, W {OFF_WIDTHS[0]:g} um, VGS 0, VDS {VDD:g} V")
    axis.grid(True, alpha=0.3)
    axis.legend()
    figure.savefig(target, dpi=80)
    pyplot.close(figure)


def plot_noise(run, result, target):
    white, fc, slope = result["white"], result["corner"], result["slope"]
    figure, axes = pyplot.subplots(1, 2, figsize=(12, 4.5))
    figure.subplots_adjust(left=0.07, right=0.98, bottom=0.12, top=0.86, wspace=0.22)

    flicker = run.generators["1overf"]
    axes[0].loglog(run.frequency, run.output, label="total output")
    axes[0].loglog(run.frequency, flicker, "--", label="flicker generator")
    axes[0].loglog(run.frequency, run.output - flicker, ":", label="all other generators")
    axes[0].axhline(white["measured_v2_hz"], color="grey", lw=0.8, label="white plateau")
    axes[0].axvline(fc["measured_hz"], color="red", lw=0.8, label=f"fc {fc['measured_hz']:.3g} Hz")
    low = run.frequency[run.frequency <= slope["fit_below_hz"]]
    axes[0].loglog(low, slope["flicker_1hz_v2_hz"] * low ** (slope["measured_db_dec"] / 10) + white["measured_v2_hz"],
                   color="black", lw=0.8, label=f"fit {slope['measured_db_dec']:.2f} dB/dec")
    axes[0].set_ylabel("output density (V^2/Hz)")
    axes[1].loglog(run.frequency, run.input, label="input-referred")
    axes[1].set_ylabel("input density (V^2/Hz)")
    for axis in axes:
        axis.set_xlabel("frequency (Hz)")
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=8)
    bench = result["bench"]
    figure.suptitle(f"{bench['device']} W {bench['w_um']:g} um L {bench['l_um']:g} um at "
                    f"{bench['id_a']:.3g} A, {bench['corner']}")
    figure.savefig(target, dpi=80)
    pyplot.close(figure)


def plot_noise_sweep(result, target):
    bench = result["bench"]
    points = result["points"]
    figure, axis = pyplot.subplots(figsize=(6, 4.5))
    figure.subplots_adjust(left=0.16, right=0.96, bottom=0.12, top=0.9)
    levels = [point["input_flicker_1hz_v2_hz"] for point in points]
    if bench["sweep"] == "bias":
        axis.loglog([point["id_a"] for point in points], levels, marker="o")
        axis.set_xlabel("ID (A)")
        axis.set_title(f"{bench['device']}: spread {result['spread_db']:.2f} dB")
    else:
        areas = [point["w_um"] * point["l_um"] for point in points]
        axis.loglog(areas, levels, "o")
        axis.set_xlabel("W L (um^2)")
        axis.set_title(f"{bench['device']}: slope {result['slope']:.3f}")
    axis.set_ylabel("input 1/f density at 1 Hz (V^2/Hz)")
    axis.grid(True, alpha=0.3)
    figure.savefig(target, dpi=80)
    pyplot.close(figure)


def plot_match(result, target):
    figure, axis = pyplot.subplots(figsize=(6.5, 4.5))
    figure.subplots_adjust(left=0.13, right=0.96, bottom=0.12, top=0.9)
    x = np.array([1 / np.sqrt(row["area_um2"]) for row in result["pairs"]])
    sigma = np.array([1e3 * row["sigma_dvt_v"] for row in result["pairs"]])
    samples = result["samples"]
    error = sigma / np.sqrt(2 * (samples - 1))
    axis.errorbar(x, sigma, yerr=1.96 * error, fmt="o", capsize=3, label=f"{samples} runs, 95% bars")
    line = np.linspace(0, 1.1 * x.max(), 50)
    axis.plot(line, 1e3 * result["avt_v_um"] * line, label=f"fit, A_VT {1e3 * result['avt_v_um']:.2f} mV um")
    axis.plot(line, 1e3 * result["kit_avt_v_um"] * line, "--",
              label=f"kit, {1e3 * result['kit_avt_v_um']:.2f} mV um")
    axis.set_xlabel("1 / sqrt(W L) (1/um)")
    axis.set_ylabel("sigma(dVT) (mV)")
    axis.set_title(f"{result['device']} pair mismatch, {result['section']}")
    axis.set_xlim(left=0)
    axis.set_ylim(bottom=0)
    axis.grid(True, alpha=0.3)
    axis.legend()
    figure.savefig(target, dpi=80)
    pyplot.close(figure)


def plot_intervals(series, target):
    """Each interval's distance from its corner's mean, in percent, against its number."""
    figure, axis = pyplot.subplots(figsize=(7, 4.2))
    figure.subplots_adjust(left=0.11, right=0.97, bottom=0.12, top=0.9)
    for corner, spans in series.items():
        spans = np.asarray(spans, dtype=float)
        deviation = 100 * (spans / spans.mean() - 1)
        axis.plot(np.arange(1, spans.size + 1), deviation, marker=".", linewidth=0.8,
                  label=f"{corner}: sigma/mean {100 * spans.std(ddof=1) / spans.mean():.3f}%")
    axis.set_xlabel("interval after the first two")
    axis.set_ylabel("interval less its corner's mean (%)")
    axis.set_title("Interspike intervals at 1 nA with device noise, extracted neuron")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    figure.savefig(target, dpi=80)
    pyplot.close(figure)
