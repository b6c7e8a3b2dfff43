"""The replayed trim search and the parsing of its runs"""

import pytest

from jorum_spark import disp

VDD = 1.8
FULL = disp.full_ramp(0.62)


def ladder(top, step):
    return [top - step * code for code in range(16)]


def test_search_lands_on_the_nearest_threshold():
    print("searching a clean ladder of thresholds")
    trips = ladder(100.0, 3.0)
    # Thresholds 100, 97, ... ; the largest code still at or above 70 is 10
    assert disp.search(trips, 70.0) == 10
    # 71.5 lies between codes 9 (73) and 10 (70), nearer code 10 below it
    assert disp.search(trips, 71.0) == 10
    assert disp.search(trips, 72.0) == 9
    # A tie keeps the code above the target
    assert disp.search(trips, 71.5) == 9


def test_search_ends_at_the_limits():
    trips = ladder(100.0, 3.0)
    assert disp.search(trips, 200.0) == 0
    assert disp.search(trips, 0.0) == 15


def test_search_direction_follows_the_ladder():
    # A swapped sign would pick the mirror code
    trips = ladder(100.0, 3.0)
    assert disp.search(trips, 99.0) == 0
    assert disp.search(trips, 96.5) == 1
    assert disp.search(trips, 95.0) == 2


def test_search_needs_sixteen_codes():
    with pytest.raises(ValueError):
        disp.search([1.0] * 15, 0.5)


def static_log(trip_time=None, vthr=None, gains=("0.61 0.55", "0.615 0.55"), before="4e-09",
               vthr_trip=0.560, out_ramp=0.552, drift=0.0001, gain_hit="5e-09", drifts=None):
    trip_time = disp.RAMP_START + 0.4 * disp.RAMP_LENGTH if trip_time is None else trip_time
    vthr = vthr or [0.64 - 0.0033 * code for code in range(16)]
    drifts = drifts or [drift] * 16
    lines = ["noise line", f"result gain_q {gains[0]}", f"result gain_i {gains[1]}", f"result gain_hit {gain_hit}"]
    lines += [f"result vthr {code} {value} {value + shift}" for code, (value, shift) in enumerate(zip(vthr, drifts))]
    lines += [f"result before {before}", "result vbl 0.55", f"result trip {trip_time} {vthr_trip} {out_ramp}"]
    return "\n".join(lines)


def test_static_run_gives_thresholds_above_the_trip():
    print("parsing a synthetic static run")
    run = disp.parse_static(static_log(), VDD, FULL)
    assert run.gain == pytest.approx(0.06 / 2000)
    assert run.injection == pytest.approx(0.065)
    # Code 8 sits at 0.64 - 8 * 3.3 mV, 53.6 mV above the vthr that tripped
    assert run.thresholds[8] == pytest.approx(0.64 - 8 * 0.0033 - 0.560)
    # A higher code lowers vthr, so its threshold is lower
    assert run.thresholds[15] < run.thresholds[0]
    assert run.thresholds[0] - run.thresholds[15] == pytest.approx(15 * 0.0033)
    assert run.baseline == pytest.approx(0.002)
    assert run.trip == pytest.approx(-0.008)
    assert run.unsettled == pytest.approx(0.0001)


def test_static_run_fails_on_missing_or_garbled_results():
    with pytest.raises(disp.SimulationError):
        disp.parse_static(static_log().replace("result vthr 3 ", "result vthr x "), VDD, FULL)
    with pytest.raises(disp.SimulationError):
        disp.parse_static("\n".join(static_log().splitlines()[:-1]), VDD, FULL)
    with pytest.raises(disp.SimulationError):
        disp.parse_static(static_log(gains=("0.50 0.55", "0.6 0.55")), VDD, FULL)


def test_static_run_refuses_a_hit_on_the_gain_pulses():
    with pytest.raises(disp.SimulationError, match="gain pulse"):
        disp.parse_static(static_log(gain_hit="1.8"), VDD, FULL)
    with pytest.raises(disp.SimulationError, match="gain_hit"):
        disp.parse_static(static_log().replace("result gain_hit 5e-09\n", ""), VDD, FULL)


