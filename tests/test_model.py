"""The model fit, its replicas and the parsing of its runs"""

import math

import pytest

from jorum_spark import model
from jorum_spark.hits import ELECTRON

VDD = 1.8


def delay_log(delays, start=model.PULSE_AT, rest=None):
    lines = ["Circuit: * model delay against charge", "No. of Data Rows : 2600"]
    for charge, delay in delays.items():
        lines.append(f"result rest {charge} {(rest or {}).get(charge, 3e-9)}")
        lines.append(f"result delay {charge} none" if delay is None else f"result delay {charge} {start + delay:.6e}")
    return "\n".join(lines)


CHECK = dict(zip(model.CHECK_CHARGES, (67.4e-9, 58.3e-9, 46.6e-9, 36.8e-9, 29.1e-9, 22.7e-9)))


def test_delays_are_read_from_the_pulse_start():
    print("parsing a known delay log")
    found = model.parse_delays(delay_log(CHECK), model.CHECK_CHARGES, VDD)
    assert list(found) == list(model.CHECK_CHARGES)
    for charge, delay in CHECK.items():
        assert found[charge] == pytest.approx(delay, rel=1e-4)


def test_a_charge_that_never_fired_reads_none():
    found = model.parse_delays(delay_log({**CHECK, 2600: None}), model.CHECK_CHARGES, VDD)
    assert found[2600] is None
    assert found[3000] == pytest.approx(58.3e-9, rel=1e-4)


def test_a_missing_or_garbled_delay_fails():
    partial = {charge: delay for charge, delay in CHECK.items() if charge != 4000}
    with pytest.raises(model.SimulationError, match="4000"):
        model.parse_delays(delay_log(partial), model.CHECK_CHARGES, VDD)
    with pytest.raises(model.SimulationError, match="garbled"):
        model.parse_delays(delay_log(CHECK).replace("result delay 6000 ", "result delay 6000 x"), model.CHECK_CHARGES, VDD)
    with pytest.raises(model.SimulationError):
        model.parse_delays("", model.CHECK_CHARGES, VDD)


def test_a_comparator_high_before_its_pulse_fails():
    print("refusing delays read with the comparator high at rest")
    with pytest.raises(model.SimulationError, match="below the baseline"):
        model.parse_delays(delay_log({**CHECK, 2600: None}, rest={2600: 1.79}), model.CHECK_CHARGES, VDD)
    with pytest.raises(model.SimulationError, match="rest level"):
        model.parse_delays(delay_log(CHECK).replace("result rest 10000 ", "result skipped 10000 "), model.CHECK_CHARGES, VDD)
    with pytest.raises(model.SimulationError, match="garbled"):
        model.parse_delays(delay_log(CHECK).replace("result rest 6000 ", "result rest 6000 x"), model.CHECK_CHARGES, VDD)


def test_a_delay_before_the_pulse_fails():
    with pytest.raises(model.SimulationError, match="outside"):
        model.parse_delays(delay_log({**CHECK, 3000: -1e-9}), model.CHECK_CHARGES, VDD)


def test_worst_error_is_the_largest_difference_in_either_order():
    print("picking the worst delay error")
    transistor = {2600: 67e-9, 3000: 58e-9, 20000: 23e-9}
    assert model.worst_error({2600: 68e-9, 3000: 60e-9, 20000: 23e-9}, transistor) == (3000, pytest.approx(2e-9))
    assert model.worst_error({2600: 70e-9, 3000: 59e-9, 20000: 23e-9}, transistor) == (2600, pytest.approx(3e-9))

    # A model faster than the transistors counts as much as a slower one
    assert model.worst_error({2600: 67e-9, 3000: 58e-9, 20000: 19e-9}, transistor) == (20000, pytest.approx(4e-9))
    assert model.worst_error({2600: 63e-9, 3000: 58e-9, 20000: 24e-9}, transistor) == (2600, pytest.approx(4e-9))


def test_worst_error_needs_the_same_charges():
    with pytest.raises(model.SimulationError):
        model.worst_error({2600: 1e-9}, {2600: 1e-9, 3000: 1e-9})
    with pytest.raises(model.SimulationError):
        model.worst_error({}, {})


