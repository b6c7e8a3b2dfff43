"""Wake-up post-processing on synthetic waveforms"""

import pytest

from jorum_spark import wakeup
from jorum_spark.waveform import WaveformError

from test_chain import STEP, VDD, current, square, write

ENABLE = 1e-6
COUNT = 20


# Start every pulse half a step off the time grid, so that each one spans exactly five samples
SHIFT = STEP / 2


def train():
    return [(ENABLE + 0.5e-6 + index * 1e-6 + SHIFT, 3000) for index in range(COUNT)]


def early():
    return [(ENABLE + 10e-6 + SHIFT, 1500), (ENABLE + 11e-6 + SHIFT, 2500)]


def answers(first, extra=()):
    """Hits for every pulse of the train from the first one, the 2500 e- pulse, and any extra."""
    edges = [(start + 40e-9, start + 60e-9) for start, _ in train()[first:]]
    edges.append((ENABLE + 11e-6 + 40e-9, ENABLE + 11e-6 + 60e-9))
    return sorted([*edges, *extra])


def levels(time, settle_10na, settle_0na, drift=0.0):
    """out and vthr of both channels; vthr - out starts 20 mV low and steps to 60 mV at the settle time."""
    out_10na = [0.55 for _ in time]
    vthr_10na = [0.59 if moment < ENABLE + settle_10na else 0.61 for moment in time]
    out_0na = [0.55 + drift * moment / time[-1] for moment in time]
    vthr_0na = [0.59 if moment < ENABLE + settle_0na else 0.61 for moment in time]
    return [out_10na, vthr_10na, out_0na, vthr_0na]


def quiet_answers(extra=()):
    """A hit for the 2500 e- pulse of a quiet channel, and any extra."""
    return sorted([(ENABLE + 11e-6 + 40e-9, ENABLE + 11e-6 + 60e-9), *extra])


def run_main(folder):
    """Run the post-processor on a folder as signoff does, and return its exit status."""
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("SIGNOFF_VDD", str(VDD))
        patch.setenv("SIGNOFF_DIR", str(folder))
        return wakeup.main()


def write_finals(folder, finals):
    """The short run at the enabled operating point: out at 0.55 V and vthr the final value above it."""
    time = [index * 1e-9 for index in range(300)]
    columns = []
    for channel in wakeup.FINAL_CHANNELS:
        columns += [[0.55] * len(time), [0.55 + finals.get(channel, 0.06)] * len(time)]
    write(folder / "wakeup_final.txt", time, columns)


def case(folder, hits_10na, hits_0na, settle_10na=5e-6, settle_0na=5e-6, drift=0.0, events=None,
         quiet_hits=None, quiet_settle=5e-6, quiet_events=None, quiet_offset=0.0, quiet_bump=0.0,
         quiet0_hits=None, quiet0_settle=5e-6, finals=None):
    time = [index * STEP for index in range(int((ENABLE + COUNT * 1e-6) / STEP))]
    enable = square(time, [(ENABLE, 1.0)])
    charges = current(time, events if events is not None else train() + early())
    write(folder / "wakeup.txt", time, [enable, charges, square(time, hits_10na), charges, square(time, hits_0na)])
    write(folder / "wakeup_levels.txt", time, levels(time, settle_10na, settle_0na, drift))
    quiet_charges = current(time, quiet_events if quiet_events is not None else early())
    quiet_out, quiet_vthr = levels(time, quiet_settle, quiet_settle)[:2]
    high = ENABLE + 11e-6 + SHIFT
    quiet_out = [level + quiet_offset + (quiet_bump if high + 30e-9 <= moment <= high + 60e-9 else 0.0)
                 for moment, level in zip(time, quiet_out)]
    quiet_vthr = [level + quiet_offset for level in quiet_vthr]
    quiet0_out, quiet0_vthr = levels(time, quiet0_settle, quiet0_settle)[:2]
    write(folder / "wakeup_quiet.txt", time, [enable, quiet_charges,
                                              square(time, quiet_answers() if quiet_hits is None else quiet_hits),
                                              quiet_out, quiet_vthr, quiet_charges,
                                              square(time, quiet_answers() if quiet0_hits is None else quiet0_hits),
                                              quiet0_out, quiet0_vthr])
    write_finals(folder, finals or {})


def test_worst_channel_sets_wake_and_settle(tmp_path):
    print("scoring a synthetic wake-up of two channels")
    case(tmp_path, answers(3), answers(7), settle_10na=8.2e-6, settle_0na=4.2e-6)
    results, _, _ = wakeup.score_run(tmp_path, VDD)
    assert results["10na"][0].wake == pytest.approx(3.54e-6, abs=2e-9)
    assert results["0na"][0].wake == pytest.approx(7.54e-6, abs=2e-9)
    assert results["10na"][1] == pytest.approx(8.45e-6, abs=1e-9)
    assert results["0na"][1] == pytest.approx(4.45e-6, abs=1e-9)
    assert all(result[0].false_hits == 0 and result[0].early_errors == 0 for result in results.values())


