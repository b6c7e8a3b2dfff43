"""Phase margin from a loop-gain file"""

import cmath
import math
import sys

from .waveform import WaveformError, read_columns, run_folder


def phase_margins(frequency, gain):
    """[(unity-gain frequency, phase margin in degrees)] at every downward |T| = 1 crossing.

    T is the loop gain of a negative-feedback loop, positive at low frequency, so the
    margin is 180 degrees plus its unwrapped phase at the crossing.
    """
    if len(frequency) != len(gain) or len(gain) < 2:
        raise WaveformError("the loop gain needs two points or more, one for each frequency")
    if gain[0].real <= 0 or abs(gain[0]) <= 1:
        raise WaveformError(f"T at {frequency[0]:g} Hz is {gain[0]:.3g}: not a negative-feedback loop with gain above 1")
    phase = [math.degrees(cmath.phase(gain[0]))]
    for value in gain[1:]:
        step = math.degrees(cmath.phase(value)) - phase[-1]
        phase.append(phase[-1] + step - 360 * round(step / 360))
    found = []
    for index in range(1, len(gain)):
        low, high = abs(gain[index - 1]), abs(gain[index])
        if low >= 1 > high:
            share = math.log(low) / (math.log(low) - math.log(high))
            unity = frequency[index - 1] * (frequency[index] / frequency[index - 1]) ** share
            angle = phase[index - 1] + share * (phase[index] - phase[index - 1])
            found.append((unity, 180 + angle))
    if not found:
        raise WaveformError("|T| never falls through 1 in the swept range")
    return found


def worst(margins):
    """The (unity-gain frequency, margin) pair with the smallest margin."""
    if not margins:
        raise WaveformError("no phase margin to judge")
    return min(margins, key=lambda pair: pair[1])


def read_loop(path):
    frequency, real, imaginary = read_columns(path, 3)
    return frequency, [complex(a, b) for a, b in zip(real, imaginary)]


def main():
    files = sorted(run_folder().glob("loop*.txt"))
    if not files:
        print("error: no loop*.txt file in the run folder", file=sys.stderr)
        return 1
    for path in files:
        print(f"reading {path.name}")
        try:
            margins = phase_margins(*read_loop(path))
        except WaveformError as error:
            print(f"error: {path.name}: {error}", file=sys.stderr)
            return 1
        unity, margin = worst(margins)
        print(f"ugf_hz = {unity:.6g}")
        print(f"pm_deg = {margin:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
