"""Baseline under a steady train of hits"""

import sys

from . import hits
from .chain import supply
from .waveform import WaveformError, pulses, read_traces, run_folder
from .wakeup import sample_at

TRAIN_E = 3000
SAMPLE_LEAD = 50e-9
PEAK_WINDOW = 0.5e-6


def train_events(time, current, path):
    events = hits.charge_events(time, current)
    if len(events) < 2:
        raise WaveformError(f"{path}: {len(events)} pulses, a train expected")
    for event in events:
        if abs(round(event.charge_e) - TRAIN_E) > 0.02 * TRAIN_E:
            raise WaveformError(f"{path}: a pulse of {event.charge_e:.0f} e-, {TRAIN_E} e- expected")
    return events


def gain(time, out, event):
    """Volts an electron, from the peak of out after one pulse."""
    start = sample_at(time, out, event.time - SAMPLE_LEAD)
    peak = max(value for moment, value in zip(time, out) if event.time <= moment <= event.time + PEAK_WINDOW)
    if peak <= start:
        raise WaveformError("out does not rise after the first pulse")
    return (peak - start) / event.charge_e


def mean_over(time, values, start, end):
    """Time average of values from start to end, by the trapezoid rule."""
    area = 0.0
    for index in range(1, len(time)):
        left, right = max(time[index - 1], start), min(time[index], end)
        if right > left:
            area += 0.5 * (sample_at(time, values, left) + sample_at(time, values, right)) * (right - left)
    return area / (end - start)


def score_run(folder, vdd):
    """(rate in Hz, hit score, gain, threshold above the baseline before the train, shifts in volts)."""
    path = folder / "rate.txt"
    time, traces = read_traces(path, ["charge", "hit", "out", "vthr"])
    events = train_events(time, traces["charge"], path)
    period = (events[-1].time - events[0].time) / (len(events) - 1)
    score = hits.score(events, pulses(time, traces["hit"], vdd / 2))
    per_electron = gain(time, traces["out"], events[0])

    # Take the threshold above out just before the first and the last pulse
    def margin(moment):
        return sample_at(time, traces["vthr"], moment) - sample_at(time, traces["out"], moment)

    first, last = events[0].time - SAMPLE_LEAD, events[-1].time - SAMPLE_LEAD
    shifts = {
        "baseline": sample_at(time, traces["out"], last) - sample_at(time, traces["out"], first),
        "threshold": margin(last) - margin(first),
        "mean": mean_over(time, traces["out"], last - period, last) - sample_at(time, traces["out"], first),
    }
    return 1 / period, score, per_electron, margin(first), shifts


def main():
    try:
        rate, score, per_electron, margin, shifts = score_run(run_folder(), supply())
    except (WaveformError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"gain {per_electron * 1e6:.2f} uV/e- at the peak of the first pulse, threshold {margin * 1e3:.2f} mV above "
          f"the baseline before the train")
    print(f"{rate / 1e3:.4g} kHz of {TRAIN_E} e-: {score.events} pulses, {score.misses} missed, "
          f"{score.false_hits} false, {score.long_hits} too long")
    # Give the shifts in mV only, because the first pulse fires and the discriminator's kick lifts its peak
    shown = {name: f"{value * 1e3:+.2f} mV" for name, value in shifts.items()}
    print(f"before the last pulse the baseline has moved {shown['baseline']} and the threshold above it "
          f"{shown['threshold']}; the mean of out over the last period has moved {shown['mean']}")
    print(f"rate_khz = {rate / 1e3:.4g}")
    print(f"errors = {score.errors}")
    print(f"shift_mv = {shifts['baseline'] * 1e3:.3f}")
    print(f"threshold_shift_mv = {shifts['threshold'] * 1e3:.3f}")
    print(f"mean_shift_mv = {shifts['mean'] * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
