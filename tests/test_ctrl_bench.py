"""Result lines and expectations of the controller bench"""

import pytest

from jorum_spark import ctrl_bench


def test_echoed_values_are_read_in_order():
    print("reading echoed bisection steps")
    log = "noise\nstep 0 1.8 0.001\nstep 1 0.002 0.001\nother 1 2\n"
    assert ctrl_bench.echoed(log, "step", 3) == [[0.0, 1.8, 0.001], [1.0, 0.002, 0.001]]


def test_garbled_echo_fails():
    with pytest.raises(ctrl_bench.BenchError):
        ctrl_bench.echoed("step 0 1.8\n", "step", 3)
    with pytest.raises(ctrl_bench.BenchError):
        ctrl_bench.echoed("step 0 top0 0.001\n", "step", 3)


def test_missing_echo_reads_nothing():
    assert ctrl_bench.echoed("nothing\n", "step", 3) == []


def test_ideal_comparator_codes():
    # The search keeps the largest code that does not fire, and flags a pixel that fires at code 0
    assert ctrl_bench.digital_expected(8) == (7, False)
    assert ctrl_bench.digital_expected(1) == (0, False)
    assert ctrl_bench.digital_expected(0) == (0, True)
    assert ctrl_bench.digital_expected(16) == (15, False)


def test_lsb_is_the_mean_step_over_the_range():
    thresholds = [3000.0 - 100.0 * code for code in range(16)]
    calibration = ctrl_bench.Calibration(20e-6, 0.064, 0.62, thresholds)
    assert calibration.lsb == pytest.approx(100.0)
    # Steps that widen with the threshold average over the whole range
    widening = [3000.0 - 90.0 * code - 2.0 * code * code for code in range(16)]
    assert ctrl_bench.Calibration(20e-6, 0.064, 0.62, widening).lsb == pytest.approx(90.0 + 2.0 * 15)


def test_missing_model_fails(tmp_path):
    with pytest.raises(ctrl_bench.BenchError):
        ctrl_bench.model_path(tmp_path)
