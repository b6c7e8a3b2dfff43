"""Phase margin from loop-gain files"""

import cmath
import math

import pytest

from jorum_spark.loop import phase_margins, read_loop, worst
from jorum_spark.waveform import WaveformError


def two_pole(gain, first, second, points=400):
    frequency = [10 ** (index / 40) for index in range(points)]
    values = [gain / ((1 + 1j * f / first) * (1 + 1j * f / second)) for f in frequency]
    return frequency, values


def expected_margin(gain, first, second):
    # Solve |T| = 1 by bisection on a log scale
    low, high = 1.0, 1e10
    for _ in range(200):
        middle = math.sqrt(low * high)
        value = gain / abs((1 + 1j * middle / first) * (1 + 1j * middle / second))
        low, high = (middle, high) if value > 1 else (low, middle)
    angle = -math.degrees(math.atan(low / first)) - math.degrees(math.atan(low / second))
    return low, 180 + angle


def test_two_pole_margin_matches_hand_value():
    print("checking a two-pole loop against its closed form")
    unity, margin = expected_margin(100, 1e5, 1e7)
    found = phase_margins(*two_pole(100, 1e5, 1e7))
    assert len(found) == 1
    assert found[0][0] == pytest.approx(unity, rel=0.01)
    assert found[0][1] == pytest.approx(margin, abs=0.3)


def test_second_pole_lower_gives_lower_margin():
    # A factor of 2 in the second pole must move the margin visibly
    wide = phase_margins(*two_pole(100, 1e5, 2e7))[0][1]
    narrow = phase_margins(*two_pole(100, 1e5, 1e7))[0][1]
    assert wide > narrow + 8


def test_phase_past_minus_180_is_unwrapped():
    # Three poles put the phase below -180 before unity gain: the margin is negative
    frequency = [10 ** (index / 40) for index in range(400)]
    values = [1000 / (1 + 1j * f / 1e4) ** 3 for f in frequency]
    margin = phase_margins(frequency, values)[0][1]
    assert margin < 0


def test_inverted_loop_is_refused():
    frequency, values = two_pole(100, 1e5, 1e7)
    with pytest.raises(WaveformError):
        phase_margins(frequency, [-value for value in values])


def test_no_crossing_is_refused():
    frequency, values = two_pole(100, 1e5, 1e7, points=100)
    with pytest.raises(WaveformError):
        phase_margins(frequency, values)


def test_file_round_trip(tmp_path):
    frequency, values = two_pole(100, 1e5, 1e7)
    path = tmp_path / "loop_main.txt"
    path.write_text("".join(f" {f:.8e} {v.real:.8e} {v.imag:.8e}\n" for f, v in zip(frequency, values)))
    assert phase_margins(*read_loop(path))[0][1] == pytest.approx(expected_margin(100, 1e5, 1e7)[1], abs=0.3)


def test_garbled_and_missing_files_fail(tmp_path):
    with pytest.raises(WaveformError):
        read_loop(tmp_path / "absent.txt")
    path = tmp_path / "loop_bad.txt"
    path.write_text(" 1.0 2.0 3.0\n 2.0 nan 1.0\n")
    with pytest.raises(WaveformError):
        read_loop(path)
    path.write_text(" 1.0 2.0 3.0\n 2.0 1.0\n")
    with pytest.raises(WaveformError):
        read_loop(path)


def test_every_crossing_is_found_and_the_worst_taken_in_either_order():
    print("judging a loop gain that crosses unity twice")
    # |T| falls through 1, rises above it, and falls through again with another phase
    frequency = [1, 2, 3, 4, 5, 6]
    values = [10, 0.5 * cmath.exp(-1j * math.radians(60)), 2 * cmath.exp(-1j * math.radians(100)),
              0.5 * cmath.exp(-1j * math.radians(150)), 0.1, 0.05]
    found = phase_margins(frequency, values)
    assert len(found) == 2
    assert worst(found)[1] == pytest.approx(worst(list(reversed(found)))[1])
    assert worst(found)[1] < found[0][1]
    with pytest.raises(WaveformError):
        worst([])
