import argparse
import csv
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402

LIMIT_BYTES = 150_000
STEPS = range(8)
SPEC_CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")


class PlotError(Exception):
    pass


def table(path, columns):
    """A wrdata file with vector names, as named columns."""
    if not os.path.isfile(path):
        raise PlotError(f"no {path}")
    with open(path) as handle:
        names = handle.readline().split()
        try:
            data = numpy.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise PlotError(f"{path}: {error}")
    if data.shape[0] < 2 or data.shape[1] != len(names):
        raise PlotError(f"{path} holds {data.shape[0]} rows of {data.shape[1]} columns for {len(names)} names")
    missing = [column for column in columns if column not in names]
    if missing:
        raise PlotError(f"{path} has no column {', '.join(missing)}")
    if not numpy.all(numpy.isfinite(data)):
        raise PlotError(f"{path} holds a value that is not finite")
    return {name: data[:, index] for index, name in enumerate(names)}


def save(figure, path, note):
    figure.text(0.01, 0.005, note, fontsize=6, color="0.4", va="bottom")
    figure.savefig(path, dpi=100, metadata={"Software": "benches/plots.py"})
    plt.close(figure)
    size = os.path.getsize(path)
    if size > LIMIT_BYTES:
        raise PlotError(f"{path} is {size} bytes, over {LIMIT_BYTES}")


def steps_file(folder, corner, step):
    return os.path.join(folder, corner, f"steps_s{step}.txt")


def gain_steps(folder, path, note):
    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    for step in STEPS:
        curve = table(steps_file(folder, "tt", step), ["frequency", "gain_db"])
        axes.plot(curve["frequency"] / 1e9, curve["gain_db"], label=f"step {step}")
    axes.axvspan(2.40, 2.48, color="0.92")
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("gain (dB)")
    axes.set_title("Gain at every step, tt, extracted core")
    axes.grid(True, color="0.85")
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, path, note)


def s11_steps(folder, corners, path, note):
    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    for corner, style in zip(corners, ("-", "--")):
        for step, color in ((0, "C0"), (7, "C3")):
            curve = table(steps_file(folder, corner, step), ["frequency", "s11_db"])
            axes.plot(curve["frequency"] / 1e9, curve["s11_db"], style, color=color,
                      label=f"step {step}, {corner}")
    axes.axvspan(2.40, 2.48, color="0.92")
    axes.axhline(-8, color="k", linewidth=0.8)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("S11 (dB)")
    axes.set_title("Input match at steps 0 and 7, extracted core")
    axes.grid(True, color="0.85")
    axes.legend(fontsize=7)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, path, note)


def noise_figure(folder, corners, path, note):
    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    for corner in corners:
        curve = table(os.path.join(folder, corner, "rf_nf_step0.txt"), ["frequency", "nf_curve"])
        axes.plot(curve["frequency"] / 1e9, curve["nf_curve"], marker=".", label=corner)
    axes.axvspan(2.40, 2.48, color="0.92")
    axes.axhline(4.5, color="k", linewidth=0.8)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("noise figure (dB)")
    axes.set_title("Noise figure at step 0, extracted core")
    axes.grid(True, color="0.85")
    axes.legend(fontsize=7)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, path, note)


def calibration(file, path, note):
    curve = table(file, ["time", "trim_code", "vrep_v", "vref_v", "m1_ma", "supply_ma"])
    time = curve["time"] * 1e6
    figure, axes = plt.subplots(4, 1, sharex=True, figsize=(6.4, 6.4))
    axes[0].step(time, curve["trim_code"], where="post")
    axes[0].set_ylabel("trim code")
    axes[1].plot(time, curve["vrep_v"], label="vrep")
    axes[1].plot(time, curve["vref_v"], label="vref")
    axes[1].set_ylabel("V")
    axes[1].legend(fontsize=7)
    axes[2].plot(time, curve["m1_ma"])
    axes[2].set_ylabel("M1 (mA)")
    axes[3].plot(time, curve["supply_ma"])
    axes[3].set_ylabel("supply (mA)")
    axes[3].set_xlabel("time (us)")
    axes[0].set_title("Power-up calibration, tt, whole circuit")
    for axis in axes:
        axis.grid(True, color="0.85")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, path, note)


def first_stage_values(paths):
    """Every sample's first_stage_current from values.csv files, by corner."""
    values = {}
    for path in paths:
        if not os.path.isfile(path):
            raise PlotError(f"no {path}")
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
        for row in rows:
            if row.get("row") not in ("first_stage_current", "first_stage_current_fast_hot"):
                continue
            match = re.fullmatch(r"(\w+) sample (\d+)", row.get("where", ""))
            if not match:
                continue
            try:
                value = float(row["value"])
            except (TypeError, ValueError):
                raise PlotError(f"{path}: {row.get('value')!r} is not a number")
            values.setdefault(match.group(1), []).append(value)
    if not values:
        raise PlotError("no first_stage_current samples in " + ", ".join(paths))
    return values


def first_stage(paths, path, note):
    values = first_stage_values(paths)
    missing = [corner for corner in SPEC_CORNERS + ("ff_hot_high",) if corner not in values]
    if missing:
        raise PlotError("no first-stage samples at " + ", ".join(missing))
    order = [corner for corner in SPEC_CORNERS if corner in values] + \
        sorted(corner for corner in values if corner not in SPEC_CORNERS)
    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    for index, corner in enumerate(order):
        samples = numpy.array(values[corner])
        spread = numpy.linspace(-0.15, 0.15, len(samples))
        axes.plot(index + spread, samples, "o", markersize=3, color="C0")
        axes.plot([index - 0.25, index + 0.25], [samples.mean()] * 2, color="C3")
    for level in (-5, 5):
        axes.axhline(level, color="k", linewidth=0.8)
    axes.set_xticks(range(len(order)), [f"{corner}\n{len(values[corner])} samples" for corner in order], fontsize=7)
    axes.set_ylabel("first-stage current error (%)")
    axes.set_title("First-stage current after calibration, every mismatch sample")
    axes.grid(True, axis="y", color="0.85")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, path, note)


def main(arguments):
    parser = argparse.ArgumentParser()
    parser.add_argument("--steps", required=True, help="the steps bench's folder of corner runs")
    parser.add_argument("--rf", required=True, help="the rf bench's folder of corner runs")
    parser.add_argument("--cal", required=True, help="cal_transient.txt of one cal run")
    parser.add_argument("--first-stage", nargs="+", required=True, help="values.csv of the mismatch runs")
    parser.add_argument("--worst", default="ss_hot", help="the corner shown beside tt")
    parser.add_argument("--note", default="", help="the run, printed at the foot of each plot")
    parser.add_argument("--out", required=True)
    options = parser.parse_args(arguments)
    corners = ("tt", options.worst)
    gain_steps(options.steps, os.path.join(options.out, "gain_steps.png"), options.note)
    s11_steps(options.steps, corners, os.path.join(options.out, "s11_steps.png"), options.note)
    noise_figure(options.rf, ("tt", "ss_hot"), os.path.join(options.out, "noise_figure.png"), options.note)
    calibration(options.cal, os.path.join(options.out, "calibration.png"), options.note)
    first_stage(options.first_stage, os.path.join(options.out, "first_stage.png"), options.note)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)
