"""The trim controller against the channel model over a synthetic set of pixels"""

import os
import random
import sys
from dataclasses import dataclass
from pathlib import Path

from . import ctrl
from .hits import ELECTRON

MODEL = "build/model/channel.osdi"

# Worst spread before trim and worst ENC over the three corners, rounded up, from the
# clean-clone CI run of signoff run signoff/channel.toml on commit 8662d77 (disp's thr_raw_e,
# 386 e- rms over the 29 slow_cold samples that gave a value, and enc, 207.2 e- at fast_hot,
# transistors)
SIGMA_RAW_E = 390.0
ENC_E = 210.0

DRAWN = 24
PIXEL_SEED = 1301
NOISE_SEED = 52000

VBL = 0.55
IREF = 100e-9
VTH_START = 0.63
CINJ_START = 5e-15

# Calibration run, with vth lifted so that nothing fires
GAIN_LIFT = 0.3
CHARGE_AT = 1e-6
INJECT_AT = 3e-6
GAIN_STOP = 5e-6

# Bisection of the injected charge, in fractions of the calibrated vcal
BISECT_INJECT_AT = 0.3e-6
BISECT_WINDOW = 0.75e-6
BISECT_LOW = 0.3
BISECT_HIGH = 3.0
BISECT_STEPS = 14

PLACE_STEPS = 3

# Pixels with an ideal comparator, fired from this code up, which check the wiring and the bit order
DIGITAL_FIRES_FROM = (0, 1, 5, 8, 12, 16)


class BenchError(Exception):
    """A run failed or printed too little to judge."""


@dataclass
class Pixel:
    name: str
    offset_e: float
    voffset: float = 0.0


@dataclass
class Calibration:
    gain: float          # peak of out per detector electron, V/e-
    vcal: float          # vcal for a 2000 e- injection, V
    vth: float           # global threshold that puts code 8 at 2000 e-, V
    thresholds: list     # noiseless 50% point of the nominal pixel at each code, e-

    @property
    def lsb(self):
        return (self.thresholds[0] - self.thresholds[15]) / 15


def model_path(root):
    path = Path(root) / MODEL
    if not path.is_file():
        raise BenchError(f"{MODEL} is missing; build it with make model")
    return path


def preamble(title, osdi, vdd):
    return [f"* ctrl_bench {title}", ".control", "set num_threads=1", f"pre_osdi {osdi}", ".endc",
            ".model channel channel_model", f".param vdd={vdd}", "Vdd vdd 0 {vdd}", f"Vvbl vbl 0 {VBL}",
            "Ven en 0 {vdd}"]


def pixel_lines(index, voffset, vth, vcal, inj, bits):
    """One channel model with its detector and reference; bits are the b3 to b0 nodes."""
    b3, b2, b1, b0 = bits
    return [f"Cdet{index} in{index} 0 200f", f"Ileak{index} in{index} 0 10n", f"Iref{index} 0 iref{index} {IREF:.4g}",
            f"N{index} in{index} hit{index} {vth} vbl {vcal} {inj} {b0} {b1} {b2} {b3} en iref{index} vdd 0 "
            f"out{index} vthr{index} vdd channel voffset={voffset:.6e}"]


def fixed_bits(index, code, vdd):
    nodes = [f"code{index}_b{bit}" for bit in (3, 2, 1, 0)]
    return nodes, [f"Vcode{index}_{bit} {node} 0 dc {vdd * (code >> bit & 1)}"
                   for bit, node in zip((3, 2, 1, 0), nodes)]


def echoed(log, name, count):
    """Values of lines 'name V1 V2 ...' as floats, checked for their count."""
    found = []
    for line in log.splitlines():
        words = line.split()
        if words[:1] == [name]:
            try:
                values = [float(word) for word in words[1:]]
            except ValueError:
                raise BenchError(f"garbled line: {line.strip()!r}") from None
            if len(values) != count:
                raise BenchError(f"garbled line: {line.strip()!r}")
            found.append(values)
    return found


