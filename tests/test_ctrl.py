"""The controller's schedule, its result lines and the judgment of a trim"""

import pytest

from jorum_spark import ctrl

VDD = 1.8
PLAN = ctrl.schedule()


def trim_line(index, code=7, under=0.0, busy=0.0, done=None, first=None, last=None):
    bits = [VDD * (code >> bit & 1) for bit in (3, 2, 1, 0)]
    done = PLAN.done if done is None else done
    first = PLAN.rises[0] if first is None else first
    last = PLAN.rises[255] if last is None else last
    values = [*bits, under, busy, done, first, last]
    return f"trim {index} " + " ".join(f"{value:.6e}" for value in values)


def finished(code=7, underrange=False, done=1e-3):
    return ctrl.Trim(code, underrange, done, PLAN.rises[0], PLAN.rises[255], False)


def test_schedule_follows_the_rtl_timing():
    print("checking the injection schedule")
    assert len(PLAN.rises) == 5 * 64
    # 64 injections 2 us apart, then a 2 us settle and the decision clock
    assert PLAN.rises[1] - PLAN.rises[0] == pytest.approx(2e-6)
    assert PLAN.rises[64] - PLAN.rises[63] == pytest.approx(4.1e-6)
    # A trim is four blocks of 1301 clocks, the code-0 check one more
    assert PLAN.done - PLAN.rises[0] == pytest.approx(4 * 1301 * 100e-9 - 2e-6)
    assert PLAN.done_zero - PLAN.done == pytest.approx(1301 * 100e-9)
    # Start is seen on the third clock edge, and inj rises 20 clocks later
    assert PLAN.rises[0] == pytest.approx(ctrl.clock_edge(22 + 20) + ctrl.OUTPUT_LAG)


def test_trim_lines_give_code_and_flags():
    log = "\n".join(["noise", trim_line(1, code=11), trim_line(0, code=0, under=VDD, done=PLAN.done_zero,
                                                                    last=PLAN.rises[-1])])
    first, second = ctrl.parse_trims(log, 2, VDD)
    assert (first.code, first.underrange) == (0, True)
    assert (second.code, second.underrange) == (11, False)
    assert first.schedule_error(PLAN) == ""
    assert second.schedule_error(PLAN) == ""


def test_bit_order_is_msb_first():
    # Code 1 and code 8 differ only in which end of the line is high
    (one,) = ctrl.parse_trims(trim_line(0, code=1), 1, VDD)
    (eight,) = ctrl.parse_trims(trim_line(0, code=8), 1, VDD)
    assert (one.code, eight.code) == (1, 8)


def test_missing_done_is_kept_as_none():
    (trim,) = ctrl.parse_trims(trim_line(0, done=ctrl.NOT_MEASURED), 1, VDD)
    assert trim.done is None
    assert trim.schedule_error(PLAN) == "done never rose"


def test_late_injections_are_reported():
    (trim,) = ctrl.parse_trims(trim_line(0, last=PLAN.rises[255] + 1e-6), 1, VDD)
    assert "last injection" in trim.schedule_error(PLAN)
    # A code-0 trim runs the check block, so the last edge of a plain trim is too early there
    (trim,) = ctrl.parse_trims(trim_line(0, code=0, done=PLAN.done_zero), 1, VDD)
    assert "last injection" in trim.schedule_error(PLAN)


def test_code_one_may_follow_the_zero_check():
    # The code-0 check can end at code 1 when code 1's count lies nearer 32
    (checked,) = ctrl.parse_trims(trim_line(0, code=1, done=PLAN.done_zero, last=PLAN.rises[-1]), 1, VDD)
    assert checked.schedule_error(PLAN) == ""
    (plain,) = ctrl.parse_trims(trim_line(0, code=1), 1, VDD)
    assert plain.schedule_error(PLAN) == ""
    # Any other code never runs the check
    (wrong,) = ctrl.parse_trims(trim_line(0, code=2, done=PLAN.done_zero, last=PLAN.rises[-1]), 1, VDD)
    assert "last injection" in wrong.schedule_error(PLAN)


