"""Channel model fitted to block runs, against the transistors"""

import math
import sys
from dataclasses import asdict, dataclass
from pathlib import Path

from . import disp
from .disp import SimulationError
from .hits import ELECTRON

THRESHOLD_E = 2000
MID_CODE = 8
# The first charge is the threshold plus 600 e-
CHECK_CHARGES = (2600, 3000, 4000, 6000, 10000, 20000)
FIT_CHARGES = (2100, 2200, 2400, 2800, 3500, 5000, 8000, 14000, 20000)
PULSE_WIDTH = 5e-9
PULSE_AT = 2e-6
PULSE_STOP = 2.6e-6
# The comparator is read before the blank latch over this quiet window before each pulse
REST_FROM = 1.5e-6
REST_TO = PULSE_AT - 10e-9
FIRE_NODE = "v(xch.xdisc.fire)"

# Bisection of vth on the transistors, as the time walk bench does it
VTH_LOW = 0.45
VTH_HIGH = 0.85
VTH_STEPS = 12

# Bisection of the model's threshold charge
CHARGE_LOW = 300.0
CHARGE_HIGH = 8000.0
CHARGE_STEPS = 11

# Schedule of the static channel run, in seconds
CODE_TIMES = ((0, 0.0, 2.4e-6), (15, 2.5e-6, 4.9e-6), (MID_CODE, 5.0e-6, 6.9e-6))
IDLE_FROM = 6.0e-6
IDLE_TO = 6.9e-6
# A pulse that fires kicks out as the discriminator switches, so only its rise up to the hit is fitted
CSA_PULSES = ((1000, 7e-6), (1800, 9e-6), (2300, 11e-6), (3500, 13e-6), (5000, 15e-6), (12000, 17e-6))
KICK_MARGIN = 5e-9
RESET_PULSE = (20000, 19e-6)
RESET_WINDOW = (200e-9, 450e-9)
INJECT_E = 1000
INJECT_AT = 21e-6
STATIC_STOP = 22.5e-6
CSA_SPAN = 600e-9
CSA_SAMPLE = 2e-9

# Schedule of the discriminator run, in seconds
DISC_PULSE_START = 2e-6
DISC_PULSE_PITCH = 2e-6
DISC_PULSE_SPAN = 1.9e-6
DISC_IDLE = (1.0e-6, 1.9e-6)
SLOW_SPAN = 15e-3
SLOW_START = 21e-6
SLOW_LENGTH = 10e-6
FAST_TOP = 0.2
FAST_START = 43e-6
FAST_LENGTH = 10e-6
STEP_AT = 56e-6
DISC_STOP = 60e-6

# Comparisons at the vth of use: the datasheet's typical vth, and the vth that the trim procedure
# sets with injections of THRESHOLD_E, each from the transistors' own threshold plus 600 e- up
SHEET_VTH = 0.625
COMPARE_MARGIN_E = 600
COMPARE_CHARGES = (3000, 6000, 10000, 20000)
TRIM_SPAN = 0.02
TRIM_STEPS = 10

# Calibration of vcal: the charge that one injection moves into a held in
CAL_VCAL = 0.1
CAL_AT = 0.2e-6
CAL_SPAN = 0.2e-6
CAL_STOP = CAL_AT + CAL_SPAN + 10e-9

# Hit rate of the average discriminator current
RATE_CHARGE = 3000
RATE_PERIOD = 100e-6
RATE_PERIODS = 5

# Replica steps
CSA_STEP = 0.25e-9
DISC_STEP = 0.25e-9
DISC_SPAN = 400e-9
BOOST_STEP = 10e-9

# Model constants that the fits leave alone
R_INPUT = 1e3
C_DETECTOR = 200e-15
TAU_LEAKAGE = 1e-3
R_THRESHOLD = 80e3
C_THRESHOLD = 2e-12
WIDTH_SWITCH = 0.003
# The boost is read every 18 mV along the fast ramp, so a narrower onset is not resolved
WIDTH_BOOST_LEAST = 5e-3
WIDTH_HIT = 0.02


@dataclass
class Csa:
    """CSA part of the model, in its own parameter names."""

    cf: float               # F
    tau_input: float        # s
    tau_rise: float         # s
    i_reset: float          # A
    v_reset_smooth: float   # V


@dataclass
class Discriminator:
    """Discriminator part of the model, in its own parameter names."""

    v_pair: float           # V
    slew_first: float       # 1/s
    knee_first: float
    level_trip: float
    t_second: float         # s
    v_trip: float           # V
    v_hysteresis: float     # V


@dataclass
class Boost:
    """Supply current of the discriminator above its static current."""

    i_disc_hit: float       # A
    i_boost: float          # A
    v_boost_onset: float    # V
    v_boost_width: float    # V
    tau_boost: float        # s


def minimize(cost, start, spread=0.2, iterations=200):
    """Nelder-Mead from start, with a simplex spread by a fraction of each value."""
    points = [list(start)]
    for index, value in enumerate(start):
        point = list(start)
        point[index] = value * (1 + spread) if value else spread
        points.append(point)
    values = [cost(point) for point in points]
    for _ in range(iterations):
        order = sorted(range(len(points)), key=values.__getitem__)
        points = [points[index] for index in order]
        values = [values[index] for index in order]
        centre = [sum(column) / (len(points) - 1) for column in zip(*points[:-1])]

        def toward(factor):
            return [middle + factor * (middle - worst) for middle, worst in zip(centre, points[-1])]

        reflected = toward(1.0)
        value = cost(reflected)
        if value < values[0]:
            expanded = toward(2.0)
            expanded_value = cost(expanded)
            points[-1], values[-1] = (expanded, expanded_value) if expanded_value < value else (reflected, value)
        elif value < values[-2]:
            points[-1], values[-1] = reflected, value
        else:
            contracted = toward(-0.5)
            contracted_value = cost(contracted)
            if contracted_value < values[-1]:
                points[-1], values[-1] = contracted, contracted_value
            else:
                best = points[0]
                points = [best] + [[b + 0.5 * (p - b) for p, b in zip(point, best)] for point in points[1:]]
                values = [values[0]] + [cost(point) for point in points[1:]]
    best = min(range(len(points)), key=values.__getitem__)
    return points[best], values[best]


def interpolate(times, values, time):
    """Linear interpolation in a sorted waveform."""
    if not times or time < times[0] or time > times[-1]:
        raise SimulationError(f"the waveform does not cover {time:.4g} s")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= time:
            low = middle
        else:
            high = middle
    if times[high] == times[low]:
        return values[low]
    return values[low] + (values[high] - values[low]) * (time - times[low]) / (times[high] - times[low])


