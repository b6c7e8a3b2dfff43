"""Wake-up of the wakeup bench: first hit, wrong hits, early pulses and settling"""

import dataclasses
import sys

from . import hits
from .chain import CHANNELS, supply
from .waveform import WaveformError, crossings, pulses, read_traces, run_folder

LSB = 3.3e-3
TRAIN_E = 3000
PERIOD = 1e-6
TRAIN_START = 0.5e-6
SAMPLE_LEAD = 50e-9
QUIET = ("quiet", "quiet0")
LOW_E = 1500
HIGH_E = 2500
FINAL_CHANNELS = (*CHANNELS, *QUIET)
# A working threshold for 2000 e- sits some 40 to 70 mV above the baseline at the corners
THRESHOLD_RANGE = (25e-3, 0.1)
# The enabled operating point must not move over the short run that keeps it
FINAL_STEADY = 0.3e-3


@dataclasses.dataclass
class Wake:
    wake: float | None
    false_hits: int
    long_hits: int
    fired_low: int
    missed_high: int
    pulses: int
    train_misses: int = 0

    @property
    def early_errors(self):
        return self.fired_low + self.missed_high


def enable_time(time, en, vdd, path):
    enables = crossings(time, en, vdd / 2, 1)
    if len(enables) != 1:
        raise WaveformError(f"{path}: en rises {len(enables)} times, once expected")
    return enables[0]


def split_events(events, path):
    """(train, must-not-fire pulse, must-fire pulse) from the detector's events."""
    train = [event for event in events if event.charge_e >= 0.9 * TRAIN_E]
    low = [event for event in events if event.charge_e < hits.THRESHOLD_E]
    high = [event for event in events if hits.THRESHOLD_E <= event.charge_e < 0.9 * TRAIN_E]
    if not train:
        raise WaveformError(f"{path}: the 3000 e- train is missing")
    if len(low) != 1 or len(high) != 1:
        raise WaveformError(f"{path}: {len(low)} pulses below and {len(high)} just above the threshold, one each expected")
    if near := hits.ambiguous(events):
        raise WaveformError(f"{path}: a pulse of {near[0].charge_e:.0f} e- is too near the threshold to judge")
    return train, low[0], high[0]


def answers(found, event):
    """Rises of the hits, as (rise, fall) pairs, that fall within the answer window of an event."""
    return [rise for rise, _ in found if event.time <= rise <= event.time + hits.WINDOW]


def score_channel(time, enable, charge, hit, vdd, path):
    """Wake time from enable, wrong hits and the early pulses' decisions of one channel."""
    train, low, high = split_events(hits.charge_events(time, charge), path)
    found = pulses(time, hit, vdd / 2)

    # Time the first hit that answers a pulse of the train
    answering = sorted(rise for event in train for rise in answers(found, event))
    wake = answering[0] - enable if answering else None

    # Count wrong hits over the whole run; the train's pulses before the wake are not misses
    score = hits.score([*train, low, high], found)
    missed = 0
    if answering:
        missed = sum(not answers(found, event) for event in train if event.time >= answering[0] - hits.WINDOW)
    return Wake(wake, score.false_hits, score.long_hits, int(bool(answers(found, low))), int(not answers(found, high)),
                len(train), missed)


def score_quiet(time, charge, hit, out, vthr, vdd, path):
    """Wrong hits and the early pulses' decisions of the quiet channel, which has no train, with the
    peak of out above vthr at each early pulse (V, negative below it)."""
    events = hits.charge_events(time, charge)
    low = [event for event in events if event.charge_e < hits.THRESHOLD_E]
    high = [event for event in events if event.charge_e >= hits.THRESHOLD_E]
    if len(low) != 1 or len(high) != 1 or len(events) != 2:
        raise WaveformError(f"{path}: the quiet channel got {len(events)} pulses, one below and one above the threshold expected")
    if near := hits.ambiguous(events):
        raise WaveformError(f"{path}: a pulse of {near[0].charge_e:.0f} e- is too near the threshold to judge")
    found = pulses(time, hit, vdd / 2)
    score = hits.score(events, found)
    wake = Wake(None, score.false_hits, score.long_hits, int(bool(answers(found, low[0]))),
                int(not answers(found, high[0])), 0)
    return wake, [peak_over(time, out, vthr, event.time) for event in (low[0], high[0])]


