"""Reset test of the trim controller in Icarus"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

SOURCES = ("rtl/trim_ctrl.sv", "benches/ctrl_reset_tb.sv")
FIGURES = ("checks", "reset_value_errors", "false_starts", "unknown_outputs")
FINISHED = "reset test finished"


class ResetTestError(Exception):
    """Icarus is missing, the run crashed, or its log is incomplete."""


def parse(log):
    """The figures of a finished reset test, by name."""
    if FINISHED not in log.splitlines():
        raise ResetTestError("the reset test did not finish")
    figures = {}
    for line in log.splitlines():
        found = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if found and found.group(1) in FIGURES:
            if not found.group(2).isdigit():
                raise ResetTestError(f"garbled figure: {line.strip()!r}")
            figures[found.group(1)] = int(found.group(2))
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise ResetTestError(f"not printed: {', '.join(missing)}")
    if figures["checks"] == 0:
        raise ResetTestError("the reset test checked nothing")
    return figures


def run(command, folder):
    print("running " + " ".join(command), flush=True)
    try:
        done = subprocess.run(command, capture_output=True, text=True, cwd=folder, stdin=subprocess.DEVNULL)
    except OSError as error:
        raise ResetTestError(f"{command[0]} could not run: {error}") from None
    log = done.stdout + done.stderr
    if done.returncode:
        raise ResetTestError(f"{command[0]} exited with {done.returncode}:\n{log}")
    return log


def main():
    root = Path.cwd()
    folder = Path(os.environ.get("SIGNOFF_DIR") or root / "build" / "ctrl_reset")
    folder.mkdir(parents=True, exist_ok=True)
    try:
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise ResetTestError(f"{tool} is not on the PATH")

        # Compile and run the testbench
        image = folder / "ctrl_reset.vvp"
        run(["iverilog", "-g2012", "-o", str(image), *(str(root / source) for source in SOURCES)], folder)
        log = run(["vvp", "-n", str(image)], folder)
        (folder / "ctrl_reset.log").write_text(log)
        figures = parse(log)
    except ResetTestError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for line in log.splitlines():
        if not re.fullmatch(r"(\w+) = (\S+)", line.strip()):
            print(line)
    for name in FIGURES:
        print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
