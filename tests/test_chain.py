"""Chain post-processing on synthetic waveforms"""

import pytest

from jorum_spark import chain, hits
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

