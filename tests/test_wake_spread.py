"""Quiet wake-up post-processing on synthetic waveforms"""

import pathlib
import tomllib

import pytest

from jorum_spark import wake_spread
from jorum_spark.waveform import WaveformError

from test_chain import STEP, VDD, current, square, write

CASES = tomllib.loads((pathlib.Path(__file__).parent / "cases/wake_spread.toml").read_text())["case"]
ENABLE = 1e-6
LENGTH = 22.5e-6

# Start every pulse half a step off the time grid, so that each one spans exactly five samples
SHIFT = STEP / 2
LOW = ENABLE + 15.5e-6 + SHIFT
HIGH = ENABLE + 16.5e-6 + SHIFT
FULL = [ENABLE + offset * 1e-6 + SHIFT for offset in (19.5, 21.5)]


def events():
    return [(LOW, 1500), (HIGH, 2500), *((start, 3000) for start in FULL)]


def answer(start):
    return (start + 40e-9, start + 60e-9)


def channel_hits(case, channel):
    """Hits of one channel as (rise, fall) pairs, built from a case."""
    first = case.get("first", {}).get(channel, 0)
    dropped = case.get("drop", {}).get(channel)
    edges = [answer(start) for index, start in enumerate(FULL) if index >= first and index != dropped]
    if channel not in case.get("high_missed", []):
        edges.append(answer(HIGH))
    if channel in case.get("low_fires", []):
        edges.append(answer(LOW))
    edges += [(ENABLE + rise * 1e-6, ENABLE + fall * 1e-6) for rise, fall in case.get("stray", {}).get(channel, [])]
    return sorted(edges)


def threshold(time, settle, bump=0.0):
    """out and vthr; vthr - out sits 20 mV under its final 60 mV until enable + settle, and out
    rises by bump for 30 ns in the 2500 e- pulse's answer window."""
    out = [0.55 + (bump if HIGH + 30e-9 <= moment <= HIGH + 60e-9 else 0.0) for moment in time]
    vthr = [0.61 - (0.02 if moment < ENABLE + settle else 0.0) for moment in time]
    return out, vthr


def write_case(folder, case, charge_events=None, bump=0.0):
    time = [index * STEP for index in range(int((ENABLE + LENGTH) / STEP))]
    charges = current(time, events() if charge_events is None else charge_events)
    columns = [square(time, [(ENABLE, 1.0)])]
    for channel in wake_spread.CHANNELS:
        settle = case.get("settle_us", {}).get(channel, 5.0) * 1e-6
        out, vthr = threshold(time, settle, bump if channel == "10na" else 0.0)
        columns += [charges, square(time, channel_hits(case, channel)), out, vthr]
    write(folder / "wake_spread.txt", time, columns)

    # Keep the enabled operating point
    final_time = [index * 1e-9 for index in range(300)]
    finals = []
    for channel in wake_spread.CHANNELS:
        level = case.get("final_mv", {}).get(channel, 60.0) * 1e-3
        finals += [[0.55] * len(final_time), [0.55 + level] * len(final_time)]
    write(folder / "wake_spread_final.txt", final_time, finals)


def run_main(folder):
    """Run the post-processor on a folder as signoff does, and return its exit status."""
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("SIGNOFF_VDD", str(VDD))
        patch.setenv("SIGNOFF_DIR", str(folder))
        return wake_spread.main()


@pytest.mark.parametrize("case", [pytest.param(case, id=case["name"], marks=[pytest.mark.xfail(reason=case["miss"], strict=True)]
                                               if "miss" in case else []) for case in CASES])
def test_case(tmp_path, capsys, case):
    print(f"case: {case['name']}")
    write_case(tmp_path, case)
    assert run_main(tmp_path) == 0
    printed = capsys.readouterr().out
    for line in case["expect"]:
        assert line in printed.split("\n") or any(row.startswith(line) for row in printed.split("\n"))


def test_channels_are_scored_apart(tmp_path):
    print("the 10 nA channel answers from the second 3000 e- pulse and settles first")
    write_case(tmp_path, CASES[0])
    results = wake_spread.score_run(tmp_path, VDD)
    assert results["10na"][0].wake == pytest.approx(21.54e-6, abs=2e-9)
    assert results["0na"][0].wake == pytest.approx(19.54e-6, abs=2e-9)
    assert results["10na"][1] == pytest.approx(8.45e-6, abs=1e-9)
    assert results["0na"][1] == pytest.approx(12.45e-6, abs=1e-9)


def test_early_pulses_print_their_margin_over_the_threshold(tmp_path, capsys):
    print("the 2500 e- pulse lifts the 10 nA channel's out 80 mV, 20 mV over vthr; the rest stay flat")
    write_case(tmp_path, {}, bump=0.08)
    results = wake_spread.score_run(tmp_path, VDD)
    assert results["10na"][3] == [pytest.approx(-0.06, abs=1e-9), pytest.approx(0.02, abs=1e-9)]
    assert results["0na"][3] == [pytest.approx(-0.06, abs=1e-9), pytest.approx(-0.06, abs=1e-9)]
    run_main(tmp_path)
    printed = capsys.readouterr().out
    assert "low_over_mv = -60" in printed
    assert "high_over_mv = -60" in printed


def test_missing_early_pulse_fails(tmp_path):
    write_case(tmp_path, {}, charge_events=[event for event in events() if event[1] != 1500])
    with pytest.raises(WaveformError):
        wake_spread.score_run(tmp_path, VDD)


def test_missing_full_pulses_fail(tmp_path):
    write_case(tmp_path, {}, charge_events=events()[:2])
    with pytest.raises(WaveformError):
        wake_spread.score_run(tmp_path, VDD)


@pytest.mark.parametrize("name", ["wake_spread.txt", "wake_spread_final.txt"])
def test_missing_file_fails(tmp_path, name):
    write_case(tmp_path, {})
    (tmp_path / name).unlink()
    assert run_main(tmp_path) == 1


def test_garbled_waveform_fails(tmp_path):
    write_case(tmp_path, {})
    rows = (tmp_path / "wake_spread.txt").read_text().split("\n")
    rows[1000] = rows[1000].replace("e", "x", 3)
    (tmp_path / "wake_spread.txt").write_text("\n".join(rows))
    assert run_main(tmp_path) == 1


def test_short_final_file_fails(tmp_path):
    write_case(tmp_path, {})
    rows = (tmp_path / "wake_spread_final.txt").read_text().split("\n")
    (tmp_path / "wake_spread_final.txt").write_text("\n".join(row.rsplit(" ", 2)[0] for row in rows))
    with pytest.raises(WaveformError):
        wake_spread.score_run(tmp_path, VDD)


def test_threshold_far_from_the_baseline_fails(tmp_path):
    write_case(tmp_path, {"final_mv": {"10na": 150.0}})
    with pytest.raises(WaveformError):
        wake_spread.score_run(tmp_path, VDD)
