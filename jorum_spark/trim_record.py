"""Full trim record"""

import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

TARGET_E = 2000.0
# Largest mean offset of a corner's trimmed 50% points from the target
MEAN_LIMIT_LSB = 0.3
FIGURES = ("trim_code", "predicted_code", "underrange", "train_fraction", "train_shift_e", "thr_trim_e", "lsb_e",
           "trim_failed", "trim_run_s", "total_run_s")
DETAIL = re.compile(r"^(sample|controller|trim|note|error):")
FOLDER = re.compile(r"^(?P<corner>.+)_sample_(?P<index>\d+)$")
CORNERS = ("tt", "slow_cold", "fast_hot")


class RecordError(Exception):
    pass


@dataclass
class Sample:
    corner: str
    index: int
    figures: dict = field(default_factory=dict)
    details: list = field(default_factory=list)

    @property
    def offset_lsb(self):
        """Signed offset of the trimmed 50% point from the target, in the sample's own LSB, or None."""
        threshold, lsb = self.figures.get("thr_trim_e"), self.figures.get("lsb_e")
        if threshold is None or lsb is None or not math.isfinite(threshold) or not lsb > 0:
            return None
        return (threshold - TARGET_E) / lsb

    @property
    def failed(self):
        return self.offset_lsb is None or self.figures.get("trim_failed") != 0


def parse_log(text, corner, index):
    """One sample from its command log: its figures and its progress lines."""
    sample = Sample(corner, index)
    for line in text.splitlines():
        if DETAIL.match(line):
            sample.details.append(line)
            continue
        name, equals, value = line.partition(" = ")
        if equals and name in FIGURES:
            try:
                sample.figures[name] = float(value)
            except ValueError:
                raise RecordError(f"{corner} sample {index}: garbled figure {line.strip()!r}") from None
    return sample


def read_samples(runs):
    """Every sample under a full_trim run folder, ordered by corner and index."""
    samples = []
    for folder in sorted(Path(runs).glob("*_sample_*")):
        match = FOLDER.match(folder.name)
        if not match or not folder.is_dir():
            continue
        log = folder / "command.log"
        text = log.read_text() if log.exists() else "error: the sample left no command log"
        samples.append(parse_log(text, match["corner"], int(match["index"])))
    if not samples:
        raise RecordError(f"no sample folders under {runs}")
    return sorted(samples, key=lambda sample: (corner_rank(sample.corner), sample.corner, sample.index))


def corner_rank(corner):
    return CORNERS.index(corner) if corner in CORNERS else len(CORNERS)


@dataclass
class Summary:
    corner: str
    count: int
    failed: int
    mean_lsb: float
    worst_lsb: float

    @property
    def met(self):
        return self.failed == 0 and math.isfinite(self.mean_lsb) and abs(self.mean_lsb) <= MEAN_LIMIT_LSB


def summarise(samples):
    """Per corner: the mean and the largest offset in LSB over the samples that gave a 50% point."""
    summaries = []
    for corner in dict.fromkeys(sample.corner for sample in samples):
        mine = [sample for sample in samples if sample.corner == corner]
        offsets = [sample.offset_lsb for sample in mine if sample.offset_lsb is not None]
        mean = sum(offsets) / len(offsets) if offsets else float("nan")
        worst = max(offsets, key=abs) if offsets else float("nan")
        summaries.append(Summary(corner, len(mine), sum(sample.failed for sample in mine), mean, worst))
    return summaries


def noise_levels(samples):
    """The charge noise that each corner's samples printed, in e- rms."""
    levels = {}
    for sample in samples:
        for line in sample.details:
            match = re.search(r"charge noise ([0-9.]+) e- rms", line)
            if match:
                levels.setdefault(sample.corner, set()).add(match[1])
    return levels


def signed(value):
    return "none" if value is None or not math.isfinite(value) else f"{value:+.3f}"


def plain(value, form):
    return "none" if value is None or not math.isfinite(value) else format(value, form)


def render(command, commit, samples, log_lines):
    summaries = summarise(samples)
    noise = noise_levels(samples)
    noise_text = ", ".join(f"{' or '.join(sorted(values))} e- rms at {corner}" for corner, values in noise.items()) \
        or "a level that no sample printed"
    corners = ", ".join(summary.corner for summary in summaries)
    lines = ["# Full trim on transistors", "",
             f"Written by `make full-trim`, which ran `{command}` on commit {commit}.",
             f"Each mismatch sample is the channel at its corner ({corners}) with the trim DAC and the",
             "discriminator extracted and the other blocks on their schematics. The controller trims it through",
             "d_cosim (Verilator) in one transient, with seeded charge noise on every injection at the ENC of",
             f"the corner ({noise_text}). The trimmed 50% point is then bisected with single",
             "noiseless injections at the code that the controller reported. A sample fails when that point",
             "lies more than one LSB from 2000 e-, with the LSB from its own static run, or when its run gave",
             "no 50% point. Each sample also prints the hits at every code that the trim tested, the hit",
             "fraction at its final code during the trim (train_fraction), and how far the CSA output moved",
             "over the first 64 injections (train_shift_e).", "",
             f"A corner meets the trim target when no sample failed and the mean offset of its trimmed 50%",
             f"points from 2000 e- is within {MEAN_LIMIT_LSB} LSB, each offset in the sample's own LSB.", "",
             "| Corner | Samples | Failed | Mean offset (LSB) | Largest offset (LSB) | Target met |",
             "|---|---|---|---|---|---|"]
    for summary in summaries:
        lines.append(f"| {summary.corner} | {summary.count} | {summary.failed} | {signed(summary.mean_lsb)} | "
                     f"{signed(summary.worst_lsb)} | {'yes' if summary.met else 'no'} |")
    lines += ["", "| Sample | Code | 50% point (e-) | LSB (e-) | Offset (LSB) | Train shift (e-) | Result |",
              "|---|---|---|---|---|---|---|"]
    for sample in samples:
        figures = sample.figures
        lines.append(f"| {sample.corner}_sample_{sample.index} | {plain(figures.get('trim_code'), '.0f')} | "
                     f"{plain(figures.get('thr_trim_e'), '.1f')} | {plain(figures.get('lsb_e'), '.1f')} | "
                     f"{signed(sample.offset_lsb)} | {plain(figures.get('train_shift_e'), '+.1f')} | "
                     f"{'fail' if sample.failed else 'pass'} |")
    lines += ["", "```", *log_lines, "```"]
    for sample in samples:
        lines += ["", f"## {sample.corner}_sample_{sample.index}", "", "```", *sample.details]
        lines += [f"{name} = {sample.figures[name]:g}" for name in FIGURES if name in sample.figures]
        offset = sample.offset_lsb
        lines += [f"offset = {offset:+.3f} LSB" if offset is not None else "offset = none, no 50% point", "```"]
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 5:
        print("usage: python -m jorum_spark.trim_record LOG COMMIT RUNS RECORD", file=sys.stderr)
        return 2
    log, commit, runs, record = (Path(argument) for argument in argv[1:])
    try:
        if not log.exists() or not commit.exists():
            raise RecordError("no full trim has run; use make full-trim")
        text = log.read_text().splitlines()
        if not text:
            raise RecordError(f"{log} is empty")
        samples = read_samples(runs)
    except (RecordError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"record: {len(samples)} samples under {runs}")
    kept = [line for line in text[1:] if re.search(r"^(full_trim|row|Not a sign-off)|error", line)]
    record.write_text(render(text[0], " ".join(commit.read_text().split()), samples, kept))
    print(record.read_text())
    summaries = summarise(samples)
    return 0 if all(summary.met for summary in summaries) else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