def tune_log(threshold_vth, steps=model.VTH_STEPS, static_vth=None):
    """The echoed vth bisection of a channel that fires at 2000 e- for every vth below threshold_vth.

    Below static_vth its comparator is high at rest and the blank latch holds hit low.
    """
    low, high, lines = model.VTH_LOW, model.VTH_HIGH, []
    for _ in range(steps):
        middle = (low + high) / 2
        fires = middle < threshold_vth
        held = static_vth is not None and middle < static_vth
        top = 5e-9 if held else 1.8 if fires else 2e-7
        lines.append(f"result vth_step {middle:.6g} {top} {1.8 if held else 4e-9}")
        if fires or held:
            low = middle
        else:
            high = middle
    return "\n".join(lines)


def test_tune_returns_the_lowest_vth_that_misses():
    print("replaying a vth bisection")
    vth = model.parse_tune(tune_log(0.6246), VDD)
    span = (model.VTH_HIGH - model.VTH_LOW) / 2 ** model.VTH_STEPS
    assert 0.6246 <= vth < 0.6246 + span


def test_tune_counts_a_comparator_high_at_rest_as_firing():
    print("replaying a vth bisection whose low steps are held by the blank latch")
    vth = model.parse_tune(tune_log(0.6246, static_vth=0.578), VDD)
    span = (model.VTH_HIGH - model.VTH_LOW) / 2 ** model.VTH_STEPS
    assert 0.6246 <= vth < 0.6246 + span

    # Check that a comparator high at rest over the whole range fails
    with pytest.raises(model.SimulationError, match="end of its range"):
        model.parse_tune(tune_log(0.6246, static_vth=0.9), VDD)


def test_tune_fails_at_the_end_of_its_range_or_on_a_short_log():
    with pytest.raises(model.SimulationError, match="end of its range"):
        model.parse_tune(tune_log(0.9), VDD)
    with pytest.raises(model.SimulationError, match="steps"):
        model.parse_tune(tune_log(0.6246, model.VTH_STEPS - 1), VDD)
    with pytest.raises(model.SimulationError, match="garbled"):
        model.parse_tune(tune_log(0.6246).replace("1.8", "high", 1), VDD)


def test_tune_refuses_steps_that_do_not_follow_the_range():
    lines = tune_log(0.6246).splitlines()
    lines[3] = "result vth_step 0.7 1.8 4e-9"
    with pytest.raises(model.SimulationError, match="does not follow"):
        model.parse_tune("\n".join(lines), VDD)


def test_rate_reads_the_average_and_checks_the_hits():
    period = model.RATE_PERIOD
    last = (model.RATE_PERIODS - 0.9) * period
    assert model.parse_rate(f"result rate 1.7462e-06 {last:.6e}") == pytest.approx(1.7462e-6)
    with pytest.raises(model.SimulationError, match="last"):
        model.parse_rate(f"result rate 1.7462e-06 {2 * period:.6e}")
    with pytest.raises(model.SimulationError):
        model.parse_rate("result rate 1.7462e-06")
    with pytest.raises(model.SimulationError):
        model.parse_rate("")


def static_log(pulses=None, hits="1.6e-05", vthr=(0.6245, 0.5749, 0.5979)):
    pulses = pulses or {1000: None, 1800: None, 2300: 82e-9, 3500: 52e-9, 5000: 41e-9, 12000: 27e-9, 20000: 23e-9}
    starts = dict((*model.CSA_PULSES, model.RESET_PULSE))
    lines = [f"result vthr {code} {level}" for code, level in zip((0, 15, 8), vthr)]
    for charge, crossing in pulses.items():
        start = starts[charge]
        lines.append(f"result pulse {charge} {start:.9g} " + ("none" if crossing is None else f"{start + crossing:.9g}"))
    lines += [f"result idle -7.295e-06 -6.16e-07 0.5507 0.5517 0.55 {hits}", "result inject 0.032044"]
    return "\n".join(lines)


