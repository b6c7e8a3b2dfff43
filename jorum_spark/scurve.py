"""S-curve of the nominal channel on the model"""

import os
import sys
from pathlib import Path

from . import ctrl, ctrl_bench
from .waveform import WaveformError, pulses, read_columns

CHARGES_E = [1400 + 100 * step for step in range(13)]
INJECTIONS = 64
PERIOD = 2e-6
HIGH = 1e-6
FIRST = 1e-6
NOISE_SEED = 7100
CODE = 8

# ENC at tt that the datasheet's curve is drawn with, 195.6 e- in the CI run on commit 8662d77
ENC_E = 196.0


def schedule():
    """Rising edges of inj, one train of 64 at each charge."""
    return [FIRST + PERIOD * index for index in range(len(CHARGES_E) * INJECTIONS)]


def deck(osdi, calibration, vdd):
    rises = schedule()
    noise = ctrl.charge_noise(NOISE_SEED, len(rises), ENC_E)
    charges = [CHARGES_E[index // INJECTIONS] + noise[index] for index in range(len(rises))]

    # Hold each injection's charge from the rise before it, while the plate sits on vss
    noise_about_target = [charge - ctrl.TARGET_E for charge in charges]
    vcal = ctrl.vcal_source("vcal", "vcal", calibration.vcal, noise_about_target, rises)
    points = ["0 0"]
    for rise in rises:
        points += [f"{rise:.9g} 0", f"{rise + ctrl.EDGE:.9g} {vdd}", f"{rise + HIGH:.9g} {vdd}",
                   f"{rise + HIGH + ctrl.EDGE:.9g} 0"]
    bits, sources = ctrl_bench.fixed_bits(0, CODE, vdd)
    stop = rises[-1] + PERIOD
    lines = [*ctrl_bench.preamble("scurve", osdi, vdd), *sources, f"Vvth vth 0 dc {calibration.vth:.6f}", vcal,
             f"Vinj inj 0 pwl({' '.join(points)})", *ctrl_bench.pixel_lines(0, 0.0, "vth", "vcal", "inj", bits),
             ".control", f"tran 2n {stop:.9g} 0 20n", "wrdata scurve.txt v(inj) v(hit0)", ".endc", ".end", ""]
    return "\n".join(lines)


def rising(columns):
    """Time, inj and hit with repeated time points dropped, as ngspice writes them at breakpoints."""
    time, inj, _, hit = columns
    keep = [0] + [index for index in range(1, len(time)) if time[index] > time[index - 1]]
    if len(keep) < len(time) // 2:
        raise WaveformError("the S-curve waveform has too few rising time points")
    return [time[index] for index in keep], [inj[index] for index in keep], [hit[index] for index in keep]


def fractions(time, inj, hit, vdd):
    """Share of the injections at each charge that gave a hit before the next injection."""
    rises = [rise for rise, _ in pulses(time, inj, vdd / 2)]
    if len(rises) != len(CHARGES_E) * INJECTIONS:
        raise WaveformError(f"{len(rises)} injections where {len(CHARGES_E) * INJECTIONS} were fired")
    hits = [rise for rise, _ in pulses(time, hit, vdd / 2)]
    fired = []
    for index, rise in enumerate(rises):
        end = rises[index + 1] if index + 1 < len(rises) else time[-1]
        fired.append(any(rise < moment < min(rise + HIGH, end) for moment in hits))
    return [sum(fired[start:start + INJECTIONS]) / INJECTIONS for start in range(0, len(fired), INJECTIONS)]


def plot(points, target):
    os.environ.setdefault("MPLCONFIGDIR", str(Path("build") / ".matplotlib"))
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axis = pyplot.subplots(figsize=(5, 3.2), dpi=80)
    axis.plot([point[0] for point in points], [point[1] for point in points], "o-")
    axis.axvline(2000, color="gray", linewidth=0.8)
    axis.axhline(0.5, color="gray", linewidth=0.8)
    axis.set_xlabel("injected charge (e-)")
    axis.set_ylabel("hit fraction of 64")
    figure.tight_layout()
    figure.savefig(target)
    pyplot.close(figure)


def main(argv):
    if len(argv) != 1:
        print("usage: python -m jorum_spark.scurve OUT_PNG", file=sys.stderr)
        return 2
    root = Path.cwd()
    vdd = 1.8
    folder = root / "build" / "scurve"
    folder.mkdir(parents=True, exist_ok=True)
    try:
        osdi = ctrl_bench.model_path(root)
        print("calibrating vcal and vth on the nominal model pixel at tt")
        calibration = ctrl_bench.calibrate(osdi, folder, vdd)
        print(f"firing {INJECTIONS} injections at each of {len(CHARGES_E)} charges, with "
              f"{ENC_E:.0f} e- rms of seeded charge noise")
        ctrl.simulate("scurve", deck(osdi, calibration, vdd), folder)
        time, inj, hit = rising(read_columns(folder / "scurve.txt", 4))
        shares = fractions(time, inj, hit, vdd)
    except (ctrl_bench.BenchError, ctrl.CosimError, WaveformError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    points = list(zip(CHARGES_E, shares))
    for charge, share in points:
        print(f"{charge} e-: {share:.3f}")
    plot(points, Path(argv[0]))
    print(f"wrote {argv[0]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
