# =============================================================================
# test_modelfit.py    model parameters from known networks
# =============================================================================
import math
import sys
from pathlib import Path

import numpy as np
import pytest

from steerswitch import MeasurementError, modelfit, netlist
from steerswitch.spice_data import read_raw

CASES = Path(__file__).parent / "cases" / "model"
OMEGA = 2 * math.pi * 2.44e9
TERMINALS = ("TX", "ANT", "g1", "PW1")

# Known branches of a four-terminal group: (conductance S, capacitance F)
KNOWN = {
    ("TX", "ANT"): (0.3, -0.19e-12),
    ("TX", "g1"): (10e-6, 0.64e-12),
    ("TX", "PW1"): (26e-6, 0.39e-12),
    ("ANT", "g1"): (12e-6, 0.70e-12),
    ("ANT", "PW1"): (40e-6, 0.52e-12),
    ("g1", "PW1"): (5e-6, 0.08e-12),
}


def close(value, expected, rel=1e-6):
    return math.isclose(value, expected, rel_tol=rel, abs_tol=0.0)


def y_matrix(branches, terminals):
    size = len(terminals)
    y = np.zeros((size, size), complex)
    for (a, b), (g, c) in branches.items():
        i, j = terminals.index(a), terminals.index(b)
        admittance = g + 1j * OMEGA * c
        y[i, i] += admittance
        y[j, j] += admittance
        y[i, j] -= admittance
        y[j, i] -= admittance
    return y


# -----------------------------------------------------------------------------
# Branches of a device group
# -----------------------------------------------------------------------------
def test_branches_return_the_known_elements():
    found = modelfit.branches(y_matrix(KNOWN, TERMINALS), TERMINALS, OMEGA)
    for pair, (g, c) in KNOWN.items():
        assert close(found[pair][0], g) and close(found[pair][1], c)


def test_branches_follow_the_terminal_order():
    # The drain and source junctions differ, so a swap of TX and ANT shows.
    swapped = ("ANT", "TX", "g1", "PW1")
    found = modelfit.branches(y_matrix(KNOWN, TERMINALS), swapped, OMEGA)
    assert close(found["TX", "PW1"][1], KNOWN["ANT", "PW1"][1])
    assert not close(found["TX", "PW1"][1], KNOWN["TX", "PW1"][1], rel=0.1)


def test_branches_refuse_a_group_that_leaks_to_ground():
    y = y_matrix(KNOWN, TERMINALS)
    y[1, 1] += 1e-3
    with pytest.raises(MeasurementError, match="no terminal"):
        modelfit.branches(y, TERMINALS, OMEGA)


def test_branches_refuse_a_garbled_matrix():
    y = y_matrix(KNOWN, TERMINALS)
    with pytest.raises(MeasurementError):
        modelfit.branches(y[:3, :3], TERMINALS, OMEGA)
    y[0, 2] = np.nan
    with pytest.raises(MeasurementError):
        modelfit.branches(y, TERMINALS, OMEGA)
    with pytest.raises(MeasurementError):
        modelfit.branches(np.zeros((4, 4)), TERMINALS, OMEGA)


def test_two_terminal_capacitor():
    g, c = modelfit.two_terminal(y_matrix({("a", "b"): (1e-6, 9.85e-12)}, ("a", "b")), OMEGA)
    assert close(c, 9.85e-12) and close(g, 1e-6)


# -----------------------------------------------------------------------------
# Channel, body effect and junctions
# -----------------------------------------------------------------------------
def channel_points(slope, theta, threshold, gates):
    return [(gate, slope * (gate - threshold) / (1 + theta * (gate - threshold))) for gate in gates]


def test_channel_returns_slope_mobility_and_threshold():
    points = channel_points(0.32, 0.43, 0.87, (3.3, 1.98, 1.32))
    slope, theta, threshold = modelfit.channel(points)
    assert slope == pytest.approx(0.32, rel=1e-6)
    assert theta == pytest.approx(0.43, rel=1e-6)
    assert threshold == pytest.approx(0.87, abs=1e-6)


def test_channel_sees_a_doubled_device():
    single = modelfit.channel(channel_points(0.16, 0.43, 0.87, (3.3, 1.98, 1.32)))
    double = modelfit.channel(channel_points(0.32, 0.43, 0.87, (3.3, 1.98, 1.32)))
    assert double[0] == pytest.approx(2 * single[0], rel=1e-6)
    assert double[2] == pytest.approx(single[2], abs=1e-6)


