"""The trim controller in ngspice through d_cosim and Verilator"""

import math
import random
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

WRAPPER = "benches/ctrl_cosim.v"
RTL = "rtl/trim_ctrl.sv"
VLNGGEN = "share/ngspice/scripts/vlnggen"

# Controller timing, as in the RTL's parameters
CLOCK_PERIOD = 100e-9
SETTLE_CYCLES = 20
INJECT_PERIOD = 20
INJECT_HIGH = 10
INJECTIONS = 64
BITS = 4
SYNC_EDGES = 3
BLOCK_CYCLES = SETTLE_CYCLES + INJECTIONS * INJECT_PERIOD + 1
HALF = 32

# Bench timing
CLOCK_DELAY = 50e-9
EDGE = 2e-9
RESET_RELEASE = 1.02e-6
START_AT = 2.02e-6
START_LENGTH = 1e-6
# The path from a clock edge to an analog output crossing: adc_bridge, d_cosim, half a dac_bridge edge
OUTPUT_LAG = 1e-9 + 1e-9 + EDGE / 2
NOISE_AFTER_RISE = 0.4e-6
NOISE_RAMP = 10e-9
SCHEDULE_TOLERANCE = 20e-9

TARGET_E = 2000
NOT_MEASURED = -1.0


class CosimError(Exception):
    """The controller could not be built, or a co-simulation failed."""


def find_vlnggen():
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise CosimError("ngspice is not on the PATH")
    script = Path(ngspice).resolve().parent.parent / VLNGGEN
    if not script.is_file():
        raise CosimError(f"vlnggen was not found at {script}")
    return script


def build_library(root, folder):
    """Verilate the controller's wrapper into a d_cosim library in folder, and return its path."""
    for tool in ("verilator", "g++"):
        if shutil.which(tool) is None:
            raise CosimError(f"{tool} is not on the PATH")
    script = find_vlnggen()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    library = folder / (Path(WRAPPER).stem + ".so")
    library.unlink(missing_ok=True)
    command = ["ngspice", "-b", str(script), str(Path(root) / WRAPPER), str(Path(root) / RTL)]
    print("building the controller: " + " ".join(command), flush=True)
    done = subprocess.run(command, capture_output=True, text=True, cwd=folder, stdin=subprocess.DEVNULL)
    log = done.stdout + done.stderr
    (folder / "vlnggen.log").write_text(log)
    if done.returncode or not library.is_file():
        raise CosimError(f"vlnggen did not build {library.name}; see {folder / 'vlnggen.log'}")
    return library


def instance_libraries(library, count):
    """One copy of the library for each controller instance.

    The shim that vlnggen links keeps each output's last value in a static array, so two
    instances that share one loaded library corrupt each other's outputs. A copy is a separate
    file, which the loader maps on its own.
    """
    copies = []
    for index in range(count):
        copy = library.with_name(f"ctrl_{index}.so")
        shutil.copyfile(library, copy)
        copies.append(copy)
    return copies


def clock_edge(cycle):
    """Time of a rising clock crossing at the controller's clock pin."""
    return CLOCK_DELAY + EDGE / 2 + cycle * CLOCK_PERIOD + 1e-9


@dataclass
class Schedule:
    """When the controller's outputs cross mid-supply, for a trim that starts at START_AT."""

    rises: list          # every rising edge of inj, the code-0 check's last
    done: float          # done after a trim that ends above code 0
    done_zero: float     # done after the code-0 check

    def injections(self, zero_check):
        return self.rises if zero_check else self.rises[:BITS * INJECTIONS]


def schedule():
    # The first clock edge after start, then the synchroniser and the edge flop
    first = math.ceil((START_AT + EDGE / 2 + 1e-9 - clock_edge(0)) / CLOCK_PERIOD)
    begin = first + SYNC_EDGES - 1
    rises = []
    for block in range(BITS + 1):
        for shot in range(INJECTIONS):
            cycle = begin + block * BLOCK_CYCLES + SETTLE_CYCLES + shot * INJECT_PERIOD
            rises.append(clock_edge(cycle) + OUTPUT_LAG)
    done = clock_edge(begin + BITS * BLOCK_CYCLES) + OUTPUT_LAG
    done_zero = clock_edge(begin + (BITS + 1) * BLOCK_CYCLES) + OUTPUT_LAG
    return Schedule(rises, done, done_zero)


def stop_time():
    return schedule().done_zero + 2e-6


