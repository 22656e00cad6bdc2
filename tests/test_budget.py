# =============================================================================
# test_budget.py    Le's closed form, its card and the budget's checks
# =============================================================================
import math

import pytest

from model import budget

OMEGA = budget.OMEGA
Z0 = budget.Z0

# Series R-L of Q 13 and 6.7 nH, near the kit inductor at 2.44 GHz
L_SERIES = 6.7e-9
Q_SERIES = 13.0
R_SERIES = OMEGA * L_SERIES / Q_SERIES
Y_INDUCTOR = 1 / (R_SERIES + 1j * OMEGA * L_SERIES)

TOP = """* made-up top level
.subckt steerswitch ANT TX RX TXEN RXEN VDD33 VDD18 VSS
rw_ant ANT ant_core 0.3
xle   ANT le_rise le_ct VSS sky130_fd_pr__ind_made_up
rle_hot le_rise VSS r={1m + 2*3m*max(temper - 27, 0)}
.ends steerswitch
"""

CARD = """* made-up inductor card
.subckt  sky130_fd_pr__ind_made_up a b ct sub
R1 a n1 r='2'
    L1 n1 ct l=3e-9
L2 ct n2
+ l=2n
R2 n2 b r='1.5'
C1 a sub c='100e-15'
.ends sky130_fd_pr__ind_made_up
"""


def card_admittance(temperature):
    """The made-up card and rle_hot by hand."""
    r_hot = 1e-3 + 2 * 3e-3 * max(temperature - 27, 0)
    return 1j * OMEGA * 100e-15 + 1 / (2 + 1.5 + r_hot + 1j * OMEGA * 5e-9)


def matched_line(shunts):
    """One node between two 50 ohm ports, with {name: admittance} shunts to VSS."""
    net = budget.Network()
    for name, y in shunts.items():
        net.branch(name, "P", "VSS", y)
    return net


def shares(net, rows):
    result = budget.through(net, ["P", "P"], "P", "P")
    return result, budget.loss_shares(result, rows, "P")


# -----------------------------------------------------------------------------
# Nodal network, known answers
# -----------------------------------------------------------------------------
def test_shunt_resistor_on_a_matched_line():
    rp = 1336.0
    result, table = shares(matched_line({"R": 1 / rp}), {"R": ["R"]})
    gamma = (Z0 / rp) / (2 + Z0 / rp)
    assert result["loss"] == pytest.approx(20 * math.log10(1 + Z0 / (2 * rp)), abs=1e-9)
    assert table["mismatch at P"] == pytest.approx(-10 * math.log10(1 - gamma ** 2), abs=1e-9)
    assert table["R"] == pytest.approx(result["loss"] - table["mismatch at P"], abs=1e-9)
    assert table["R"] == pytest.approx(10 * math.log10(1 + Z0 / rp), abs=1e-9)


def test_port_admittance_of_a_shunt_capacitor():
    y_c = 1j * OMEGA * 1e-12
    net = matched_line({"C": y_c})
    assert budget.port_admittance(net, ["P", "P"], "P") == pytest.approx(1 / Z0 + y_c, rel=1e-9)


def test_mismatch_of_known_ports():
    assert budget.mismatch_db(1 + 0j) == pytest.approx(0, abs=1e-12)
    assert budget.mismatch_db(2 + 0j) == pytest.approx(-10 * math.log10(8 / 9), abs=1e-9)
    assert budget.mismatch_db(1 + 1j) == pytest.approx(-10 * math.log10(4 / 5), abs=1e-9)
    assert budget.mismatch_db(1 - 1j) == pytest.approx(budget.mismatch_db(1 + 1j), abs=1e-12)


# -----------------------------------------------------------------------------
# Closed form against the network
# -----------------------------------------------------------------------------
def test_closed_form_of_a_series_r_l():
    form = budget.shunt_closed_form(Y_INDUCTOR, 1 / Z0 + 0j)
    assert form["L"] == pytest.approx(L_SERIES, rel=1e-9)
    assert form["Q"] == pytest.approx(Q_SERIES, rel=1e-9)
    assert form["Rp"] == pytest.approx(Q_SERIES * OMEGA * L_SERIES, rel=1e-9)
    assert form["B"] == pytest.approx(1 / (OMEGA * L_SERIES), rel=1e-9)


# C takes out the R-L's own susceptance, so the line stays matched but for Rp.
Y_CANCEL = 1j * -Y_INDUCTOR.imag
G_NORMAL = Z0 * Y_INDUCTOR.real