def csa_response(csa, charge, span, step=CSA_STEP):
    """The model's out above its baseline every step from the start of a detector pulse of charge e-."""
    current = charge * ELECTRON / PULSE_WIDTH
    lag_in = R_INPUT * C_DETECTOR
    decay = math.exp(-step / lag_in)
    flowing = leak = held = lag = signal = 0.0
    response = [0.0]

    def rates(held, lag, signal):
        return (-csa.i_reset * math.tanh(signal / csa.v_reset_smooth) / csa.cf,
                (held - lag) / csa.tau_input, (lag - signal) / csa.tau_rise)

    for index in range(int(round(span / step))):
        # Pass the detector current through the input pin's lag, exactly over the step
        drawn = current if index * step < PULSE_WIDTH - 1e-15 else 0.0
        delivered = drawn * step + (flowing - drawn) * lag_in * (1 - decay)
        flowing = drawn + (flowing - drawn) * decay
        electrons = (delivered - leak * step) / step
        leak += (flowing - leak) * step / TAU_LEAKAGE

        # Integrate on cf and through the two lags by Heun's method
        first = rates(held, lag, signal)
        guess = (held + step * (first[0] + electrons / csa.cf), lag + step * first[1], signal + step * first[2])
        second = rates(*guess)
        held += step * ((first[0] + second[0]) / 2 + electrons / csa.cf)
        lag += step * (first[1] + second[1]) / 2
        signal += step * (first[2] + second[2]) / 2
        response.append(signal)
    return response


def first_rate(disc, level, drive):
    return disc.slew_first * ((1 + drive) / 2 * math.tanh((1 - level) / disc.knee_first)
                              - (1 - drive) / 2 * math.tanh((1 + level) / disc.knee_first))


def rest_level(disc, drive):
    """The first stage's steady level for a fixed drive."""
    low, high = -1 - 8 * disc.knee_first, 1 + 8 * disc.knee_first
    for _ in range(80):
        middle = (low + high) / 2
        if first_rate(disc, middle, drive) > 0:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def level_hit(second):
    return (1 + math.tanh((second - 0.5) / WIDTH_HIT)) / 2


def hit_time(disc, overdrive, step=DISC_STEP):
    """Time at which the model's hit crosses half the supply, for out - vthr given every step; None if it never does."""
    def drive(value, second):
        return math.tanh((value - disc.v_trip + disc.v_hysteresis * level_hit(second)) / disc.v_pair)

    level = rest_level(disc, drive(overdrive[0], 0.0))
    second = 0.0
    settle = 1 - math.exp(-step * math.log(2) / disc.t_second)
    for index in range(len(overdrive) - 1):
        first = first_rate(disc, level, drive(overdrive[index], second))
        guess = level + step * first
        level_middle = level + step * first / 2
        level = level + step * (first + first_rate(disc, guess, drive(overdrive[index + 1], second))) / 2
        switching = (1 + math.tanh((level_middle - disc.level_trip) / WIDTH_SWITCH)) / 2
        before = second
        second += (switching - second) * settle
        if before < 0.5 <= second:
            return (index + (0.5 - before) / (second - before)) * step
    return None


def replica_threshold(csa, disc, offset, low=CHARGE_LOW, high=CHARGE_HIGH, steps=14):
    """The charge at which the model's hit just fires, in e-, with out - vthr at rest equal to offset."""
    for _ in range(steps):
        middle = (low + high) / 2
        overdrive = [offset + value for value in csa_response(csa, middle, DISC_SPAN, DISC_STEP)]
        if hit_time(disc, overdrive) is None:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def match_threshold(csa, disc, offset, target, span=20e-3, steps=16):
    """The discriminator with its trip offset moved so that the model fires at target e-."""
    low, high = disc.v_trip - span, disc.v_trip + span
    for _ in range(steps):
        middle = (low + high) / 2
        trial = Discriminator(**{**asdict(disc), "v_trip": middle})
        if replica_threshold(csa, trial, offset) < target:
            low = middle
        else:
            high = middle
    if low == disc.v_trip - span or high == disc.v_trip + span:
        raise SimulationError(f"no trip offset within {span * 1e3:.0f} mV of the ramp's puts the model's threshold at {target} e-")
    return Discriminator(**{**asdict(disc), "v_trip": (low + high) / 2})


def static_trip(disc):
    """Where the model trips on a slow ramp, as out - vthr."""
    upper = math.tanh((1 - disc.level_trip) / disc.knee_first)
    lower = math.tanh((1 + disc.level_trip) / disc.knee_first)
    return disc.v_trip + disc.v_pair * math.atanh((lower - upper) / (lower + upper))


def worst_error(model, transistor):
    """The charge with the largest |model - transistor| delay, and that error; both maps share their charges."""
    if not transistor or set(model) != set(transistor):
        raise SimulationError("the model and transistor delays do not cover the same charges")
    charge = max(sorted(transistor), key=lambda key: abs(model[key] - transistor[key]))
    return charge, abs(model[charge] - transistor[charge])


def charge_source(pulses):
    """A current source drawing 5 ns pulses of (charge e-, start s) out of in."""
    points = ["0 0"]
    for charge, start in sorted(pulses, key=lambda pulse: pulse[1]):
        level = charge * ELECTRON / PULSE_WIDTH
        points += [f"{start:.9g} 0", f"{start + 10e-12:.9g} {level:.6g}",
                   f"{start + PULSE_WIDTH:.9g} {level:.6g}", f"{start + PULSE_WIDTH + 10e-12:.9g} 0"]
    return f"Iq in 0 pwl({' '.join(points)})"


def pwl_lines(name, nodes, points, tolerance=10e-6):
    """A PWL voltage source, dropping points that a straight line between their neighbours meets within tolerance."""
    kept = [points[0]]
    for index in range(1, len(points) - 1):
        (t0, v0), (t1, v1), (t2, v2) = kept[-1], points[index], points[index + 1]
        line = v0 + (v2 - v0) * (t1 - t0) / (t2 - t0) if t2 > t0 else v1
        if abs(v1 - line) > tolerance:
            kept.append(points[index])
    kept.append(points[-1])
    pairs = [f"{time:.10g} {value:.7f}" for time, value in kept]
    lines = [f"{name} {nodes} pwl("]
    for start in range(0, len(pairs), 8):
        lines.append("+ " + " ".join(pairs[start:start + 8]))
    lines.append("+ )")
    return lines


def transistor_deck(header, netlist, root, title, sources, control):
    return "\n".join([f"* model {title}", disp.header_text(header, False), f'.include "{netlist}"',
                      f'.include "{root}/benches/fixtures.spice"', f'.include "{root}/benches/levels.spice"',
                      f'.include "{root}/cells/channel.spice"', f'.include "{root}/benches/model_channel_circuit.spice"',
                      *sources, *control, ".end", ""])


