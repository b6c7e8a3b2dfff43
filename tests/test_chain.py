"""Chain and wake-up post-processing on synthetic waveforms"""

import pytest

from jorum_spark import chain, hits, wakeup
from jorum_spark.waveform import WaveformError

VDD = 1.8
STEP = 1e-9


def square(time, edges):
    """A logic trace, high between each (rise, fall) pair."""
    return [VDD if any(rise <= moment < fall for rise, fall in edges) else 0.0 for moment in time]


def current(time, events):
    return [sum(charge * hits.ELECTRON / 5e-9 for start, charge in events if start <= moment < start + 5e-9) for moment in time]


def write(path, time, traces):
    rows = []
    for index, moment in enumerate(time):
        rows.append("".join(f" {moment:.9e} {trace[index]:.9e}" for trace in traces))
    path.write_text("\n".join(rows) + "\n")


def chain_case(path, hits_10na, hits_0na):
    time = [index * STEP for index in range(12000)]
    charges = [(1e-6, 1000), (3e-6, 3000), (5e-6, 20000)]
    inj = square(time, [(8e-6, 10e-6)])
    traces = [inj, current(time, charges), square(time, hits_10na), current(time, charges), square(time, hits_0na)]
    write(path, time, traces)


def test_clean_chain_has_no_errors(tmp_path):
    print("scoring a clean synthetic chain run")
    answers = [(3.04e-6, 3.06e-6), (5.01e-6, 5.2e-6), (8.05e-6, 8.07e-6)]
    chain_case(tmp_path / "chain.txt", answers, answers)
    assert chain.score_run(tmp_path / "chain.txt", VDD).errors == 0


def test_chain_counts_a_miss_and_a_false_hit(tmp_path):
    good = [(3.04e-6, 3.06e-6), (5.01e-6, 5.2e-6), (8.05e-6, 8.07e-6)]
    # The 0 nA channel misses the injection and fires on the 1000 e- pulse
    bad = [(1.05e-6, 1.06e-6), (3.04e-6, 3.06e-6), (5.01e-6, 5.2e-6)]
    chain_case(tmp_path / "chain.txt", good, bad)
    total = chain.score_run(tmp_path / "chain.txt", VDD)
    assert (total.misses, total.false_hits, total.errors) == (1, 1, 2)


def test_chain_without_injection_fails(tmp_path):
    time = [index * STEP for index in range(2000)]
    flat = [0.0] * len(time)
    write(tmp_path / "chain.txt", time, [flat, current(time, [(1e-6, 3000)]), flat, flat, flat])
    with pytest.raises(WaveformError):
        chain.score_run(tmp_path / "chain.txt", VDD)


def wake_case(path, hit_edges):
    time = [index * STEP for index in range(12000)]
    enable = square(time, [(1e-6, 1.0)])
    train = [(1.5e-6 + index * 1e-6, 3000) for index in range(10)]
    write(path, time, [enable, current(time, train), square(time, hit_edges)])


def test_wake_time_skips_a_long_false_hit(tmp_path):
    print("timing a synthetic wake-up with a false hit first")
    # A long false hit from enable, then the fourth pulse answered
    wake_case(tmp_path / "wakeup.txt", [(1.0e-6, 2.2e-6), (4.53e-6, 4.55e-6), (5.53e-6, 5.55e-6)])
    wake, false, count = wakeup.wake_time(tmp_path / "wakeup.txt", VDD)
    assert wake == pytest.approx(3.53e-6, abs=2e-9)
    assert (false, count) == (1, 10)


def test_wake_time_none_when_nothing_answers(tmp_path):
    wake_case(tmp_path / "wakeup.txt", [])
    assert wakeup.wake_time(tmp_path / "wakeup.txt", VDD)[0] is None


def test_wake_needs_one_enable(tmp_path):
    time = [index * STEP for index in range(3000)]
    write(tmp_path / "wakeup.txt", time, [[0.0] * len(time), current(time, [(1e-6, 3000)]), [0.0] * len(time)])
    with pytest.raises(WaveformError):
        wakeup.wake_time(tmp_path / "wakeup.txt", VDD)