def peak_over(time, out, vthr, start):
    """Highest out - vthr within the answer window of a pulse that starts at start."""
    inside = [after - threshold for moment, after, threshold in zip(time, out, vthr)
              if start <= moment <= start + hits.WINDOW]
    if not inside:
        raise WaveformError(f"no sample of out within {hits.WINDOW * 1e9:.0f} ns of the pulse at {start * 1e6:.3f} us")
    return max(inside)


def final_levels(path, channels=FINAL_CHANNELS):
    """vthr - out of each channel at the enabled operating point, from the short run that keeps it."""
    names = [f"{part}_{channel}" for channel in channels for part in ("out", "vthr")]
    time, traces = read_traces(path, names)
    finals = {}
    for channel in channels:
        start = traces[f"vthr_{channel}"][0] - traces[f"out_{channel}"][0]
        end = traces[f"vthr_{channel}"][-1] - traces[f"out_{channel}"][-1]
        if abs(end - start) > FINAL_STEADY:
            raise WaveformError(f"{path}: the threshold of channel {channel} moves {(end - start) * 1e3:.2f} mV "
                                f"over {time[-1] * 1e6:.2g} us from the enabled operating point, so it is no final value")
        finals[channel] = start
    return finals


def settle_time(time, enable, out, vthr, count, final):
    """(settling time from enable, end drift) of the threshold above the baseline.

    vthr - out is sampled just before each pulse of the train and compared with its final value,
    from the enabled operating point. The settling time ends at the sample after the last one more
    than one LSB from it.
    """
    samples = []
    for index in range(count):
        moment = enable + TRAIN_START + index * PERIOD - SAMPLE_LEAD
        if moment > time[-1]:
            break
        samples.append((moment, sample_at(time, vthr, moment) - sample_at(time, out, moment)))
    if len(samples) < 12:
        raise WaveformError("fewer than 12 samples of the threshold after enable")
    if not THRESHOLD_RANGE[0] < final < THRESHOLD_RANGE[1]:
        raise WaveformError(f"the threshold ends {final * 1e3:.1f} mV above the baseline, outside "
                            f"{THRESHOLD_RANGE[0] * 1e3:.0f} to {THRESHOLD_RANGE[1] * 1e3:.0f} mV, so the channel is not working")
    settled = samples[0][0] - enable
    for moment, value in samples:
        if abs(value - final) > LSB:
            settled = moment + PERIOD - enable
    drift = abs(samples[-1][1] - samples[-11][1])
    return settled, drift


def sample_at(time, values, moment):
    for index in range(1, len(time)):
        if time[index] >= moment:
            share = (moment - time[index - 1]) / (time[index] - time[index - 1])
            return values[index - 1] + share * (values[index] - values[index - 1])
    raise WaveformError("a sample time is past the end of the run")