def test_shunt_loss_where_a_capacitor_cancels_le():
    _, table = shares(matched_line({"Le": Y_INDUCTOR, "C": Y_CANCEL}), {"Le": ["Le"]})
    gamma = G_NORMAL / (2 + G_NORMAL)
    expected = 20 * math.log10(1 + G_NORMAL / 2) + 10 * math.log10(1 - gamma ** 2)
    assert table["Le"] == pytest.approx(expected, abs=1e-9)

    form = budget.shunt_closed_form(Y_INDUCTOR, 1 / Z0 + Y_CANCEL)
    assert form["shunt loss"] == pytest.approx(table["Le"], abs=0.002)


def test_mismatch_that_le_removes_from_a_capacitive_port():
    _, without_le = shares(matched_line({"C": Y_CANCEL}), {})
    _, with_le = shares(matched_line({"Le": Y_INDUCTOR, "C": Y_CANCEL}), {"Le": ["Le"]})
    removed = without_le["mismatch at P"] - with_le["mismatch at P"]
    b = Z0 * Y_CANCEL.imag
    expected = (10 * math.log10(1 + b ** 2 / 4)
                - 10 * math.log10((2 + G_NORMAL) ** 2 / (4 * (1 + G_NORMAL))))
    assert removed == pytest.approx(expected, abs=1e-9)

    form = budget.shunt_closed_form(Y_INDUCTOR, 1 / Z0 + Y_CANCEL)
    assert form["mismatch removed"] == pytest.approx(removed, abs=0.002)


def test_le_on_a_matched_port_adds_mismatch():
    _, with_le = shares(matched_line({"Le": Y_INDUCTOR}), {"Le": ["Le"]})
    form = budget.shunt_closed_form(Y_INDUCTOR, 1 / Z0 + 0j)
    assert form["mismatch removed"] < -0.2
    assert form["mismatch removed"] == pytest.approx(-with_le["mismatch at P"], abs=0.005)


def test_capacitor_is_not_taken_for_le():
    with pytest.raises(SystemExit, match="not a lossy inductor"):
        budget.shunt_closed_form(1j * OMEGA * 1e-12, 1 / Z0 + 0j)


# -----------------------------------------------------------------------------
# Card and top level
# -----------------------------------------------------------------------------
def write_card(tmp_path, text=CARD):
    path = tmp_path / "card.spice"
    path.write_text(text)
    return [path]


@pytest.mark.parametrize("temperature", [85.0, 27.0, -40.0])
def test_card_with_its_top_level_resistor(tmp_path, temperature):
    branches = budget.le_branches(TOP, write_card(tmp_path), temperature)
    nets, matrix = budget.reduce_branches(branches)
    assert nets == ["ANT_pad"]
    assert matrix[0, 0] == pytest.approx(card_admittance(temperature), rel=1e-9)


def test_expressions():
    hot = "{1m + 3.53*3.1m*max(temper - 27, 0)}"
    assert budget.spice_expression(hot, 85) == pytest.approx(1e-3 + 3.53 * 3.1e-3 * 58, rel=1e-12)
    assert budget.spice_expression(hot, -40) == pytest.approx(1e-3, rel=1e-12)
    assert budget.spice_expression("'1e-2'") == pytest.approx(0.01, rel=1e-12)
    assert budget.spice_expression("40f") == pytest.approx(40e-15, rel=1e-12)
    assert budget.spice_expression("2meg") == pytest.approx(2e6, rel=1e-12)
    assert budget.spice_expression("-2.5e-3/5") == pytest.approx(-5e-4, rel=1e-12)


@pytest.mark.parametrize("text", ["{1 + tempr}", "1..2", "10pF", "{__import__('os')}", "{2^3}",
                                  "{max(temper=1)}", "{1m + }"])
def test_garbled_expression_fails(text):
    with pytest.raises(SystemExit, match="unparsed expression"):
        budget.spice_expression(text, 27)


def test_temper_without_a_temperature_fails():
    with pytest.raises(SystemExit, match="unparsed expression"):
        budget.spice_expression("{temper}")


def test_missing_card_fails(tmp_path):
    with pytest.raises(SystemExit, match="no inductor card"):
        budget.le_branches(TOP, [tmp_path / "absent.spice"], 27)


def test_card_without_the_subcircuit_fails(tmp_path):
    cards = write_card(tmp_path, CARD.replace("ind_made_up", "ind_other"))
    with pytest.raises(SystemExit, match="define"):
        budget.le_branches(TOP, cards, 27)


