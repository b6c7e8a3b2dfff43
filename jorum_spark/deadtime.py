"""Second pulse after a large one: answered or merged"""

import sys

from . import hits
from .chain import supply
from .waveform import WaveformError, pulses, read_traces, run_folder

LARGE_E = 20000
SMALL_E = 3000


def score_run(folder, vdd):
    """(delay, time over threshold of the large pulse, whether the small pulse got its own hit, other hits)."""
    path = folder / "deadtime.txt"
    time, traces = read_traces(path, ["charge", "hit", "out", "vthr"])
    events = hits.charge_events(time, traces["charge"])
    charges = [round(event.charge_e) for event in events]
    if len(events) != 2 or abs(charges[0] - LARGE_E) > 0.02 * LARGE_E or abs(charges[1] - SMALL_E) > 0.02 * SMALL_E:
        raise WaveformError(f"{path}: pulses of {charges} e-, {LARGE_E} then {SMALL_E} e- expected")
    large, small = events
    found = pulses(time, traces["hit"], vdd / 2)
    first = [edge for edge in found if large.time <= edge[0] <= large.time + hits.WINDOW]
    if not first or first[0][1] is None:
        raise WaveformError(f"{path}: the {LARGE_E} e- pulse has no hit that ends")
    own = [edge for edge in found if small.time <= edge[0] <= small.time + hits.WINDOW]
    false = len(found) - 1 - len(own)
    return small.time - large.time, first[0][1] - first[0][0], bool(own), false


def main():
    try:
        delay, over, own, false = score_run(run_folder(), supply())
    except (WaveformError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"{SMALL_E} e- {delay * 1e6:.3g} us after {LARGE_E} e-: time over threshold {over * 1e6:.3g} us, "
          f"{'its own hit' if own else 'no hit of its own'}, {false} other hit(s)")
    print(f"delay_us = {delay * 1e6:.3g}")
    print(f"tot_20k_us = {over * 1e6:.3g}")
    print(f"answered = {int(own)}")
    print(f"false_hits = {false}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