def test_channel_refuses_points_that_fall_with_the_gate():
    points = channel_points(0.32, 0.43, 0.87, (3.3, 1.98, 1.32))
    falling = [(gate, points[-1 - index][1]) for index, (gate, _) in enumerate(points)]
    with pytest.raises(MeasurementError):
        modelfit.channel(falling)
    with pytest.raises(MeasurementError):
        modelfit.channel(points[:2])


def test_body_coefficient():
    slope, theta, threshold, shift = 0.32, 0.43, 0.87, 0.31
    raised = 0.5
    x = 3.3 - raised - (threshold + shift * raised)
    conductance = slope * x / (1 + theta * x)
    assert modelfit.body_coefficient(slope, theta, threshold, 3.3, raised, conductance) == \
        pytest.approx(shift, rel=1e-9)
    with pytest.raises(MeasurementError):
        modelfit.body_coefficient(slope, theta, threshold, 3.3, 0.0, conductance)


def test_junction_returns_saturation_current_and_slope():
    saturation, slope = 5.9e-14, 0.0279
    points = [(v, saturation * math.exp(v / slope)) for v in (0.5, 0.6)]
    found = modelfit.junction(*points[0], *points[1])
    assert close(found[0], saturation) and close(found[1], slope)
    with pytest.raises(MeasurementError):
        modelfit.junction(*points[1], *points[0])
    with pytest.raises(MeasurementError):
        modelfit.junction(0.5, 1e-6, 0.6, 1e-7)


def test_resistance_and_tank():
    assert modelfit.resistance(0.1, 5e-6) == pytest.approx(20e3)
    with pytest.raises(MeasurementError):
        modelfit.resistance(0.1, 0.0)
    z = 18.0 + 1j * OMEGA * 11.75e-9
    inductance, loss = modelfit.tank(y_matrix({("A", "B"): (0, 0)}, ("A", "B")) +
                                     np.array([[1, -1], [-1, 1]]) / z, OMEGA)
    assert close(inductance, 11.75e-9)
    assert loss == pytest.approx(18.0, rel=1e-9)
    with pytest.raises(MeasurementError):
        modelfit.tank(y_matrix({("A", "B"): (0, 1e-12)}, ("A", "B")), OMEGA)


def test_replica_time_constant():
    tau, threshold = 80e-9, 0.26
    assert close(modelfit.replica_time_constant(tau * math.log(1 / threshold), threshold, False), tau)
    assert close(modelfit.replica_time_constant(tau * math.log(1 / (1 - threshold)), threshold, True),
                 tau)
    with pytest.raises(MeasurementError):
        modelfit.replica_time_constant(1e-7, 1.2, False)


# -----------------------------------------------------------------------------
# Wiring, model source and netlist readers
# -----------------------------------------------------------------------------
def test_wiring_sums_by_net_pair_in_either_order():
    devices, capacitors = netlist.read_subckt(CASES / "core.spice", "sw_core")
    known = {"cw_ant_tx", "cw_ant_gnd", "cw_d2_g2"}
    sums = modelfit.wiring(capacitors, {"ANT": "ant", "TX": "tx", "d2": "d2", "g2": "g2"},
                           {"VSS", "VDD33"}, known)
    assert sorted(sums) == ["cw_ant_gnd", "cw_ant_tx", "cw_d2_g2"]
    for name, value in {"cw_ant_tx": 6.6e-14, "cw_ant_gnd": 4.6e-14, "cw_d2_g2": 4.3e-15}.items():
        assert close(sums[name], value)


def test_wiring_refuses_a_capacitor_with_no_place():
    capacitors = [("ANT", "RX", 1e-15)]
    with pytest.raises(MeasurementError, match="no parameter"):
        modelfit.wiring(capacitors, {"ANT": "ant", "RX": "rx"}, set(), {"cw_ant_tx"})
    with pytest.raises(MeasurementError, match="no node"):
        modelfit.wiring([("ANT", "nowhere", 1e-15)], {"ANT": "ant"}, set(), {"cw_ant_tx"})


def test_netlist_reads_devices_with_continuations():
    devices, capacitors = netlist.read_subckt(CASES / "core.spice", "sw_core")
    assert [name for name, *_ in devices] == ["X0", "X1", "X2"]
    name, nets, model, parameters = devices[0]
    assert nets == ["TX", "g1", "ANT", "PW1"]
    assert model == "sky130_fd_pr__nfet_g5v0d10v5"
    assert parameters["l"] == "0.5"
    assert len(capacitors) == 5


