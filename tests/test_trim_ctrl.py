"""Trim controller sequences in Icarus"""

import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = 43


def test_sequences_run_and_list_their_misses(tmp_path):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on the PATH"
    print("compiling the controller with its sequence testbench")
    binary = tmp_path / "sequence.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "rtl/trim_ctrl.sv"),
                    str(ROOT / "benches/trim_ctrl_sequence_tb.sv")], check=True, cwd=tmp_path)
    print("running the sequences")
    result = subprocess.run(["vvp", "-n", str(binary)], check=True, cwd=tmp_path, capture_output=True, text=True)
    print(result.stdout)
    summary = re.search(r"^sequence cases (\d+), misses (\d+)$", result.stdout, re.MULTILINE)
    assert summary, "the testbench printed no summary"
    misses = [line for line in result.stdout.splitlines() if line.startswith("MISS")]
    assert int(summary.group(1)) == CASES
    assert int(summary.group(2)) == len(misses)
    (ROOT / "build").mkdir(exist_ok=True)
    (ROOT / "build/trim_ctrl_sequence_misses.txt").write_text("".join(line + "\n" for line in misses))
    print(f"{len(misses)} of {CASES} sequence cases missed, listed in build/trim_ctrl_sequence_misses.txt")