def test_static_run_gives_levels_currents_and_hits():
    print("parsing a synthetic static run")
    run = model.parse_static(static_log(), VDD)
    assert run.vthr[8] == pytest.approx(0.5979)
    assert run.supply == pytest.approx(7.295e-6)
    assert run.threshold_pin == pytest.approx(6.16e-7)
    assert run.baseline == pytest.approx(1.7e-3)
    assert run.pulses[1800] is None
    assert run.pulses[2300] == pytest.approx(82e-9, rel=1e-6)
    assert model.fit_span(run.pulses[2300]) == pytest.approx(76e-9)
    assert model.fit_span(None) == model.CSA_SPAN


def test_static_run_fails_on_missing_or_wrong_results():
    with pytest.raises(model.SimulationError, match="idle"):
        model.parse_static("\n".join(line for line in static_log().splitlines() if "idle" not in line), VDD)
    with pytest.raises(model.SimulationError, match="1000"):
        model.parse_static(static_log(pulses={1000: 90e-9, 1800: None, 2300: 8e-8, 3500: 5e-8, 5000: 4e-8,
                                              12000: 3e-8, 20000: 2e-8}), VDD)
    with pytest.raises(model.SimulationError, match="fall with the code"):
        model.parse_static(static_log(vthr=(0.5749, 0.6245, 0.5979)), VDD)
    with pytest.raises(model.SimulationError, match="garbled"):
        model.parse_static(static_log().replace("result vthr 15 ", "result vthr 15 x"), VDD)


def test_waveform_must_exist_and_be_numbers(tmp_path):
    path = tmp_path / "out.txt"
    path.write_text(" 0 0.55\n 1e-9 0.56\n")
    assert model.read_waveform(path) == ([0.0, 1e-9], [0.55, 0.56])
    path.write_text(" 0 0.55\n 1e-9 nanx\n")
    with pytest.raises(model.SimulationError, match="garbled"):
        model.read_waveform(path)
    with pytest.raises(model.SimulationError, match="not written"):
        model.read_waveform(tmp_path / "missing.txt")


def test_csa_replica_settles_at_the_charge_over_cf():
    print("integrating a charge on cf without reset")
    csa = model.Csa(cf=5e-15, tau_input=1e-9, tau_rise=10e-9, i_reset=1e-30, v_reset_smooth=0.1)
    response = model.csa_response(csa, 2000, 200e-9)
    assert response[-1] == pytest.approx(2000 * ELECTRON / 5e-15, rel=2e-3)
    # Half way after about the input pulse's centre plus the two lags
    half = next(index for index, value in enumerate(response) if value > response[-1] / 2) * model.CSA_STEP
    assert 9e-9 < half < 13e-9


def test_csa_replica_returns_at_the_reset_current():
    csa = model.Csa(cf=5e-15, tau_input=1e-9, tau_rise=5e-9, i_reset=5e-9, v_reset_smooth=0.01)
    response = model.csa_response(csa, 20000, 500e-9)
    slope = (response[int(200e-9 / model.CSA_STEP)] - response[int(300e-9 / model.CSA_STEP)]) / 100e-9
    assert slope == pytest.approx(5e-9 / 5e-15, rel=0.01)


def test_discriminator_replica_integrates_to_its_trip_level():
    print("firing the discriminator replica on a step")
    # A sharp knee makes the first stage a pure integrator from its lower rail
    disc = model.Discriminator(v_pair=0.1, slew_first=1e8, knee_first=1e-3, level_trip=0.0, t_second=2e-9,
                               v_trip=0.0, v_hysteresis=0.0)
    steps = int(100e-9 / model.DISC_STEP)
    overdrive = [-0.05] + [0.1] * steps
    expected = 1 / (1e8 * math.tanh(1.0)) + 2e-9
    assert model.hit_time(disc, overdrive) == pytest.approx(expected, abs=0.5e-9)

    # Twice the rate halves the first stage's part
    faster = model.Discriminator(**{**disc.__dict__, "slew_first": 2e8})
    assert model.hit_time(faster, overdrive) == pytest.approx(expected / 2 + 1e-9, abs=0.5e-9)

    # Below the trip it never fires
    assert model.hit_time(disc, [-0.05] + [-0.01] * steps) is None


