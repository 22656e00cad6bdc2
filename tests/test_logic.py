# =============================================================================
# test_logic.py    decode testbench summary and gate-level netlist
# =============================================================================
from pathlib import Path

import pytest

from steerswitch import MeasurementError, decode_verilog, logic

CASES = Path(__file__).resolve().parent / "cases"

ORDERS = {
    "sky130_fd_sc_hd__buf_2": ["A", "VGND", "VNB", "VPB", "VPWR", "X"],
    "sky130_fd_sc_hd__inv_2": ["A", "VGND", "VNB", "VPB", "VPWR", "Y"],
}
OUTPUTS = {"sky130_fd_sc_hd__buf_2": {"X"}, "sky130_fd_sc_hd__inv_2": {"Y"}}


# -----------------------------------------------------------------------------
# Summary
# -----------------------------------------------------------------------------
def test_summary_of_a_passing_run():
    text = (CASES / "decode_tb_pass.log").read_text()
    assert logic.summary(text) == {"checks": 160, "failures": 0, "unknown_outputs": 0}


def test_summary_of_a_failing_run():
    text = (CASES / "decode_tb_fail.log").read_text()
    assert logic.summary(text) == {"checks": 160, "failures": 2, "unknown_outputs": 1}


@pytest.mark.parametrize("name", logic.SUMMARY)
def test_summary_line_missing(name):
    text = (CASES / "decode_tb_pass.log").read_text()
    kept = "\n".join(line for line in text.splitlines() if not line.startswith(name + " "))
    with pytest.raises(MeasurementError):
        logic.summary(kept)


@pytest.mark.parametrize("garble", ["failures = x", "failures = -1", "failures = 1.5", "checks = 0"])
def test_summary_garbled(garble):
    text = (CASES / "decode_tb_pass.log").read_text()
    name = garble.split()[0]
    lines = [garble if line.startswith(name + " ") else line for line in text.splitlines()]
    with pytest.raises(MeasurementError):
        logic.summary("\n".join(lines))


def test_summary_printed_twice():
    text = (CASES / "decode_tb_pass.log").read_text() + "failures = 0\n"
    with pytest.raises(MeasurementError):
        logic.summary(text)


def test_views_add_up():
    rtl = {"checks": 160, "failures": 3, "unknown_outputs": 0}
    gate = {"checks": 160, "failures": 40, "unknown_outputs": 7}
    assert logic.combine({"rtl": rtl, "gate": gate}) == {"failures": 43, "unknown_outputs": 7}
    assert logic.combine({"gate": gate, "rtl": rtl}) == {"failures": 43, "unknown_outputs": 7}


def test_views_with_different_checks_fail():
    with pytest.raises(MeasurementError):
        logic.combine({"rtl": {"checks": 160, "failures": 0, "unknown_outputs": 0},
                       "gate": {"checks": 80, "failures": 0, "unknown_outputs": 0}})


# -----------------------------------------------------------------------------
# Gate-level netlist from SPICE
# -----------------------------------------------------------------------------
def read_case():
    text = (CASES / "decode_mixed_case.spice").read_text()
    return decode_verilog.parse(text, ORDERS, OUTPUTS)


def test_spice_names_fold_and_continuations_join():
    ports, instances = read_case()
    assert ports == ["txen", "rxen", "tx", "tx_n", "vdd18", "vss"]
    assert instances[0]["pins"] == {"A": "txen", "VGND": "vss", "VNB": "vss", "VPB": "vdd18",
                                    "VPWR": "vdd18", "X": "tx"}
    assert [instance["name"] for instance in instances] == ["xa", "xb", "xc"]


def test_verilog_with_power_pins():
    text = decode_verilog.verilog(*read_case(), OUTPUTS, True, "case", "case.v")
    assert "module decode (txen, rxen, tx, tx_n, vdd18, vss);" in text
    assert "input  txen;" in text and "output tx_n;" in text and "input  vdd18;" in text
    assert "wire mid;" in text
    assert ".VPWR(vdd18)" in text and ".Y(tx_n)" in text


def test_verilog_without_power_pins():
    text = decode_verilog.verilog(*read_case(), OUTPUTS, False, "case", "case.v")
    assert "module decode (txen, rxen, tx, tx_n);" in text
    assert "vdd18" not in text and "VPWR" not in text


@pytest.mark.parametrize("bad, fragment", [
    ("xc mid VSS VSS VDD18 VDD18 tx_n sky130_fd_sc_hd__inv_2", "xc mid VSS VSS VDD18 VDD18 tx_n nokit__inv_2"),
    ("xc mid VSS VSS VDD18 VDD18 tx_n sky130_fd_sc_hd__inv_2", "xc mid VSS VDD18 VDD18 tx_n sky130_fd_sc_hd__inv_2"),
    ("xc mid VSS VSS VDD18 VDD18 tx_n sky130_fd_sc_hd__inv_2", "rc mid tx_n 1k"),
    (".ends decode", ""),
    (".SUBCKT decode", ".SUBCKT other"),
    ("xa TXEN", "xa VSS"),
])
def test_netlist_it_cannot_take(bad, fragment):
    text = (CASES / "decode_mixed_case.spice").read_text().replace(bad, fragment)
    with pytest.raises(MeasurementError):
        ports, instances = decode_verilog.parse(text, ORDERS, OUTPUTS)
        decode_verilog.verilog(ports, instances, OUTPUTS, True, "case", "case.v")


def test_committed_netlist_converts():
    text = decode_verilog.convert(decode_verilog.SPICE, True, "decode_gate.v")
    assert text.count("sky130_fd_sc_hd__") == 4
    assert "module decode (txen, rxen, tx, tx_n, rx, rx_n, vdd18, vss);" in text