def calibrate_gain(osdi, folder, vdd):
    """(gain in V/e-, vcal for 2000 e-): a detector pulse and an injection read with vth lifted."""
    vcal_start = ctrl.TARGET_E * ELECTRON / CINJ_START
    bits, sources = fixed_bits(0, 8, vdd)
    lines = [*preamble("gain", osdi, vdd), *sources, f"Vvth vth 0 dc {VTH_START + GAIN_LIFT}",
             f"Vvcal vcal 0 dc {vcal_start:.7g}",
             f"Vinj inj 0 pwl(0 0 {INJECT_AT:.9g} 0 {INJECT_AT + ctrl.EDGE:.9g} {vdd})",
             *pixel_lines(0, 0.0, "vth", "vcal", "inj", bits),
             f"Iq in0 0 pulse(0 {ctrl.TARGET_E * ELECTRON / 5e-9:.6g} {CHARGE_AT:.9g} 10p 10p 4.99n 1)",
             ".control", f"tran 1n {GAIN_STOP:.9g}",
             f"meas tran base_q find v(out0) at={CHARGE_AT - 10e-9:.9g}",
             f"meas tran top_q max v(out0) from={CHARGE_AT:.9g} to={CHARGE_AT + 1e-6:.9g}",
             f"meas tran base_i find v(out0) at={INJECT_AT - 10e-9:.9g}",
             f"meas tran top_i max v(out0) from={INJECT_AT:.9g} to={INJECT_AT + 1e-6:.9g}",
             f"meas tran fired max v(hit0) from=0 to={GAIN_STOP:.9g}",
             'echo "gain $&top_q $&base_q $&top_i $&base_i $&fired"', ".endc", ".end", ""]
    log = ctrl.simulate("gain", "\n".join(lines), folder)
    found = echoed(log, "gain", 5)
    if len(found) != 1:
        raise BenchError("the gain run printed no result")
    top_q, base_q, top_i, base_i, fired = found[0]
    if fired > vdd / 2:
        raise BenchError("hit rose in the gain run, so the pulses are not clean")
    if top_q - base_q <= 0 or top_i - base_i <= 0:
        raise BenchError("the model gave no positive pulse in the gain run")
    return (top_q - base_q) / ctrl.TARGET_E, vcal_start * (top_q - base_q) / (top_i - base_i)


def bisect(osdi, folder, vdd, vcal, cases, name):
    """Noiseless 50% points in electrons of (voffset, code, vth) cases, all bisected side by side."""
    low = [BISECT_LOW * vcal] * len(cases)
    high = [BISECT_HIGH * vcal] * len(cases)
    stop = BISECT_INJECT_AT + BISECT_WINDOW
    for step in range(BISECT_STEPS):
        middle = [(bottom + top) / 2 for bottom, top in zip(low, high)]
        lines = [*preamble(f"{name} step {step}", osdi, vdd),
                 f"Vinj inj 0 pwl(0 0 {BISECT_INJECT_AT:.9g} 0 {BISECT_INJECT_AT + ctrl.EDGE:.9g} {vdd})"]
        control = [".control", f"tran 1n {stop:.9g}"]
        for index, ((voffset, code, vth), level) in enumerate(zip(cases, middle)):
            bits, sources = fixed_bits(index, code, vdd)
            lines += [*sources, f"Vvth{index} vth{index} 0 dc {vth:.7g}", f"Vvcal{index} vcal{index} 0 dc {level:.7g}",
                      *pixel_lines(index, voffset, f"vth{index}", f"vcal{index}", "inj", bits)]
            control += [f"meas tran before{index} max v(hit{index}) from=0 to={BISECT_INJECT_AT:.9g}",
                        f"meas tran top{index} max v(hit{index}) from={BISECT_INJECT_AT:.9g} to={stop:.9g}",
                        f'echo "step {index} $&top{index} $&before{index}"']
        log = ctrl.simulate(f"{name}_{step}", "\n".join(lines + control + [".endc", ".end", ""]), folder)
        found = {int(values[0]): values[1:] for values in echoed(log, "step", 3)}
        if sorted(found) != list(range(len(cases))):
            raise BenchError(f"{name} step {step} did not print every case")
        for index in range(len(cases)):
            top, before = found[index]
            if before > vdd / 2:
                raise BenchError(f"{name}: case {index} fired before the injection")
            if top > vdd / 2:
                high[index] = middle[index]
            else:
                low[index] = middle[index]
    points = []
    for index, (bottom, top) in enumerate(zip(low, high)):
        if top == BISECT_HIGH * vcal or bottom == BISECT_LOW * vcal:
            raise BenchError(f"{name}: case {index} has its 50% point outside the bisection range")
        points.append(ctrl.TARGET_E * (bottom + top) / 2 / vcal)
    return points


