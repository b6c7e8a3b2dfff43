"""S-curve hit fractions"""

import pytest

from jorum_spark import scurve
from jorum_spark.waveform import WaveformError


def trains(fired_per_charge, vdd=1.8, step=50e-9):
    """inj and hit traces where the first n injections of each train give a hit about 100 ns wide."""
    rises = scurve.schedule()
    stop = rises[-1] + scurve.PERIOD
    time = [index * step for index in range(int(stop / step) + 1)]
    inj = [0.0] * len(time)
    hit = [0.0] * len(time)
    for index, rise in enumerate(rises):
        fires = index % scurve.INJECTIONS < fired_per_charge[index // scurve.INJECTIONS]
        for point, moment in enumerate(time):
            if rise <= moment < rise + scurve.HIGH:
                inj[point] = vdd
            if fires and rise + 100e-9 <= moment < rise + 225e-9:
                hit[point] = vdd
    return time, inj, hit


def test_fractions_follow_the_hits_of_each_train():
    print("counting hits over 13 trains of known counts")
    fired = [0, 1, 2, 4, 8, 16, 32, 40, 48, 56, 60, 63, 64]
    time, inj, hit = trains(fired)
    assert scurve.fractions(time, inj, hit, 1.8) == pytest.approx([count / 64 for count in fired])


def test_a_missing_injection_fails():
    print("dropping the last injection")
    time, inj, hit = trains([32] * 13)
    cut = int((scurve.schedule()[-1] - 10e-9) / 50e-9)
    with pytest.raises(WaveformError, match="injections"):
        scurve.fractions(time[:cut], inj[:cut], hit[:cut], 1.8)


def test_repeated_time_points_are_dropped():
    print("reading a waveform with a repeated breakpoint")
    time, inj, hit = scurve.rising([[0.0, 1.0, 1.0, 2.0], [0, 1, 1, 0], [0.0, 1.0, 1.0, 2.0], [0, 0, 1, 1]])
    assert time == [0.0, 1.0, 2.0] and inj == [0, 1, 0] and hit == [0, 0, 1]