def charge_noise(seed, count, sigma_e):
    """Fixed-seed Gaussian charge of each injection, in electrons about the target."""
    draw = random.Random(seed)
    return [draw.gauss(0.0, sigma_e) for _ in range(count)]


def vcal_source(name, node, vcal, noise_e, rises):
    """A vcal PWL that gives injection k the charge TARGET_E + noise_e[k].

    Each level is set while inj is high on the injection before, when the bottom plate of
    Cinj sits on vss, so the step itself injects nothing.
    """
    levels = [vcal * (1 + value / TARGET_E) for value in noise_e]
    points = [f"0 {levels[0]:.7g}"]
    for rise, level in zip(rises, levels[1:]):
        change = rise + NOISE_AFTER_RISE
        points.append(f"{change:.9g} {float(points[-1].split()[1]):.7g}")
        points.append(f"{change + NOISE_RAMP:.9g} {level:.7g}")
    return f"V{name} {node} 0 pwl({' '.join(points)})"


def digital_sources(vdd):
    """Clock, reset and start, shared by every controller, through adc_bridge."""
    reset_points = f"0 0 {RESET_RELEASE:.9g} 0 {RESET_RELEASE + EDGE:.9g} {vdd}"
    start_end = START_AT + START_LENGTH
    start_points = (f"0 0 {START_AT:.9g} 0 {START_AT + EDGE:.9g} {vdd} "
                    f"{start_end:.9g} {vdd} {start_end + EDGE:.9g} 0")
    return [f"Vclk ctrl_clk_a 0 pulse(0 {vdd} {CLOCK_DELAY:.9g} {EDGE:.9g} {EDGE:.9g} "
            f"{CLOCK_PERIOD / 2 - EDGE:.9g} {CLOCK_PERIOD:.9g})",
            f"Vrst ctrl_rst_a 0 pwl({reset_points})",
            f"Vstart ctrl_start_a 0 pwl({start_points})",
            "Actrl_in [ctrl_clk_a ctrl_rst_a ctrl_start_a] [ctrl_clk ctrl_rst_n ctrl_start] ctrl_adc",
            f".model ctrl_adc adc_bridge in_low={vdd / 2:.4f} in_high={vdd / 2:.4f}",
            f".model ctrl_dac dac_bridge out_low=0 out_high={vdd} t_rise={EDGE:.3g} t_fall={EDGE:.3g}"]


def controller(index, library, hit, inj, bits):
    """One controller: hit from its channel in, inj and the bits (b3 first) out, all analog nodes.

    The A-device lists a vector port MSB first: in = {clk, rst_n, start, hit} and
    out = {inj, trim[3:0], busy, done, underrange}.
    """
    pins = [f"p{index}_{name}" for name in ("inj", "t3", "t2", "t1", "t0", "busy", "done", "under")]
    return [f"Ahit{index} [{hit}] [p{index}_hit] ctrl_adc",
            f"Actrl{index} [ctrl_clk ctrl_rst_n ctrl_start p{index}_hit] [{' '.join(pins)}] ctrl_model{index}",
            f'.model ctrl_model{index} d_cosim simulation="{library}" irreversible={index + 1}',
            f"Aout{index} [{' '.join(pins)}] [{inj} {' '.join(bits)} busy{index} done{index} under{index}] ctrl_dac"]


def measures(index, bits, inj, stop, vdd):
    """Measures of one controller's trim, echoed on one result line; NOT_MEASURED where one failed."""
    end = stop - 0.5e-6
    half = f"{vdd / 2:.4f}"
    names = [f"c{index}_{name}" for name in ("b3", "b2", "b1", "b0", "under", "busy", "done", "first", "last")]
    nodes = [*bits, f"under{index}", f"busy{index}"]
    lines = [f"let {name} = {NOT_MEASURED}" for name in names]
    lines += [f"meas tran {name} find v({node}) at={end:.9g}" for name, node in zip(names, nodes)]
    lines += [f"meas tran c{index}_done when v(done{index})={half} rise=1",
              f"meas tran c{index}_first when v({inj})={half} rise=1",
              f"meas tran c{index}_last when v({inj})={half} rise=last"]
    values = " ".join(f"$&{name}" for name in names)
    return lines + [f'echo "trim {index} {values}"']