def calibrate(osdi, folder, vdd):
    """Calibrate vcal, tune vth so that code 8 fires at 2000 e-, and read every code of the nominal pixel."""
    gain, vcal = calibrate_gain(osdi, folder, vdd)
    print(f"nominal: gain {gain * 1e6:.2f} uV/e-, vcal {vcal * 1e3:.3f} mV for {ctrl.TARGET_E} e-")

    # Tune vth by the secant on the code-8 50% point
    first = bisect(osdi, folder, vdd, vcal, [(0.0, 8, VTH_START)], "tune_1")[0]
    vth_second = VTH_START + (ctrl.TARGET_E - first) * gain
    second = bisect(osdi, folder, vdd, vcal, [(0.0, 8, vth_second)], "tune_2")[0]
    slope = (second - first) / (vth_second - VTH_START)
    if not 0.3 / gain < slope < 3 / gain:
        raise BenchError(f"the 50% point moved {slope * gain:.2f} times as far as vth on the nominal pixel")
    vth = vth_second + (ctrl.TARGET_E - second) / slope
    print(f"nominal: code 8 fires at {first:.1f} e- with vth {VTH_START:.4f} V and {second:.1f} e- with "
          f"{vth_second:.4f} V, so vth is set to {vth:.4f} V")

    thresholds = bisect(osdi, folder, vdd, vcal, [(0.0, code, vth) for code in range(16)], "nominal")
    steps = [thresholds[code] - thresholds[code + 1] for code in range(15)]
    if min(steps) <= 0:
        raise BenchError("the nominal pixel's 50% point does not fall with the code")
    print("nominal: 50% points " + ", ".join(f"{value:.0f}" for value in thresholds) + " e- at codes 0 to 15")
    return Calibration(gain, vcal, vth, thresholds)


def place(osdi, folder, vdd, calibration, ends):
    """Offsets in electrons that put the 50% point of each (code, level) case at its level.

    The overdrive that a pulse needs grows with the threshold, so an offset moves the 50% point by
    somewhat more than itself. Two secant steps from the nominal pixel's points find the offsets.
    """
    offsets = [level - calibration.thresholds[code] for code, level in ends]
    points = [calibration.thresholds[code] for code, _ in ends]
    previous = [0.0] * len(ends)
    for step in range(PLACE_STEPS):
        cases = [(offset * calibration.gain, code, calibration.vth) for offset, (code, _) in zip(offsets, ends)]
        found = bisect(osdi, folder, vdd, calibration.vcal, cases, f"place_{step}")
        moved = [(offset, point) for offset, point in zip(offsets, found)]
        offsets = [offset + (level - point) * (offset - before) / (point - earlier)
                   for (offset, point), before, earlier, (_, level) in zip(moved, previous, points, ends)]
        previous, points = [offset for offset, _ in moved], found
    print("placed: " + ", ".join(f"code {code} at {point:.1f} e- for {level:.1f} e-"
                                 for (code, level), point in zip(ends, points)))
    return previous


def pixel_set(osdi, folder, vdd, calibration):
    """The drawn offsets, then pixels placed on the ends of the trim range and beyond them.

    The code-0 pixel sits a quarter LSB above the target, so that code 1 lies clearly further from
    it and the search must end at code 0 with underrange low.
    """
    draw = random.Random(PIXEL_SEED)
    pixels = [Pixel(f"drawn {index}", draw.gauss(0.0, SIGMA_RAW_E)) for index in range(DRAWN)]
    target, lsb = ctrl.TARGET_E, calibration.lsb
    ends = [("code 15 exactly", 15, target + lsb / 2), ("beyond code 15", 15, target + 2.5 * lsb),
            ("code 0 exactly", 0, target + lsb / 4), ("code 0, just below", 0, target - lsb / 2),
            ("beyond code 0", 0, target - 2.5 * lsb)]
    offsets = place(osdi, folder, vdd, calibration, [(code, level) for _, code, level in ends])
    pixels += [Pixel(name, offset) for (name, _, _), offset in zip(ends, offsets)]
    for pixel in pixels:
        pixel.voffset = pixel.offset_e * calibration.gain
    return pixels