def test_netlist_refuses_missing_and_garbled_input(tmp_path):
    with pytest.raises(MeasurementError):
        netlist.read_subckt(CASES / "core.spice", "nosuch")
    with pytest.raises(MeasurementError):
        netlist.read_subckt(tmp_path / "absent.spice", "sw_core")
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(".subckt sw_core A B\nQ1 A B C npn\n.ends\n")
    with pytest.raises(MeasurementError, match="unparsed"):
        netlist.read_subckt(garbled, "sw_core")
    unended = tmp_path / "unended.spice"
    unended.write_text(".subckt sw_core A B\nCw0 A B 1f\n")
    with pytest.raises(MeasurementError, match="no .ends"):
        netlist.read_subckt(unended, "sw_core")


def test_model_parameters(tmp_path):
    source = tmp_path / "m.va"
    source.write_text("module m(a);\n parameter real one = 1, two = 2;\n parameter real three = 3n;\n"
                      "endmodule\n")
    assert modelfit.model_parameters(source) == ["one", "two", "three"]
    with pytest.raises(MeasurementError):
        modelfit.model_parameters(tmp_path / "absent.va")


def test_raw_reader_real_and_complex():
    op = read_raw(CASES / "op_ascii_raw.txt")
    assert close(op["i(v_x)"][0], -2.5e-3)
    ac = read_raw(CASES / "ac_ascii_raw.txt")
    assert abs(ac["i(v_x)"][1] - (-1.1e-3 - 2.1e-3j)) < 1e-12
    assert ac["frequency"][0].real == pytest.approx(2.44e9)


def test_raw_reader_refuses_cut_and_garbled_files(tmp_path):
    text = (CASES / "ac_ascii_raw.txt").read_text()
    cut = tmp_path / "cut.raw"
    cut.write_text(text[:len(text) - 60])
    with pytest.raises(MeasurementError):
        read_raw(cut)
    garbled = tmp_path / "garbled.raw"
    garbled.write_text(text.replace("-1.100000000000000e-03", "one"))
    with pytest.raises(MeasurementError):
        read_raw(garbled)
    with pytest.raises(MeasurementError):
        read_raw(tmp_path / "absent.raw")


# -----------------------------------------------------------------------------
# Levels above the listed cells
# -----------------------------------------------------------------------------
def test_level_text_leaves_out_listed_cells(tmp_path):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
    import bench

    (tmp_path / "leaf.spice").write_text(".subckt leaf a b\nr1 a b 1k\n.ends leaf\n")
    (tmp_path / "middle.spice").write_text(".include leaf.spice\n.subckt middle a b\nx1 a b leaf\n.ends\n")
    (tmp_path / "top.spice").write_text(".include middle.spice\n.subckt top a\nx1 a 0 middle\n.ends\n")
    lines = bench.level_text(tmp_path / "top.spice", {"leaf"})
    assert ".subckt middle a b" in lines and ".subckt top a" in lines
    assert not any("leaf.spice" in line or line.startswith("r1") for line in lines)
    (tmp_path / "broken.spice").write_text(".include missing.spice\n")
    with pytest.raises(MeasurementError):
        bench.level_text(tmp_path / "broken.spice", {"leaf"})


# -----------------------------------------------------------------------------
# Bench runner
# -----------------------------------------------------------------------------
def test_runner_fails_on_a_redefined_subcircuit(tmp_path):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
    import bench

    header = tmp_path / "header.spice"
    cells = tmp_path / "cells.spice"
    header.write_text("* no models\n")
    cells.write_text(".subckt load a b\nr1 a b 1k\n.ends load\n")
    runner = bench.Runner(tmp_path, header, cells)
    body = ["x1 1 0 load", "v1 1 0 1"]
    runner.run("plain", "one definition", body, ["op"])
    with pytest.raises(MeasurementError, match="redefinition"):
        runner.run("twice", "two definitions", [".subckt load a b", "r1 a b 2k", ".ends load"] + body,
                   ["op"])


def test_bench_refuses_a_missing_environment(monkeypatch, capsys):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
    import bench

    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VDD18"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setattr(sys, "argv", ["bench.py"])
    assert bench.main() == 1
    assert "not set" in capsys.readouterr().err


def test_netlist_flattens_a_schematic_core():
    devices, capacitors = netlist.read_subckt(CASES / "core.spice", "schematic_core")
    assert [(name, nets) for name, nets, *_ in devices] == [
        ("xtx.X0", ["TX", "g1", "ANT", "PW1"]), ("xtwo.X0", ["ANT", "g1", "TX", "PW1"])]
    assert [(a, b) for a, b, _ in capacitors] == [("TX", "xtx.inner"), ("ANT", "xtwo.inner")]
