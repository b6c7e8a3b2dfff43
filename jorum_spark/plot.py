"""Chain waveform plot"""

import os
import sys
from pathlib import Path

from .waveform import WaveformError, read_traces

NAMES = ["en", "in", "out", "vthr", "hit", "supply"]


def plot(source, target):
    # Keep matplotlib's font cache in build/, never beside the picture
    os.environ.setdefault("MPLCONFIGDIR", str(Path("build") / ".matplotlib"))
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    time, traces = read_traces(source, NAMES)
    micro = [moment * 1e6 for moment in time]
    figure, axes = pyplot.subplots(4, 1, sharex=True, figsize=(8, 7), dpi=80)

    # Draw enable and hit
    axes[0].plot(micro, traces["en"], label="en", color="tab:gray")
    axes[0].plot(micro, traces["hit"], label="hit", color="tab:red")
    axes[0].set_ylabel("V")
    axes[0].legend(loc="upper right", fontsize=8)

    # Draw the CSA output against the threshold node
    axes[1].plot(micro, traces["out"], label="out", color="tab:blue")
    axes[1].plot(micro, traces["vthr"], label="vthr", color="tab:orange")
    axes[1].set_ylabel("V")
    axes[1].legend(loc="upper right", fontsize=8)

    # Draw the input node
    axes[2].plot(micro, traces["in"], label="in", color="tab:green")
    axes[2].set_ylabel("V")
    axes[2].legend(loc="upper right", fontsize=8)

    # Draw the channel's supply current
    axes[3].plot(micro, [-value * 1e6 for value in traces["supply"]], label="supply current", color="tab:purple")
    axes[3].set_ylabel("uA")
    axes[3].set_xlabel("time (us)")
    axes[3].legend(loc="upper right", fontsize=8)

    figure.suptitle("chain at typical, 10 nA leakage (schematic)", fontsize=10)
    figure.tight_layout()
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target)
    print(f"wrote {target}")


def main():
    if len(sys.argv) != 3:
        print("usage: python3 -m jorum_spark.plot WAVEFORMS PNG", file=sys.stderr)
        return 2
    try:
        plot(sys.argv[1], sys.argv[2])
    except WaveformError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