def test_worst_channel_in_the_other_order(tmp_path, capsys):
    case(tmp_path, answers(7), answers(3), settle_10na=4.2e-6, settle_0na=8.2e-6)
    assert wakeup.score_run(tmp_path, VDD)[0]["10na"][0].wake == pytest.approx(7.54e-6, abs=2e-9)
    assert run_main(tmp_path) == 0
    printed = capsys.readouterr().out
    assert "wake_us = 7.54" in printed
    assert "settle_us = 8.45" in printed


def test_fired_low_and_missed_high_are_errors(tmp_path):
    fired = [(ENABLE + 10e-6 + 40e-9, ENABLE + 10e-6 + 60e-9)]
    missed = [edge for edge in answers(3) if abs(edge[0] - (ENABLE + 11.04e-6)) > 1e-9]
    case(tmp_path, answers(3, fired), missed)
    results, _, _ = wakeup.score_run(tmp_path, VDD)
    assert (results["10na"][0].fired_low, results["10na"][0].missed_high) == (1, 0)
    assert (results["0na"][0].fired_low, results["0na"][0].missed_high) == (0, 1)
    assert results["10na"][0].false_hits == 1


def test_long_and_false_hits_are_counted(tmp_path):
    stray = [(ENABLE + 2.2e-6, ENABLE + 2.25e-6), (ENABLE + 15.2e-6, ENABLE + 16.9e-6)]
    case(tmp_path, answers(3, stray), answers(3))
    wake = wakeup.score_run(tmp_path, VDD)[0]["10na"][0]
    assert (wake.false_hits, wake.long_hits) == (2, 1)


def test_no_answer_fails_wake(tmp_path, capsys):
    case(tmp_path, answers(3), [])
    assert run_main(tmp_path) == 0
    assert "wake_us = failed" in capsys.readouterr().out


def test_drifting_end_is_late_against_the_operating_point(tmp_path, capsys):
    print("the 0 nA channel drifts 5 mV over the run, so it leaves one LSB of its final value near its end")
    case(tmp_path, answers(3), answers(3), drift=5e-3)
    results = wakeup.score_run(tmp_path, VDD)[0]
    assert results["0na"][1] == pytest.approx(20.45e-6, abs=1e-9)
    assert results["10na"][1] == pytest.approx(5.45e-6, abs=1e-9)
    run_main(tmp_path)
    assert "settle_us = 20.45" in capsys.readouterr().out


def test_final_value_comes_from_the_operating_point(tmp_path, capsys):
    print("a threshold that ends 4 mV under its operating point never settles, though its end is flat")
    case(tmp_path, answers(3), answers(3), finals={"10na": 0.064})
    results = wakeup.score_run(tmp_path, VDD)[0]
    assert results["10na"][1] == pytest.approx(20.45e-6, abs=1e-9)
    assert results["0na"][1] == pytest.approx(5.45e-6, abs=1e-9)


def test_moving_operating_point_fails(tmp_path):
    print("the 0 nA quiet channel's vthr moves 10 mV in the last row of the short run")
    case(tmp_path, answers(3), answers(3))
    rows = (tmp_path / "wakeup_final.txt").read_text().split("\n")
    rows[-2] = rows[-2].rsplit(" ", 1)[0] + " 6.2e-01"
    (tmp_path / "wakeup_final.txt").write_text("\n".join(rows))
    with pytest.raises(WaveformError):
        wakeup.score_run(tmp_path, VDD)


def test_train_misses_after_the_first_hit_are_counted(tmp_path, capsys):
    print("the 10 nA channel answers from the fourth pulse, then drops two; the blanked pulses before are no misses")
    dropped = [edge for index, edge in enumerate(answers(3)) if index not in (5, 9)]
    case(tmp_path, dropped, answers(6))
    results = wakeup.score_run(tmp_path, VDD)[0]
    assert results["10na"][0].train_misses == 2
    assert results["0na"][0].train_misses == 0
    run_main(tmp_path)
    assert "train_misses = 2" in capsys.readouterr().out


def test_missing_early_pulse_fails(tmp_path):
    case(tmp_path, answers(3), answers(3), events=train())
    with pytest.raises(WaveformError):
        wakeup.score_run(tmp_path, VDD)


@pytest.mark.parametrize("name", ["wakeup_levels.txt", "wakeup_quiet.txt", "wakeup_final.txt"])
def test_missing_file_fails(tmp_path, name):
    case(tmp_path, answers(3), answers(3))
    (tmp_path / name).unlink()
    with pytest.raises(WaveformError):
        wakeup.score_run(tmp_path, VDD)