def tune_deck(header, netlist, root, vdd):
    sources = [".param vth_tune=0.65", "Vvth vth 0 {vth_tune}", "Vvcal vcal 0 0", "Vinj inj_drive 0 0",
               *disp.bit_sources(vdd, MID_CODE), charge_source([(THRESHOLD_E, PULSE_AT)])]
    # A step whose comparator is already high at rest has its threshold below the baseline. Its
    # operating point can then leave the blank latch holding hit low, so that step is judged on
    # the comparator and not on hit.
    control = [f".save v(hit) {FIRE_NODE}", ".control", f"set low = {VTH_LOW}", f"set high = {VTH_HIGH}",
               f"repeat {VTH_STEPS}", "  let middle = ($low + $high)/2", '  set middle = "$&middle"',
               "  alterparam vth_tune = $middle", "  reset", f"  tran 0.5n {PULSE_STOP:.9g} 0 5n",
               f"  meas tran rest max {FIRE_NODE} from={REST_FROM:.9g} to={REST_TO:.9g}",
               f"  meas tran top max v(hit) from={PULSE_AT - 10e-9:.9g} to={PULSE_STOP:.9g}",
               '  echo "result vth_step $middle $&top $&rest"',
               f"  if rest > {vdd / 2:.4f}", '    set low = "$middle"', "  else",
               f"    if top > {vdd / 2:.4f}", '      set low = "$middle"', "    else", '      set high = "$middle"',
               "    end", "  end", "end", ".endc"]
    return transistor_deck(header, netlist, root, f"vth for code {MID_CODE} at {THRESHOLD_E} e-", sources, control)


def parse_tune(log, vdd):
    """The lowest vth at which code 8 misses the threshold charge, replayed from the echoed bisection.

    A step whose comparator was high at rest counts as firing, whatever hit did.
    """
    low, high = VTH_LOW, VTH_HIGH
    steps = 0
    for line, name, values in disp.result_lines(log):
        if name != "vth_step":
            continue
        middle, top, rest = disp.numbers(line, values, 3)
        if abs(middle - (low + high) / 2) > 1e-5:
            raise SimulationError(f"vth step at {middle:.6g} V does not follow the range {low:.6g} to {high:.6g} V")
        if rest > vdd / 2 or top > vdd / 2:
            low = middle
        else:
            high = middle
        steps += 1
    if steps != VTH_STEPS:
        raise SimulationError(f"the vth bisection ran {steps} steps, {VTH_STEPS} expected")
    if low == VTH_LOW or high == VTH_HIGH:
        raise SimulationError(f"vth ended at the end of its range ({low:.4f} to {high:.4f} V), so code {MID_CODE} "
                              f"does not fire at {THRESHOLD_E} e- inside it")
    return high


def delay_control(charges, vdd, max_step, rest_node):
    lines = []
    for charge in charges:
        lines += [f"alterparam qin = {charge}", "reset", f"tran 0.1n {PULSE_STOP:.9g} 0 {max_step}",
                  f"meas tran rest max {rest_node} from={REST_FROM:.9g} to={REST_TO:.9g}",
                  f'echo "result rest {charge} $&rest"',
                  f"meas tran top max v(hit) from={PULSE_AT:.9g} to={PULSE_STOP:.9g}",
                  f"if top > {vdd / 2:.4f}",
                  f"  meas tran crossing when v(hit)=v(half) rise=1 from={PULSE_AT:.9g}",
                  f'  echo "result delay {charge} $&crossing"',
                  "else", f'  echo "result delay {charge} none"', "end"]
    return lines


def charge_sources(vth, vcal, vdd):
    return [".param qin=2000", f"Vvth vth 0 dc {vth:.6f}", f"Vvcal vcal 0 dc {vcal:.6f}", "Vinj inj_drive 0 0",
            *disp.bit_sources(vdd, MID_CODE), f"Iq in 0 pulse(0 {{qin*qe/{PULSE_WIDTH:g}}} {PULSE_AT:g} 10p 10p 4.99n 1)"]


def delays_deck(header, netlist, root, vdd, vth, charges=CHECK_CHARGES, vcal=0.0):
    control = [f".save v(hit) v(half) {FIRE_NODE}", ".control", *delay_control(charges, vdd, "1n", FIRE_NODE), ".endc"]
    return transistor_deck(header, netlist, root, "delay against charge", charge_sources(vth, vcal, vdd), control)


def threshold_control(vdd, max_step):
    """Bisect the detector charge at which hit just rises; each step is echoed for parse_threshold."""
    return [f"set low = {CHARGE_LOW}", f"set high = {CHARGE_HIGH}", f"repeat {CHARGE_STEPS}",
            "  let middle = ($low + $high)/2", '  set middle = "$&middle"', "  alterparam qin = $middle", "  reset",
            f"  tran 0.5n {PULSE_STOP:.9g} 0 {max_step}", f"  meas tran top max v(hit) from={PULSE_AT:.9g} to={PULSE_STOP:.9g}",
            '  echo "result charge_step $middle $&top"',
            f"  if top > {vdd / 2:.4f}", '    set high = "$middle"', "  else", '    set low = "$middle"', "  end", "end"]


def threshold_deck(header, netlist, root, vdd, vth, vcal=0.0):
    control = [".save v(hit) v(half)", ".control", *threshold_control(vdd, "1n"), ".endc"]
    return transistor_deck(header, netlist, root, "threshold charge", charge_sources(vth, vcal, vdd), control)


def calibration_deck(header, netlist, root, vdd, vth, level):
    """One injection at CAL_VCAL, then one at 0 V, into in held at its working level, with the charge through the
    hold read over each edge. The difference leaves the injected charge alone, because the held input leaves
    the CSA and its servo drifting by the same amount in both runs."""
    sources = [f"Vvth vth 0 dc {vth:.6f}", f"Vvcal vcal 0 dc {CAL_VCAL:.6f}", f"Vhold in 0 dc {level:.6f}",
               f"Vinj inj_drive 0 pwl(0 0 {CAL_AT:.9g} 0 {CAL_AT + 2e-9:.9g} {vdd})", *disp.bit_sources(vdd, MID_CODE)]
    control = [".save i(vhold)", ".control"]
    for name, vcal in (("held", CAL_VCAL), ("empty", 0.0)):
        control += [f"alter vvcal dc = {vcal:.6f}", f"tran 0.1n {CAL_STOP:.9g} 0 0.5n",
                    f"meas tran moved integ i(vhold) from={CAL_AT:.9g} to={CAL_AT + CAL_SPAN:.9g}",
                    f'echo "result {name} $&moved"']
    control.append(".endc")
    return transistor_deck(header, netlist, root, "charge of one injection into a held input", sources, control)


def parse_calibration(log):
    """vcal for THRESHOLD_E of injected charge, from the held input's charge over the two injection edges."""
    found = {}
    for line, name, values in disp.result_lines(log):
        if name in ("held", "empty"):
            found[name] = disp.numbers(line, values, 1)[0]
    if len(found) != 2:
        raise SimulationError("the calibration run did not print both injections")
    # The hold sources the electrons that the falling plate draws out of in, so its charge is negative
    electrons = -(found["held"] - found["empty"]) / ELECTRON
    if not CAL_VCAL * 2e-15 / ELECTRON < electrons < CAL_VCAL * 20e-15 / ELECTRON:
        raise SimulationError(f"one injection at {CAL_VCAL * 1e3:.0f} mV moved {electrons:.0f} e- into the held input")
    return CAL_VCAL * THRESHOLD_E / electrons