def test_garbled_and_missing_lines_fail():
    with pytest.raises(ctrl.CosimError):
        ctrl.parse_trims("trim 0 1.8 0 0", 1, VDD)
    with pytest.raises(ctrl.CosimError):
        ctrl.parse_trims(trim_line(0).replace("0.000000e+00", "nan?", 1), 1, VDD)
    with pytest.raises(ctrl.CosimError):
        ctrl.parse_trims(trim_line(0), 2, VDD)
    with pytest.raises(ctrl.CosimError):
        ctrl.parse_trims("\n".join([trim_line(0), trim_line(0)]), 1, VDD)
    with pytest.raises(ctrl.CosimError):
        ctrl.parse_trims("", 1, VDD)


def test_level_between_the_rails_fails():
    line = trim_line(0, code=0).replace(f"{0.0:.6e}", f"{0.9:.6e}", 1)
    with pytest.raises(ctrl.CosimError):
        ctrl.parse_trims(line, 1, VDD)


def test_an_unmeasured_level_fails():
    with pytest.raises(ctrl.CosimError):
        ctrl.parse_trims(trim_line(0, first=ctrl.NOT_MEASURED), 1, VDD)


def test_judgment_within_one_lsb_either_way():
    print("judging trims against the target")
    assert ctrl.judge(finished(), 2100.0, 120.0)[0]
    assert ctrl.judge(finished(), 1900.0, 120.0)[0]
    assert not ctrl.judge(finished(), 2130.0, 120.0)[0]
    assert not ctrl.judge(finished(), 1870.0, 120.0)[0]
    # The same error against a larger LSB passes, and against a smaller one fails
    assert ctrl.judge(finished(), 2130.0, 140.0)[0]
    assert not ctrl.judge(finished(), 2100.0, 90.0)[0]


def test_judgment_at_the_range_ends():
    # Beyond code 15 only code 15 is right, beyond code 0 only code 0 with underrange
    assert ctrl.judge(finished(code=15), 2400.0, 120.0)[0]
    assert not ctrl.judge(finished(code=14), 2400.0, 120.0)[0]
    assert not ctrl.judge(finished(code=15), 1600.0, 120.0)[0]
    assert ctrl.judge(finished(code=0, underrange=True), 1600.0, 120.0)[0]
    assert not ctrl.judge(finished(code=0, underrange=False), 1600.0, 120.0)[0]
    assert not ctrl.judge(finished(code=0, underrange=True), 2400.0, 120.0)[0]


def test_code_zero_flags_follow_the_threshold():
    # In range at code 0: underrange must be low above the target
    assert ctrl.judge(finished(code=0), 2050.0, 120.0)[0]
    assert not ctrl.judge(finished(code=0), 1950.0, 120.0)[0]
    assert ctrl.judge(finished(code=0, underrange=True), 1950.0, 120.0)[0]
    assert not ctrl.judge(finished(code=3, underrange=True), 2050.0, 120.0)[0]


def test_judgment_without_done_fails():
    assert not ctrl.judge(finished(done=None), 2000.0, 120.0)[0]


def test_noise_is_fixed_by_its_seed():
    first = ctrl.charge_noise(5, 400, 186.0)
    assert first == ctrl.charge_noise(5, 400, 186.0)
    assert first != ctrl.charge_noise(6, 400, 186.0)
    mean = sum(first) / len(first)
    sigma = (sum((value - mean) ** 2 for value in first) / len(first)) ** 0.5
    assert abs(mean) < 30
    assert sigma == pytest.approx(186.0, rel=0.15)


def test_vcal_changes_only_while_inj_is_high():
    noise = [0.0, 100.0, -100.0]
    rises = [10e-6, 12e-6, 14e-6]
    source = ctrl.vcal_source("vcal", "vcal", 0.064, noise, rises)
    values = source.split("pwl(")[1].rstrip(")").split()
    points = [(float(values[index]), float(values[index + 1])) for index in range(0, len(values), 2)]
    assert points[0] == (0.0, pytest.approx(0.064))
    # The second injection gets 2100 e-, set 0.4 us into the first one's high phase
    assert points[2][1] == pytest.approx(0.064 * 2100 / 2000)
    assert points[4][1] == pytest.approx(0.064 * 1900 / 2000)
    for (time, _), rise in zip(points[1::2], rises):
        assert rise < time < rise + ctrl.INJECT_HIGH * ctrl.CLOCK_PERIOD - ctrl.NOISE_RAMP