def test_static_run_refuses_a_hit_before_the_ramp_and_a_trip_outside_it():
    with pytest.raises(disp.SimulationError):
        disp.parse_static(static_log(before="1.8"), VDD, FULL)
    with pytest.raises(disp.SimulationError):
        disp.parse_static(static_log(trip_time=disp.RAMP_START + 1.5 * disp.RAMP_LENGTH), VDD, FULL)


def test_static_run_fails_when_a_code_has_not_settled():
    print("checking the settling gate of the staircase")
    over = disp.UNSETTLED_MAX * 1.5
    for slow in (3, 12):
        drifts = [0.0001] * 16
        drifts[slow] = -over
        with pytest.raises(disp.SimulationError, match=f"code {slow}"):
            disp.parse_static(static_log(drifts=drifts), VDD, FULL)
    drifts = [0.0001] * 16
    drifts[5], drifts[11] = 0.0002, -0.00025
    run = disp.parse_static(static_log(drifts=drifts), VDD, FULL)
    assert run.unsettled == pytest.approx(0.00025) and run.unsettled_code == 11


def bisection_log(vcal, threshold, before=0.0, bracket=None):
    """Steps of a bisection against a channel that fires above threshold (in volts of vcal)."""
    low, high, steps = disp.bisect_plan(vcal, bracket)
    lines = []
    for _ in range(steps):
        middle = (low + high) / 2
        fired = middle > threshold
        lines.append(f"result step {middle:.9g} {VDD if fired else 0.01} {before}")
        if fired:
            high = middle
        else:
            low = middle
    return "\n".join(lines)


def test_bisection_finds_the_half_point():
    print("replaying a synthetic bisection")
    vcal = 0.064
    found, note = disp.parse_bisection(bisection_log(vcal, 0.071), vcal, VDD)
    assert note == ""
    span = (disp.BISECT_HIGH - disp.BISECT_LOW) * vcal
    assert found == pytest.approx(0.071, abs=span / 2 ** disp.BISECT_STEPS)


def test_bisection_reports_both_ends_of_the_range():
    vcal = 0.064
    found, note = disp.parse_bisection(bisection_log(vcal, 1.0), vcal, VDD)
    assert found == pytest.approx(disp.bisect_range(vcal)[1]) and "never fired" in note
    found, note = disp.parse_bisection(bisection_log(vcal, 0.03, before=VDD), vcal, VDD)
    assert found == 0.0 and "below the baseline" in note


def test_bisection_fails_when_steps_are_missing_or_off_course():
    vcal = 0.064
    lines = bisection_log(vcal, 0.071).splitlines()
    with pytest.raises(disp.SimulationError):
        disp.parse_bisection("\n".join(lines[:-1]), vcal, VDD)
    with pytest.raises(disp.SimulationError):
        disp.parse_bisection("\n".join([lines[0].replace("result step ", "result step 0.5")] + lines[1:]), vcal, VDD)
    with pytest.raises(disp.SimulationError):
        disp.parse_bisection(lines[0].replace(f"{VDD}", "high"), vcal, VDD)


def test_bracket_ends_at_least_as_finely_as_the_full_range():
    print("planning bisections inside brackets")
    vcal = 0.064
    full_low, full_high, full_steps = disp.bisect_plan(vcal)
    assert (full_low, full_high, full_steps) == (*disp.bisect_range(vcal), disp.BISECT_STEPS)
    resolution = (full_high - full_low) / 2 ** full_steps
    for width in (0.3 * vcal, 0.05 * vcal, 1.1 * vcal):
        low, high, steps = disp.bisect_plan(vcal, (vcal, vcal + width))
        assert (high - low) / 2 ** steps <= resolution < (high - low) / 2 ** (steps - 1)
    # A bracket just inside an eighth of the range takes 3 steps fewer
    assert disp.bisect_plan(vcal, (vcal, vcal + 0.99 * (full_high - full_low) / 8))[2] == full_steps - 3