def injection_tune_deck(header, netlist, root, vdd, vcal, low, high):
    """Bisect vth so that code 8 fires on half of the injections at vcal, as the trim procedure sets it."""
    sources = [f"Vvth vth 0 dc {low!r}", f"Vvcal vcal 0 dc {vcal!r}", *disp.pulse_sources(vdd, MID_CODE, ())]
    control = [".control", f"stop when v(hit) > {vdd / 2:.4f}",
               *disp.bisect_lines("vvth", low, high, TRIM_STEPS, vdd / 2, "vth", rising=False), ".endc"]
    return transistor_deck(header, netlist, root, f"vth for code {MID_CODE} on injections", sources, control)


def trim_vth(header, netlist, root, folder, vdd, tuned, level):
    """(vcal, vth) that the trim procedure sets on the transistors: vcal for THRESHOLD_E of injected charge, then vth
    so that code 8 fires on half of the injections."""
    vcal = parse_calibration(disp.simulate("calibration", calibration_deck(header, netlist, root, vdd, tuned, level), folder))
    low, high = round(tuned - TRIM_SPAN, 6), round(tuned + TRIM_SPAN, 6)
    log = disp.simulate("injection_tune", injection_tune_deck(header, netlist, root, vdd, vcal, low, high), folder)
    end_low, end_high, early = disp.replay(log, "vth", low, high, TRIM_STEPS, vdd, rising=False)
    if early:
        raise SimulationError(f"hit was high before the injection at vth {end_low:.5f} V")
    if end_low == low or end_high == high:
        raise SimulationError(f"the vth at which code {MID_CODE} fires on half of the injections lies outside "
                              f"{low:.4f} to {high:.4f} V")
    return vcal, (end_low + end_high) / 2


def parse_delays(log, charges, vdd, start=PULSE_AT):
    """Delay from the start of the charge pulse to hit, in s, at each charge; None where hit never rose.

    A charge whose comparator was already high before its pulse fails, because its threshold lies
    below the baseline and no delay can be read.
    """
    found, rest = {}, {}
    for line, name, values in disp.result_lines(log):
        if name == "rest":
            charge, level = disp.numbers(line, values, 2)
            rest[int(round(charge))] = level
            continue
        if name != "delay":
            continue
        if len(values) == 2 and values[1] == "none":
            charge, delay = disp.numbers(line, values[:1], 1)[0], None
        else:
            charge, crossing = disp.numbers(line, values, 2)
            delay = crossing - start
            if not 0 < delay < PULSE_STOP - start:
                raise SimulationError(f"a delay of {delay:.4g} s at {charge:g} e- lies outside the run")
        found[int(round(charge))] = delay
    missing = [charge for charge in charges if charge not in found]
    if missing:
        raise SimulationError(f"no delay measured at {', '.join(f'{charge} e-' for charge in missing)}")
    missing = [charge for charge in charges if charge not in rest]
    if missing:
        raise SimulationError(f"no rest level read before {', '.join(f'{charge} e-' for charge in missing)}")
    high = [charge for charge in charges if rest[charge] > vdd / 2]
    if high:
        raise SimulationError(f"the comparator was high before the pulse at {', '.join(f'{charge} e-' for charge in high)}, "
                              f"so the threshold lies below the baseline")
    return {charge: found[charge] for charge in charges}


def static_deck(header, netlist, root, vdd, vth):
    vcal = INJECT_E * ELECTRON / 5e-15
    bits = []
    for bit in range(4):
        points = []
        for code, start, _ in CODE_TIMES:
            level = vdd * (code >> bit & 1)
            if points:
                points.append(f"{start:.9g} {points[-1].split()[1]}")
            points.append(f"{start + 2e-9:.9g} {level:.4f}")
        bits.append(f"Vbit{bit} bit{bit} 0 pwl(0 {points[0].split()[1]} {' '.join(points)})")
    sources = [f"Vvth vth 0 dc {vth:.6f}", f"Vvcal vcal 0 dc {vcal:.6f}",
               f"Vinj inj_drive 0 pwl(0 0 {INJECT_AT:.9g} 0 {INJECT_AT + 2e-9:.9g} {vdd})",
               charge_source([*CSA_PULSES, RESET_PULSE]), *bits]
    control = [".save v(xch.out) v(xch.vthr) v(hit) v(half) v(in) v(vbl) i(vdd) i(vvth)", ".control",
               f"tran 0.5n {STATIC_STOP:.9g} 0 1n"]
    for code, _, at in CODE_TIMES:
        control += [f"meas tran vthr{code} find v(xch.vthr) at={at:.9g}", f'echo "result vthr {code} $&vthr{code}"']
    for charge, start in (*CSA_PULSES, RESET_PULSE):
        stop = start + 1.9e-6
        control += [f"meas tran top max v(hit) from={start:.9g} to={stop:.9g}", f"if top > {vdd / 2:.4f}",
                    f"  meas tran crossing when v(hit)=v(half) rise=1 from={start:.9g}",
                    f'  echo "result pulse {charge} {start:.9g} $&crossing"',
                    "else", f'  echo "result pulse {charge} {start:.9g} none"', "end"]
    control += [f"meas tran supply avg i(vdd) from={IDLE_FROM:.9g} to={IDLE_TO:.9g}",
                f"meas tran threshold_pin avg i(vvth) from={IDLE_FROM:.9g} to={IDLE_TO:.9g}",
                f"meas tran input_level find v(in) at={IDLE_TO:.9g}",
                f"meas tran out_level avg v(xch.out) from={IDLE_FROM:.9g} to={IDLE_TO:.9g}",
                f"meas tran vbl_level find v(vbl) at={IDLE_TO:.9g}",
                f"meas tran hits max v(hit) from={INJECT_AT - 0.1e-6:.9g} to={STATIC_STOP:.9g}",
                'echo "result idle $&supply $&threshold_pin $&input_level $&out_level $&vbl_level $&hits"',
                f'echo "result inject {vcal:.6f}"',
                "wrdata static_out.txt v(xch.out)", ".endc"]
    return transistor_deck(header, netlist, root, "CSA gain and return, DAC steps", sources, control)


@dataclass
class StaticRun:
    """Figures of the static channel run."""

    vthr: dict              # vthr at codes 0, 15 and 8, V
    supply: float           # channel current from vdd at rest, A
    threshold_pin: float    # current drawn from vth, A
    input_level: float      # V
    vbl: float              # V
    baseline: float         # out above vbl at rest, V
    vcal: float             # V
    hits: float             # highest hit over the injection, V
    pulses: dict            # crossing of hit after each pulse, s or None


