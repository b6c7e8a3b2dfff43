"""Wake-up time and false hits of the wakeup bench"""

import sys

from . import hits
from .chain import supply
from .waveform import WaveformError, crossings, pulses, read_traces, run_folder


def wake_time(path, vdd):
    """(seconds from enable to the first hit that answers a pulse, false hits, pulses)."""
    time, traces = read_traces(path, ["en", "charge", "hit"])
    enables = crossings(time, traces["en"], vdd / 2, 1)
    if len(enables) != 1:
        raise WaveformError(f"{path}: en rises {len(enables)} times, once expected")
    events = hits.charge_events(time, traces["charge"])
    if not events or min(event.charge_e for event in events) < hits.THRESHOLD_E * 1.25:
        raise WaveformError(f"{path}: the pulse train is missing or below 2500 e-")
    found = pulses(time, traces["hit"], vdd / 2)
    answering = [rise for rise, _ in found if any(event.time <= rise <= event.time + hits.WINDOW for event in events)]
    false = len(found) - len(answering)
    if not answering:
        return None, false, len(events)
    return answering[0] - enables[0], false, len(events)


def main():
    try:
        wake, false, count = wake_time(run_folder() / "wakeup.txt", supply())
    except (WaveformError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"{count} pulses of the train, {false} false hits")
    print(f"false_hits = {false}")
    if wake is None:
        print("no pulse of the train was detected")
        print("wake_us = failed")
        return 0
    print(f"wake_us = {wake * 1e6:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
