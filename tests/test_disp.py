"""The replayed trim search and the parsing of its runs"""

import pytest

from jorum_spark import disp


def ladder(top, step):
    return [top - step * code for code in range(16)]


def test_search_lands_just_above_the_target():
    print("searching a clean ladder of thresholds")
    trips = ladder(100.0, 3.0)
    # Thresholds 100, 97, ... ; the largest code still at or above 70 is 10
    assert disp.search(trips, 70.0) == 10
    assert disp.search(trips, 71.0) == 9


def test_search_ends_at_the_limits():
    trips = ladder(100.0, 3.0)
    assert disp.search(trips, 200.0) == 0
    assert disp.search(trips, 0.0) == 15


def test_search_direction_follows_the_ladder():
    # A swapped sign would pick the mirror code
    trips = ladder(100.0, 3.0)
    assert disp.search(trips, 97.5) == 0
    assert disp.search(trips, 96.5) == 1


def test_search_needs_sixteen_codes():
    with pytest.raises(ValueError):
        disp.search([1.0] * 15, 0.5)


def result_log(trip, vthr=None, gains=("0.60 0.55", "0.615 0.55"), early="4e-09"):
    vthr = vthr or [0.64 - 0.0033 * code for code in range(16)]
    lines = ["noise line", f"result gain_q {gains[0]}", f"result gain_i {gains[1]}"]
    lines += [f"result vthr {code} {value}" for code, value in enumerate(vthr)]
    return "\n".join(lines + [f"result early {early}", f"result trip {trip}"])


def test_parse_reads_gains_and_thresholds():
    print("parsing a synthetic run of the search")
    # The trip a quarter into the ramp, from -10 mV
    trip = disp.RAMP_START + 0.25 * disp.RAMP_LENGTH
    gain, target, trips = disp.parse(result_log(trip), -0.010, 1.8)
    assert gain == pytest.approx(0.05 / 2000)
    assert target == pytest.approx(0.065)
    shift = -0.010 + 0.25 * disp.RAMP_SPAN
    assert trips[disp.RAMP_CODE] == pytest.approx(shift)
    # A higher code lowers vthr, so its threshold is lower
    assert trips[15] == pytest.approx(shift - 7 * 0.0033)
    assert trips[0] == pytest.approx(shift + 8 * 0.0033)


def test_parse_fails_on_missing_or_garbled_results():
    trip = disp.RAMP_START + 0.5 * disp.RAMP_LENGTH
    with pytest.raises(disp.SimulationError):
        disp.parse(result_log(trip).replace("result vthr 3 ", "result vthr x "), 0.0, 1.8)
    with pytest.raises(disp.SimulationError):
        disp.parse("\n".join(result_log(trip).splitlines()[:-1]), 0.0, 1.8)
    with pytest.raises(disp.SimulationError):
        disp.parse(result_log(trip, gains=("0.50 0.55", "0.6 0.55")), 0.0, 1.8)


def test_parse_refuses_a_hit_before_the_ramp_and_a_trip_outside_it():
    inside = disp.RAMP_START + 0.5 * disp.RAMP_LENGTH
    with pytest.raises(disp.SimulationError):
        disp.parse(result_log(inside, early="1.8"), 0.0, 1.8)
    with pytest.raises(disp.SimulationError):
        disp.parse(result_log(disp.RAMP_START + 1.5 * disp.RAMP_LENGTH), 0.0, 1.8)


def test_nominal_deck_turns_mismatch_off(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param MC_MM_SWITCH=1\n.include x_mm\n.param vdd=1.8\n")
    text = disp.deck(header, "cells.spice", tmp_path, 0.63, 0.064, 0.0, 1.8, True)
    assert ".param MC_MM_SWITCH=0" in text and "MC_MM_SWITCH=1" not in text
    sample = disp.deck(header, "cells.spice", tmp_path, 0.63, 0.064, 0.0, 1.8, False)
    assert "MC_MM_SWITCH=1" in sample


def test_staircase_walks_down_and_returns_to_the_ramp_code():
    print("checking the code schedule of the bit sources")
    inside = [disp.code_at(disp.STAIR_START + (step + 0.5) * disp.STAIR_STEP) for step in range(16)]
    assert inside == list(range(15, -1, -1))
    assert disp.code_at(0.0) == disp.RAMP_CODE
    assert disp.code_at(disp.RAMP_START) == disp.RAMP_CODE


def test_bit_sources_follow_the_schedule():
    lines = disp.bit_sources(1.8)
    assert len(lines) == 4 and all(line.startswith(f"Vbit{bit} bit{bit} 0 pwl(") for bit, line in enumerate(lines))
    # Bit 0 is high at code 15, the first step, and low at code 14
    points = lines[0][lines[0].index("(") + 1:-1].split()
    pairs = list(zip(points[::2], points[1::2]))
    level = {float(time): float(value) for time, value in pairs}
    first = disp.STAIR_START + 2e-9
    assert level[first] == pytest.approx(1.8)
    assert level[first + disp.STAIR_STEP] == pytest.approx(0.0)