def parse_static(log, vdd):
    vthr, idle, vcal, pulses = {}, None, None, {}
    for line, name, values in disp.result_lines(log):
        if name == "pulse":
            if len(values) == 3 and values[2] == "none":
                charge, start = disp.numbers(line, values[:2], 2)
                pulses[int(round(charge))] = None
            else:
                charge, start, crossing = disp.numbers(line, values, 3)
                pulses[int(round(charge))] = crossing - start
        elif name == "vthr":
            code, level = disp.numbers(line, values, 2)
            vthr[int(code)] = level
        elif name == "idle":
            idle = disp.numbers(line, values, 6)
        elif name == "inject":
            vcal = disp.numbers(line, values, 1)[0]
    missing = [f"vthr at code {code}" for code, _, _ in CODE_TIMES if code not in vthr]
    missing += ["idle"] if idle is None else []
    missing += ["inject"] if vcal is None else []
    missing += [f"the pulse of {charge} e-" for charge, _ in (*CSA_PULSES, RESET_PULSE) if charge not in pulses]
    if missing:
        raise SimulationError(f"the static run did not measure {', '.join(missing)}")
    supply, threshold_pin, input_level, out_level, vbl, hits = idle
    if hits > vdd / 2:
        raise SimulationError("hit rose on the injection of the static run")
    if pulses[CSA_PULSES[0][0]] is not None:
        raise SimulationError(f"hit rose on the {CSA_PULSES[0][0]} e- pulse of the static run")
    if not vthr[0] > vthr[MID_CODE] > vthr[15]:
        raise SimulationError(f"vthr does not fall with the code ({vthr[0]:.4f}, {vthr[MID_CODE]:.4f}, {vthr[15]:.4f} V)")
    return StaticRun(vthr, -supply, -threshold_pin, input_level, vbl, out_level - vbl, vcal, hits, pulses)


def read_waveform(path):
    """(times, values) from a one-vector wrdata file."""
    times, values = [], []
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SimulationError(f"the waveform {path} was not written ({error})") from None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        try:
            time, value = float(words[0]), float(words[1])
        except (ValueError, IndexError):
            raise SimulationError(f"garbled waveform line: {line.strip()!r}") from None
        if times and time < times[-1]:
            raise SimulationError("the waveform's time runs backwards")
        times.append(time)
        values.append(value)
    if len(times) < 2:
        raise SimulationError(f"the waveform {path} is empty")
    return times, values


def pulse_samples(times, values, start, span=CSA_SPAN, sample=CSA_SAMPLE):
    """Out above its level just before start, every sample over span."""
    base = interpolate(times, values, start - 5e-9)
    return [interpolate(times, values, start + index * sample) - base for index in range(int(round(span / sample)) + 1)]


def fit_span(crossing):
    """The part of a pulse that the CSA fit uses: all of it, or its rise up to the hit."""
    if crossing is None:
        return CSA_SPAN
    return math.floor((crossing - KICK_MARGIN) / CSA_SAMPLE) * CSA_SAMPLE


def reset_slope(times, values, start):
    early, late = (interpolate(times, values, start + edge) for edge in RESET_WINDOW)
    slope = (early - late) / (RESET_WINDOW[1] - RESET_WINDOW[0])
    if slope <= 0:
        raise SimulationError("out did not fall after the large pulse")
    return slope


def fit_csa(pulses, slope):
    """Fit cf, the two lags and the reset smoothing to (charge, samples) pulses sampled every CSA_SAMPLE;
    i_reset follows from the slope."""
    ratio = int(round(CSA_SAMPLE / CSA_STEP))

    def build(point):
        cf, tau_input, tau_rise, smooth = point
        return Csa(cf, tau_input, tau_rise, slope * cf, smooth)

    def cost(point):
        if min(point) <= 0:
            return 1e9
        csa = build(point)
        total = 0.0
        for charge, samples in pulses:
            response = csa_response(csa, charge, (len(samples) - 1) * CSA_SAMPLE)
            peak = max(samples)
            total += sum((response[index * ratio] - value) ** 2 for index, value in enumerate(samples)) / peak ** 2 / len(samples)
        return total / len(pulses)

    charge, samples = pulses[0]
    start = [charge * ELECTRON / max(samples) * 0.85, 4e-9, 25e-9, 0.1]
    point, value = minimize(cost, start, 0.3, 160)
    point, value = minimize(cost, point, 0.1, 120)
    return build(point), math.sqrt(value)


def injected_charge(csa, peak):
    """The detector charge, in e-, whose model response peaks at peak."""
    low, high = 10.0, 50000.0
    for _ in range(40):
        middle = (low + high) / 2
        if max(csa_response(csa, middle, 300e-9, 0.5e-9)) < peak:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def disc_schedule():
    """Start times of the fit pulses."""
    return [DISC_PULSE_START + index * DISC_PULSE_PITCH for index in range(len(FIT_CHARGES))]


def ramp_points(base, vthr):
    """The discriminator input after the pulses: a slow ramp through vthr, a fast ramp and a step."""
    low, high, top = vthr - SLOW_SPAN, vthr + SLOW_SPAN, vthr + FAST_TOP
    return [(SLOW_START - 0.5e-6, base), (SLOW_START, low), (SLOW_START + SLOW_LENGTH, high),
            (SLOW_START + SLOW_LENGTH + 0.5e-6, high), (SLOW_START + 2 * SLOW_LENGTH + 0.5e-6, low),
            (SLOW_START + 2 * SLOW_LENGTH + 1.0e-6, base),
            (FAST_START - 0.5e-6, base), (FAST_START, high), (FAST_START + FAST_LENGTH, top),
            (FAST_START + FAST_LENGTH + 1.0e-6, top), (FAST_START + FAST_LENGTH + 1.01e-6, base),
            (STEP_AT, base), (STEP_AT + 10e-9, top), (STEP_AT + 3e-6, top), (STEP_AT + 3.01e-6, base), (DISC_STOP, base)]


def inp_points(csa, base, vthr):
    """The discriminator input: the model CSA's pulses at the fit charges, then the ramps."""
    points = [(0.0, base)]
    for charge, start in zip(FIT_CHARGES, disc_schedule()):
        response = csa_response(csa, charge, DISC_PULSE_SPAN, DISC_STEP)
        points.append((start - DISC_STEP, base))
        points += [(start + index * DISC_STEP, base + value) for index, value in enumerate(response)]
        points.append((start + DISC_PULSE_SPAN + 20e-9, base))
    return points + ramp_points(base, vthr)


def ramp_overdrive(ramps, time):
    """out - vthr along (time, overdrive) ramp points."""
    for (t0, v0), (t1, v1) in zip(ramps, ramps[1:]):
        if t0 <= time <= t1:
            return v0 + (v1 - v0) * (time - t0) / (t1 - t0) if t1 > t0 else v1
    return ramps[-1][1]


