"""A whole trim of one transistor channel by the controller, through d_cosim"""

import os
import sys
import time
from pathlib import Path

from . import ctrl, disp
from .waveform import WaveformError, crossings, read_traces

TRAIN_FILE = "trim_train.txt"
NODES_FILE = "trim_nodes.txt"
# A hit counts for the injection before it within the catcher's window, up to the sampling edge
HIT_WINDOW = 0.8e-6

# Charge noise of each injection: the ENC of the corner, from the clean-clone CI run of signoff run
# signoff/channel.toml on commit 15248be (row enc, transistors)
ENC_E = {"tt": 190.3, "slow_cold": 185.4, "fast_hot": 201.0}
NOISE_SEED = 4021


def trim_deck(header, netlist, root, vth, vcal, vdd, library, noise_e):
    """The sample's channel, trimmed by one controller, with seeded charge noise on every injection."""
    plan = ctrl.schedule()
    stop = ctrl.stop_time()
    bits = [f"bit{bit}" for bit in (3, 2, 1, 0)]
    sources = [f"Vvth vth 0 dc {vth:.6f}", ctrl.vcal_source("vcal", "vcal", vcal, noise_e, plan.rises),
               *ctrl.digital_sources(vdd), *ctrl.controller(0, library, "hit", "inj_drive", bits),
               ".save v(inj_drive) v(bit3) v(bit2) v(bit1) v(bit0) v(busy0) v(done0) v(under0) v(hit) v(xch.out)",
               ".save v(xch.vthr) v(xch.xcsa.sx) v(xch.xcsa.sy) v(xch.servo)"]
    control = [".control", f"tran 5n {stop:.9g} 0 50n",
               f"wrdata {TRAIN_FILE} v(inj_drive) v(hit) v(bit3) v(bit2) v(bit1) v(bit0)",
               f"wrdata {NODES_FILE} v(inj_drive) v(hit) v(xch.out) v(xch.vthr) v(xch.xcsa.sx) v(xch.xcsa.sy) v(xch.servo)",
               *ctrl.measures(0, bits, "inj_drive", stop, vdd),
               f"meas tran base_start find v(xch.out) at={plan.rises[0] - 10e-9:.9g}",
               f"meas tran base_train find v(xch.out) at={plan.rises[ctrl.INJECTIONS - 1] - 10e-9:.9g}",
               'echo "baseline $&base_start $&base_train"', ".endc"]
    return disp.deck(header, netlist, root, False, sources, control, "trim by the controller")


def parse_baseline(log):
    """out before the first injection and before the 64th, in V."""
    for line in log.splitlines():
        words = line.split()
        if words[:1] == ["baseline"]:
            return disp.numbers(line, words[1:], 2)
    raise disp.SimulationError("the trim run printed no baseline")


def train_counts(path, vdd):
    """(code, hits) for each block of 64 injections of the trim, from its waveforms."""
    time, traces = read_traces(path, ["inj", "hit", "b3", "b2", "b1", "b0"])
    rises = crossings(time, traces["inj"], vdd / 2, 1)
    if len(rises) not in (ctrl.BITS * ctrl.INJECTIONS, (ctrl.BITS + 1) * ctrl.INJECTIONS):
        raise WaveformError(f"{path}: {len(rises)} injections, a whole trim has 256 or 320")
    edges = crossings(time, traces["hit"], vdd / 2, 1)
    blocks = []
    for start in range(0, len(rises), ctrl.INJECTIONS):
        block = rises[start:start + ctrl.INJECTIONS]
        index = next(place for place, moment in enumerate(time) if moment >= block[0] + HIT_WINDOW)
        code = 0
        for bit, name in zip((3, 2, 1, 0), ("b3", "b2", "b1", "b0")):
            code |= ctrl.level(traces[name][index], vdd, f"{name} during the trim") << bit
        hits = sum(any(rise < edge < rise + HIT_WINDOW for edge in edges) for rise in block)
        blocks.append((code, hits))
    return blocks