def score_run(folder, vdd):
    finals = final_levels(folder / "wakeup_final.txt")
    names = ["en", *(f"{part}_{channel}" for channel in CHANNELS for part in ("charge", "hit"))]
    time, traces = read_traces(folder / "wakeup.txt", names)
    enable = enable_time(time, traces["en"], vdd, folder / "wakeup.txt")
    levels = [f"{part}_{channel}" for channel in CHANNELS for part in ("out", "vthr")]
    level_time, level_traces = read_traces(folder / "wakeup_levels.txt", levels)
    results = {}
    for channel in CHANNELS:
        wake = score_channel(time, enable, traces[f"charge_{channel}"], traces[f"hit_{channel}"], vdd, folder)
        settled, drift = settle_time(level_time, enable, level_traces[f"out_{channel}"],
                                     level_traces[f"vthr_{channel}"], wake.pulses, finals[channel])
        results[channel] = (wake, settled, drift)

    # Sample the quiet channels' thresholds at the same moments as the train channels'
    quiet = folder / "wakeup_quiet.txt"
    parts = ("charge", "hit", "out", "vthr")
    quiet_time, quiet_traces = read_traces(quiet, ["en", *(f"{part}_{channel}" for channel in QUIET for part in parts)])
    if enable_time(quiet_time, quiet_traces["en"], vdd, quiet) != enable:
        raise WaveformError(f"{quiet}: en rises at another time than in wakeup.txt")
    pulses_count = max(result[0].pulses for result in results.values())
    peaks = {}
    for channel in QUIET:
        trace = {part: quiet_traces[f"{part}_{channel}"] for part in parts}
        wake, peaks[channel] = score_quiet(quiet_time, trace["charge"], trace["hit"], trace["out"], trace["vthr"],
                                           vdd, f"{quiet} ({channel})")
        settled, drift = settle_time(quiet_time, enable, trace["out"], trace["vthr"], pulses_count, finals[channel])
        results[channel] = (wake, settled, drift)

    # Baseline that the train costs the 10 nA channel, at the last sample
    moment = enable + TRAIN_START + (pulses_count - 1) * PERIOD - SAMPLE_LEAD
    shift = (sample_at(level_time, level_traces[f"out_{CHANNELS[0]}"], moment)
             - sample_at(quiet_time, quiet_traces[f"out_{QUIET[0]}"], moment))
    return results, shift, peaks


def print_wake(wakes, missing):
    """The wake_us figure: the latest first hit, or failed with the reason when a channel had none."""
    if None in wakes:
        print(missing)
        print("wake_us = failed")
    else:
        print(f"wake_us = {max(wakes) * 1e6:.4g}")


def main():
    try:
        results, shift, peaks = score_run(run_folder(), supply())
    except (WaveformError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for channel, (wake, settled, drift) in results.items():
        shown = "none" if wake.wake is None else f"{wake.wake * 1e6:.4g} us"
        first = "" if channel in QUIET else f"first hit {shown}, {wake.train_misses} train pulses missed after it, "
        print(f"channel {channel}: {first}{wake.false_hits} false, {wake.long_hits} too long, "
              f"{LOW_E} e- fired {wake.fired_low}, {HIGH_E} e- missed {wake.missed_high}, "
              f"settled {settled * 1e6:.4g} us, drift {drift * 1e3:.3g} mV over the last 10 us")
    trains = {channel: result for channel, result in results.items() if channel not in QUIET}
    quiet = {channel: result for channel, result in results.items() if channel in QUIET}
    wakes = [wake.wake for wake, _, _ in trains.values()]
    print(f"false_hits = {sum(wake.false_hits + wake.long_hits for wake, _, _ in results.values())}")
    print(f"train_misses = {sum(wake.train_misses for wake, _, _ in trains.values())}")
    print(f"early_errors = {sum(wake.early_errors for wake, _, _ in trains.values())}")
    print(f"early_errors_quiet = {sum(wake.early_errors for wake, _, _ in quiet.values())}")
    print(f"quiet_low_over_mv = {max(low for low, _ in peaks.values()) * 1e3:.3g}")
    print(f"quiet_high_over_mv = {min(high for _, high in peaks.values()) * 1e3:.3g}")
    print(f"end_drift_mv = {max(drift for _, _, drift in results.values()) * 1e3:.3g}")
    print(f"train_shift_mv = {shift * 1e3:.3g}")
    print(f"settle_us = {max(settled for _, settled, _ in trains.values()) * 1e6:.4g}")
    print(f"settle_quiet_us = {max(settled for _, settled, _ in quiet.values()) * 1e6:.4g}")
    print_wake(wakes, "a channel detected no pulse of the train")
    return 0


if __name__ == "__main__":
    sys.exit(main())
