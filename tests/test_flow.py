# =============================================================================
# test_flow.py    routed decode reports and netlist comparison
# =============================================================================
import json
from pathlib import Path

import pytest

from steerswitch import MeasurementError, flow

CASES = Path(__file__).resolve().parent / "cases"
OUTPUTS = ["tx", "tx_n", "rx", "rx_n"]


def case(name):
    return (CASES / name).read_text()


# -----------------------------------------------------------------------------
# Timing reports
# -----------------------------------------------------------------------------
def test_setup_paths_of_a_known_report():
    found = dict(flow.paths(case("sta_setup_met.rpt"), "max"))
    assert found == {"rx": 0.5118, "rx_n": 0.7966, "tx": 0.8197, "tx_n": 1.0155}


def test_hold_paths_keep_their_sign():
    found = dict(flow.paths(case("sta_hold_violated.rpt"), "min"))
    assert found == {"rx_n": -0.0653, "tx_n": -0.0549, "tx": -0.0165, "rx": 0.0129}


def test_worst_slack_over_corners_in_both_orders():
    setup, hold = case("sta_setup_met.rpt"), case("sta_hold_violated.rpt").replace("Path Type: min", "Path Type: max")
    assert flow.worst_slack({"slow": setup, "fast": hold}, "max", OUTPUTS) == -0.0653
    assert flow.worst_slack({"fast": hold, "slow": setup}, "max", OUTPUTS) == -0.0653
    assert flow.worst_slack({"slow": setup}, "max", OUTPUTS) == 0.5118


def test_path_type_must_match():
    with pytest.raises(MeasurementError):
        flow.paths(case("sta_setup_met.rpt"), "min")


@pytest.mark.parametrize("garble", [
    lambda text: "No paths found.\n",
    lambda text: "",
    lambda text: text.replace("0.5118   slack (MET)", "0.5118   slack"),
    lambda text: text.replace("0.5118   slack (MET)", "-0.5118   slack (MET)"),
    lambda text: text.replace("0.5118   slack (MET)", "0.5118   slack (VIOLATED)"),
    lambda text: text.replace("0.5118   slack (MET)", "n/a   slack (MET)"),
    lambda text: text.replace("Path Type: max", "", 1),
])
def test_garbled_timing_report_fails(garble):
    with pytest.raises(MeasurementError):
        flow.paths(garble(case("sta_setup_met.rpt")), "max")


def test_corner_missing_an_endpoint_fails():
    text = case("sta_setup_met.rpt")
    cut = text[:text.index("Startpoint: txen (input port clocked by chain)\nEndpoint: tx_n")]
    with pytest.raises(MeasurementError):
        flow.worst_slack({"slow": text, "other": cut}, "max", OUTPUTS)
    with pytest.raises(MeasurementError):
        flow.worst_slack({}, "max", OUTPUTS)


# -----------------------------------------------------------------------------
# Routing violations
# -----------------------------------------------------------------------------
def test_violations_of_a_known_report():
    assert flow.drc_violations(case("route_drc_one.rpt"), case("route_metrics_one.json")) == 1


def test_clean_route():
    metrics = json.dumps({"detailedroute__route__drc_errors": 0})
    assert flow.drc_violations("", metrics) == 0


@pytest.mark.parametrize("report, metrics", [
    ("", json.dumps({"detailedroute__route__drc_errors": 1})),
    (case("route_drc_one.rpt") * 2, json.dumps({"detailedroute__route__drc_errors": 1})),
    ("", json.dumps({"globalroute__antenna_diodes_count": 0})),
    ("", "{not json"),
    ("", json.dumps({"detailedroute__route__drc_errors": "0"})),
])
def test_violation_counts_that_disagree_or_are_missing(report, metrics):
    with pytest.raises(MeasurementError):
        flow.drc_violations(report, metrics)


# -----------------------------------------------------------------------------
# Routed netlist
# -----------------------------------------------------------------------------
PORTS = ["txen", "rxen", "tx", "tx_n", "rx", "rx_n", "vdd18", "vss"]


def spice_instances():
    supplies = {"VGND": "vss", "VNB": "vss", "VPB": "vdd18", "VPWR": "vdd18"}
    return [
        {"name": "x0", "cell": "sky130_fd_sc_hd__and2b_2", "pins": {"A_N": "txen", "B": "rxen", "X": "rx", **supplies}},
        {"name": "x1", "cell": "sky130_fd_sc_hd__buf_2", "pins": {"A": "txen", "X": "tx", **supplies}},
        {"name": "x2", "cell": "sky130_fd_sc_hd__inv_2", "pins": {"A": "txen", "Y": "tx_n", **supplies}},
        {"name": "x3", "cell": "sky130_fd_sc_hd__nand2b_2", "pins": {"A_N": "txen", "B": "rxen", "Y": "rx_n", **supplies}},
    ]


def compare(text):
    return flow.differences(PORTS, spice_instances(), *flow.routed_netlist(text))


def test_routed_netlist_equal_to_spice():
    assert compare(case("routed_cells.txt")) == []


@pytest.mark.parametrize("change, expected", [
    (("sky130_fd_sc_hd__buf_2 A=txen", "sky130_fd_sc_hd__buf_4 A=txen"), "x1 is sky130_fd_sc_hd__buf_4"),
    (("A=txen:SIGNAL Y=tx_n", "A=net9:SIGNAL Y=tx_n"), "x2/A is on net9"),
    (("Y=tx_n:SIGNAL VGND=VSS:GROUND VNB=VSS:GROUND VPB=VDD:POWER VPWR=VDD:POWER",
      "Y=tx_n:SIGNAL VGND=VSS:GROUND VNB=VSS:GROUND VPB=VDD:POWER"), "x2/VPWR"),
    (("cell x3 ", "cell place7 sky130_fd_sc_hd__buf_4 A=rxen:SIGNAL X=net7:SIGNAL\ncell x3 "), "place7"),
    (("cell x3 ", "cell x3_old "), "x3 (sky130_fd_sc_hd__nand2b_2) is not in the routed block"),
    (("port tx_n OUTPUT SIGNAL\n", ""), "ports differ"),
])
def test_routed_netlist_changes_are_found(change, expected):
    found = compare(case("routed_cells.txt").replace(*change))
    assert any(expected in line for line in found), found


def test_physical_cells_are_left_out():
    text = case("routed_cells.txt") + "cell FILLER_0_0 sky130_fd_sc_hd__fill_8 VGND=VSS:GROUND VPWR=VDD:POWER\n"
    assert compare(text) == []


@pytest.mark.parametrize("garble", ["cell x9", "net txen", "cell x1 sky130_fd_sc_hd__buf_2 A=txen", ""])
def test_garbled_routed_netlist_fails(garble):
    text = case("routed_cells.txt").replace("port rx OUTPUT SIGNAL", garble) if garble else ""
    with pytest.raises(MeasurementError):
        flow.routed_netlist(text)
