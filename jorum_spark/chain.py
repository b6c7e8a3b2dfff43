"""Hit errors of the chain bench"""

import os
import sys

from . import hits
from .waveform import WaveformError, crossings, pulses, read_traces, run_folder

CHANNELS = ("10na", "0na")


def supply():
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise WaveformError("SIGNOFF_VDD is not set to the corner's supply") from None


def score_run(path, vdd):
    names = ["inj", *(f"{part}_{channel}" for channel in CHANNELS for part in ("charge", "hit"))]
    time, traces = read_traces(path, names)
    injections = crossings(time, traces["inj"], vdd / 2, 1)
    releases = crossings(time, traces["inj"], vdd / 2, -1)
    if not injections:
        raise WaveformError(f"{path}: inj never rises")
    total = hits.Score()
    for channel in CHANNELS:
        events = hits.charge_events(time, traces[f"charge_{channel}"])
        if not events:
            raise WaveformError(f"{path}: no detector charge reached channel {channel}")
        if near := hits.ambiguous(events):
            raise WaveformError(f"{path}: a pulse of {near[0].charge_e:.0f} e- is too near the threshold to judge")
        events += [hits.Event(time, 3000, "inject") for time in injections]
        events += [hits.Event(time, 0, "release") for time in releases]
        found = pulses(time, traces[f"hit_{channel}"], vdd / 2)
        part = hits.score(events, found)
        print(f"channel {channel}: {part.events} events, {part.hits} hits, {part.misses} missed, "
              f"{part.false_hits} false, {part.long_hits} too long")
        total.add(part)
    return total


def main():
    try:
        total = score_run(run_folder() / "chain.txt", supply())
    except (WaveformError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"missed_hits = {total.misses}")
    print(f"false_hits = {total.false_hits}")
    print(f"long_hits = {total.long_hits}")
    print(f"errors = {total.errors}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
