# =============================================================================
# test_model_balance.py    Cbal's series pair reduced for the model
# =============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

from steerswitch import MeasurementError

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import bench  # noqa: E402

GATE_HALF = 130e-15
DRAIN_HALF = 65e-15
TIE_OHM = 10e3


def stamp(y, nets, a, b, admittance):
    i, j = nets.index(a), nets.index(b)
    y[i, i] += admittance
    y[j, j] += admittance
    y[i, j] -= admittance
    y[j, i] -= admittance


def pair_matrix(tie_ohm=TIE_OHM):
    """Y of g2, d2, cb2, VSS for the two halves and the tie."""
    nets = list(bench.BALANCE_TERMINALS)
    y = np.zeros((4, 4), complex)
    stamp(y, nets, "g2", "cb2", 1j * bench.OMEGA * GATE_HALF)
    stamp(y, nets, "cb2", "d2", 1j * bench.OMEGA * DRAIN_HALF + 1 / tie_ohm)
    return y


# -----------------------------------------------------------------------------
# Series pair and its tie
# -----------------------------------------------------------------------------
def test_series_pair_without_tie_gives_the_series_capacitance():
    balance, conductance, _, _ = bench.fold_balance(pair_matrix(tie_ohm=1e18), [])
    assert balance == pytest.approx(GATE_HALF * DRAIN_HALF / (GATE_HALF + DRAIN_HALF), rel=1e-9, abs=0)
    assert conductance == pytest.approx(0.0, abs=1e-15)


def test_tie_matches_the_closed_form():
    gate = 1j * bench.OMEGA * GATE_HALF
    drain = 1j * bench.OMEGA * DRAIN_HALF + 1 / TIE_OHM
    closed = gate * drain / (gate + drain)
    balance, conductance, _, _ = bench.fold_balance(pair_matrix(), [])
    assert balance == pytest.approx(closed.imag / bench.OMEGA, rel=1e-9, abs=0)
    assert conductance == pytest.approx(closed.real, rel=1e-9, abs=0)


# -----------------------------------------------------------------------------
# Wiring of the middle node
# -----------------------------------------------------------------------------
def test_middle_node_wiring_moves_to_the_outer_nets():
    ground = 5e-15
    unrelated = ("ANT", "TX", 2e-15)
    balance, _, kept, _ = bench.fold_balance(pair_matrix(tie_ohm=1e18), [("cb2", "VSS", ground), unrelated])
    total = GATE_HALF + DRAIN_HALF + ground
    assert balance == pytest.approx(GATE_HALF * DRAIN_HALF / total, rel=1e-9, abs=0)
    folded = {frozenset((a, b)): c for a, b, c in kept}
    assert folded[frozenset(("g2", "VSS"))] == pytest.approx(GATE_HALF * ground / total, rel=1e-9, abs=0)
    assert folded[frozenset(("d2", "VSS"))] == pytest.approx(DRAIN_HALF * ground / total, rel=1e-9, abs=0)
    assert unrelated in kept


def test_couplings_in_series_through_cb2_are_dropped_under_the_floor():
    near, far = 0.4e-15, 0.02e-15
    _, _, kept, dropped = bench.fold_balance(pair_matrix(tie_ohm=1e18),
                                             [("ANT", "cb2", near), ("DNW2", "cb2", far)])
    total = GATE_HALF + DRAIN_HALF + near + far
    assert dropped == pytest.approx(near * far / total, rel=1e-6, abs=0)
    assert not any({a, b} == {"ANT", "DNW2"} for a, b, _ in kept)
    assert any({a, b} == {"ANT", "g2"} for a, b, _ in kept)


def test_one_mim_from_g2_to_d2_has_no_place(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt sw_core ANT TX RX VGTX VGRX VBRX VDD33 VSS PW1 DNW1 PW2 DNW2\n"
                     "xc1 ANT d2 sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5\n"
                     "xcb g2 d2 sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5\n"
                     ".ends\n")
    with pytest.raises(MeasurementError, match="no place in the model"):
        bench.core_groups(cells)