def main():
    root = Path.cwd()
    began = time.monotonic()
    try:
        header, netlist, folder, vdd = disp.environment()
        seed = int(os.environ.get("SIGNOFF_SEED", "0") or 0)
        corner = os.environ.get("SIGNOFF_CORNER", "")
        if corner not in ENC_E:
            raise disp.SimulationError(f"no ENC is known for corner {corner!r}")
        library = ctrl.instance_libraries(ctrl.build_library(root, Path(folder) / "controller"), 1)[0]
        tuning = disp.tune(header, netlist, root, folder, vdd)

        # Read the sample's static thresholds, its steps and the code that they predict, as disp does
        sample, start, vcal_mid, points = disp.read_sample(header, netlist, root, folder, vdd, tuning)
        predicted = disp.search(points, sample.injection)
        per_electron = sample.gain * ctrl.TARGET_E / sample.injection
        lsb = (points[0] - points[15]) / 15 / sample.gain
        print(f"sample: untrimmed 50% point {ctrl.TARGET_E * vcal_mid / tuning.vcal / per_electron:.1f} e- "
              f"at code {disp.MID_CODE}, LSB {lsb:.1f} e-, the static search predicts code {predicted}")

        # Let the controller trim the channel
        noise_e = ctrl.charge_noise(NOISE_SEED + seed, len(ctrl.schedule().rises), ENC_E[corner])
        print(f"trim: charge noise {ENC_E[corner]:.1f} e- rms on every injection, seed {NOISE_SEED + seed}")
        trim_started = time.monotonic()
        log = ctrl.simulate("trim", trim_deck(header, netlist, root, tuning.vth, tuning.vcal, vdd, library, noise_e),
                            folder)
        trim_seconds = time.monotonic() - trim_started
        result = ctrl.parse_trims(log, 1, vdd)[0]
        problem = result.schedule_error(ctrl.schedule())
        blocks = train_counts(Path(folder) / TRAIN_FILE, vdd)
        baseline = parse_baseline(log)
        print(f"controller: code {result.code}, underrange {int(result.underrange)}, "
              f"done at {(result.done or 0) * 1e6:.2f} us, the trim run took {trim_seconds:.0f} s")

        # Bisect the injected charge at the reported code
        if problem:
            trimmed, note = float("nan"), ""
        else:
            vcal_50, note = disp.half_point(header, netlist, root, folder, vdd, tuning, result.code,
                                            "sample_bisection_trim", start=start)
            trimmed = ctrl.TARGET_E * vcal_50 / tuning.vcal / per_electron
    except (disp.SimulationError, ctrl.CosimError, WaveformError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    if note:
        print(f"note: at code {result.code} {note}")
    print("trim: " + ", ".join(f"code {code} fired on {hits} of {ctrl.INJECTIONS}" for code, hits in blocks))
    print(f"trim: out sat {baseline[0] * 1e3:.2f} mV before the first injection and {baseline[1] * 1e3:.2f} mV "
          f"before the 64th, {(baseline[1] - baseline[0]) / sample.gain:.1f} e- higher")
    final = [hits for code, hits in blocks if code == result.code]
    passed, verdict = (False, problem) if problem else ctrl.judge(result, trimmed, lsb)
    print(f"sample: trimmed 50% point {trimmed:.1f} e- at code {result.code}: "
          + ("pass" if passed else "fail") + f", {verdict}")
    print(f"trim_code = {result.code}")
    print(f"predicted_code = {predicted}")
    print(f"underrange = {int(result.underrange)}")
    print(f"train_fraction = {final[-1] / ctrl.INJECTIONS if final else float('nan'):.4f}")
    print(f"train_shift_e = {(baseline[1] - baseline[0]) / sample.gain:.1f}")
    print(f"thr_trim_e = {trimmed:.2f}")
    print(f"lsb_e = {lsb:.2f}")
    print(f"trim_failed = {int(not passed)}")
    print(f"trim_run_s = {trim_seconds:.1f}")
    print(f"total_run_s = {time.monotonic() - began:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