def boost_sample_times():
    """Times at which the discriminator current is read: on the slow ramp above the trip, the fast ramp and the step."""
    slow = [SLOW_START + SLOW_LENGTH * fraction for fraction in (0.75, 0.85, 0.95)]
    fast = [FAST_START + FAST_LENGTH * index / 10 for index in range(1, 11)] + [FAST_START + FAST_LENGTH + 0.9e-6]
    step = [STEP_AT + delay for delay in (0.1e-6, 0.2e-6, 0.35e-6, 0.5e-6, 0.75e-6, 1.0e-6, 1.5e-6, 2.0e-6, 2.9e-6)]
    return slow + fast + step


def disc_deck(header, netlist, root, vdd, csa, base, vthr):
    sources = [f"Vthr vthr_source 0 dc {vthr:.6f}", *pwl_lines("Vinp", "inp_source 0", inp_points(csa, base, vthr))]
    control = [".save v(inp) v(inn) v(hit) v(half) i(vdd)", ".control", f"tran 0.1n {DISC_STOP:.9g} 0 1n",
               "let overdrive = v(inp) - v(inn)",
               f"meas tran idle avg i(vdd) from={DISC_IDLE[0]:.9g} to={DISC_IDLE[1]:.9g}", 'echo "result idle $&idle"']
    for charge, start in zip(FIT_CHARGES, disc_schedule()):
        stop = start + DISC_PULSE_SPAN
        control += [f"meas tran top max v(hit) from={start:.9g} to={stop:.9g}", f"if top > {vdd / 2:.4f}",
                    f"  meas tran crossing when v(hit)=v(half) rise=1 from={start:.9g}",
                    f'  echo "result delay {charge} $&crossing {start:.9g}"',
                    "else", f'  echo "result delay {charge} none {start:.9g}"', "end"]
    control += [f"meas tran trip when v(hit)=v(half) rise=1 from={SLOW_START:.9g}",
                "meas tran trip_overdrive find overdrive at=trip",
                f"meas tran release when v(hit)=v(half) fall=1 from={SLOW_START + SLOW_LENGTH:.9g}",
                "meas tran release_overdrive find overdrive at=release",
                'echo "result trip $&trip $&trip_overdrive $&release $&release_overdrive"']
    for index, time in enumerate(boost_sample_times()):
        control += [f"meas tran current{index} find i(vdd) at={time:.9g}",
                    f"meas tran overdrive{index} find overdrive at={time:.9g}",
                    f"meas tran level{index} find v(hit) at={time:.9g}",
                    f'echo "result sample {time:.9g} $&overdrive{index} $&current{index} $&level{index}"']
    control.append(".endc")
    return "\n".join(["* model discriminator delay against overdrive", disp.header_text(header, False),
                      f'.include "{netlist}"', f'.include "{root}/benches/levels.spice"',
                      f'.include "{root}/benches/model_disc_circuit.spice"', *sources, *control, ".end", ""])


@dataclass
class DiscRun:
    """Figures of the discriminator run."""

    idle: float             # A
    delays: dict            # delay from the pulse start at each fit charge, s or None
    trip: float             # out - vthr where hit rose on the slow ramp, V
    release: float          # out - vthr where hit fell on the slow ramp, V
    samples: list           # (time, overdrive V, current A, hit V)


def parse_disc(log, vdd):
    idle, trip, delays, samples = None, None, {}, []
    for line, name, values in disp.result_lines(log):
        if name == "idle":
            idle = -disp.numbers(line, values, 1)[0]
        elif name == "delay":
            if len(values) == 3 and values[1] == "none":
                charge, start = disp.numbers(line, [values[0], values[2]], 2)
                delays[int(round(charge))] = None
            else:
                charge, crossing, start = disp.numbers(line, values, 3)
                delays[int(round(charge))] = crossing - start
        elif name == "trip":
            trip = disp.numbers(line, values, 4)
        elif name == "sample":
            time, overdrive, current, level = disp.numbers(line, values, 4)
            samples.append((time, overdrive, -current, level))
    missing = ["idle"] if idle is None else []
    missing += ["trip"] if trip is None else []
    missing += [f"delay at {charge} e-" for charge in FIT_CHARGES if charge not in delays]
    if len(samples) != len(boost_sample_times()):
        missing.append("current samples")
    if missing:
        raise SimulationError(f"the discriminator run did not measure {', '.join(missing)}")
    trip_time, trip_overdrive, release_time, release_overdrive = trip
    if not SLOW_START < trip_time < SLOW_START + SLOW_LENGTH or not trip_time < release_time < SLOW_START + 2 * SLOW_LENGTH + 0.5e-6:
        raise SimulationError("the slow ramp did not trip and release the discriminator once each")
    fired = [charge for charge in FIT_CHARGES if delays[charge] is not None]
    if len(fired) < len(FIT_CHARGES) - 1:
        raise SimulationError(f"only {len(fired)} of the {len(FIT_CHARGES)} fit pulses fired the discriminator")
    if any(level < vdd / 2 for _, _, _, level in samples):
        raise SimulationError("hit was low at a current sample, so the boost is not read with hit high")
    return DiscRun(idle, delays, trip_overdrive, release_overdrive, samples)


def fit_discriminator(overdrives, delays, trip, hysteresis):
    """Fit the pair width, first stage rate and knee, trip level and second stage delay to the delays."""
    def build(point):
        v_pair, slew, knee, level, second = point
        return Discriminator(v_pair, slew * 1e8, knee, level, second * 1e-9, trip, hysteresis)

    def cost(point):
        if point[0] <= 0 or point[1] <= 0 or point[2] <= 0.05 or not -0.9 < point[3] < 0.9 or point[4] <= 0:
            return 1e9
        disc = build(point)
        total = 0.0
        for charge, overdrive in overdrives.items():
            model = hit_time(disc, overdrive)
            measured = delays[charge]
            if measured is None:
                total += 0.0 if model is None else 1e-18 * 25
            else:
                total += ((DISC_SPAN if model is None else model) - measured) ** 2
        return total / 1e-18

    best = None
    for start in ([0.15, 0.55, 0.8, -0.06, 2.9], [0.1, 0.8, 1.2, 0.0, 2.0]):
        point, value = minimize(cost, start, 0.2, 150)
        if best is None or value < best[1]:
            best = (point, value)
    point, value = minimize(cost, best[0], 0.05, 100)
    return build(point), math.sqrt(value / len(overdrives)) * 1e-9


def boost_replica(boost, samples, base, vthr):
    """Model current above the static current at each sample time, with the boost lag integrated along the ramps."""
    ramps = [(time, value - vthr) for time, value in ramp_points(base, vthr)]
    times = [time for time, _, _, _ in samples]
    value, time, found = 0.0, min(times) - 1e-6, []
    for target_time in times:
        while time < target_time - 1e-15:
            step = min(BOOST_STEP, target_time - time)
            overdrive = ramp_overdrive(ramps, time + step / 2)
            target = (1 + math.tanh((overdrive - boost.v_boost_onset) / boost.v_boost_width)) / 2
            value += (target - value) * (1 - math.exp(-step / boost.tau_boost))
            time += step
        found.append(boost.i_disc_hit + boost.i_boost * value)
    return found