def trim_deck(osdi, libraries, calibration, pixels, vdd):
    plan = ctrl.schedule()
    stop = ctrl.stop_time()
    lines = [*preamble("trim", osdi, vdd), f"Vvth vth 0 dc {calibration.vth:.7g}", *ctrl.digital_sources(vdd)]
    control = [".control", f"tran 5n {stop:.9g} 0 20n"]
    saved = []
    for index, pixel in enumerate(pixels):
        bits = [f"t{index}_b{bit}" for bit in (3, 2, 1, 0)]
        noise = ctrl.charge_noise(NOISE_SEED + index, len(plan.rises), ENC_E)
        lines += [ctrl.vcal_source(f"vcal{index}", f"vcal{index}", calibration.vcal, noise, plan.rises),
                  *pixel_lines(index, pixel.voffset, "vth", f"vcal{index}", f"inj{index}", bits),
                  *ctrl.controller(index, libraries[index], f"hit{index}", f"inj{index}", bits)]
        control += ctrl.measures(index, bits, f"inj{index}", stop, vdd)
        saved += [f"inj{index}", *bits, f"busy{index}", f"done{index}", f"under{index}"]

    # Ideal comparators, fired while inj is high at or above a code
    for place, fires_from in enumerate(DIGITAL_FIRES_FROM):
        index = len(pixels) + place
        bits = [f"t{index}_b{bit}" for bit in (3, 2, 1, 0)]
        weight = " + ".join(f"v({node})*{1 << bit}" for node, bit in zip(bits, (3, 2, 1, 0)))
        lines += [f"Bfire{index} hit{index} 0 v = {vdd} * (({weight}) / {vdd} > {fires_from - 0.5}) "
                  f"* (v(inj{index}) > {vdd / 2})",
                  *ctrl.controller(index, libraries[index], f"hit{index}", f"inj{index}", bits)]
        control += ctrl.measures(index, bits, f"inj{index}", stop, vdd)
        saved += [f"inj{index}", *bits, f"busy{index}", f"done{index}", f"under{index}"]
    lines.append(".save " + " ".join(f"v({node})" for node in saved))
    return "\n".join(lines + control + [".endc", ".end", ""])


def digital_expected(fires_from):
    """(code, underrange) that a trim must end at against an ideal comparator."""
    return (max(0, min(15, fires_from - 1)), fires_from == 0)


def main():
    root = Path.cwd()
    folder = Path(os.environ.get("SIGNOFF_DIR") or root / "build" / "ctrl_bench")
    folder.mkdir(parents=True, exist_ok=True)
    vdd = float(os.environ.get("SIGNOFF_VDD") or 1.8)
    try:
        osdi = model_path(root)
        library = ctrl.build_library(root, folder / "controller")
        calibration = calibrate(osdi, folder, vdd)
        pixels = pixel_set(osdi, folder, vdd, calibration)
        libraries = ctrl.instance_libraries(library, len(pixels) + len(DIGITAL_FIRES_FROM))
        print(f"pixels: {DRAWN} offsets drawn with sigma {SIGMA_RAW_E:.0f} e- (seed {PIXEL_SEED}), "
              f"{len(pixels) - DRAWN} on the range ends, charge noise {ENC_E:.0f} e- rms (seeds from {NOISE_SEED}), "
              f"LSB {calibration.lsb:.1f} e-")

        # Trim every pixel at once
        log = ctrl.simulate("trim", trim_deck(osdi, libraries, calibration, pixels, vdd), folder)
        trims = ctrl.parse_trims(log, len(pixels) + len(DIGITAL_FIRES_FROM), vdd)

        # Bisect each model pixel at the code that it reported
        cases = [(pixel.voffset, trim.code, calibration.vth) for pixel, trim in zip(pixels, trims)]
        trimmed = bisect(osdi, folder, vdd, calibration.vcal, cases, "trimmed")
    except (BenchError, ctrl.CosimError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    plan = ctrl.schedule()
    failures = 0
    print(f"{'pixel':<20} {'offset e-':>10} {'code':>4} {'under':>5} {'50% e-':>8}  verdict")
    for pixel, trim, threshold in zip(pixels, trims, trimmed):
        problem = trim.schedule_error(plan)
        passed, verdict = (False, problem) if problem else ctrl.judge(trim, threshold, calibration.lsb)
        failures += not passed
        print(f"{pixel.name:<20} {pixel.offset_e:>10.1f} {trim.code:>4} {int(trim.underrange):>5} {threshold:>8.1f}  "
              f"{'pass' if passed else 'FAIL'}, {verdict}")
    for fires_from, trim in zip(DIGITAL_FIRES_FROM, trims[len(pixels):]):
        problem = trim.schedule_error(plan)
        wanted = digital_expected(fires_from)
        passed = not problem and (trim.code, trim.underrange) == wanted
        failures += not passed
        print(f"{'fires from ' + str(fires_from):<20} {'ideal':>10} {trim.code:>4} {int(trim.underrange):>5} {'':>8}  "
              f"{'pass' if passed else 'FAIL'}"
              + (f", {problem}" if problem else f", code {wanted[0]} and underrange {int(wanted[1])} expected"))
    print(f"lsb_e = {calibration.lsb:.2f}")
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