@pytest.mark.parametrize("old, new", [
    ("r='1.5'", "r='1.5x'"),
    ("C1 a sub c='100e-15'", "K1 L1 L2 0.5"),
    ("R1 a n1 r='2'", "R1 a n1 r='0'"),
    (".ends sky130_fd_pr__ind_made_up", ""),
    ("sub\nR1", "\nR1"),
])
def test_garbled_card_fails(tmp_path, old, new):
    assert old in CARD
    with pytest.raises(SystemExit):
        budget.le_branches(TOP, write_card(tmp_path, CARD.replace(old, new)), 27)


def test_floating_inner_net_fails(tmp_path):
    cards = write_card(tmp_path, CARD.replace("R2 n2 b r='1.5'", "R2 n2 b r='1.5'\nR3 n8 n9 r=5"))
    with pytest.raises(SystemExit, match="no path"):
        budget.reduce_branches(budget.le_branches(TOP, cards, 27))


@pytest.mark.parametrize("old, new, message", [
    ("xle   ANT le_rise le_ct VSS sky130_fd_pr__ind_made_up\n", "", "0 kit inductors"),
    ("rle_hot le_rise VSS", "rle_hot le_rise vgtx_core", "lacks"),
    ("rle_hot le_rise VSS", "xhot le_rise VSS", "unparsed element"),
    ("le_ct VSS sky130", "VSS sky130", "has 3 nets"),
])
def test_wrong_top_level_fails(tmp_path, old, new, message):
    assert old in TOP
    with pytest.raises(SystemExit, match=message):
        budget.le_branches(TOP.replace(old, new), write_card(tmp_path), 27)


def test_kit_card_from_the_configuration():
    hot, room = (budget.le_at(t) for t in (85.0, 27.0))
    assert hot[0] == room[0] == ["ANT_pad"]
    room_form = budget.shunt_closed_form(room[1][0, 0], 1 / Z0 + 0j)
    hot_form = budget.shunt_closed_form(hot[1][0, 0], 1 / Z0 + 0j)
    assert room_form["L"] == pytest.approx(6.72e-9, rel=0.01)
    assert room_form["Q"] == pytest.approx(13.0, rel=0.01)
    assert hot_form["Q"] < room_form["Q"] - 0.5


def test_corner_temperatures(tmp_path):
    assert budget.corner_temperatures() == {"tt": 27.0, "ss_hot": 85.0, "ss_cold": -40.0,
                                            "fs_cold": -40.0, "ff_hot": 85.0}
    with pytest.raises(SystemExit, match="no configuration"):
        budget.corner_temperatures(tmp_path / "absent.toml")
    config = tmp_path / "one.toml"
    config.write_text('[[corner]]\nname = "tt"\ntemp = 27\n')
    with pytest.raises(SystemExit, match="no temperature for ss_hot"):
        budget.corner_temperatures(config)


# -----------------------------------------------------------------------------
# Checks of the budget
# -----------------------------------------------------------------------------
def rows(loss_difference, form_difference):
    agreement = {"TX loss, difference": 0.0, "RX loss, difference": loss_difference}
    le = {f"{mode}: {share}, difference": 0.0 for mode in ("TX", "RX")
          for share in ("Le share", "mismatch removed")}
    le["RX: Le share, difference"] = form_difference
    return agreement, le


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_difference_of_either_corner_fails(order):
    corners = ["tt", "ss_hot"]
    passing, failing = rows(0.05, -0.05), rows(-0.15, 0.0)
    tables = [passing, failing]
    agreement = {corners[i]: tables[j][0] for i, j in enumerate(order)}
    le = {corners[i]: tables[j][1] for i, j in enumerate(order)}
    failures = budget.failures(agreement, le, corners)
    assert len(failures) == 1 and "0.150 dB" in failures[0]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_closed_form_off_the_network_fails(order):
    corners = ["tt", "ss_hot"]
    tables = [rows(0.0, 0.02), rows(0.0, -0.12)]
    agreement = {corners[i]: tables[j][0] for i, j in enumerate(order)}
    le = {corners[i]: tables[j][1] for i, j in enumerate(order)}
    failures = budget.failures(agreement, le, corners)
    assert len(failures) == 1 and "closed form" in failures[0] and "0.120 dB" in failures[0]


def test_differences_within_the_limit_pass():
    agreement, le = rows(0.099, -0.099)
    assert budget.failures({"tt": agreement}, {"tt": le}, ["tt"]) == []
