"""The full trim record"""

import pytest

from jorum_spark import trim_record


def log_text(threshold, lsb, failed=0, noise=190.3):
    return "\n".join([f"trim: charge noise {noise} e- rms on every injection",
                      "trim: code 8 fired on 40 of 64",
                      f"thr_trim_e = {threshold}", f"lsb_e = {lsb}", f"trim_failed = {failed}", "trim_code = 7", ""])


def write_runs(root, logs):
    for name, text in logs.items():
        folder = root / name
        folder.mkdir(parents=True)
        if text is not None:
            (folder / "command.log").write_text(text)
    return root


def test_offsets_are_in_each_samples_own_lsb(tmp_path):
    print("summarising two corners of known offsets")
    runs = write_runs(tmp_path, {"tt_sample_1": log_text(2100, 100), "tt_sample_2": log_text(1950, 50),
                                 "fast_hot_sample_1": log_text(2030, 150), "fast_hot_sample_2": log_text(2000, 120)})
    summaries = {summary.corner: summary for summary in trim_record.summarise(trim_record.read_samples(runs))}
    assert summaries["tt"].mean_lsb == pytest.approx(0.0)
    assert summaries["tt"].count == 2 and summaries["tt"].failed == 0
    assert summaries["fast_hot"].mean_lsb == pytest.approx(0.1)
    assert summaries["fast_hot"].worst_lsb == pytest.approx(0.2)
    assert summaries["fast_hot"].met


def test_a_low_trim_gives_a_negative_offset(tmp_path):
    runs = write_runs(tmp_path, {"slow_cold_sample_1": log_text(1900, 125), "slow_cold_sample_2": log_text(1950, 125)})
    summary = trim_record.summarise(trim_record.read_samples(runs))[0]
    assert summary.mean_lsb == pytest.approx(-0.6)
    assert summary.worst_lsb == pytest.approx(-0.8)
    assert not summary.met


@pytest.mark.parametrize("first, second", [((2120, 100), (1850, 100)), ((1850, 100), (2120, 100))])
def test_the_largest_offset_is_picked_in_either_order(tmp_path, first, second):
    runs = write_runs(tmp_path, {"tt_sample_1": log_text(*first), "tt_sample_2": log_text(*second)})
    summary = trim_record.summarise(trim_record.read_samples(runs))[0]
    assert summary.worst_lsb == pytest.approx(-1.5)
    assert summary.mean_lsb == pytest.approx(-0.15)


def test_a_sample_without_a_log_is_a_listed_failure(tmp_path):
    runs = write_runs(tmp_path, {"tt_sample_1": log_text(2010, 100), "tt_sample_2": None})
    samples = trim_record.read_samples(runs)
    summary = trim_record.summarise(samples)[0]
    assert summary.count == 2 and summary.failed == 1
    assert not summary.met
    text = trim_record.render("signoff sim", "abc1234", samples, [])
    assert "tt_sample_2" in text and "offset = none" in text


def test_a_failed_trim_misses_the_target_even_near_it(tmp_path):
    runs = write_runs(tmp_path, {"tt_sample_1": log_text(2010, 100, failed=1)})
    assert not trim_record.summarise(trim_record.read_samples(runs))[0].met


def test_a_garbled_figure_fails(tmp_path):
    runs = write_runs(tmp_path, {"tt_sample_1": log_text(2010, 100).replace("lsb_e = 100", "lsb_e = 1o0")})
    with pytest.raises(trim_record.RecordError):
        trim_record.read_samples(runs)


def test_no_samples_fail(tmp_path):
    with pytest.raises(trim_record.RecordError):
        trim_record.read_samples(tmp_path)


def test_the_record_names_the_noise_of_each_corner(tmp_path):
    runs = write_runs(tmp_path, {"tt_sample_1": log_text(2010, 100, noise=190.3),
                                 "fast_hot_sample_1": log_text(2010, 100, noise=201.0)})
    text = trim_record.render("signoff sim", "abc1234", trim_record.read_samples(runs), [])
    assert "190.3 e- rms at tt" in text and "201.0 e- rms at fast_hot" in text
    assert "186" not in text


def test_corners_keep_the_order_of_the_specification(tmp_path):
    runs = write_runs(tmp_path, {"fast_hot_sample_1": log_text(2010, 100), "slow_cold_sample_1": log_text(2010, 100),
                                 "tt_sample_2": log_text(2010, 100), "tt_sample_10": log_text(2010, 100)})
    samples = trim_record.read_samples(runs)
    assert [(sample.corner, sample.index) for sample in samples] == [("tt", 2), ("tt", 10), ("slow_cold", 1),
                                                                     ("fast_hot", 1)]