def test_needs_one_enable(tmp_path):
    time = [index * STEP for index in range(3000)]
    flat = [0.0] * len(time)
    write(tmp_path / "wakeup.txt", time, [flat, current(time, [(1e-6, 3000)]), flat, flat, flat])
    write(tmp_path / "wakeup_levels.txt", time, [flat, flat, flat, flat])
    with pytest.raises(WaveformError):
        wakeup.score_run(tmp_path, VDD)


def test_quiet_channel_is_scored_apart(tmp_path, capsys):
    print("scoring the quiet channels; the 10 nA one settles last and misses its 2500 e- pulse")
    case(tmp_path, answers(3), answers(3), settle_10na=4.2e-6, settle_0na=3.2e-6, quiet_hits=[], quiet_settle=9.2e-6,
         quiet0_settle=7.2e-6)
    results, _, _ = wakeup.score_run(tmp_path, VDD)
    assert results["quiet0"][1] == pytest.approx(7.45e-6, abs=1e-9)
    quiet = results["quiet"]
    assert (quiet[0].fired_low, quiet[0].missed_high) == (0, 1)
    assert quiet[1] == pytest.approx(9.45e-6, abs=1e-9)
    assert run_main(tmp_path) == 0
    printed = capsys.readouterr().out
    assert "early_errors = 0" in printed
    assert "early_errors_quiet = 1" in printed
    assert "settle_us = 4.45" in printed
    assert "settle_quiet_us = 9.45" in printed


def test_quiet_channel_that_fires_low_and_hits_falsely(tmp_path, capsys):
    fired = (ENABLE + 10e-6 + 40e-9, ENABLE + 10e-6 + 60e-9)
    stray = (ENABLE + 2.2e-6, ENABLE + 2.25e-6)
    case(tmp_path, answers(3), answers(3), quiet_hits=quiet_answers([fired, stray]))
    quiet = wakeup.score_run(tmp_path, VDD)[0]["quiet"][0]
    assert (quiet.fired_low, quiet.missed_high, quiet.false_hits) == (1, 0, 2)
    run_main(tmp_path)
    printed = capsys.readouterr().out
    assert "false_hits = 2" in printed
    assert "early_errors_quiet = 1" in printed


def test_quiet_0na_channel_settles_last_in_the_other_order(tmp_path, capsys):
    fired = (ENABLE + 10e-6 + 40e-9, ENABLE + 10e-6 + 60e-9)
    case(tmp_path, answers(3), answers(3), quiet_settle=6.2e-6, quiet0_settle=11.2e-6, quiet0_hits=quiet_answers([fired]))
    run_main(tmp_path)
    printed = capsys.readouterr().out
    assert "settle_quiet_us = 11.45" in printed
    assert "early_errors_quiet = 1" in printed


def test_quiet_channel_with_a_train_pulse_fails(tmp_path):
    case(tmp_path, answers(3), answers(3), quiet_events=early() + train()[:1])
    with pytest.raises(WaveformError):
        wakeup.score_run(tmp_path, VDD)


def test_train_shift_is_train_minus_quiet(tmp_path, capsys):
    case(tmp_path, answers(3), answers(3), quiet_offset=0.012)
    assert wakeup.score_run(tmp_path, VDD)[1] == pytest.approx(-0.012, abs=1e-9)
    run_main(tmp_path)
    assert "train_shift_mv = -12" in capsys.readouterr().out


def test_quiet_pulses_print_their_peak_over_the_threshold(tmp_path, capsys):
    print("the 2500 e- pulse lifts the 10 nA quiet channel's out 80 mV, 20 mV over vthr; the rest stay flat")
    case(tmp_path, answers(3), answers(3), quiet_bump=0.08)
    peaks = wakeup.score_run(tmp_path, VDD)[2]
    assert peaks["quiet"] == [pytest.approx(-0.06, abs=1e-9), pytest.approx(0.02, abs=1e-9)]
    assert peaks["quiet0"] == [pytest.approx(-0.06, abs=1e-9), pytest.approx(-0.06, abs=1e-9)]
    assert run_main(tmp_path) == 0
    printed = capsys.readouterr().out
    assert "quiet_low_over_mv = -60" in printed
    assert "quiet_high_over_mv = -60" in printed


def test_threshold_far_from_the_baseline_fails_settle(tmp_path):
    print("a quiet channel whose out sits 0.5 V below vthr is not working, whatever it settles to")
    case(tmp_path, answers(3), answers(3), finals={"quiet": 0.5})
    with pytest.raises(WaveformError):
        wakeup.score_run(tmp_path, VDD)


@pytest.mark.parametrize("final", [0.02, 0.12])
def test_final_outside_the_working_range_fails(tmp_path, final):
    case(tmp_path, answers(3), answers(3), finals={"0na": final})
    with pytest.raises(WaveformError):
        wakeup.score_run(tmp_path, VDD)
