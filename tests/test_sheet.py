"""Datasheet figure inputs"""

import pytest

from jorum_spark import sheet


def write_sample(folder, corner, number, raw, trimmed, code):
    path = folder / f"{corner}_sample_{number}"
    path.mkdir(parents=True)
    (path / "command.log").write_text(f"running sample_static\nthr_raw_e = {raw}\nthr_trim_e = {trimmed}\n"
                                      f"lsb_e = 140.0\ntrim_code = {code}\n")


def test_thresholds_are_grouped_by_corner(tmp_path):
    print("reading two samples at each corner")
    for corner in sheet.CORNERS:
        write_sample(tmp_path, corner, 1, 2400.0, 2050.0, 5)
        write_sample(tmp_path, corner, 2, 1600.0, 1990.0, 11)
    samples = sheet.thresholds(tmp_path)
    assert samples["tt"] == [(2400.0, 2050.0, 5), (1600.0, 1990.0, 11)]
    assert sheet.sigma([entry[0] for entry in samples["fast_hot"]]) == pytest.approx(565.69, rel=1e-3)


def test_a_missing_corner_fails(tmp_path):
    print("leaving fast_hot out")
    write_sample(tmp_path, "tt", 1, 2400.0, 2050.0, 5)
    write_sample(tmp_path, "slow_cold", 1, 2400.0, 2050.0, 5)
    with pytest.raises(sheet.SheetError, match="fast_hot"):
        sheet.thresholds(tmp_path)


def test_a_garbled_log_fails(tmp_path):
    print("writing a sample whose trimmed figure is not a number")
    path = tmp_path / "tt_sample_1"
    path.mkdir()
    (path / "command.log").write_text("thr_raw_e = 2400\nthr_trim_e = failed\ntrim_code = 3\n")
    with pytest.raises(sheet.SheetError, match="thr_trim_e"):
        sheet.thresholds(tmp_path)


def test_enc_points_sort_by_capacitance(tmp_path):
    print("reading an ENC sweep written out of order")
    table = tmp_path / "values.csv"
    table.write_text("row,where,value,unit,netlist\n"
                     "enc,tt cdet=400f,241.2,e-,schematic\n"
                     "enc_typ,tt cdet=400f,241.2,e-,schematic\n"
                     "enc,tt cdet=100f,159.8,e-,schematic\n")
    assert sheet.enc_sweep(table) == [(100.0, 159.8), (400.0, 241.2)]


def test_an_enc_table_without_capacitance_fails(tmp_path):
    print("reading an ENC table from a run that swept nothing")
    table = tmp_path / "values.csv"
    table.write_text("row,where,value,unit,netlist\nenc,tt,186.3,e-,schematic\nenc,fast_hot,200.8,e-,schematic\n")
    with pytest.raises(sheet.SheetError, match="capacitance"):
        sheet.enc_sweep(table)


def test_walk_pairs_each_charge_with_its_model_delay(tmp_path):
    print("reading a model log written out of order")
    log = tmp_path / "command.log"
    log.write_text("delay_transistor_20000_ns = 21.78\ndelay_model_20000_ns = 22.14\n"
                   "delay_transistor_2600_ns = 63.81\ndelay_model_2600_ns = 63.00\ndelay_err_ns = 0.81\n")
    assert sheet.walk_curve(log) == [(2600.0, 63.81, 63.0), (20000.0, 21.78, 22.14)]


def test_a_walk_without_its_model_delay_fails(tmp_path):
    print("reading a model log that lost a model delay")
    log = tmp_path / "command.log"
    log.write_text("delay_transistor_2600_ns = 63.81\ndelay_transistor_20000_ns = 21.78\ndelay_model_20000_ns = 22.1\n")
    with pytest.raises(sheet.SheetError, match="delay_model_2600_ns"):
        sheet.walk_curve(log)


def test_wake_traces_follow_the_wakeup_deck():
    print("counting the traces of wakeup_more.txt in the wakeup deck")
    from pathlib import Path
    deck = (Path(__file__).resolve().parents[1] / "benches" / "wakeup.sp").read_text()
    lines = [line for line in deck.splitlines() if line.startswith("wrdata wakeup_more.txt")]
    assert len(lines) == 1
    nodes = lines[0].split()[2:]
    assert len(nodes) == len(sheet.WAKE_MORE)
    plotted = {"in": "v(in10)", "out": "v(xch10.out)", "vthr": "v(xch10.vthr)",
               "blank": "v(xch10.blank)", "servo": "v(xch10.servo)", "nsg": "v(xch10.xcsa.nsg)",
               "out_0na": "v(xch0.out)"}
    for name, node in plotted.items():
        assert nodes[sheet.WAKE_MORE.index(name)] == node