def test_bracket_is_held_inside_the_full_range():
    vcal = 0.064
    low, high, _ = disp.bisect_plan(vcal, (-0.01, 0.1))
    assert low == pytest.approx(disp.BISECT_LOW * vcal) and high == pytest.approx(0.1)
    with pytest.raises(disp.SimulationError, match="outside"):
        disp.bisect_plan(vcal, (4 * vcal, 5 * vcal))
    with pytest.raises(disp.SimulationError):
        disp.bisect_plan(vcal, (0.07, 0.06))


def test_bisection_in_a_bracket_finds_the_half_point():
    vcal = 0.064
    bracket = (0.066, 0.078)
    _, _, steps = disp.bisect_plan(vcal, bracket)
    assert steps < disp.BISECT_STEPS
    found, note = disp.parse_bisection(bisection_log(vcal, 0.0712, bracket=bracket), vcal, VDD, bracket)
    assert note == ""
    assert found == pytest.approx(0.0712, abs=(disp.BISECT_HIGH - disp.BISECT_LOW) * vcal / 2 ** disp.BISECT_STEPS)


def test_bisection_fails_when_the_half_point_misses_its_bracket():
    print("replaying bisections whose answer lies outside the bracket")
    vcal = 0.064
    bracket = (0.066, 0.078)
    with pytest.raises(disp.SimulationError, match="never fired"):
        disp.parse_bisection(bisection_log(vcal, 0.090, bracket=bracket), vcal, VDD, bracket)
    with pytest.raises(disp.SimulationError, match="every step"):
        disp.parse_bisection(bisection_log(vcal, 0.050, bracket=bracket), vcal, VDD, bracket)
    with pytest.raises(disp.SimulationError, match="below the baseline"):
        disp.parse_bisection(bisection_log(vcal, 0.0712, before=VDD, bracket=bracket), vcal, VDD, bracket)
    # The same steps replayed against the full range do not follow it
    with pytest.raises(disp.SimulationError):
        disp.parse_bisection(bisection_log(vcal, 0.0712, bracket=bracket), vcal, VDD)


def solution_log(rows):
    lines = ["Circuit: * disp", "", "Initial Transient Solution", "--------------------------", "",
             "Node                                   Voltage", "----                                   -------"]
    lines += [f"{node:38s} {value}" for node, value in rows]
    return "\n".join(lines + ["", "", "No. of Data Rows : 4758", "result before 4e-09"])


def test_operating_point_keeps_the_nodes_that_the_deck_does_not_drive():
    print("reading an initial transient solution")
    rows = [("vdd", "1.8"), ("vth", "0.83"), ("bit3", "1.8"), ("xch.out", "0.551728"), ("hit", "4.6e-09"),
            ("xch.xcsa.n1", "0.390346"), ("vvth#branch", "-6.2e-07")]
    found = disp.operating_point(solution_log(rows))
    assert found == [("xch.out", 0.551728), ("hit", 4.6e-09), ("xch.xcsa.n1", 0.390346)]


def test_operating_point_fails_when_missing_or_garbled():
    with pytest.raises(disp.SimulationError, match="no initial"):
        disp.operating_point("result before 4e-09")
    with pytest.raises(disp.SimulationError, match="garbled"):
        disp.operating_point(solution_log([("xch.out", "0.55"), ("hit", "low")]))
    with pytest.raises(disp.SimulationError, match="lacks"):
        disp.operating_point(solution_log([("xch.out", "0.55")]))


