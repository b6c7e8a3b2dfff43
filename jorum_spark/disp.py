"""Threshold before and after trim for one mismatch sample"""

import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from .hits import ELECTRON

TARGET_E = 2000
CINJ = 5e-15
VTH_START = 0.63
CODES = range(16)
MID_CODE = 8

# Schedule of the static run, in seconds
CHARGE_AT = 0.1e-6
INJECT_AT = CHARGE_AT + 2e-6
PULSE_WINDOW = 0.6e-6
GAIN_LIFT = 0.2
GAIN_END = INJECT_AT + 0.8e-6
STAIR_START = GAIN_END + 0.1e-6
STAIR_STEP = 0.8e-6
# Code 15 is held longer, because it settles from code 8 and from the lifted vth together
STAIR_LEAD = 1.1e-6
STAIR_END = STAIR_START + STAIR_LEAD + 16 * STAIR_STEP
SETTLE_CHECK = 0.2e-6
UNSETTLED_MAX = 0.4e-3
RAMP_START = STAIR_END + 0.8e-6
RAMP_LENGTH = 10e-6
RAMP_LIFT = 0.03
RAMP_SPAN = 0.15
RAMP_SLOPE = RAMP_SPAN / RAMP_LENGTH
RAMP_TAIL = 0.2e-6
# The sample's ramp ends this far below the nominal die's trip
SAMPLE_RAMP_MARGIN = 0.045

# Bisection of the injected charge, in fractions of the calibrated vcal
BISECT_INJECT_AT = 0.05e-6
BISECT_STOP = 0.4e-6
BISECT_LOW = 0.2
BISECT_HIGH = 3.0
BISECT_STEPS = 10

# Brackets of the 50% point, in volts on the CSA output
MID_OVERDRIVE = (0.0, 0.04)
RESPONSE_SLOPE = (0.9, 1.8)
BRACKET_PAD = 4e-3
SAMPLE_MID_SPREAD = 10e-3
SAMPLE_TRIM_SPREAD = 5e-3

# Project files that every deck includes after the sign-off netlist
INCLUDED = ("benches/fixtures.spice", "benches/levels.spice", "cells/channel.spice", "benches/disp_circuit.spice")

# Pins that the decks drive themselves, left out of the nodesets
DRIVEN = {"vdd", "vddd", "vddp", "vbl", "vth", "vcal", "inj_drive", "bit0", "bit1", "bit2", "bit3"}


class SimulationError(Exception):
    """ngspice failed, or a figure that the search needs was not measured."""


class OutsideBracket(SimulationError):
    """A bisection in a bracket fired at every step (below) or never fired, and the interval (low, high) of vcal
    that it ended on, at the bracket's edge."""

    def __init__(self, message, below, end=None):
        super().__init__(message)
        self.below = below
        self.end = end


@dataclass
class StaticRun:
    """Figures of one static run, voltages on the CSA output."""

    gain: float          # detector charge gain, V/e-
    injection: float     # peak of the injection at the run's vcal, V
    thresholds: list     # static threshold above the baseline at each code, V
    unsettled: float     # largest change of vthr over the last SETTLE_CHECK of a code, V
    unsettled_code: int  # the code where it was largest
    baseline: float      # CSA output above vbl before the ramp, V
    trip: float          # CSA output above vthr where the ramp tripped the discriminator, V
    trip_vth: float      # vth at the trip, V


def search(trips, target):
    """The controller's search: set each bit from the top, clear it where the channel fires, then
    take the code above where its threshold lies nearer the target.

    trips[code] is the threshold at that code, target the test charge, both in one unit.
    The channel fires where its threshold is below the target. The controller compares the hit
    counts of the two codes, which with the channel's noise rank them as their distances do.
    """
    if len(trips) != 16:
        raise ValueError("the search needs a threshold for each of the 16 codes")
    code = 0
    for bit in (3, 2, 1, 0):
        code |= 1 << bit
        if trips[code] < target:
            code &= ~(1 << bit)
    if code < 15 and target - trips[code + 1] < trips[code] - target:
        code += 1
    return code


