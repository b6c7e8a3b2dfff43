"""Wake-up of the powerup bench: first hit, wrong hits and early pulses after the supply comes up"""

import sys

from .chain import CHANNELS, supply
from .wakeup import HIGH_E, LOW_E, enable_time, print_wake, score_channel
from .waveform import WaveformError, read_traces, run_folder


def score_run(folder, vdd):
    """{channel: Wake} of both channels, from the waveforms of one run."""
    path = folder / "powerup.txt"
    names = ["en", *(f"{part}_{channel}" for channel in CHANNELS for part in ("charge", "hit"))]
    time, traces = read_traces(path, names)
    enable = enable_time(time, traces["en"], vdd, path)
    return {channel: score_channel(time, enable, traces[f"charge_{channel}"], traces[f"hit_{channel}"], vdd,
                                   f"{path} ({channel})")
            for channel in CHANNELS}


def main():
    try:
        results = score_run(run_folder(), supply())
    except (WaveformError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # Print each channel, then the sums and the latest first hit
    for channel, wake in results.items():
        shown = "none" if wake.wake is None else f"{wake.wake * 1e6:.4g} us"
        print(f"channel {channel}: first 3000 e- hit {shown}, {wake.train_misses} missed after it, "
              f"{wake.false_hits} false, {wake.long_hits} too long, {LOW_E} e- fired {wake.fired_low}, "
              f"{HIGH_E} e- missed {wake.missed_high}")
    print(f"false_hits = {sum(wake.false_hits + wake.long_hits for wake in results.values())}")
    print(f"early_errors = {sum(wake.early_errors for wake in results.values())}")
    print(f"misses = {sum(wake.train_misses for wake in results.values())}")
    print_wake([wake.wake for wake in results.values()], "a channel answered no 3000 e- pulse")
    return 0


if __name__ == "__main__":
    sys.exit(main())