def test_bisection_deck_alters_vcal_from_the_bracket_with_nodesets(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param MC_MM_SWITCH=1\n")
    bracket = (0.066, 0.078)
    text = disp.bisect_deck(header, "cells.spice", tmp_path, False, 0.63, 0.064, VDD, 5, bracket,
                            [("xch.out", 0.5517), ("hit", 4.6e-09)])
    assert "Vvcal vcal 0 dc 0.066" in text and "alter vvcal dc = $middle" in text
    assert "reset" not in text and "alterparam" not in text
    assert ".nodeset v(xch.out)=0.5517" in text and ".nodeset v(hit)=4.6e-09" in text
    assert f"repeat {disp.bisect_plan(0.064, bracket)[2]}" in text


def test_nominal_deck_turns_mismatch_off(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param MC_MM_SWITCH=1\n.include x_mm\n.param vdd=1.8\n")
    text = disp.static_deck(header, "cells.spice", tmp_path, True, 0.63, 0.064, VDD, disp.full_ramp(0.63))
    assert ".param MC_MM_SWITCH=0" in text and "MC_MM_SWITCH=1" not in text
    sample = disp.bisect_deck(header, "cells.spice", tmp_path, False, 0.63, 0.064, VDD, 8)
    assert "MC_MM_SWITCH=1" in sample


def test_staircase_walks_down_and_returns_to_the_mid_code():
    print("checking the code schedule of the bit sources")
    inside = [disp.code_at(disp.code_end(code) - 0.5 * disp.STAIR_STEP) for code in range(15, -1, -1)]
    assert inside == list(range(15, -1, -1))
    assert [disp.code_at(disp.code_end(code) + 1e-9) for code in range(15, 0, -1)] == list(range(14, -1, -1))
    assert disp.code_at(disp.STAIR_START + 1e-9) == 15
    assert disp.code_end(15) - disp.STAIR_START == pytest.approx(disp.STAIR_LEAD + disp.STAIR_STEP)
    assert disp.code_at(0.0) == disp.MID_CODE
    assert disp.code_at(disp.STAIR_START - 1e-9) == disp.MID_CODE
    assert disp.code_at(disp.STAIR_END + 1e-9) == disp.MID_CODE
    assert disp.code_at(disp.RAMP_START) == disp.MID_CODE
    assert disp.GAIN_END < disp.STAIR_START and disp.STAIR_END < disp.RAMP_START - 0.6e-6


def test_bit_sources_follow_the_schedule_or_hold_a_code():
    lines = disp.bit_sources(VDD)
    assert len(lines) == 4 and all(line.startswith(f"Vbit{bit} bit{bit} 0 pwl(") for bit, line in enumerate(lines))
    # Bit 0 is high at code 15, the first step, and low at code 14
    points = lines[0][lines[0].index("(") + 1:-1].split()
    pairs = list(zip(points[::2], points[1::2]))
    level = {float(time): float(value) for time, value in pairs}
    first = float(f"{disp.STAIR_START + 2e-9:.9g}")
    assert level[first] == pytest.approx(VDD)
    assert level[float(f"{disp.code_end(15) + 2e-9:.9g}")] == pytest.approx(0.0)
    # Code 9 is bits 3 and 0
    fixed = [float(line.split()[-1]) for line in disp.bit_sources(VDD, 9)]
    assert fixed == [VDD, 0.0, 0.0, VDD]


def test_gain_pulses_are_read_under_a_lifted_threshold():
    source = disp.vth_source(0.62, FULL)
    points = [float(word) for word in source[source.index("(") + 1:-1].split()]
    times = points[::2]
    assert times == sorted(times)
    level = dict(zip(times, points[1::2]))
    assert level[float(f"{disp.GAIN_END:.9g}")] == pytest.approx(0.62 + disp.GAIN_LIFT)
    assert disp.CHARGE_AT < disp.INJECT_AT < disp.GAIN_END < disp.STAIR_START
    assert level[float(f"{disp.GAIN_END + 0.1e-6:.9g}")] == pytest.approx(0.62)


def test_vth_ramp_falls_through_the_trip_window():
    source = disp.vth_source(0.62, FULL)
    points = [float(word) for word in source[source.index("(") + 1:-1].split()]
    level = dict(zip(points[::2], points[1::2]))
    assert level[0.0] == pytest.approx(0.62 + disp.GAIN_LIFT)
    assert level[float(f"{disp.RAMP_START - 0.6e-6:.9g}")] == pytest.approx(0.62)
    assert level[float(f"{disp.RAMP_START:.9g}")] == pytest.approx(0.62 + disp.RAMP_LIFT)
    end = float(f"{disp.RAMP_START + disp.RAMP_LENGTH:.9g}")
    assert level[end] == pytest.approx(0.62 + disp.RAMP_LIFT - disp.RAMP_SPAN)


def test_static_run_gives_the_vth_of_the_trip():
    print("reading the vth at which the ramp tripped")
    time = disp.RAMP_START + 4e-6
    run = disp.parse_static(static_log(trip_time=time), VDD, FULL)
    # 4 us at 15 mV/us below the top, 30 mV above 0.62 V
    assert run.trip_vth == pytest.approx(0.62 + 0.03 - 0.06)
    late = disp.Ramp(0.70, disp.RAMP_LENGTH)
    assert disp.parse_static(static_log(trip_time=time), VDD, late).trip_vth == pytest.approx(0.64)


def test_sample_ramp_ends_past_the_nominal_trip():
    print("cutting the sample's ramp short below the nominal trip")
    ramp = disp.ramp_past(0.62, 0.58)
    assert ramp.top == pytest.approx(FULL.top)
    end = ramp.vth_at(disp.RAMP_START + ramp.length)
    assert end == pytest.approx(0.58 - disp.SAMPLE_RAMP_MARGIN)
    # The same slope as the full ramp, so the two runs agree up to the shorter one's end
    assert ramp.length == pytest.approx(FULL.length * (FULL.top - end) / disp.RAMP_SPAN)
    assert ramp.length < FULL.length and ramp.stop < FULL.stop
    source = disp.vth_source(0.62, ramp)
    points = [float(word) for word in source[source.index("(") + 1:-1].split()]
    assert points[-2] == pytest.approx(disp.RAMP_START + ramp.length) and points[-1] == pytest.approx(end, abs=1e-6)
    control = disp.static_control(ramp)
    assert f"tran 2n {ramp.stop:.9g} 0 10n" in control


def test_sample_ramp_never_runs_past_the_full_one_and_fails_above_its_start():
    low = disp.ramp_past(0.62, 0.40)
    assert low.length == pytest.approx(disp.RAMP_LENGTH)
    with pytest.raises(disp.SimulationError, match="above the ramp"):
        disp.ramp_past(0.62, 0.62 + disp.RAMP_LIFT + disp.SAMPLE_RAMP_MARGIN)
    # A sample that trips below the shortened ramp fails as a trip outside it
    ramp = disp.ramp_past(0.62, 0.58)
    with pytest.raises(disp.SimulationError, match="outside"):
        disp.parse_static(static_log(trip_time=disp.RAMP_START + ramp.length + 0.1e-6), VDD, ramp)


def test_static_deck_starts_from_nodesets_only_when_given(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param MC_MM_SWITCH=1\n")
    start = [("xch.out", 0.5517), ("xch.servo", 0.787248)]
    text = disp.static_deck(header, "cells.spice", tmp_path, False, 0.63, 0.064, VDD, disp.ramp_past(0.63, 0.58), start)
    assert ".nodeset v(xch.out)=0.5517" in text and ".nodeset v(xch.servo)=0.787248" in text
    plain = disp.static_deck(header, "cells.spice", tmp_path, True, 0.63, 0.064, VDD, disp.full_ramp(0.63))
    assert ".nodeset" not in plain


def test_gain_pulses_are_measured_where_they_come():
    print("checking the windows of the gain measures")
    control = "\n".join(disp.static_control(FULL))
    for start in (disp.CHARGE_AT, disp.INJECT_AT):
        assert f"at={start - 10e-9:.9g}" in control
        assert f"from={start:.9g} to={start + disp.PULSE_WINDOW:.9g}" in control
    assert disp.INJECT_AT + disp.PULSE_WINDOW < disp.GAIN_END
    assert disp.CHARGE_AT + disp.PULSE_WINDOW < disp.INJECT_AT


def run_bisections(text, fires):
    """The echoed steps of every bisection in a deck, against fires(code, vth, vcal)."""
    lines = [line.strip() for line in text.splitlines()]
    levels = {"vvth": float(next(line.split()[-1] for line in lines if line.startswith("Vvth vth 0 dc"))),
              "vvcal": float(next(line.split()[-1] for line in lines if line.startswith("Vvcal vcal 0 dc")))}
    bits = {int(line[4]): float(line.split()[-1]) for line in lines if line.startswith("Vbit")}
    echoed = []
    index = 0
    while index < len(lines):
        line = lines[index]
        if line.startswith("alter vbit"):
            bits[int(line[10])] = float(line.split()[-1])
        elif line.startswith("set low = "):
            low = float(line.split()[-1])
        elif line.startswith("set high = "):
            high = float(line.split()[-1])
        elif line.startswith("let tuned"):
            levels["vvth"] = (low + high) / 2
            echoed.append(f"result tuned {levels['vvth']!r}")
        elif line.startswith("repeat "):
            body = lines[index:lines.index("end", index) + 1]
            source = next(word.split()[1] for word in body if word.startswith("alter "))
            tag = next(word for word in body if word.startswith("echo")).split()[2]
            rising = body[body.index(next(word for word in body if word.startswith("if top"))) + 1] == 'set high = "$middle"'
            code = sum(1 << bit for bit, level in bits.items() if level > VDD / 2)
            for _ in range(int(line.split()[1])):
                middle = (low + high) / 2
                levels[source] = middle
                fired = fires(code, levels["vvth"], levels["vvcal"])
                echoed.append(f"result {tag} {middle!r} {VDD if fired else 0.01} 0.0")
                if fired == rising:
                    high = middle
                else:
                    low = middle
            index += len(body) - 1
        index += 1
    return "\n".join(echoed)


def fake_die(code15_level=None):
    """A simulate() stand-in for a nominal die whose 50% point on out follows vth one to one."""
    peak, injection = 0.06, 0.065
    vcal_per_volt = disp.TARGET_E * disp.ELECTRON / disp.CINJ / injection
    static = [0.64 - 0.0033 * code - 0.560 for code in range(16)]
    names = []

    def fires(code, vth, vcal):
        level = static[code] + (vth - disp.VTH_START) + 0.01
        if code == 15 and code15_level is not None:
            level = code15_level
        return vcal / vcal_per_volt > level

    def simulate(name, text, folder):
        names.append(name)
        if name == "nominal_static":
            return static_log() + "\n" + solution_log([("xch.out", "0.5517"), ("hit", "4.6e-09")])
        return run_bisections(text, fires)

    return simulate, names


def test_tune_maps_the_code_ends_only_when_asked(monkeypatch, tmp_path):
    print("tuning a synthetic nominal die with and without the code ends")
    header = tmp_path / "header.spice"
    header.write_text(".param MC_MM_SWITCH=1\n")
    simulate, names = fake_die()
    monkeypatch.setattr(disp, "simulate", simulate)
    full = disp.tune(header, "cells.spice", tmp_path, tmp_path, VDD)
    assert names == ["nominal_static", "nominal_bisections"]
    assert len(full.response) == 3
    # The die's 50% point is its static threshold plus 10 mV, shifted by vth, so 2000 e- (60 mV) sets vth 3.6 mV low
    assert full.vth == pytest.approx(disp.VTH_START - 0.0036, abs=2e-4)
    names.clear()
    alone = disp.tune(header, "cells.spice", tmp_path, tmp_path, VDD, ends=False)
    assert names == ["nominal_static", "nominal_bisections"]
    assert len(alone.response) == 1 and alone.vth == pytest.approx(full.vth)


def test_tune_fails_at_a_code_end_outside_its_bracket_only_when_mapped(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param MC_MM_SWITCH=1\n")
    # Code 15 fires at 2 mV on out, below the bracket that its static step predicts
    simulate, names = fake_die(code15_level=0.002)
    monkeypatch.setattr(disp, "simulate", simulate)
    with pytest.raises(disp.SimulationError, match="every step"):
        disp.tune(header, "cells.spice", tmp_path, tmp_path, VDD)
    assert disp.tune(header, "cells.spice", tmp_path, tmp_path, VDD, ends=False).vth == pytest.approx(0.6264, abs=2e-4)


def test_tune_maps_the_ends_under_the_tuned_vth(monkeypatch, tmp_path):
    print("checking the pulse response that a synthetic tuning maps")
    header = tmp_path / "header.spice"
    header.write_text(".param MC_MM_SWITCH=1\n")
    simulate, names = fake_die()
    monkeypatch.setattr(disp, "simulate", simulate)
    tuning = disp.tune(header, "cells.spice", tmp_path, tmp_path, VDD)
    # Every point of the synthetic die fires 10 mV past its static threshold, to the bisection's resolution
    for static, dynamic in tuning.response:
        assert dynamic - static == pytest.approx(0.01, abs=2e-4)
    assert [static for static, _ in tuning.response[1:]] == pytest.approx(
        [0.64 - 0.0033 * code - 0.560 + tuning.vth - disp.VTH_START for code in (0, 15)])


def test_tune_keeps_to_its_own_run_folder(monkeypatch, tmp_path):
    print("checking that a tuning leaves nothing beside its run folder")
    header = tmp_path / "header.spice"
    header.write_text(".param MC_MM_SWITCH=1\n")
    folder = tmp_path / "tt_sample_1"
    folder.mkdir()
    simulate, names = fake_die()
    monkeypatch.setattr(disp, "simulate", simulate)
    disp.tune(header, "cells.spice", tmp_path, folder, VDD)
    assert sorted(path.name for path in tmp_path.iterdir()) == ["header.spice", "tt_sample_1"]


def test_tune_fails_when_the_vth_bisection_leaves_its_course(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param MC_MM_SWITCH=1\n")
    simulate, names = fake_die()

    def off_course(name, text, folder):
        log = simulate(name, text, folder)
        if name != "nominal_bisections":
            return log
        lines = log.splitlines()
        last = max(index for index, line in enumerate(lines) if line.startswith("result vth "))
        words = lines[last].split()
        words[2] = repr(float(words[2]) + 60e-6)
        lines[last] = " ".join(words)
        return "\n".join(lines)

    monkeypatch.setattr(disp, "simulate", off_course)
    with pytest.raises(disp.SimulationError, match="does not follow"):
        disp.tune(header, "cells.spice", tmp_path, tmp_path, VDD)


def test_full_trim_tunes_and_reads_the_sample_before_the_trim(monkeypatch, tmp_path, capsys):
    print("starting a full trim on a synthetic die up to the controller's run")
    from jorum_spark import ctrl, full_trim
    header = tmp_path / "header.spice"
    header.write_text(".param MC_MM_SWITCH=1\n")
    simulate, names = fake_die()

    def sample_too(name, text, folder):
        if name == "sample_static":
            names.append(name)
            return static_log() + "\n" + solution_log([("xch.out", "0.5517"), ("hit", "4.6e-09")])
        return simulate(name, text, folder)

    def trim_run(name, text, folder):
        raise ctrl.CosimError(f"{name} deck reached with vth {text.split('Vvth vth 0 dc ')[1].split()[0]} V")

    monkeypatch.setattr(disp, "simulate", sample_too)
    monkeypatch.setattr(ctrl, "build_library", lambda root, folder: "library")
    monkeypatch.setattr(ctrl, "instance_libraries", lambda library, count: [library] * count)
    monkeypatch.setattr(ctrl, "simulate", trim_run)
    monkeypatch.setattr(full_trim, "trim_deck", lambda header, netlist, root, vth, *rest: f"Vvth vth 0 dc {vth:.6f}\n")
    for key, value in {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": "cells.spice", "SIGNOFF_DIR": str(tmp_path),
                       "SIGNOFF_VDD": "1.8", "SIGNOFF_CORNER": "tt", "SIGNOFF_SEED": "1"}.items():
        monkeypatch.setenv(key, value)
    monkeypatch.chdir(tmp_path)
    assert full_trim.main() == 1
    printed = capsys.readouterr()
    assert names == ["nominal_static", "nominal_bisections", "sample_static", "sample_bisection_mid"]
    assert "the static search predicts code" in printed.out
    assert "error: trim deck reached with vth 0.626" in printed.err


def test_half_point_bisects_again_beside_a_bracket_it_missed(monkeypatch, tmp_path):
    print("checking that a missed bracket is followed by the one beside it, on the side the channel showed")
    decks, runs = [], []
    monkeypatch.setattr(disp, "bisect_deck", lambda *args: decks.append(args[8]) or "deck")
    monkeypatch.setattr(disp, "simulate", lambda name, text, folder: runs.append(name) or name)
    answers = iter([disp.OutsideBracket("fired at every step", below=True), (0.045, "")])

    def parse(log, vcal, vdd, bracket=None, tag="step"):
        answer = next(answers)
        if isinstance(answer, Exception):
            raise answer
        return answer

    monkeypatch.setattr(disp, "parse_bisection", parse)
    tuning = disp.Tuning(0.064, 0.625, [], 0.575, ())
    found = disp.half_point(None, None, tmp_path, tmp_path, VDD, tuning, 8, "sample_bisection_mid", (0.05, 0.07))
    assert found == (0.045, "")
    assert runs == ["sample_bisection_mid", "sample_bisection_mid_beside"]
    assert decks[1] == pytest.approx((0.03, 0.05))


def test_half_point_gives_up_after_the_bracket_beside(monkeypatch, tmp_path):
    print("checking that a second missed bracket stops the sample")
    monkeypatch.setattr(disp, "bisect_deck", lambda *args: "deck")
    monkeypatch.setattr(disp, "simulate", lambda name, text, folder: name)

    def parse(log, vcal, vdd, bracket=None, tag="step"):
        raise disp.OutsideBracket("never fired", below=False)

    monkeypatch.setattr(disp, "parse_bisection", parse)
    tuning = disp.Tuning(0.064, 0.625, [], 0.575, ())
    with pytest.raises(disp.SimulationError):
        disp.half_point(None, None, tmp_path, tmp_path, VDD, tuning, 8, "sample_bisection_mid", (0.05, 0.07))


@pytest.mark.parametrize("first, second, edge", [
    (disp.OutsideBracket("fired at every step", below=True, end=(0.05, 0.05002)),
     disp.OutsideBracket("never fired", below=False, end=(0.04998, 0.05)), 0.05),
    (disp.OutsideBracket("never fired", below=False, end=(0.06998, 0.07)),
     disp.OutsideBracket("fired at every step", below=True, end=(0.07, 0.07002)), 0.07)])
def test_half_point_at_the_edge_of_two_brackets(monkeypatch, tmp_path, first, second, edge):
    print(f"checking that two bisections that point at each other give the edge they share, {edge * 1e3:.0f} mV")
    monkeypatch.setattr(disp, "bisect_deck", lambda *args: "deck")
    monkeypatch.setattr(disp, "simulate", lambda name, text, folder: name)
    answers = iter([first, second])

    def parse(log, vcal, vdd, bracket=None, tag="step"):
        raise next(answers)

    monkeypatch.setattr(disp, "parse_bisection", parse)
    tuning = disp.Tuning(0.064, 0.625, [], 0.575, ())
    found, note = disp.half_point(None, None, tmp_path, tmp_path, VDD, tuning, 8, "sample_bisection_mid", (0.05, 0.07))
    assert found == pytest.approx(edge, abs=1e-9)
    assert "edge" in note


def test_bracket_miss_carries_the_interval_it_ended_on():
    print("a bisection that fired at every step ends on the bottom interval of its bracket")
    vcal, bracket = 0.064, (0.05, 0.07)
    low, high, steps = disp.bisect_plan(vcal, bracket)
    lines = []
    lower, upper = low, high
    for _ in range(steps):
        middle = (lower + upper) / 2
        lines.append(f"result step {middle!r} 1.8 0.0")
        upper = middle
    with pytest.raises(disp.OutsideBracket) as caught:
        disp.parse_bisection("\n".join(lines), vcal, VDD, bracket)
    assert caught.value.below
    assert caught.value.end == (pytest.approx(low), pytest.approx(upper))
