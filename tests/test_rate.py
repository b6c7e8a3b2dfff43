"""Rate and dead-time post-processing on synthetic waveforms"""

import pytest

from jorum_spark import deadtime, rate
from jorum_spark.waveform import WaveformError

from test_chain import VDD, current, square, write

SHIFT = 0.5e-9
GAIN = 20e-6
BASE = 0.55


def grid(events, end):
    """1 ns steps for 1.5 us after each pulse and 50 ns elsewhere, so long runs stay small."""
    moments = set(round(index * 50e-9, 12) for index in range(int(end / 50e-9)))
    for start, _ in events:
        first = int((start - 0.2e-6) / 1e-9)
        moments.update(round(index * 1e-9, 12) for index in range(first, first + 1700))
    return sorted(moments)


def train(start, period, count):
    return [(start + index * period + SHIFT, 3000) for index in range(count)]


def out_trace(time, events, step_e):
    """Baseline stepping by step_e a pulse, with a 3000 e- bump 100 ns long after each pulse."""
    trace = []
    for moment in time:
        done = sum(1 for start, _ in events if start + 0.3e-6 <= moment)
        bump = any(start <= moment < start + 100e-9 for start, _ in events)
        trace.append(BASE + done * step_e * GAIN + (3000 * GAIN if bump else 0.0))
    return trace


def rate_case(folder, period, count, step_e, missing_after=None):
    events = train(10e-6, period, count)
    time = grid(events, 10e-6 + (count + 1) * period)
    edges = [(start + 40e-9, start + 140e-9) for start, _ in events if missing_after is None or start < missing_after]
    vthr = [BASE + 2000 * GAIN] * len(time)
    write(folder / "rate.txt", time, [current(time, events), square(time, edges), out_trace(time, events, step_e), vthr])


def test_train_shift_gain_and_threshold(tmp_path):
    print("twelve pulses at 1 MHz whose baseline steps 1 e- a pulse")
    rate_case(tmp_path, 1e-6, 12, 1.0)
    frequency, score, per_electron, margin, shifts = rate.score_run(tmp_path, VDD)
    assert frequency == pytest.approx(1e6, rel=1e-3)
    assert score.errors == 0 and score.events == 12
    assert per_electron == pytest.approx(GAIN, rel=1e-3)
    assert margin == pytest.approx(2000 * GAIN, rel=1e-3)
    assert shifts["baseline"] / GAIN == pytest.approx(11.0, abs=1e-3)
    assert shifts["threshold"] / GAIN == pytest.approx(-11.0, abs=1e-3)


def test_missed_train_pulses_are_counted(tmp_path):
    print("a 100 kHz train that stops answering after 45 us")
    rate_case(tmp_path, 10e-6, 6, 0.5, missing_after=45e-6)
    score = rate.score_run(tmp_path, VDD)[1]
    assert score.misses == 2


def test_missing_rate_file_fails(tmp_path):
    print("a run folder without rate.txt")
    with pytest.raises(WaveformError):
        rate.score_run(tmp_path, VDD)


def deadtime_case(folder, delay, own, over=0.9e-6, extra=()):
    events = [(10e-6 + SHIFT, 20000), (10e-6 + delay + SHIFT, 3000)]
    time = grid(events, 12e-6 + delay)
    edges = [(10e-6 + 30e-9, 10e-6 + 30e-9 + over)]
    if own:
        edges.append((10e-6 + delay + 40e-9, 10e-6 + delay + 80e-9))
    edges += list(extra)
    flat = [BASE] * len(time)
    write(folder / "deadtime.txt", time, [current(time, events), square(time, edges), flat, flat])


def test_small_pulse_with_its_own_hit(tmp_path):
    print("3000 e- 2 us after 20 ke-, answered")
    deadtime_case(tmp_path, 2e-6, True)
    delay, over, own, false = deadtime.score_run(tmp_path, VDD)
    assert delay == pytest.approx(2e-6, abs=1e-9)
    assert over == pytest.approx(0.9e-6, abs=2e-9)
    assert own and false == 0


def test_small_pulse_merged_into_the_large_hit(tmp_path):
    print("3000 e- 0.5 us after 20 ke-, inside its hit")
    deadtime_case(tmp_path, 0.5e-6, False)
    assert deadtime.score_run(tmp_path, VDD)[2:] == (False, 0)


def test_late_hit_is_counted_as_other(tmp_path):
    print("a hit 1 us after the small pulse answers neither")
    deadtime_case(tmp_path, 1.5e-6, False, extra=[(12.5e-6, 12.6e-6)])
    assert deadtime.score_run(tmp_path, VDD)[2:] == (False, 1)


def test_large_hit_that_never_ends_fails(tmp_path):
    print("the 20 ke- hit is still high at the end")
    deadtime_case(tmp_path, 1e-6, False, over=10e-6)
    with pytest.raises(WaveformError):
        deadtime.score_run(tmp_path, VDD)
