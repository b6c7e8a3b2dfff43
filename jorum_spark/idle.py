"""Idle supply current at trim code 15, with vth tuned on the nominal die"""

import sys
from pathlib import Path

from . import disp


def parse(log, vdd):
    """(channel current from vdd and its pins, discriminator current, threshold margin), in A and V."""
    found = None
    for line, name, values in disp.result_lines(log):
        if name == "idle":
            found = disp.numbers(line, values, 7)
    if found is None:
        raise disp.SimulationError("the idle run printed no result")
    supply, discriminator, threshold, baseline, calibration, hits, margin = found
    if hits > vdd / 2:
        raise disp.SimulationError(f"hit rose to {hits:.3g} V at code 15, so the channel was not idle "
                                   f"(vthr {margin * 1e3:.1f} mV above out)")
    pins = abs(threshold) + abs(baseline) + abs(calibration)
    return -supply + pins, discriminator, margin


def main():
    root = Path.cwd()
    try:
        header, netlist, folder, vdd = disp.environment()
        # Tune vth alone, because the pulse response at codes 0 and 15 serves only the trim prediction
        tuning = disp.tune(header, netlist, root, folder, vdd, ends=False)
        text = "\n".join(["* idle at code 15", disp.header_text(header, False), f'.include "{netlist}"',
                          f'.include "{root}/benches/fixtures.spice"', f'.include "{root}/benches/levels.spice"',
                          f"Vvth vth 0 dc {tuning.vth:.6f}", f'.include "{root}/benches/idle_circuit.spice"', ".end", ""])
        log = disp.simulate("idle", text, folder)
        total, discriminator, margin = parse(log, vdd)
    except disp.SimulationError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"vthr sits {margin * 1e3:.2f} mV above out at code 15, and hit stayed low")
    print(f"idd_ua = {total * 1e6:.4f}")
    print(f"idisc_ua = {discriminator * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