def fit_boost(samples, idle, base, vthr):
    """The current while hit is high from the slow ramp, where the boost is still off, then the boost from the
    fast ramp and the step."""
    slow = [current - idle for time, _, current, _ in samples if time < FAST_START]
    hit = sum(slow) / len(slow)
    rest = [sample for sample in samples if sample[0] > FAST_START]
    measured = [current - idle for _, _, current, _ in rest]

    def build(point):
        return Boost(hit, point[0] * 1e-6, point[1] * 1e-2, point[2] * 1e-2, point[3] * 1e-6)

    def cost(point):
        if point[0] < 0 or point[2] < WIDTH_BOOST_LEAST * 1e2 or point[3] <= 0.01:
            return 1e9
        model = boost_replica(build(point), rest, base, vthr)
        return sum((left - right) ** 2 for left, right in zip(model, measured)) / 1e-14

    point, value = minimize(cost, [1.5, 6.0, 2.0, 0.5], 0.2, 200)
    return build(point), math.sqrt(value * 1e-14 / len(rest))


def model_card(csa, disc, boost, static, disc_run, c_inject):
    """Parameters of the fitted model as .model card values."""
    step = (static.vthr[0] - static.vthr[15]) / 15
    values = {"v_input": static.input_level, "r_input": R_INPUT, "tau_leakage": TAU_LEAKAGE, **asdict(csa),
              "v_baseline": static.baseline, "c_inject": c_inject, "r_threshold": R_THRESHOLD, "i_lsb": step / R_THRESHOLD,
              "tau_threshold": R_THRESHOLD * C_THRESHOLD, **asdict(disc), "i_disc_static": disc_run.idle,
              **asdict(boost), "i_channel": static.supply - disc_run.idle}
    return values


def card_lines(values):
    pairs = [f"{name}={value:.6g}" for name, value in values.items()]
    return [".model channel_model_fit channel_model"] + ["+ " + " ".join(pairs[start:start + 4]) for start in range(0, len(pairs), 4)]


def model_deck(header, netlist, root, vdd, vth, card, sources, control, title, vcal=0.0):
    return "\n".join([f"* model {title}", disp.header_text(header, False), f'.include "{netlist}"',
                      f'.include "{root}/benches/fixtures.spice"', f'.include "{root}/benches/levels.spice"',
                      f'.include "{root}/benches/model_circuit.spice"', *card_lines(card),
                      f"Vvth vth 0 dc {vth:.6f}", f"Vvcal vcal 0 dc {vcal:.6f}", "Vinj inj_drive 0 0",
                      *disp.bit_sources(vdd, MID_CODE), *sources, ".control",
                      f"pre_osdi {root}/build/model/channel.osdi", *control, ".endc", ".end", ""])


def model_delays_deck(header, netlist, root, vdd, vth, card, charges=CHECK_CHARGES, vcal=0.0):
    sources = [".param qin=2000", f"Iq in 0 pulse(0 {{qin*qe/{PULSE_WIDTH:g}}} {PULSE_AT:g} 10p 10p 4.99n 1)",
               ".save v(hit) v(half)"]
    control = delay_control(charges, vdd, "0.2n", "v(hit)") + threshold_control(vdd, "1n")
    return model_deck(header, netlist, root, vdd, vth, card, sources, control, "delay against charge", vcal)


def parse_threshold(log, vdd):
    """The model's 50% charge from the echoed bisection, in e-."""
    low, high, steps = CHARGE_LOW, CHARGE_HIGH, 0
    for line, name, values in disp.result_lines(log):
        if name != "charge_step":
            continue
        middle, top = disp.numbers(line, values, 2)
        if abs(middle - (low + high) / 2) > 1e-5 * CHARGE_HIGH:
            raise SimulationError(f"charge step at {middle:.6g} e- does not follow the range {low:.6g} to {high:.6g} e-")
        if top > vdd / 2:
            high = middle
        else:
            low = middle
        steps += 1
    if steps != CHARGE_STEPS:
        raise SimulationError(f"the threshold bisection ran {steps} steps, {CHARGE_STEPS} expected")
    if low == CHARGE_LOW or high == CHARGE_HIGH:
        raise SimulationError("the model's threshold lies outside the bisection range")
    return (low + high) / 2


@dataclass
class Comparison:
    """The model against the transistors at one vth, from the transistors' threshold plus 600 e- up."""

    vth: float              # V
    transistor_e: float     # threshold charge of the transistors, e-
    transistor: dict        # delay at each charge, s
    models: dict            # {card name: (threshold charge e-, {charge: delay s})}


def compare(header, netlist, root, folder, vdd, name, vth, vcal, cards):
    """Compare each of cards, {name: model card}, with the transistors at vth; an empty card is the model's
    own defaults."""
    log = disp.simulate(f"{name}_threshold", threshold_deck(header, netlist, root, vdd, vth, vcal), folder)
    transistor_e = parse_threshold(log, vdd)
    charges = (int(round(transistor_e)) + COMPARE_MARGIN_E, *COMPARE_CHARGES)
    log = disp.simulate(f"{name}_delays", delays_deck(header, netlist, root, vdd, vth, charges, vcal), folder)
    transistor = parse_delays(log, charges, vdd)
    models = {}
    for card_name, card in cards.items():
        log = disp.simulate(f"{name}_{card_name}", model_delays_deck(header, netlist, root, vdd, vth, card, charges, vcal),
                            folder)
        models[card_name] = (parse_threshold(log, vdd), parse_delays(log, charges, vdd))
    missing = [charge for charge in charges
               if transistor[charge] is None or any(delays[charge] is None for _, delays in models.values())]
    if missing:
        raise SimulationError(f"at vth {vth:.5f} V the transistors or the model did not fire at "
                              f"{', '.join(f'{charge} e-' for charge in missing)}")
    return Comparison(vth, transistor_e, transistor, models)


def rate_deck(header, netlist, root, vdd, vth, card):
    stop = (RATE_PERIODS + 0.1) * RATE_PERIOD
    first = 0.1 * RATE_PERIOD
    sources = [f"Iq in 0 pulse(0 {RATE_CHARGE * ELECTRON / PULSE_WIDTH:.6g} {first:.9g} 10p 10p 4.99n {RATE_PERIOD:.9g})",
               ".save v(hit) v(half) i(vdisc)"]
    control = [f"tran 1n {stop:.9g} 0 20n",
               f"meas tran disc_average avg i(vdisc) from={first:.9g} to={stop:.9g}",
               f"meas tran last_hit when v(hit)=v(half) rise={RATE_PERIODS}",
               'echo "result rate $&disc_average $&last_hit"']
    return model_deck(header, netlist, root, vdd, vth, card, sources, control, "discriminator current at a fixed hit rate")


