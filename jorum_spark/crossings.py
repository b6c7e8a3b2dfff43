"""Run the short benches at the crossings of the ranges and write the record"""

import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CONFIG = "signoff/crossings/channel.toml"
CORNERS = ["ss_cold_1v9", "ff_hot_1v7", "ss_cold_passives_low", "ff_hot_passives_high", "sf_1v8", "fs_1v8"]
BLOCK_BENCHES = ["csa_tb", "disc_tb", "trimdac_tb", "bias_tb", "inject_tb"]
ROW_BENCHES = ["chain", "enc", "timewalk", "wakeup", "idle", "pd", "csa_loop", "booster_loop", "leak_loop"]
DESCRIPTIONS = {
    "ss_cold_1v9": "ss, 1.9 V, -10 C, passives high",
    "ff_hot_1v7": "ff, 1.7 V, 70 C, passives low",
    "ss_cold_passives_low": "ss, 1.7 V, -10 C, passives low",
    "ff_hot_passives_high": "ff, 1.9 V, 70 C, passives high",
    "sf_1v8": "sf, 1.8 V, 25 C, passives nominal",
    "fs_1v8": "fs, 1.8 V, 25 C, passives nominal",
}


def run(corner, cores):
    """One corner's benches, in a run folder of the corner's own, so that corners can run side by side."""
    command = ["signoff", "sim", CONFIG, *BLOCK_BENCHES, *ROW_BENCHES, "--corner", corner, "-j", str(cores),
               "--out", f"build/crossings/{corner}"]
    print("running " + " ".join(command), flush=True)
    done = subprocess.run(command, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    return " ".join(command), done.returncode, (done.stdout + done.stderr).splitlines()


def summarise(lines, corner):
    """(row verdicts, bench figure lines) from the output of one signoff sim."""
    rows = [line.strip() for line in lines if line.startswith("row ")]
    figures = [line.strip() for line in lines if any(line.startswith(f"{bench} {corner}") for bench in BLOCK_BENCHES + ROW_BENCHES)]
    return rows, figures


def record(results, path):
    text = ["# Channel at the crossings of the ranges", "",
            "This file is written by `make crossings` (`python3 -m jorum_spark.crossings`). Every figure is",
            "from the transistor schematic, or from the extracted layout of a block whose layout key the",
            "channel configuration sets. Failures are kept as they were printed.", "",
            "The rows are judged as at the three corners of the specification, although the",
            "specification states idle and the stretch goal enc_typ at typical only. Open failures",
            "are listed in the pending list with their causes.", ""]
    for corner, (command, status, lines) in results.items():
        rows, figures = summarise(lines, corner)
        text += [f"## {corner} ({DESCRIPTIONS[corner]})", "", f"Command: `{command}` (exit status {status})", ""]
        text += ["| Row verdict |", "|---|"] + [f"| {row} |" for row in rows] + [""]
        text += ["Bench figures:", "", "```"] + figures + ["```", ""]
        missing = [bench for bench in BLOCK_BENCHES + ROW_BENCHES if not any(line.startswith(f"{bench} {corner}") for line in figures)]
        if missing:
            text += [f"No figures were printed by: {', '.join(missing)}.", ""]
    Path(path).write_text("\n".join(text))


def main():
    cores = int(sys.argv[1]) if len(sys.argv) > 1 else 8
    # The corners run side by side, since one corner's wake-up run alone takes most of its time
    side = min(len(CORNERS), cores)
    each = max(1, cores // side)
    with ThreadPoolExecutor(side) as pool:
        results = dict(zip(CORNERS, pool.map(lambda corner: run(corner, each), CORNERS)))
    record(results, "doc/crossings.md")
    for corner, (_, status, lines) in results.items():
        rows, _ = summarise(lines, corner)
        bad = [row for row in rows if not (", met" in row or ", measured" in row)]
        print(f"{corner}: exit {status}, {len(rows)} rows, {len(bad)} not met")
        for row in bad:
            print(f"  {row}")
    print("wrote doc/crossings.md")
    return 0


if __name__ == "__main__":
    sys.exit(main())
