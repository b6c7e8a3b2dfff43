"""Hit scoring against detector charge"""

import pytest

from jorum_spark import hits
from jorum_spark.waveform import WaveformError, crossings, pulses, read_traces

ELECTRON = hits.ELECTRON


def charge_trace(events, step=1e-9, end=20e-6):
    """Time and current for 5 ns pulses of the given charges at the given times."""
    time = [index * step for index in range(int(end / step) + 1)]
    current = [0.0] * len(time)
    for start, charge in events:
        for index, moment in enumerate(time):
            if start <= moment < start + 5e-9:
                current[index] = charge * ELECTRON / 5e-9
    return time, current


def test_charge_of_each_pulse_is_recovered():
    print("integrating three pulses of known charge")
    time, current = charge_trace([(1e-6, 1000), (3e-6, 3000), (5e-6, 20000)])
    events = hits.charge_events(time, current)
    assert [round(event.time * 1e6, 2) for event in events] == [1.0, 3.0, 5.0]
    for event, charge in zip(events, (1000, 3000, 20000)):
        assert event.charge_e == pytest.approx(charge, rel=0.05)
    assert [event.wants_hit for event in events] == [False, True, True]


def test_pulse_running_off_the_end_fails():
    time, current = charge_trace([(19.998e-6, 3000)])
    with pytest.raises(ValueError):
        hits.charge_events(time, current)


def test_crossings_and_pulses():
    time = [0, 1, 2, 3, 4, 5]
    values = [0, 2, 0, 0, 2, 2]
    assert crossings(time, values, 1, 1) == [0.5, 3.5]
    assert crossings(time, values, 1, -1) == [1.5]
    assert pulses(time, values, 1) == [(0.5, 1.5), (3.5, None)]
    with pytest.raises(ValueError):
        crossings(time, values, 1, 0)


def test_score_counts_misses_false_and_long_hits():
    events = [hits.Event(1e-6, 3000, "detector"), hits.Event(3e-6, 1000, "detector"), hits.Event(5e-6, 3000, "detector")]
    # First answered, a hit after the 1000 e- pulse, the third missed, one stuck high
    found = [(1.05e-6, 1.1e-6), (3.05e-6, 3.1e-6), (8e-6, None)]
    score = hits.score(events, found)
    assert (score.misses, score.false_hits, score.long_hits) == (1, 2, 1)
    assert score.errors == 4


def test_hit_outside_window_does_not_answer():
    events = [hits.Event(1e-6, 3000, "detector")]
    late = hits.score(events, [(1e-6 + 2 * hits.WINDOW, 1.5e-6)])
    early = hits.score(events, [(0.9e-6, 0.95e-6)])
    assert (late.misses, late.false_hits) == (1, 1)
    assert (early.misses, early.false_hits) == (1, 1)


def test_clean_run_scores_zero():
    events = [hits.Event(1e-6, 3000, "detector"), hits.Event(2e-6, 500, "detector")]
    assert hits.score(events, [(1.03e-6, 1.05e-6)]).errors == 0


def test_ambiguous_charge_is_flagged():
    events = [hits.Event(1e-6, 2100, "detector"), hits.Event(2e-6, 3000, "detector")]
    assert [event.charge_e for event in hits.ambiguous(events)] == [2100]


def test_trace_file_checks(tmp_path):
    path = tmp_path / "trace.txt"
    path.write_text(" 0 1 0 5\n 1 2 1 6\n")
    time, traces = read_traces(path, ["a", "b"])
    assert time == [0, 1] and traces == {"a": [1, 2], "b": [5, 6]}
    path.write_text(" 0 1 0 5\n 1 2 2 6\n")
    with pytest.raises(WaveformError):
        read_traces(path, ["a", "b"])
    path.write_text(" 0 1 0 5\n 1 2 x 6\n")
    with pytest.raises(WaveformError):
        read_traces(path, ["a", "b"])
    path.write_text("")
    with pytest.raises(WaveformError):
        read_traces(path, ["a", "b"])


def test_margin_edges_are_rounded_to_the_electron():
    print("1500 and 2500 e- read a hair inside the margin are outside it; 1501 and 2499 e- are inside")
    events = [hits.Event(0.0, charge, "detector") for charge in (1500.0004, 2499.9996, 1501, 2499)]
    assert [event.charge_e for event in hits.ambiguous(events)] == [1501, 2499]