def test_static_trip_is_the_offset_for_a_centred_trip_level():
    disc = model.Discriminator(v_pair=0.1, slew_first=1e8, knee_first=0.8, level_trip=0.0, t_second=2e-9,
                               v_trip=-1e-3, v_hysteresis=0.0)
    assert model.static_trip(disc) == pytest.approx(-1e-3)
    lower = model.Discriminator(**{**disc.__dict__, "level_trip": -0.1})
    assert model.static_trip(lower) < -1e-3


def test_minimize_finds_a_quadratic_minimum():
    point, value = model.minimize(lambda p: (p[0] - 3) ** 2 + 2 * (p[1] + 1) ** 2, [1.0, 1.0], 0.5, 200)
    assert point[0] == pytest.approx(3, abs=1e-3)
    assert point[1] == pytest.approx(-1, abs=1e-3)
    assert value < 1e-6


def test_pwl_keeps_the_corners_of_a_ramp():
    points = [(index * 1e-9, 0.5 + (0.001 * index if index < 10 else 0.01)) for index in range(20)]
    lines = model.pwl_lines("Vinp", "inp 0", points)
    pairs = " ".join(line.lstrip("+ ") for line in lines[1:-1]).split()
    kept = list(zip(pairs[0::2], pairs[1::2]))
    assert [float(time) for time, _ in kept] == pytest.approx([0.0, 10e-9, 19e-9])


def threshold_log(charge, steps=model.CHARGE_STEPS):
    """The echoed charge bisection of a channel that fires from charge e- up."""
    low, high, lines = model.CHARGE_LOW, model.CHARGE_HIGH, []
    for _ in range(steps):
        middle = (low + high) / 2
        fires = middle >= charge
        lines.append(f"result charge_step {middle:.9g} {1.8 if fires else 3e-8}")
        if fires:
            high = middle
        else:
            low = middle
    return "\n".join(lines)


def test_threshold_replays_the_charge_bisection():
    print("replaying a charge bisection that fires from 1967 e- up")
    span = (model.CHARGE_HIGH - model.CHARGE_LOW) / 2 ** model.CHARGE_STEPS
    assert model.parse_threshold(threshold_log(1967.0), VDD) == pytest.approx(1967.0, abs=span)
    assert model.parse_threshold(threshold_log(4100.0), VDD) == pytest.approx(4100.0, abs=span)


def test_threshold_fails_outside_its_range_or_on_a_short_log():
    with pytest.raises(model.SimulationError, match="outside"):
        model.parse_threshold(threshold_log(9000.0), VDD)
    with pytest.raises(model.SimulationError, match="steps"):
        model.parse_threshold(threshold_log(2000.0, model.CHARGE_STEPS - 1), VDD)
    with pytest.raises(model.SimulationError, match="garbled"):
        model.parse_threshold(threshold_log(2000.0).replace("1.8", "high", 1), VDD)


def calibration_log(electrons, background=-3.8e-15):
    """The held input's charge over an edge at CAL_VCAL and over one at 0 V, with the same background."""
    return f"result held {background - electrons * ELECTRON:.6e}\nresult empty {background:.6e}\n"


def test_calibration_scales_vcal_to_the_target_charge():
    print("one injection at 100 mV moves 3100 e- into the held input, over a background of 24 ke-")
    vcal = model.parse_calibration(calibration_log(3100.0))
    assert vcal == pytest.approx(model.CAL_VCAL * model.THRESHOLD_E / 3100.0, rel=1e-5)
    assert model.parse_calibration(calibration_log(3100.0, background=0.0)) == pytest.approx(vcal, rel=1e-5)


def test_calibration_fails_on_a_wrong_sign_or_a_missing_run():
    with pytest.raises(model.SimulationError, match="moved"):
        model.parse_calibration(calibration_log(-3100.0))
    with pytest.raises(model.SimulationError, match="both"):
        model.parse_calibration(calibration_log(3100.0).splitlines()[0])
    with pytest.raises(model.SimulationError, match="garbled"):
        model.parse_calibration(calibration_log(3100.0).replace("result empty -", "result empty x"))
