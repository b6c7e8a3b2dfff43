"""Power-up wake-up post-processing on synthetic waveforms"""

import pytest

from jorum_spark import powerup
from jorum_spark.waveform import WaveformError

from test_chain import STEP, VDD, current, square, write

ENABLE = 3e-6
LENGTH = 34e-6

# Start every pulse half a step off the time grid, so that each one spans exactly five samples
SHIFT = STEP / 2
TRAIN = [ENABLE + 0.5e-6 + index * 1e-6 + SHIFT for index in range(30)]
LOW = ENABLE + 16e-6 + SHIFT
HIGH = ENABLE + 17e-6 + SHIFT


def events():
    return [(LOW, 1500), (HIGH, 2500), *((start, 3000) for start in TRAIN)]


def answer(start):
    return (start + 40e-9, start + 60e-9)


def channel_hits(first, dropped=None, low_fires=False, stray=()):
    """Answers to the train from its first-th pulse on, without the dropped one, and to the 2500 e- pulse."""
    edges = [answer(start) for index, start in enumerate(TRAIN) if index >= first and index != dropped]
    edges.append(answer(HIGH))
    if low_fires:
        edges.append(answer(LOW))
    return sorted([*edges, *stray])


def write_run(folder, hits_10na, hits_0na, charge_events=None):
    time = [index * STEP for index in range(int(LENGTH / STEP))]
    charges = current(time, events() if charge_events is None else charge_events)
    columns = [square(time, [(ENABLE, LENGTH)]), charges, square(time, hits_10na), charges, square(time, hits_0na)]
    write(folder / "powerup.txt", time, columns)


def run_main(folder):
    """Run the post-processor on a folder as signoff does, and return its exit status."""
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("SIGNOFF_VDD", str(VDD))
        patch.setenv("SIGNOFF_DIR", str(folder))
        return powerup.main()


def test_latest_channel_sets_the_wake_time(tmp_path, capsys):
    print("the 10 nA channel answers from the 8th train pulse, the 0 nA channel from the 12th")
    write_run(tmp_path, channel_hits(7), channel_hits(11))
    results = powerup.score_run(tmp_path, VDD)
    assert results["10na"].wake == pytest.approx(7.54e-6, abs=2e-9)
    assert results["0na"].wake == pytest.approx(11.54e-6, abs=2e-9)
    assert run_main(tmp_path) == 0
    printed = capsys.readouterr().out.split("\n")
    assert "wake_us = 11.54" in printed
    assert "misses = 0" in printed
    assert "false_hits = 0" in printed
    assert "early_errors = 0" in printed


def test_latest_channel_in_the_other_order(tmp_path, capsys):
    print("the same with the channels swapped")
    write_run(tmp_path, channel_hits(11), channel_hits(7))
    assert run_main(tmp_path) == 0
    assert "wake_us = 11.54" in capsys.readouterr().out.split("\n")


def test_misses_false_hits_and_early_errors_are_counted(tmp_path, capsys):
    print("the 10 nA channel drops one train pulse and fires on 1500 e-; the 0 nA channel has one stray hit")
    stray = [(ENABLE + 25.2e-6, ENABLE + 25.3e-6)]
    write_run(tmp_path, channel_hits(5, dropped=20, low_fires=True), channel_hits(5, stray=stray))
    assert run_main(tmp_path) == 0
    printed = capsys.readouterr().out.split("\n")
    assert "misses = 1" in printed
    assert "false_hits = 2" in printed
    assert "early_errors = 1" in printed


def test_channel_that_never_answers_fails_the_wake_time(tmp_path, capsys):
    print("the 0 nA channel answers no train pulse")
    write_run(tmp_path, channel_hits(3), channel_hits(30))
    assert run_main(tmp_path) == 0
    printed = capsys.readouterr().out.split("\n")
    assert "wake_us = failed" in printed


def test_missing_train_fails(tmp_path):
    write_run(tmp_path, [], [], charge_events=events()[:2])
    with pytest.raises(WaveformError):
        powerup.score_run(tmp_path, VDD)


def test_missing_file_fails(tmp_path):
    assert run_main(tmp_path) == 1


def test_garbled_waveform_fails(tmp_path):
    write_run(tmp_path, channel_hits(3), channel_hits(3))
    rows = (tmp_path / "powerup.txt").read_text().split("\n")
    rows[1000] = rows[1000].replace("e", "x", 3)
    (tmp_path / "powerup.txt").write_text("\n".join(rows))
    assert run_main(tmp_path) == 1
