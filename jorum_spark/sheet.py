"""Datasheet figures"""

import csv
import os
import re
import sys
from pathlib import Path

from .waveform import WaveformError, read_traces

CORNERS = ("tt", "slow_cold", "fast_hot")
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")
SAMPLE = re.compile(r"^(\w+)_sample_(\d+)$")
WAKE_NAMES = ["en", "charge", "hit", "charge_0na", "hit_0na"]
# The traces of wakeup_more.txt, in the order of the wakeup deck's wrdata line
WAKE_MORE = ["in", "out", "vthr", "blank", "fast", "wake", "servo", "nsg", "pl",
             "in_0na", "out_0na", "vthr_0na", "servo_0na", "nsg_0na", "pl_0na",
             "nsk_quiet", "nsg_quiet", "servo_quiet", "nsk_quiet_0na", "nsg_quiet_0na",
             "servo_quiet_0na"]


class SheetError(Exception):
    """A run that a figure needs is missing or garbled."""


def figures(path):
    """The 'name = number' lines of a bench log, as a dict of floats."""
    path = Path(path)
    if not path.is_file():
        raise SheetError(f"{path}: no such log")
    found = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError:
            raise SheetError(f"{path}: {match.group(1)} is not a number: {match.group(2)!r}") from None
    return found


def thresholds(disp_folder):
    """Per corner, the (before, after, code) of each dispersion sample, in electrons."""
    disp_folder = Path(disp_folder)
    if not disp_folder.is_dir():
        raise SheetError(f"{disp_folder}: no dispersion run; run make test or signoff sim ... disp first")
    samples = {}
    for folder in sorted(disp_folder.iterdir()):
        match = SAMPLE.match(folder.name)
        if not match:
            continue
        values = figures(folder / "command.log")
        missing = [name for name in ("thr_raw_e", "thr_trim_e", "trim_code") if name not in values]
        if missing:
            raise SheetError(f"{folder}: the log printed no {', '.join(missing)}")
        samples.setdefault(match.group(1), []).append(
            (values["thr_raw_e"], values["thr_trim_e"], int(values["trim_code"])))
    absent = [corner for corner in CORNERS if corner not in samples]
    if absent:
        raise SheetError(f"{disp_folder}: no samples at {', '.join(absent)}")
    return samples


def enc_sweep(values_csv):
    """(detector capacitance in fF, ENC in e-) of the enc rows of a sweep, sorted by capacitance."""
    values_csv = Path(values_csv)
    if not values_csv.is_file():
        raise SheetError(f"{values_csv}: no such table")
    points = []
    with values_csv.open() as table:
        for row in csv.DictReader(table):
            if row.get("row") != "enc":
                continue
            match = re.search(r"cdet=([\d.]+)f", row.get("where", ""))
            if not match:
                raise SheetError(f"{values_csv}: enc row without a detector capacitance: {row.get('where')!r}")
            points.append((float(match.group(1)), float(row["value"])))
    if len(points) < 2:
        raise SheetError(f"{values_csv}: fewer than two enc points")
    return sorted(points)


def walk_curve(model_log):
    """(charge in e-, transistor delay, model delay) in ns from a model bench log, sorted by charge."""
    values = figures(model_log)
    points = []
    for name, value in values.items():
        match = re.fullmatch(r"delay_transistor_(\d+)_ns", name)
        if not match:
            continue
        model = f"delay_model_{match.group(1)}_ns"
        if model not in values:
            raise SheetError(f"{model_log}: {name} has no {model}")
        points.append((float(match.group(1)), value, values[model]))
    if len(points) < 2:
        raise SheetError(f"{model_log}: fewer than two delays against charge")
    return sorted(points)


def sigma(values):
    mean = sum(values) / len(values)
    return (sum((value - mean) ** 2 for value in values) / (len(values) - 1)) ** 0.5


def pyplot():
    os.environ.setdefault("MPLCONFIGDIR", str(Path("build") / ".matplotlib"))
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot as module

    return module


def plot_thresholds(samples, target):
    plt = pyplot()
    figure, axes = plt.subplots(1, 2, sharey=True, figsize=(8, 3.4), dpi=80)
    for offset, corner in enumerate(CORNERS):
        before = [entry[0] for entry in samples[corner]]
        after = [entry[1] for entry in samples[corner]]
        axes[0].plot([offset] * len(before), before, "o", alpha=0.5, label=f"{corner}, sigma {sigma(before):.0f} e-")
        axes[1].plot([offset] * len(after), after, "o", alpha=0.5, label=f"{corner}, sigma {sigma(after):.0f} e-")
    for axis, title in zip(axes, ("before trim, code 8", "after trim")):
        axis.axhline(2000, color="gray", linewidth=0.8)
        axis.set_xticks(range(len(CORNERS)), CORNERS)
        axis.set_title(title, fontsize=10)
        axis.legend(fontsize=7, loc="upper right")
    axes[0].set_ylabel("threshold (e-)")
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)


