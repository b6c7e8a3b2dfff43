"""The injection train of a transistor trim"""

import pytest

from jorum_spark import ctrl, full_trim
from jorum_spark.waveform import WaveformError

VDD = 1.8
BLOCKS = [(8, 49), (4, 0), (6, 18), (7, 34)]


def train_file(path, blocks, delay=80e-9, injections=ctrl.INJECTIONS):
    """Rows of time, inj, hit and the four bits, with a 10 ns hit after the first injections of each block."""
    rows = [(0.0, 0, 0, 0)]
    moment = 1e-6
    for code, hits in blocks:
        for shot in range(injections):
            fired = shot < hits
            for offset, inj, hit in ((0, 0, 0), (2e-9, VDD, 0), (delay, VDD, 0), (delay + 1e-9, VDD, VDD * fired),
                                     (delay + 11e-9, VDD, VDD * fired), (delay + 12e-9, VDD, 0), (1e-6, VDD, 0),
                                     (1e-6 + 2e-9, 0, 0)):
                rows.append((moment + offset, inj, hit, code))
            moment += 2e-6
        moment += 2.1e-6
    lines = []
    for time, inj, hit, code in rows:
        bits = [VDD * (code >> bit & 1) for bit in (3, 2, 1, 0)]
        lines.append(" ".join(f"{time:.12e} {value:.6e}" for value in [inj, hit, *bits]))
    path.write_text("\n".join(lines) + "\n")
    return path


def test_hits_are_counted_for_each_code(tmp_path):
    print("counting the hits of a synthetic trim")
    blocks = full_trim.train_counts(train_file(tmp_path / "train.txt", BLOCKS), VDD)
    assert blocks == BLOCKS


def test_late_hits_are_not_counted(tmp_path):
    blocks = full_trim.train_counts(train_file(tmp_path / "train.txt", BLOCKS, delay=0.9e-6), VDD)
    assert [hits for _, hits in blocks] == [0, 0, 0, 0]


def test_code_zero_check_adds_a_block(tmp_path):
    blocks = [(8, 64), (4, 64), (2, 64), (1, 64), (0, 40)]
    assert full_trim.train_counts(train_file(tmp_path / "train.txt", blocks), VDD) == blocks


def test_short_train_fails(tmp_path):
    with pytest.raises(WaveformError):
        full_trim.train_counts(train_file(tmp_path / "train.txt", BLOCKS, injections=32), VDD)


def test_garbled_or_missing_train_fails(tmp_path):
    path = train_file(tmp_path / "train.txt", BLOCKS)
    path.write_text(path.read_text().replace("e-06", "e-0x", 1))
    with pytest.raises(WaveformError):
        full_trim.train_counts(path, VDD)
    with pytest.raises(WaveformError):
        full_trim.train_counts(tmp_path / "none.txt", VDD)


def test_baseline_line_is_read():
    assert full_trim.parse_baseline("noise\nbaseline 0.5517 0.5545\n") == pytest.approx([0.5517, 0.5545])
    with pytest.raises(Exception):
        full_trim.parse_baseline("baseline 0.5517\n")
    with pytest.raises(Exception):
        full_trim.parse_baseline("nothing here\n")


def test_each_corner_has_its_own_noise():
    assert set(full_trim.ENC_E) == {"tt", "slow_cold", "fast_hot"}
    assert full_trim.ENC_E["fast_hot"] > full_trim.ENC_E["slow_cold"]


def test_an_unknown_corner_fails(monkeypatch, tmp_path, capsys):
    for key, value in {"SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "n.spice", "SIGNOFF_DIR": str(tmp_path),
                       "SIGNOFF_VDD": "1.8", "SIGNOFF_CORNER": "ss_hot"}.items():
        monkeypatch.setenv(key, value)
    assert full_trim.main() == 1
    assert "ss_hot" in capsys.readouterr().err
