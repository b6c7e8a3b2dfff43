"""Figures of the trim controller flow"""

import pytest

from jorum_spark.flow import FlowError, corner_libraries, drc_items, parse_corner, read, route_errors, worst

# Excerpt of a routed fast-corner report

FAST = """[INFO ORD-0030] Using 2 thread(s).
Found 5 unannotated drivers.
 _321_/SUM
 clkload0/Y
Found 0 partially unannotated drivers.
worst slack max 79.0249
worst slack min 0.1577
Startpoint: caught_sync[0]$_DFF_PN0_
            (rising edge-triggered flip-flop clocked by clk)
Endpoint: caught_sync[1]$_DFF_PN0_
          (rising edge-triggered flip-flop clocked by clk)
Path Group: clk
Path Type: min
             0.2710   data required time
            -0.4287   data arrival time
-------------------------------------------------------------
             0.1577   slack (MET)

max slew violation count 0
max capacitance violation count 0
max fanout violation count 0
[INFO ANT-0002] Found 0 net violations.
[INFO ANT-0001] Found 0 pin violations.
"""

DRC_TWO = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <top-cell>trim_ctrl</top-cell>
 <items>
  <item><category>'met1.2'</category><cell>trim_ctrl</cell><values><value>edge-pair: (0,0;1,0)|(0,1;1,1)</value></values></item>
  <item><category>'li.3'</category><cell>trim_ctrl</cell><values><value>edge-pair: (2,0;3,0)|(2,1;3,1)</value></values></item>
 </items>
</report-database>
"""


def corner(setup, hold, slew=0, capacitance=0, fanout=0, antenna=0):
    return {"setup": setup, "hold": hold, "max_slew": slew, "max_capacitance": capacitance,
            "max_fanout": fanout, "antenna": antenna}


def test_fast_report_gives_its_slacks_and_counts():
    print("reading the routed fast-corner report")
    figures = parse_corner(FAST)
    assert figures["setup"] == pytest.approx(79.0249, abs=1e-4)
    assert figures["hold"] == pytest.approx(0.1577, abs=1e-4)
    assert [figures[name] for name in ("max_slew", "max_capacitance", "max_fanout", "antenna")] == [0, 0, 0, 0]


def test_counts_are_read_as_printed():
    text = FAST.replace("max fanout violation count 0", "max fanout violation count 3")
    text = text.replace("Found 0 net violations.", "Found 2 net violations.")
    figures = parse_corner(text)
    assert figures["max_fanout"] == 3
    assert figures["antenna"] == 2


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_takes_least_slack_and_most_violations(order):
    print(f"picking the worst corner with {order[0]} first")
    corners = {"slow": corner(77.6288, 0.5908, slew=2), "fast": corner(79.0249, 0.1577, capacitance=1)}
    figures = worst({name: corners[name] for name in order})
    assert figures["setup"] == pytest.approx(77.6288)
    assert figures["hold"] == pytest.approx(0.1577)
    assert figures["max_slew"] == 2
    assert figures["max_capacitance"] == 1


def test_negative_slack_wins():
    figures = worst({"slow": corner(-0.02, 0.3), "fast": corner(5.0, -0.01)})
    assert figures["setup"] == pytest.approx(-0.02)
    assert figures["hold"] == pytest.approx(-0.01)


def test_no_corner_fails():
    with pytest.raises(FlowError):
        worst({})


@pytest.mark.parametrize("text", [
    "",
    FAST.replace("worst slack min 0.1577\n", ""),
    FAST.replace("worst slack max 79.0249", "worst slack max INF"),
    FAST.replace("worst slack min 0.1577", "worst slack min 0.15x7"),
    FAST.replace("max slew violation count 0", "max slew violation count -1"),
    FAST + "worst slack max 12.0\n",
    FAST.split("max slew violation count")[0],
])
def test_missing_or_garbled_report_fails(text):
    with pytest.raises(FlowError):
        parse_corner(text)


def test_missing_file_fails(tmp_path):
    with pytest.raises(FlowError):
        read(tmp_path / "timing_slow.rpt")


def test_route_metrics_give_the_router_count():
    assert route_errors('{"detailedroute__route__drc_errors": 3, "detailedroute__route__net": 224}') == 3
    assert route_errors('{"detailedroute__route__drc_errors": 0}') == 0


@pytest.mark.parametrize("text", ["", "{", '{"detailedroute__route__net": 224}',
                                  '{"detailedroute__route__drc_errors": "none"}', "[3]"])
def test_missing_or_garbled_route_metrics_fail(text):
    with pytest.raises(FlowError):
        route_errors(text)


def test_drc_database_items_are_counted():
    assert drc_items(DRC_TWO) == 2
    assert drc_items(DRC_TWO.replace(DRC_TWO[DRC_TWO.index("<items>"):DRC_TWO.index("</items>")], "<items>")) == 0


@pytest.mark.parametrize("text", ["", "<report-database>", "<report-database></report-database>",
                                  "<html><items></items></html>"])
def test_missing_or_garbled_drc_database_fails(text):
    with pytest.raises(FlowError):
        drc_items(text)


def test_configuration_names_both_libraries():
    text = ("export CORNERS = slow fast\n"
            "export SLOW_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib\n"
            "export FAST_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib\n")
    assert corner_libraries(text) == {"slow": "sky130_fd_sc_hd__ss_n40C_1v60.lib",
                                      "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib"}
    with pytest.raises(FlowError):
        corner_libraries(text.splitlines()[1])
    with pytest.raises(FlowError):
        corner_libraries(text + text.splitlines()[2] + "\n")