def plot_enc(points, target):
    plt = pyplot()
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=80)
    axis.plot([point[0] for point in points], [point[1] for point in points], "o-")
    axis.axhline(300, color="tab:red", linewidth=0.8, label="limit")
    axis.axhline(200, color="tab:orange", linewidth=0.8, linestyle="--", label="stretch")
    axis.set_xlabel("detector capacitance (fF)")
    axis.set_ylabel("ENC (e- rms)")
    axis.set_ylim(0, 320)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)


def plot_walk(points, target):
    plt = pyplot()
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=80)
    charges = [point[0] for point in points]
    axis.semilogx(charges, [point[1] for point in points], "o-", label="transistors, extracted disc and DAC")
    axis.semilogx(charges, [point[2] for point in points], "x--", label="model")
    axis.set_xlabel("charge (e-)")
    axis.set_ylabel("delay after the charge (ns)")
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)


def plot_wakeup(folder, target, enable_at, window):
    plt = pyplot()
    time, traces = read_traces(folder / "wakeup.txt", WAKE_NAMES)
    more_time, more = read_traces(folder / "wakeup_more.txt", WAKE_MORE)
    start, stop = enable_at - 2e-6, enable_at + window
    keep = [index for index, moment in enumerate(time) if start <= moment <= stop]
    keep_more = [index for index, moment in enumerate(more_time) if start <= moment <= stop]
    if not keep or not keep_more:
        raise SheetError(f"{folder}: the wake-up run does not reach {stop * 1e6:.0f} us")
    micro = [(time[index] - enable_at) * 1e6 for index in keep]
    micro_more = [(more_time[index] - enable_at) * 1e6 for index in keep_more]
    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(7, 5.2), dpi=80)
    axes[0].plot(micro, [traces["en"][index] for index in keep], label="en", color="tab:gray")
    axes[0].plot(micro, [traces["hit"][index] for index in keep], label="hit, 10 nA", color="tab:red")
    axes[0].plot(micro, [traces["hit_0na"][index] for index in keep], label="hit, 0 nA", color="tab:pink")
    axes[0].plot(micro_more, [more["blank"][index] for index in keep_more], label="blank", color="tab:purple")
    axes[1].plot(micro_more, [more["out"][index] for index in keep_more], label="out, 10 nA", color="tab:blue")
    axes[1].plot(micro_more, [more["out_0na"][index] for index in keep_more], label="out, 0 nA", color="tab:cyan")
    axes[1].plot(micro_more, [more["vthr"][index] for index in keep_more], label="vthr", color="tab:orange")
    axes[1].set_ylim(0.4, 1.0)
    axes[2].plot(micro_more, [more["in"][index] for index in keep_more], label="in, 10 nA", color="tab:green")
    axes[2].plot(micro_more, [more["servo"][index] for index in keep_more], label="servo, 10 nA", color="tab:olive")
    axes[2].plot(micro_more, [more["nsg"][index] for index in keep_more], label="nsg, 10 nA", color="tab:brown")
    for axis in axes:
        axis.set_ylabel("V")
        axis.legend(fontsize=7, loc="upper right")
    axes[2].set_xlabel("time after en rises (us)")
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)


def main(argv):
    if len(argv) != 5:
        print("usage: python -m jorum_spark.sheet DISP_FOLDER ENC_VALUES_CSV WAKEUP_FOLDER MODEL_LOG OUT_FOLDER",
              file=sys.stderr)
        return 2
    disp_folder, enc_csv, wake_folder, model_log, out = (Path(arg) for arg in argv)
    try:
        print(f"reading the dispersion samples in {disp_folder}")
        samples = thresholds(disp_folder)
        for corner in CORNERS:
            entries = samples[corner]
            ends = sum(1 for entry in entries if entry[2] in (0, 15))
            print(f"{corner}: {len(entries)} samples, sigma {sigma([e[0] for e in entries]):.1f} e- before trim, "
                  f"{sigma([e[1] for e in entries]):.1f} e- after, {ends} at code 0 or 15")
        plot_thresholds(samples, out / "sheet_threshold.png")
        print(f"reading the ENC sweep in {enc_csv}")
        points = enc_sweep(enc_csv)
        print("ENC: " + ", ".join(f"{c:.0f} fF {e:.1f} e-" for c, e in points))
        plot_enc(points, out / "sheet_enc.png")
        print(f"reading the wake-up waveforms in {wake_folder}")
        plot_wakeup(wake_folder, out / "sheet_wakeup.png", 2e-6, 16e-6)
        print(f"reading the delays against charge in {model_log}")
        walk = walk_curve(model_log)
        print("delay: " + ", ".join(f"{q:.0f} e- {t:.1f} ns (model {m:.1f})" for q, t, m in walk))
        plot_walk(walk, out / "sheet_walk.png")
    except (SheetError, WaveformError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"wrote sheet_threshold.png, sheet_enc.png, sheet_wakeup.png and sheet_walk.png in {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
