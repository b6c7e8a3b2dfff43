"""Threshold before and after trim for one mismatch sample"""

import os
import re
import subprocess
import sys
from pathlib import Path

from .hits import ELECTRON

TARGET_E = 2000
CINJ = 5e-15
VTH_START = 0.63
CODES = range(16)

# Schedule of the one transient, in seconds
STAIR_START = 6e-6
STAIR_STEP = 1e-6
RAMP_START = 23e-6
RAMP_LENGTH = 12e-6
RAMP_SPAN = 0.12
RAMP_CODE = 8
STOP = RAMP_START + RAMP_LENGTH + 0.2e-6


class SimulationError(Exception):
    """ngspice failed, or a figure that the search needs was not measured."""


def search(trips, target):
    """The controller's search: set each bit from the top, clear it where the channel fires.

    trips[code] is the threshold at that code, target the test charge, both in one unit.
    The channel fires where its threshold is below the target.
    """
    if len(trips) != 16:
        raise ValueError("the search needs a threshold for each of the 16 codes")
    code = 0
    for bit in (3, 2, 1, 0):
        code |= 1 << bit
        if trips[code] < target:
            code &= ~(1 << bit)
    return code


def code_at(time):
    """The trim code that the bit sources hold at a time: a staircase down from 15 to 0, else RAMP_CODE.

    The staircase ends on the highest threshold, so a hit that a low threshold set is released
    before the ramp.
    """
    step = int((time - STAIR_START) // STAIR_STEP)
    return 15 - step if 0 <= step < 16 else RAMP_CODE


def bit_sources(vdd):
    """PWL sources for the four bits, switching 2 ns after each step of the staircase."""
    edges = [0.0] + [STAIR_START + step * STAIR_STEP for step in range(17)]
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


def shift_source(low):
    """Vshift: 0 V, then from low up by RAMP_SPAN over RAMP_LENGTH."""
    return (f"Vshift inp out pwl(0 0 {RAMP_START - 0.5e-6:.9g} 0 {RAMP_START - 0.4e-6:.9g} {low:.6f} "
            f"{RAMP_START:.9g} {low:.6f} {RAMP_START + RAMP_LENGTH:.9g} {low + RAMP_SPAN:.6f})")


def control():
    lines = [".control", f"tran 2n {STOP:.9g} 0 10n",
             "meas tran base_q find v(out) at=1.99u", "meas tran top_q max v(out) from=2u to=2.6u",
             "meas tran base_i find v(out) at=3.99u", "meas tran top_i max v(out) from=4u to=4.6u",
             'echo "result gain_q $&top_q $&base_q"', 'echo "result gain_i $&top_i $&base_i"']
    for code in CODES:
        moment = STAIR_START + (16 - code) * STAIR_STEP - 20e-9
        lines += [f"meas tran vthr{code} find v(vthr) at={moment:.9g}", f'echo "result vthr {code} $&vthr{code}"']
    lines += [f"meas tran early max v(hit) from={RAMP_START - 0.3e-6:.9g} to={RAMP_START:.9g}",
              f"meas tran trip when v(hit)=v(half) rise=1 from={RAMP_START:.9g}",
              'echo "result early $&early"', 'echo "result trip $&trip"', ".endc"]
    return lines


def deck(header, netlist, root, vth, vcal, low, vdd, nominal):
    text = Path(header).read_text()
    if nominal:
        text, count = re.subn(r"(?im)^\.param\s+mc_mm_switch\s*=\s*1\s*$", ".param MC_MM_SWITCH=0", text)
        if count != 1 and "_mm" in text:
            raise SimulationError("the header's mismatch switch was not found, so the nominal die can't be run")
    return "\n".join(["* disp " + ("nominal die" if nominal else "sample"), text,
                      f'.include "{netlist}"', f'.include "{root}/benches/fixtures.spice"',
                      f'.include "{root}/benches/levels.spice"',
                      f".param vth_v={vth:.6f}", f".param vcal_v={vcal:.6f}",
                      f'.include "{root}/benches/disp_circuit.spice"', *bit_sources(vdd), shift_source(low),
                      *control(), ".end", ""])


def parse(log, low, vdd):
    """(detector gain in V/e-, injection peak in V, [threshold above the baseline in V at each code])."""
    gains, vthr, found = {}, {}, {}
    for line in log.splitlines():
        words = line.split()
        if words[:1] != ["result"]:
            continue
        try:
            if words[1] == "vthr":
                vthr[int(words[2])] = float(words[3])
            elif words[1] in ("gain_q", "gain_i"):
                gains[words[1]] = float(words[2]) - float(words[3])
            else:
                found[words[1]] = float(words[2])
        except (IndexError, ValueError):
            raise SimulationError(f"garbled result line: {line.strip()!r}") from None
    missing = [f"vthr at code {code}" for code in CODES if code not in vthr]
    missing += [name for name in ("gain_q", "gain_i") if name not in gains] + [name for name in ("early", "trip") if name not in found]
    if missing:
        raise SimulationError(f"not measured: {', '.join(missing)}")
    if gains["gain_q"] <= 0 or gains["gain_i"] <= 0:
        raise SimulationError(f"the CSA gave no positive pulse (gain_q {gains['gain_q']:.3g} V, gain_i {gains['gain_i']:.3g} V)")
    if found["early"] > vdd / 2:
        raise SimulationError(f"hit was already high at the start of the ramp from {low * 1e3:.1f} mV")
    share = (found["trip"] - RAMP_START) / RAMP_LENGTH
    if not 0 < share < 1:
        raise SimulationError(f"the trip at {found['trip']:.4g} s lies outside the ramp")
    shift = low + share * RAMP_SPAN
    trips = [vthr[code] - vthr[RAMP_CODE] + shift for code in CODES]
    return gains["gain_q"] / TARGET_E, gains["gain_i"], trips


def simulate(name, text, folder):
    path = Path(folder) / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder, stdin=subprocess.DEVNULL)
    log = done.stdout + done.stderr
    (Path(folder) / f"{name}.log").write_text(log)
    errors = [line for line in log.splitlines() if re.search(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted", line)]
    if done.returncode or errors:
        raise SimulationError(f"ngspice failed on {name}: {(errors or ['exit code %d' % done.returncode])[0]}")
    return log


def main():
    try:
        header, netlist, folder = (os.environ[key] for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"error: the sign-off environment is incomplete ({error})", file=sys.stderr)
        return 1
    root = Path.cwd()
    vcal = TARGET_E * ELECTRON / CINJ
    try:
        # Tune vth on the nominal die so that code 8 sits at the injection target
        print("tuning vth on the nominal die")
        low = 0.0
        log = simulate("nominal", deck(header, netlist, root, VTH_START, vcal, low, vdd, True), folder)
        gain, target, trips = parse(log, low, vdd)
        vth = VTH_START + target - trips[RAMP_CODE]
        print(f"nominal: gain {gain * 1e6:.2f} uV/e-, target {target * 1e3:.2f} mV, "
              f"code 8 at {trips[RAMP_CODE] * 1e3:.2f} mV, vth {vth:.4f} V")

        # Run the sample with that vth, its ramp centred on the target
        print("running the sample")
        low = target - RAMP_SPAN / 2
        log = simulate("sample", deck(header, netlist, root, vth, vcal, low, vdd, False), folder)
        gain, target, trips = parse(log, low, vdd)
    except SimulationError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    code = search(trips, target)
    steps = [(trips[index] - trips[index + 1]) / gain for index in range(15)]
    print(f"sample: gain {gain * 1e6:.2f} uV/e-, target {target * 1e3:.2f} mV, trim code {code}")
    print(f"smallest step {min(steps):.1f} e-, largest {max(steps):.1f} e-")
    print(f"thr_raw_e = {trips[RAMP_CODE] / gain:.2f}")
    print(f"thr_trim_e = {trips[code] / gain:.2f}")
    print(f"lsb_e = {(trips[0] - trips[15]) / 15 / gain:.2f}")
    print(f"trim_code = {code}")
    print(f"code_at_limit = {int(code in (0, 15))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
