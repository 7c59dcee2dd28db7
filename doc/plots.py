#!/usr/bin/env python3
"""Datasheet curves from a sign-off run"""

import argparse
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tvfc import bench, measure, model, network  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
POINT = re.compile(r"^point ([+-]\d+) C: ([0-9.]+) MHz", re.M)
SIZE = (5.0, 3.2)


def figure_of(folder, name):
    """One figure that a bench printed in its command log."""
    found = model.figures((folder / "command.log").read_text())
    if name not in found:
        raise SystemExit(f"plots: {folder / 'command.log'} has no {name}")
    return found[name]


def transistor_points(spec):
    """Thermistor temperature and frequency of the lin bench at tt."""
    text = (spec / "lin/tt/command.log").read_text()
    found = [(float(celsius), float(mhz) * 1e6) for celsius, mhz in POINT.findall(text)]
    if len(found) < 3:
        raise SystemExit("plots: the lin bench's log at tt has fewer than three points")
    return np.array(found).T


def model_points(folder):
    """Thermistor temperature and frequency of the model's run over -5 to 40 C in the terr bench."""
    found = model.figures((folder / "model_terr.log").read_text())
    frequency = np.array([found[f"point_{index}"] for index in range(len(bench.TERR_POINTS))])
    return bench.TERR_POINTS, frequency


def label(axes, xlabel, ylabel, legend=True):
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(True, alpha=0.3)
    if legend:
        axes.legend()


def save(figure, target, run, what):
    # the caption on two lines, what and which run, so that it fits the figure's width
    figure.suptitle(f"{what};\n{run}", fontsize=7, y=0.02, va="bottom")
    figure.tight_layout(rect=(0, 0.08, 1, 1))
    figure.savefig(target, dpi=110)
    plt.close(figure)
    print(f"plots: wrote {target}")


# Frequency against thermistor temperature
def plot_transfer(spec, target, run):
    celsius, frequency = transistor_points(spec)
    model_celsius, model_frequency = model_points(spec / "terr/tt")
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(model_celsius, model_frequency / 1e6, "-", label="model")
    axes.plot(celsius, frequency / 1e6, "o", label="transistors, extracted core")
    label(axes, "thermistor temperature (C)", "output frequency (MHz)")
    save(figure, target, run, "tt, calibrated code")


# Distance of each transistor point from the best-fit line
def plot_linearity(spec, target, run):
    celsius, frequency = transistor_points(spec)
    slope, offset = np.polyfit(celsius, frequency, 1)
    error = (frequency - (slope * celsius + offset)) / (frequency.max() - frequency.min()) * 100
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(celsius, error, "o-")
    axes.axhline(0.0, color="black", linewidth=0.5)
    label(axes, "thermistor temperature (C)", "linearity error (% of span)", legend=False)
    save(figure, target, run, f"transistors with the extracted core at tt, largest {measure.linearity_error(celsius, frequency):.3f}%")


# Temperature read back with the held count, at three corners
def plot_temperature_error(spec, target, run):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        folder = spec / "terr" / corner
        celsius, _ = model_points(folder)
        found = model.figures((folder / "model_terr.log").read_text())
        reference = network.reference_frequency(figure_of(folder, "ref_count"))
        axes.plot(celsius, bench.readback_errors(found, celsius, reference), label=corner)
    axes.axhline(0.0, color="black", linewidth=0.5)
    label(axes, "thermistor temperature (C)", "temperature error (C)")
    save(figure, target, run, "model, calibrated at each corner, read back with the held count")


# Frequency of each period after en rises
def plot_startup(spec, target, run):
    folder = spec / "startup/tt"
    figure, axes = plt.subplots(figsize=SIZE)
    for path in sorted(folder.glob("startup_*.txt")):
        columns = measure.read_wrdata(path, ["v(osc)"])
        ends, frequency = measure.period_series(columns["time"], columns["v(osc)"], bench.half_level())
        final = measure.final_value(frequency)
        axes.plot((ends - bench.EN_AT) * 1e6, (frequency / final - 1) * 100, ".-", label=f"code {path.stem[-2:]}")
    for level in (-1.0, 1.0):
        axes.axhline(level, color="grey", linestyle="--", linewidth=0.8)
    axes.set_ylim(-10, 5)
    axes.set_xlim(0, None)
    label(axes, "time from en rising (us)", "period frequency from final (%)")
    save(figure, target, run, "transistors with the extracted core at tt, reference selected")


# Trim code, sel_ref and done of the model's wake-up with the logic
def plot_calibration(spec, target, run):
    data = np.loadtxt(spec / "caltime/tt/model_trace.txt", skiprows=1, ndmin=2)
    time, en, sel_ref, trim, done = data.T
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(SIZE[0], SIZE[1] * 1.2), sharex=True,
                                          gridspec_kw={"height_ratios": [2, 1]})
    upper.step(time, trim, where="post")
    upper.set_ylabel("trim code")
    upper.set_ylim(-1, 32)
    upper.grid(True, alpha=0.3)
    for offset, (name, values) in enumerate((("en", en), ("sel_ref", sel_ref), ("done", done))):
        lower.step(time, values * 0.8 + 2 * offset, where="post", label=name)
    lower.set_yticks([0.4, 2.4, 4.4], ["en", "sel_ref", "done"])
    lower.set_xlabel("time (us), pd falling at 1 us")
    lower.grid(True, alpha=0.3)
    save(figure, target, run, "model with tvfc_cal at tt")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", type=pathlib.Path, help="the spec folder of a sign-off run")
    parser.add_argument("run", help="the run's name for each figure, such as 'signoff run at 1a2b3c4'")
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "doc")
    args = parser.parse_args(argv)
    plots = {"tvfc_transfer.png": plot_transfer, "tvfc_linearity.png": plot_linearity,
             "tvfc_temp_error.png": plot_temperature_error, "tvfc_startup.png": plot_startup,
             "tvfc_calibration.png": plot_calibration}
    for name, plot in plots.items():
        plot(args.spec, args.out / name, args.run)


if __name__ == "__main__":
    main()