def parse_rate(log):
    for line, name, values in disp.result_lines(log):
        if name == "rate":
            average, last_hit = disp.numbers(line, values, 2)
            if not (RATE_PERIODS - 1) * RATE_PERIOD < last_hit < (RATE_PERIODS + 0.1) * RATE_PERIOD:
                raise SimulationError(f"the last of {RATE_PERIODS} hits came at {last_hit:.4g} s")
            return average
    raise SimulationError("the rate run printed no result")


def main():
    root = Path.cwd()
    try:
        header, netlist, folder, vdd = disp.environment()
        osdi = root / "build" / "model" / "channel.osdi"
        if not osdi.is_file():
            raise SimulationError(f"{osdi} is missing (make model)")

        # Set vth so that code 8 fires at 2000 e- on the transistors
        vth = parse_tune(disp.simulate("tune", tune_deck(header, netlist, root, vdd), folder), vdd)
        print(f"transistors: vth {vth:.5f} V puts the threshold of code {MID_CODE} at {THRESHOLD_E} e-", flush=True)

        # Measure the transistors' delay against charge
        transistor = parse_delays(disp.simulate("delays", delays_deck(header, netlist, root, vdd, vth), folder),
                                  CHECK_CHARGES, vdd)
        if any(delay is None for delay in transistor.values()):
            raise SimulationError("the transistors did not fire at every check charge")

        # Fit the CSA and the DAC from the static run
        log = disp.simulate("static", static_deck(header, netlist, root, vdd, vth), folder)
        static = parse_static(log, vdd)
        times, values = read_waveform(Path(folder) / "static_out.txt")
        pulses = [(charge, pulse_samples(times, values, start, fit_span(static.pulses[charge])))
                  for charge, start in CSA_PULSES]
        slope = reset_slope(times, values, RESET_PULSE[1])
        csa, csa_rms = fit_csa(pulses, slope)
        injection = max(pulse_samples(times, values, INJECT_AT, 300e-9))
        c_inject = injected_charge(csa, injection) * ELECTRON / static.vcal
        print(f"csa: cf {csa.cf * 1e15:.3f} fF, lags {csa.tau_input * 1e9:.2f} and {csa.tau_rise * 1e9:.2f} ns, "
              f"reset {csa.i_reset * 1e9:.3f} nA over {csa.v_reset_smooth * 1e3:.1f} mV, "
              f"rms misfit {csa_rms * 100:.2f}% of the peak", flush=True)

        # Measure the discriminator's delay against overdrive on the model CSA's pulses
        base = static.vbl + static.baseline
        vthr = static.vthr[MID_CODE]
        log = disp.simulate("discriminator", disc_deck(header, netlist, root, vdd, csa, base, vthr), folder)
        disc_run = parse_disc(log, vdd)
        overdrives = {}
        for charge in FIT_CHARGES:
            response = csa_response(csa, charge, DISC_SPAN, DISC_STEP)
            overdrives[charge] = [base + value - vthr for value in response]
        hysteresis = disc_run.trip - disc_run.release
        fitted, disc_rms = fit_discriminator(overdrives, disc_run.delays, disc_run.trip, hysteresis)
        print(f"discriminator: ramp trip {disc_run.trip * 1e3:.2f} mV, hysteresis {hysteresis * 1e3:.2f} mV, "
              f"rms delay misfit {disc_rms * 1e9:.2f} ns", flush=True)

        # Move the trip offset so that the model fires at the transistors' threshold
        disc = match_threshold(csa, fitted, base - vthr, THRESHOLD_E)
        boost, boost_rms = fit_boost(disc_run.samples, disc_run.idle, base, vthr)
        print(f"discriminator: trip offset {disc.v_trip * 1e3:.2f} mV puts the model's threshold at {THRESHOLD_E} e-, "
              f"rms current misfit {boost_rms * 1e9:.0f} nA", flush=True)

        # Run the model with those parameters
        card = model_card(csa, disc, boost, static, disc_run, c_inject)
        (Path(folder) / "model_card.spice").write_text("\n".join(card_lines(card)) + "\n")
        log = disp.simulate("model_delays", model_delays_deck(header, netlist, root, vdd, vth, card), folder)
        model = parse_delays(log, CHECK_CHARGES, vdd)
        if any(delay is None for delay in model.values()):
            raise SimulationError("the model did not fire at every check charge")
        threshold = parse_threshold(log, vdd)
        average = parse_rate(disp.simulate("model_rate", rate_deck(header, netlist, root, vdd, vth, card), folder))
        charge, error = worst_error(model, transistor)

        # Compare again at the datasheet's vth and at the vth that the trim procedure sets
        trim_vcal, trim = trim_vth(header, netlist, root, folder, vdd, vth, static.input_level)
        print(f"trim procedure: vcal {trim_vcal * 1e3:.2f} mV for {THRESHOLD_E} e- of injected charge, "
              f"then vth {trim:.5f} V for code {MID_CODE}", flush=True)
        # The shipped model is the one that users run, so its defaults are held to the transistors as well
        cards = {"fit": card, "shipped": {}}
        cases = {"sheet": compare(header, netlist, root, folder, vdd, "sheet", SHEET_VTH, 0.0, cards),
                 "trim": compare(header, netlist, root, folder, vdd, "trim", trim, trim_vcal, cards)}
    except SimulationError as failure:
        print(f"error: {failure}", file=sys.stderr)
        return 1

    for name, value in card.items():
        print(f"parameter {name} = {value:.6g}")
    print(f"model threshold {threshold:.0f} e-, slow-ramp trip of the model {static_trip(disc) * 1e3:.2f} mV "
          f"against {disc_run.trip * 1e3:.2f} mV on the transistors")
    for key in CHECK_CHARGES:
        print(f"delay_transistor_{key}_ns = {transistor[key] * 1e9:.3f}")
        print(f"delay_model_{key}_ns = {model[key] * 1e9:.3f}")
    print(f"worst at {charge} e-")
    print(f"delay_err_ns = {error * 1e9:.3f}")
    for name, case in cases.items():
        print(f"{name}: vth {case.vth:.5f} V, threshold {case.transistor_e:.1f} e- on the transistors")
        for card_name, (threshold_e, delays) in case.models.items():
            print(f"{name}, {card_name} model: threshold {threshold_e:.1f} e-, delays " + ", ".join(
                f"{delays[key] * 1e9:.3f} against {case.transistor[key] * 1e9:.3f} ns at {key} e-" for key in delays))
        for card_name, figure in (("shipped", f"delay_err_{name}_ns"), ("fit", f"fit_delay_err_{name}_ns")):
            _, error = worst_error(case.models[card_name][1], case.transistor)
            print(f"{figure} = {error * 1e9:.3f}")
        print(f"{name}_threshold_diff_e = {case.models['shipped'][0] - case.transistor_e:.1f}")
    print(f"idisc_avg_ua = {average * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