def code_at(time):
    """The trim code that the bit sources hold at a time: a staircase down from 15 to 0, else MID_CODE.

    The staircase ends on the highest threshold, so a hit that a low threshold set is released
    before the ramp.
    """
    if not STAIR_START <= time < STAIR_END:
        return MID_CODE
    return 15 - max(0, int((time - STAIR_START - STAIR_LEAD) // STAIR_STEP))


def code_end(code):
    """The time at which the staircase leaves a code."""
    return STAIR_START + STAIR_LEAD + (16 - code) * STAIR_STEP


def bit_sources(vdd, code=None):
    """Sources for the four bits: the staircase schedule, or one fixed code."""
    if code is not None:
        return [f"Vbit{bit} bit{bit} 0 dc {vdd * (code >> bit & 1):.4f}" for bit in range(4)]
    edges = [0.0, STAIR_START] + [code_end(code) for code in reversed(CODES)]
    lines = []
    for bit in range(4):
        points = []
        for edge in edges:
            level = vdd * (code_at(edge + 1e-9) >> bit & 1)
            if points:
                points.append(f"{edge:.9g} {points[-1].split()[1]}")
            points.append(f"{edge + 2e-9:.9g} {level:.4f}")
        lines.append(f"Vbit{bit} bit{bit} 0 pwl({' '.join(points)})")
    return lines


@dataclass
class Ramp:
    """The vth ramp that finds the trip at MID_CODE, falling at RAMP_SLOPE from top."""

    top: float
    length: float

    @property
    def stop(self):
        return RAMP_START + self.length + RAMP_TAIL

    def vth_at(self, time):
        return self.top - RAMP_SLOPE * (time - RAMP_START)


def full_ramp(vth):
    """The ramp of a die whose trip is not known yet: from RAMP_LIFT above vth down by RAMP_SPAN."""
    return Ramp(round(vth + RAMP_LIFT, 6), RAMP_LENGTH)


def ramp_past(vth, trip_vth):
    """The full ramp cut short SAMPLE_RAMP_MARGIN below a trip that is already known.

    The ramp starts where the full one does, so the run is the same as the full ramp's up to
    its end.
    """
    top = round(vth + RAMP_LIFT, 6)
    bottom = max(round(trip_vth - SAMPLE_RAMP_MARGIN, 6), round(top - RAMP_SPAN, 6))
    if not bottom < top:
        raise SimulationError(f"the nominal trip at vth {trip_vth:.4f} V lies above the ramp's start at {top:.4f} V")
    return Ramp(top, (top - bottom) / RAMP_SLOPE)


def vth_source(vth, ramp):
    """vth lifted by GAIN_LIFT over the gain pulses, held for the staircase, then lifted to the ramp's
    top and ramped down at RAMP_SLOPE to find the trip at MID_CODE.

    A hit on a gain pulse would couple the boost into the CSA output and add to its peak, so the
    gain pulses are read with the threshold far above them.
    """
    top = ramp.top
    lifted = vth + GAIN_LIFT
    return (f"Vvth vth 0 pwl(0 {lifted:.6f} {GAIN_END:.9g} {lifted:.6f} {GAIN_END + 0.1e-6:.9g} {vth:.6f} "
            f"{RAMP_START - 0.6e-6:.9g} {vth:.6f} {RAMP_START - 0.5e-6:.9g} {top:.6f} "
            f"{RAMP_START:.9g} {top:.6f} {RAMP_START + ramp.length:.9g} {ramp.vth_at(RAMP_START + ramp.length):.6f})")


def static_control(ramp):
    lines = [".save v(xch.out) v(xch.vthr) v(hit) v(half) v(vbl)", ".control", f"tran 2n {ramp.stop:.9g} 0 10n"]
    for name, start in (("q", CHARGE_AT), ("i", INJECT_AT)):
        lines += [f"meas tran base_{name} find v(xch.out) at={start - 10e-9:.9g}",
                  f"meas tran top_{name} max v(xch.out) from={start:.9g} to={start + PULSE_WINDOW:.9g}"]
    lines += [f"meas tran gain_hit max v(hit) from={CHARGE_AT - 0.1e-6:.9g} to={GAIN_END:.9g}",
             'echo "result gain_q $&top_q $&base_q"', 'echo "result gain_i $&top_i $&base_i"',
             'echo "result gain_hit $&gain_hit"']
    for code in CODES:
        end = code_end(code) - 20e-9
        lines += [f"meas tran vthr{code} find v(xch.vthr) at={end:.9g}",
                  f"meas tran early{code} find v(xch.vthr) at={end - SETTLE_CHECK:.9g}",
                  f'echo "result vthr {code} $&vthr{code} $&early{code}"']
    lines += [f"meas tran before max v(hit) from={RAMP_START - 0.3e-6:.9g} to={RAMP_START:.9g}",
              f"meas tran trip when v(hit)=v(half) rise=1 from={RAMP_START:.9g}",
              "meas tran vthr_trip find v(xch.vthr) at=trip",
              f"meas tran out_ramp avg v(xch.out) from={RAMP_START - 0.3e-6:.9g} to={RAMP_START:.9g}",
              f"meas tran vbl_level find v(vbl) at={CHARGE_AT / 2:.9g}",
              'echo "result before $&before"', 'echo "result vbl $&vbl_level"', 'echo "result trip $&trip $&vthr_trip $&out_ramp"',
              "rusage totiter", ".endc"]
    return lines


def bisect_range(vcal):
    """The vcal range of the full bisection, rounded as the deck writes it."""
    return float(f"{BISECT_LOW * vcal:.6g}"), float(f"{BISECT_HIGH * vcal:.6g}")


def bisect_plan(vcal, bracket=None):
    """(low, high, steps) in volts of vcal: the full range, or a bracket inside it with enough steps to
    end at least as finely as the full range does.

    A bracket comes from what the run already knows, and parse_bisection fails when the 50% point
    is not inside it.
    """
    full_low, full_high = bisect_range(vcal)
    if bracket is None:
        return full_low, full_high, BISECT_STEPS
    low = float(f"{max(bracket[0], full_low):.6g}")
    high = float(f"{min(bracket[1], full_high):.6g}")
    if not low < high:
        raise SimulationError(f"the bracket {bracket[0]:.6g} to {bracket[1]:.6g} V of vcal lies outside "
                              f"the range {full_low:.6g} to {full_high:.6g} V")
    resolution = (full_high - full_low) / 2 ** BISECT_STEPS
    steps = 1
    while (high - low) / 2 ** steps > resolution:
        steps += 1
    return low, high, steps


def bisect_lines(source, low, high, steps, half, tag="step", rising=True):
    """Bisect the dc level of a source from low to high; each step is echoed so that the script replays it.

    With rising, the channel fires above the 50% point (vcal), else below it (vth). Every step alters
    the source and takes a fresh operating point, which the nodesets speed up.
    """
    fired, missed = ("high", "low") if rising else ("low", "high")
    return [f"set low = {low!r}", f"set high = {high!r}",
            f"repeat {steps}",
            "  let middle = ($low + $high)/2", '  set middle = "$&middle"',
            f"  alter {source} dc = $middle",
            f"  tran 1n {BISECT_STOP:.9g} 0 5n",
            f"  meas tran before max v(hit) from=0 to={BISECT_INJECT_AT:.9g}",
            f"  meas tran top max v(hit) from={BISECT_INJECT_AT:.9g} to={BISECT_STOP:.9g}",
            f'  echo "result {tag} $middle $&top $&before"',
            f"  if top > {half:.4f}", f'    set {fired} = "$middle"', "  else", f'    set {missed} = "$middle"', "  end",
            "end"]


def bisect_control(vcal, half, bracket=None):
    """Bisect vcal at a fixed code.

    A step stops once hit has risen, because the rest of it can't change the outcome.
    """
    low, high, steps = bisect_plan(vcal, bracket)
    return [".control", f"stop when v(hit) > {half:.4f}", *bisect_lines("vvcal", low, high, steps, half),
            "rusage totiter", ".endc"]


def header_text(header, nominal):
    text = Path(header).read_text()
    if nominal:
        text, count = re.subn(r"(?im)^\.param\s+mc_mm_switch\s*=\s*1\s*$", ".param MC_MM_SWITCH=0", text)
        if count != 1 and "_mm" in text:
            raise SimulationError("the header's mismatch switch was not found, so the nominal die can't be run")
    return text


def deck(header, netlist, root, nominal, sources, control, title):
    return "\n".join([f"* disp {title} " + ("nominal die" if nominal else "sample"), header_text(header, nominal),
                      f'.include "{netlist}"', *(f'.include "{root}/{name}"' for name in INCLUDED),
                      *sources, *control, ".end", ""])


def static_deck(header, netlist, root, nominal, vth, vcal, vdd, ramp, start=()):
    """A static run; start is an operating point of the nominal die, written as nodesets."""
    sources = [vth_source(vth, ramp), f"Vvcal vcal 0 dc {vcal:.6f}",
               f"Vinj inj_drive 0 pwl(0 0 {INJECT_AT:.9g} 0 {INJECT_AT + 2e-9:.9g} {vdd})",
               f"Iq in 0 pulse(0 {TARGET_E * ELECTRON / 5e-9:.6g} {CHARGE_AT:.9g} 10p 10p 4.99n 1)",
               *bit_sources(vdd), *nodesets(start)]
    return deck(header, netlist, root, nominal, sources, static_control(ramp), "static")


def nodesets(start):
    return [f".nodeset v({node})={level!r}" for node, level in start]


def bisect_deck(header, netlist, root, nominal, vth, vcal, vdd, code, bracket=None, start=()):
    """A bisection of vcal at one code; start is an operating point of the same die, written as nodesets."""
    sources = [f"Vvth vth 0 dc {vth:.6f}", f"Vvcal vcal 0 dc {bisect_plan(vcal, bracket)[0]!r}",
               *pulse_sources(vdd, code, start)]
    return deck(header, netlist, root, nominal, sources, bisect_control(vcal, vdd / 2, bracket),
                f"bisection at code {code}")


def pulse_sources(vdd, code, start):
    return [f"Vinj inj_drive 0 pwl(0 0 {BISECT_INJECT_AT:.9g} 0 {BISECT_INJECT_AT + 2e-9:.9g} {vdd})",
            *bit_sources(vdd, code), ".save v(hit)", *nodesets(start)]


def vth_plan(peak, static_mid):
    """(low, high, steps) of the vth that puts the 50% point at MID_CODE on peak.

    The bracket allows MID_OVERDRIVE past the static threshold, which follows vth one to one. The
    steps end at least as finely as the full vcal range does, at the steepest expected response.
    """
    low = float(f"{VTH_START + peak - static_mid - MID_OVERDRIVE[1]:.6f}")
    high = float(f"{VTH_START + peak - static_mid - MID_OVERDRIVE[0]:.6f}")
    resolution = (BISECT_HIGH - BISECT_LOW) * peak / 2 ** BISECT_STEPS / RESPONSE_SLOPE[1]
    steps = 1
    while (high - low) / 2 ** steps > resolution:
        steps += 1
    return low, high, steps


def tune_deck(header, netlist, root, vcal, vdd, plan, brackets, start):
    """The nominal die's bisections in one run: vth at MID_CODE with the injection at vcal, then vcal at
    each code of brackets with vth held at the middle of its last interval.
    """
    low, high, steps = plan
    sources = [f"Vvth vth 0 dc {low!r}", f"Vvcal vcal 0 dc {vcal!r}", *pulse_sources(vdd, MID_CODE, start)]
    control = [".control", f"stop when v(hit) > {vdd / 2:.4f}",
               *bisect_lines("vvth", low, high, steps, vdd / 2, "vth", rising=False),
               "let tuned = ($low + $high)/2", 'set tuned = "$&tuned"', "alter vvth dc = $tuned",
               'echo "result tuned $tuned"']
    for code, bracket in brackets.items():
        control += [f"alter vbit{bit} dc = {vdd * (code >> bit & 1):.4f}" for bit in range(4)]
        control += bisect_lines("vvcal", *bisect_plan(vcal, bracket), vdd / 2, f"code{code}")
    control += ["rusage totiter", ".endc"]
    title = "bisections of vth" + "".join(f" and of vcal at code {code}" for code in brackets)
    return deck(header, netlist, root, True, sources, control, title)


def operating_point(log):
    """(node, V) pairs of the initial transient solution that ngspice printed, without the driven pins."""
    lines = log.splitlines()
    try:
        start = next(index for index, line in enumerate(lines) if line.strip() == "Initial Transient Solution")
        table = next(index for index in range(start, len(lines)) if lines[index].split() == ["Node", "Voltage"])
    except StopIteration:
        raise SimulationError("the run printed no initial transient solution") from None
    points = []
    for line in lines[table + 2:]:
        words = line.split()
        if not words:
            break
        if len(words) != 2:
            raise SimulationError(f"garbled line in the initial transient solution: {line.strip()!r}")
        node, value = words
        if "#" in node or node in DRIVEN:
            continue
        try:
            points.append((node, float(value)))
        except ValueError:
            raise SimulationError(f"garbled line in the initial transient solution: {line.strip()!r}") from None
    if not {"hit", "xch.out"} <= {node for node, _ in points}:
        raise SimulationError("the initial transient solution lacks hit or xch.out")
    return points


def result_lines(log):
    for line in log.splitlines():
        words = line.split()
        if words[:1] == ["result"] and len(words) > 1:
            yield line, words[1], words[2:]


def numbers(line, values, count):
    try:
        found = [float(value) for value in values]
    except ValueError:
        raise SimulationError(f"garbled result line: {line.strip()!r}") from None
    if len(found) != count:
        raise SimulationError(f"garbled result line: {line.strip()!r}")
    return found


def parse_static(log, vdd, ramp):
    """Gain, injection and the static threshold at each code from a static run."""
    gains, vthr, found = {}, {}, {}
    for line, name, values in result_lines(log):
        if name == "vthr":
            code, settled, early = numbers(line, values, 3)
            vthr[int(code)] = (settled, early)
        elif name in ("gain_q", "gain_i"):
            top, base = numbers(line, values, 2)
            gains[name] = top - base
        elif name in ("before", "gain_hit"):
            found[name] = numbers(line, values, 1)[0]
        elif name == "trip":
            found["trip"] = numbers(line, values, 3)
        elif name == "vbl":
            found["vbl"] = numbers(line, values, 1)[0]
    missing = [f"vthr at code {code}" for code in CODES if code not in vthr]
    missing += [name for name in ("gain_q", "gain_i") if name not in gains]
    missing += [name for name in ("before", "gain_hit", "trip", "vbl") if name not in found]
    if missing:
        raise SimulationError(f"not measured: {', '.join(missing)}")
    if gains["gain_q"] <= 0 or gains["gain_i"] <= 0:
        raise SimulationError(f"the CSA gave no positive pulse (gain_q {gains['gain_q']:.3g} V, gain_i {gains['gain_i']:.3g} V)")
    if found["gain_hit"] > vdd / 2:
        raise SimulationError("hit rose on a gain pulse under the lifted threshold, so the gains are not clean")
    if found["before"] > vdd / 2:
        raise SimulationError("hit was already high at the start of the vth ramp")
    when, vthr_trip, out_ramp = found["trip"]
    if not RAMP_START < when < RAMP_START + ramp.length:
        raise SimulationError(f"the trip at {when:.4g} s lies outside the vth ramp")

    # A pulse fires once out rises past vthr by the difference that the ramp tripped at
    thresholds = [vthr[code][0] - vthr_trip for code in CODES]
    unsettled, worst = max((abs(vthr[code][0] - vthr[code][1]), code) for code in CODES)
    if unsettled > UNSETTLED_MAX:
        raise SimulationError(f"vthr still moved {unsettled * 1e3:.3f} mV over the last {SETTLE_CHECK * 1e6:.1f} us "
                              f"of code {worst}, more than {UNSETTLED_MAX * 1e3:.2f} mV, so the staircase is too fast")
    return StaticRun(gains["gain_q"] / TARGET_E, gains["gain_i"], thresholds, unsettled, worst,
                     out_ramp - found["vbl"], out_ramp - vthr_trip, ramp.vth_at(when))


def replay(log, tag, low, high, steps, vdd, rising=True):
    """(low, high, early) at the end of a bisection, from its echoed steps.

    early is True when hit was high before the injection, where the replay stops.
    """
    # Allow for the digits that ngspice prints, well below the last step
    tolerance = min(1e-4 * max(abs(low), abs(high)), (high - low) / 2 ** (steps + 2))
    count = 0
    for line, name, values in result_lines(log):
        if name != tag:
            continue
        middle, top, before = numbers(line, values, 3)
        if abs(middle - (low + high) / 2) > tolerance:
            raise SimulationError(f"bisection step at {middle:.6g} V does not follow the range {low:.6g} to {high:.6g} V")
        if before > vdd / 2:
            return low, high, True
        if (top > vdd / 2) == rising:
            high = middle
        else:
            low = middle
        count += 1
    if count != steps:
        raise SimulationError(f"the bisection ran {count} steps, {steps} expected")
    return low, high, False


def parse_bisection(log, vcal, vdd, bracket=None, tag="step"):
    """The vcal at which the channel fires half the time, from the echoed bisection steps.

    Returns (vcal_50, note). Over the full range, vcal_50 is 0 when hit was high before the first
    injection, and the upper end of the range when no step fired. In a bracket, both of these and a
    bisection that fired at every step are failures.
    """
    bottom_of_range, top_of_range, steps = bisect_plan(vcal, bracket)
    low, high, early = replay(log, tag, bottom_of_range, top_of_range, steps, vdd)
    if early:
        if bracket is not None:
            raise SimulationError("hit was high before the injection, so the threshold lies below the baseline")
        return 0.0, "hit was high before the injection, so the threshold lies below the baseline"
    if bracket is not None and (high == top_of_range or low == bottom_of_range):
        side = "never fired" if high == top_of_range else "fired at every step"
        raise OutsideBracket(f"the channel {side} between {bottom_of_range * 1e3:.3f} and {top_of_range * 1e3:.3f} mV "
                             f"of vcal, so its 50% point lies outside the bracket", below=high != top_of_range,
                             end=(low, high))
    if high == top_of_range:
        return top_of_range, "the channel never fired, so the threshold lies above the range"
    return (low + high) / 2, ""


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def simulate(name, text, folder):
    path = Path(folder) / f"{name}.sp"
    path.write_text(text)
    print(f"running {name}", flush=True)
    before = cpu_seconds()
    done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder, stdin=subprocess.DEVNULL)
    log = done.stdout + done.stderr
    iterations = re.findall(r"^Total iterations = (\d+)", log, re.MULTILINE)
    count = f" and {iterations[-1]} Newton iterations" if iterations else ""
    print(f"{name} took {cpu_seconds() - before:.1f} s of CPU{count}", flush=True)
    (Path(folder) / f"{name}.log").write_text(log)
    errors = [line for line in log.splitlines() if re.search(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted", line)]
    if done.returncode or errors:
        raise SimulationError(f"ngspice failed on {name}: {(errors or ['exit code %d' % done.returncode])[0]}")
    return log


@dataclass
class Tuning:
    """The global settings found on the nominal die at one corner, and its pulse response."""

    vcal: float          # injection level for 2000 e- of detector charge, V
    vth: float           # global threshold that puts code 8 at 2000 e-, V
    response: list       # (static threshold, 50% point of a pulse) pairs on the CSA output, V
    trip_vth: float      # vth at which the static ramp tripped the nominal die, V
    start: list          # the nominal die's operating point, (node, V) pairs


def interpolate(points, value):
    """Piecewise-linear through (x, y) points, extended by the end segments."""
    points = sorted(points)
    if len(points) < 2 or any(right[0] <= left[0] for left, right in zip(points, points[1:])):
        raise ValueError("the pulse response needs two or more distinct static thresholds")
    for left, right in zip(points, points[1:]):
        if value <= right[0] or right is points[-1]:
            if value >= left[0] or left is points[0]:
                return left[1] + (value - left[0]) * (right[1] - left[1]) / (right[0] - left[0])
    raise AssertionError("unreachable")


def predict(response, static, measured_code, measured):
    """The 50% point at every code from one measured code and the static thresholds.

    A pulse must reach past the static threshold by more at a higher threshold, so the steps of
    the static thresholds are mapped through the nominal die's pulse response.
    """
    anchor = interpolate(response, static[measured_code])
    return [measured + interpolate(response, level) - anchor for level in static]


def environment():
    """(header, netlist, run folder, vdd) from the sign-off environment."""
    try:
        header, netlist, folder = (os.environ[key] for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
        return header, netlist, folder, float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        raise SimulationError(f"the sign-off environment is incomplete ({error})") from None


def tune(header, netlist, root, folder, vdd, ends=True):
    """Calibrate vcal and tune vth on the nominal die, as the user does before a trim.

    With ends, the pulse response is also mapped at codes 0 and 15, which only the trim prediction needs.
    """
    vcal_start = TARGET_E * ELECTRON / CINJ
    ramp = full_ramp(VTH_START)
    log = simulate("nominal_static", static_deck(header, netlist, root, True, VTH_START, vcal_start, vdd, ramp), folder)
    nominal = parse_static(log, vdd, ramp)
    start = operating_point(log)
    vcal = vcal_start * nominal.gain * TARGET_E / nominal.injection
    peak = nominal.gain * TARGET_E
    print(f"nominal: gain {nominal.gain * 1e6:.2f} uV/e-, vcal {vcal * 1e3:.2f} mV for {TARGET_E} e-")

    # Bracket vth for code 8 at 2000 e-, and vcal at both ends of the code range
    static_mid = nominal.thresholds[MID_CODE]
    plan = vth_plan(peak, static_mid)
    brackets = {}
    for code in (0, 15) if ends else ():
        shift = nominal.thresholds[code] - static_mid
        expected = sorted(peak + slope * shift for slope in RESPONSE_SLOPE)
        brackets[code] = tuple(vcal * level / peak for level in (expected[0] - BRACKET_PAD, expected[1] + BRACKET_PAD))

    # Bisect vth, then map the pulse response at the ends under the tuned vth, all in one run
    log = simulate("nominal_bisections", tune_deck(header, netlist, root, vcal, vdd, plan, brackets, start), folder)
    low, high, early = replay(log, "vth", *plan, vdd, rising=False)
    if early:
        raise SimulationError(f"nominal die at code {MID_CODE}: hit was high before the injection at vth {low:.4f} V")
    if low == plan[0] or high == plan[1]:
        side = "below" if low == plan[0] else "above"
        raise SimulationError(f"nominal die at code {MID_CODE}: the vth of its 50% point lies {side} the bracket "
                              f"{plan[0]:.4f} to {plan[1]:.4f} V")
    vth = tuned_vth(log, low, high)
    tuned = (static_mid + vth - VTH_START, peak)
    print(f"nominal: code {MID_CODE} fires at {TARGET_E} e- with vth between {low:.5f} and {high:.5f} V, "
          f"{(peak - tuned[0]) * 1e3:.2f} mV past its static threshold")
    print(f"nominal: vth tuned to {vth:.4f} V, and the ramp tripped at vth {nominal.trip_vth:.4f} V")
    mapped = []
    for code, bracket in brackets.items():
        vcal_50, _ = parse_bisection(log, vcal, vdd, bracket, f"code{code}")
        static = nominal.thresholds[code] + vth - VTH_START
        dynamic = peak * vcal_50 / vcal
        print(f"nominal: code {code} with vth {vth:.4f} V fires at {dynamic / nominal.gain:.1f} e-, "
              f"{(dynamic - static) * 1e3:.2f} mV past its static threshold")
        mapped.append((static, dynamic))
    return Tuning(vcal, vth, [tuned, *mapped], nominal.trip_vth, start)


def tuned_vth(log, low, high):
    """The vth that the run held for the code ends, checked against the middle of its last interval."""
    found = [numbers(line, values, 1)[0] for line, name, values in result_lines(log) if name == "tuned"]
    if len(found) != 1:
        raise SimulationError(f"the run printed {len(found)} tuned vth, one expected")
    if abs(found[0] - (low + high) / 2) > (high - low) / 4:
        raise SimulationError(f"the run held vth at {found[0]:.6f} V, outside its last interval {low:.6f} to {high:.6f} V")
    return found[0]


def read_sample(header, netlist, root, folder, vdd, tuning):
    """The sample's static run and its 50% point at code 8, bracketed from its static thresholds.

    Returns (static run, its operating point, vcal of the 50% point at code 8, the predicted 50%
    point at every code on the CSA output).
    """
    ramp = ramp_past(tuning.vth, tuning.trip_vth)
    log = simulate("sample_static", static_deck(header, netlist, root, False, tuning.vth, tuning.vcal, vdd, ramp,
                                                tuning.start), folder)
    sample = parse_static(log, vdd, ramp)
    start = operating_point(log)
    guess = interpolate(tuning.response, sample.thresholds[MID_CODE])
    vcal_mid, _ = half_point(header, netlist, root, folder, vdd, tuning, MID_CODE, "sample_bisection_mid",
                             sample_bracket(tuning, sample, guess, SAMPLE_MID_SPREAD), start)
    mid = sample.injection * vcal_mid / tuning.vcal
    return sample, start, vcal_mid, predict(tuning.response, sample.thresholds, MID_CODE, mid)


def half_point(header, netlist, root, folder, vdd, tuning, code, name, bracket=None, start=()):
    """The sample's 50% point at a code as (vcal, note), over the full range or inside a bracket of vcal.

    A bracket that the channel fired at every step of, or never fired in, is followed once by the
    bracket of the same width beside it on that side, whose steps end as finely. When that one points
    back, the 50% point lies at the edge that the two share, between the intervals that they ended on.
    """
    log = simulate(name, bisect_deck(header, netlist, root, False, tuning.vth, tuning.vcal, vdd, code, bracket, start),
                   folder)
    try:
        return parse_bisection(log, tuning.vcal, vdd, bracket)
    except OutsideBracket as outside:
        if bracket is None:
            raise
        width = bracket[1] - bracket[0]
        beside = (bracket[0] - width, bracket[0]) if outside.below else (bracket[1], bracket[1] + width)
        print(f"{name}: {outside}; bisecting again between {beside[0] * 1e3:.3f} and {beside[1] * 1e3:.3f} mV of vcal")
        log = simulate(f"{name}_beside", bisect_deck(header, netlist, root, False, tuning.vth, tuning.vcal, vdd, code,
                                                      beside, start), folder)
        try:
            return parse_bisection(log, tuning.vcal, vdd, beside)
        except OutsideBracket as again:
            if again.below == outside.below or again.end is None or outside.end is None:
                raise
            lower, upper = (again.end[0], outside.end[1]) if outside.below else (outside.end[0], again.end[1])
            print(f"{name}_beside: {again}; the 50% point lies at the edge of the two brackets, between "
                  f"{lower * 1e3:.3f} and {upper * 1e3:.3f} mV of vcal")
            return (lower + upper) / 2, "at the edge of two brackets"


def sample_bracket(tuning, sample, level, spread):
    """The vcal bracket of a 50% point expected at level +- spread on the sample's CSA output."""
    return tuple(tuning.vcal * (level + sign * spread) / sample.injection for sign in (-1, 1))


def main():
    root = Path.cwd()
    try:
        header, netlist, folder, vdd = environment()
        tuning = tune(header, netlist, root, folder, vdd)

        # Read the sample's static thresholds and steps, and its 50% point at code 8
        sample, start, vcal_mid, points = read_sample(header, netlist, root, folder, vdd, tuning)

        # Run the controller's search on the predicted 50% points
        code = search(points, sample.injection)

        # Find the trimmed threshold by bisecting the injected charge at that code
        if code == MID_CODE:
            vcal_50 = vcal_mid
        else:
            vcal_50, _ = half_point(header, netlist, root, folder, vdd, tuning, code, "sample_bisection_trim",
                                    sample_bracket(tuning, sample, points[code], SAMPLE_TRIM_SPREAD), start)
    except SimulationError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # Express charges in detector electrons through the sample's own injection
    per_electron = sample.gain * TARGET_E / sample.injection
    trimmed = TARGET_E * vcal_50 / tuning.vcal / per_electron
    predicted = points[code] / sample.gain
    static_steps = [(sample.thresholds[index] - sample.thresholds[index + 1]) / sample.gain for index in range(15)]
    print(f"sample: gain {sample.gain * 1e6:.2f} uV/e-, injection {sample.injection / sample.gain:.1f} e-, trim code {code}, "
          f"predicted {predicted:.1f} e- there and found {trimmed:.1f} e-")
    print(f"static steps from {min(static_steps):.1f} to {max(static_steps):.1f} e-, "
          f"vthr moved {sample.unsettled * 1e3:.3f} mV at most over the last {SETTLE_CHECK * 1e6:.1f} us of a code "
          f"(code {sample.unsettled_code})")
    ramp = ramp_past(tuning.vth, tuning.trip_vth)
    print(f"sample: the ramp tripped at vth {sample.trip_vth:.4f} V, {(sample.trip_vth - tuning.trip_vth) * 1e3:+.2f} mV "
          f"from the nominal die and {(sample.trip_vth - ramp.vth_at(RAMP_START + ramp.length)) * 1e3:.2f} mV above the ramp's end")
    print(f"sample: the simulations took {cpu_seconds():.1f} s of CPU in all")
    print(f"baseline_mv = {sample.baseline * 1e3:.3f}")
    print(f"disc_trip_mv = {sample.trip * 1e3:.3f}")
    print(f"thr_raw_e = {TARGET_E * vcal_mid / tuning.vcal / per_electron:.2f}")
    print(f"thr_trim_e = {trimmed:.2f}")
    print(f"lsb_e = {(points[0] - points[15]) / 15 / sample.gain:.2f}")
    print(f"lsb_static_e = {(sample.thresholds[0] - sample.thresholds[15]) / 15 / sample.gain:.2f}")
    print(f"trim_code = {code}")
    print(f"code_at_limit = {int(code in (0, 15))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
