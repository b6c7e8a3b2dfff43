"""Quiet wake-up of the wake_spread bench: wrong hits, early pulses, first hit and settling"""

import sys

from . import hits
from .chain import supply
from .wakeup import (HIGH_E, LOW_E, PERIOD, SAMPLE_LEAD, TRAIN_START, enable_time, final_levels, peak_over, print_wake,
                     score_channel, settle_time, split_events)
from .waveform import WaveformError, read_traces, run_folder

CHANNELS = ("10na", "0na")
PARTS = ("charge", "hit", "out", "vthr")


def sample_count(enable, first):
    """Samples of the threshold, one 50 ns before each whole microsecond and a half after enable, up
    to the first 3000 e- pulse, since every one of them lowers the baseline for tens of microseconds."""
    return int((first - enable - TRAIN_START + SAMPLE_LEAD) / PERIOD) + 1


def score_run(folder, vdd):
    """{channel: (Wake, settling time, end drift, [peak over vthr at the 1500 and 2500 e- pulses])}."""
    finals = final_levels(folder / "wake_spread_final.txt", CHANNELS)
    path = folder / "wake_spread.txt"
    names = ["en", *(f"{part}_{channel}" for channel in CHANNELS for part in PARTS)]
    time, traces = read_traces(path, names)
    enable = enable_time(time, traces["en"], vdd, path)
    results = {}
    for channel in CHANNELS:
        trace = {part: traces[f"{part}_{channel}"] for part in PARTS}
        where = f"{path} ({channel})"
        wake = score_channel(time, enable, trace["charge"], trace["hit"], vdd, where)

        # Take the early pulses' margins against vthr
        train, low, high = split_events(hits.charge_events(time, trace["charge"]), where)
        peaks = [peak_over(time, trace["out"], trace["vthr"], event.time) for event in (low, high)]

        # Sample the threshold up to the first 3000 e- pulse
        count = sample_count(enable, min(event.time for event in train))
        settled, drift = settle_time(time, enable, trace["out"], trace["vthr"], count, finals[channel])
        results[channel] = (wake, settled, drift, peaks)
    return results


def main():
    try:
        results = score_run(run_folder(), supply())
    except (WaveformError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # Print each channel, then the worst of both
    for channel, (wake, settled, drift, (low, high)) in results.items():
        shown = "none" if wake.wake is None else f"{wake.wake * 1e6:.4g} us"
        print(f"channel {channel}: first 3000 e- hit {shown}, {wake.train_misses} missed after it, "
              f"{wake.false_hits} false, {wake.long_hits} too long, {LOW_E} e- fired {wake.fired_low} "
              f"({low * 1e3:.3g} mV over vthr), {HIGH_E} e- missed {wake.missed_high} ({high * 1e3:.3g} mV over vthr), "
              f"settled {settled * 1e6:.4g} us, drift {drift * 1e3:.3g} mV over the last 10 us before the first 3000 e- pulse")
    wakes = [wake.wake for wake, _, _, _ in results.values()]
    print(f"false_hits = {sum(wake.false_hits + wake.long_hits for wake, _, _, _ in results.values())}")
    print(f"early_errors = {sum(wake.early_errors for wake, _, _, _ in results.values())}")
    print(f"misses = {sum(wake.train_misses for wake, _, _, _ in results.values())}")
    print(f"low_over_mv = {max(low for _, _, _, (low, _) in results.values()) * 1e3:.3g}")
    print(f"high_over_mv = {min(high for _, _, _, (_, high) in results.values()) * 1e3:.3g}")
    print(f"settle_us = {max(settled for _, settled, _, _ in results.values()) * 1e6:.4g}")
    print_wake(wakes, "a channel answered no 3000 e- pulse")
    return 0


if __name__ == "__main__":
    sys.exit(main())
