"""The datasheet's plots in doc/ from the curves of `make curves`."""

import argparse
import io
import os
import sys

import matplotlib
import numpy as np
from matplotlib.figure import Figure
from matplotlib.ticker import LogLocator, NullFormatter, ScalarFormatter
from PIL import Image

from ibazo import curves

matplotlib.use("Agg")

SIZE = (6.4, 4.2)
DPI = 100
PLOTS = ("thresholds.png", "latency.png", "event.png", "noise.png", "refractory.png")


def figure():
    matplotlib.rcParams.update({"font.size": 9, "legend.fontsize": 7})
    return Figure(figsize=SIZE, dpi=DPI)


def save(fig, path):
    fig.tight_layout()
    buffer = io.BytesIO()
    fig.savefig(buffer, format="png", dpi=DPI)
    # a palette of 256 colours keeps each plot under 60 kB
    image = Image.open(buffer).convert("RGB").quantize(colors=256)
    image.save(path, optimize=True)


def by_corner(rows, corner, x):
    return sorted((row for row in rows if row["corner"] == corner), key=lambda row: row[x])


def on_and_off(folder, corner_names, name, on, off):
    """A figure with one axis and each corner's ON (solid) and OFF (dashed) curve against photocurrent."""
    rows = curves.load(folder, name, ["iph_a", on, off], corner_names)
    fig = figure()
    axis = fig.add_subplot()
    for index, corner in enumerate(corner_names):
        chosen = by_corner(rows, corner, "iph_a")
        current = [row["iph_a"] for row in chosen]
        axis.plot(current, [row[on] for row in chosen], "o-", color=f"C{index}", markersize=3, label=corner)
        axis.plot(current, [row[off] for row in chosen], "s--", color=f"C{index}", markersize=3)
    axis.set_xscale("log")
    axis.set_xlabel("photocurrent (A)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(loc="best")
    return fig, axis


def thresholds(folder, corner_names, path):
    fig, axis = on_and_off(folder, corner_names, "thresholds.csv", "threshold_on", "threshold_off")
    axis.set_ylabel("threshold (points)")
    axis.set_title("Mean ON (solid) and OFF (dashed) thresholds on ramps")
    save(fig, path)


def latency(folder, corner_names, path):
    fig, axis = on_and_off(folder, corner_names, "latency.csv", "latency_on_2x_us", "latency_off_2x_us")
    axis.set_yscale("log")
    axis.set_ylabel("latency (us)")
    axis.yaxis.set_major_locator(LogLocator(subs=(1.0, 2.0, 5.0)))
    axis.yaxis.set_major_formatter(ScalarFormatter())
    axis.yaxis.set_minor_formatter(NullFormatter())
    axis.set_title("Latency for a 2x step up (ON, solid) and down (OFF, dashed)")
    save(fig, path)


def event(folder, path):
    rows = curves.load(folder, "waveforms.csv", ["time_us", "contrast_points", "vdiff_v", "vref_v", "rst_v", "on_v"])
    time = np.array([row["time_us"] for row in rows])
    fig = figure()
    axes = fig.subplots(4, 1, sharex=True)
    traces = (
        ("contrast_points", "contrast\n(points)"),
        ("vdiff_v", "vdiff (V)"),
        ("rst_v", "rst (V)"),
        ("on_v", "on (V)"),
    )
    for axis, (column, label) in zip(axes, traces):
        axis.plot(time, [row[column] for row in rows], color="C0", linewidth=1)
        axis.set_ylabel(label)
        axis.grid(True, alpha=0.3)
    axes[1].plot(time, [row["vref_v"] for row in rows], ":", color="C1", linewidth=1, label="vref")
    axes[1].legend(loc="lower right")
    axes[0].set_title(
        f"One ON event after a 2x step at {curves.WAVEFORM_CORNER} and {1e12 * curves.WAVEFORM_PHOTOCURRENT:.0f} pA"
    )
    axes[-1].set_xlabel("time from the step (us)")
    save(fig, path)


def noise(folder, corner_names, path):
    rows = curves.load(folder, "noise.csv", ["frequency_hz", "vpr_psd_v2_per_hz"], corner_names)
    fig = figure()
    axis = fig.add_subplot()
    for index, corner in enumerate(corner_names):
        chosen = by_corner(rows, corner, "frequency_hz")
        density = np.sqrt([row["vpr_psd_v2_per_hz"] for row in chosen])
        axis.loglog([row["frequency_hz"] for row in chosen], 1e6 * density, color=f"C{index}", linewidth=1, label=corner)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("noise density at vpr (uV/sqrt(Hz))")
    axis.set_title("Noise at vpr at 100 pA, photodiode shot noise included")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(loc="best")
    save(fig, path)


def refractory(folder, corner_names, path):
    rows = curves.load(folder, "refractory.csv", ["ib_refr_a", "refractory_us", "capture_us"], corner_names)
    fig = figure()
    axis = fig.add_subplot()
    for index, corner in enumerate(corner_names):
        chosen = by_corner(rows, corner, "ib_refr_a")
        current = [row["ib_refr_a"] for row in chosen]
        axis.loglog(current, [row["refractory_us"] for row in chosen], "o-", color=f"C{index}", markersize=3, label=corner)
        axis.loglog(current, [row["capture_us"] for row in chosen], "s--", color=f"C{index}", markersize=3)
    axis.axvline(curves.DEFAULT_REFRACTORY_CURRENT, color="grey", linestyle=":", linewidth=1)
    axis.set_xlabel("ib_refr (A)")
    axis.set_ylabel("time from the event (us)")
    axis.yaxis.set_major_formatter(ScalarFormatter())
    axis.set_title("Event to rst below 0.3 V (solid) and to the switch off (dashed)\ndotted: the default ib_refr")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(loc="best")
    save(fig, path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ibazo.plots")
    parser.add_argument("curves", nargs="?", default="build/curves")
    parser.add_argument("out", nargs="?", default="doc")
    arguments = parser.parse_args(argv)
    corner_names = [corner["name"] for corner in curves.corners()]
    try:
        thresholds(arguments.curves, corner_names, os.path.join(arguments.out, "thresholds.png"))
        latency(arguments.curves, corner_names, os.path.join(arguments.out, "latency.png"))
        event(arguments.curves, os.path.join(arguments.out, "event.png"))
        noise(arguments.curves, corner_names, os.path.join(arguments.out, "noise.png"))
        refractory(arguments.curves, corner_names, os.path.join(arguments.out, "refractory.png"))
    except curves.CurvesError as error:
        print(f"plots: error: {error}", file=sys.stderr)
        return 1
    print(f"plots: wrote {', '.join(os.path.join(arguments.out, name) for name in PLOTS)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