@dataclass
class Trim:
    """What one controller reported at the end of its trim."""

    code: int
    underrange: bool
    done: float           # time at which done rose, or None
    first: float          # first rising edge of inj
    last: float           # last rising edge of inj
    busy: bool

    def schedule_error(self, plan):
        """Why the injections did not follow the plan, or an empty string."""
        if self.done is None:
            return "done never rose"

        # A search that ends at code 0 runs the code-0 check, which can still move it to code 1
        zero_check = self.code == 0 or (self.code == 1 and abs(self.last - plan.rises[-1]) <= SCHEDULE_TOLERANCE)
        rises = plan.injections(zero_check)
        expected_done = plan.done_zero if zero_check else plan.done
        for name, found, wanted in (("first injection", self.first, rises[0]), ("last injection", self.last, rises[-1]),
                                    ("done", self.done, expected_done)):
            if abs(found - wanted) > SCHEDULE_TOLERANCE:
                return f"{name} at {found * 1e6:.3f} us, {wanted * 1e6:.3f} us expected"
        if self.busy:
            return "busy still high after done"
        return ""


def level(value, vdd, what):
    if value < 0.1 * vdd:
        return False
    if value > 0.9 * vdd:
        return True
    raise CosimError(f"{what} sits at {value:.3g} V, between the levels")


def parse_trims(log, count, vdd):
    """The Trim of each controller from its echoed result line."""
    found = {}
    for line in log.splitlines():
        words = line.split()
        if words[:1] != ["trim"]:
            continue
        if len(words) != 11 or not words[1].isdigit():
            raise CosimError(f"garbled trim line: {line.strip()!r}")
        index = int(words[1])
        if index >= count or index in found:
            raise CosimError(f"trim line for an unknown or repeated controller: {line.strip()!r}")
        try:
            values = [float(word) for word in words[2:]]
        except ValueError:
            raise CosimError(f"garbled trim line: {line.strip()!r}") from None
        bits, (under, busy, done, first, last) = values[:4], values[4:]
        if NOT_MEASURED in (*bits, under, busy, first, last):
            raise CosimError(f"controller {index}: a level or an injection was not measured: {line.strip()!r}")
        code = sum(level(value, vdd, f"controller {index} bit {3 - place}") << (3 - place)
                   for place, value in enumerate(bits))
        found[index] = Trim(code, level(under, vdd, f"controller {index} underrange"),
                            None if done == NOT_MEASURED else done, first, last,
                            level(busy, vdd, f"controller {index} busy"))
    missing = [str(index) for index in range(count) if index not in found]
    if missing:
        raise CosimError(f"no trim line for controller {', '.join(missing)}")
    return [found[index] for index in range(count)]


def judge(trim, threshold_e, lsb_e):
    """(passed, verdict) for one trim, from the noiseless 50% point in electrons at the code it reports.

    A pixel whose threshold lies more than one LSB from the target passes only at the end of the
    range that it lies beyond: at code 15 above the target, or at code 0 below it with underrange.
    """
    if trim.done is None:
        return False, "done never rose"
    error = threshold_e - TARGET_E
    if trim.underrange and trim.code != 0:
        return False, f"underrange at code {trim.code}"
    if trim.code == 0 and trim.underrange and error > lsb_e:
        return False, f"underrange, but the code-0 threshold is {error:+.1f} e- from the target"
    if trim.code == 0 and not trim.underrange and error < 0:
        return False, f"no underrange, but the code-0 threshold is {error:+.1f} e- from the target"
    if abs(error) <= lsb_e:
        return True, f"{error:+.1f} e- from the target"
    if trim.code == 15 and error > 0:
        return True, f"beyond code 15, {error:+.1f} e- from the target at the range end"
    if trim.code == 0 and trim.underrange and error < 0:
        return True, f"beyond code 0 and flagged, {error:+.1f} e- from the target"
    return False, f"{error:+.1f} e- from the target, more than one LSB ({lsb_e:.1f} e-)"


def simulate(name, text, folder):
    """Run one deck in batch and return its log; a d_cosim library that failed to load fails the run."""
    path = Path(folder) / f"{name}.sp"
    path.write_text(text)
    print(f"running {name}", flush=True)
    done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder,
                          stdin=subprocess.DEVNULL)
    log = done.stdout + done.stderr
    (Path(folder) / f"{name}.log").write_text(log)
    errors = [line for line in log.splitlines()
              if re.search(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|"
                           r"d_cosim failed|Cannot open shared library|mismatched XSPICE", line)
              and "measure" not in line and "failed!" not in line]
    if done.returncode or errors:
        raise CosimError(f"ngspice failed on {name}: {(errors or ['exit code %d' % done.returncode])[0]}")
    return log
