# =============================================================================
# test_datasheet.py    readers of the datasheet script on small runs
# =============================================================================
import hashlib
import shutil
from pathlib import Path

import numpy as np
import pytest
import skrf

from scripts import datasheet
from scripts.datasheet import RunError

CASE = Path(__file__).resolve().parent / "cases" / "datasheet"
CORNERS = ["tt", "ss_hot"]


@pytest.fixture
def run(tmp_path):
    shutil.copytree(CASE / "run", tmp_path / "run")
    return tmp_path / "run"


def rows():
    return datasheet.read_config(CASE / "config.toml", root=CASE)[1]


def entries(run, partial=False):
    table, gaps = datasheet.row_entries(run, CORNERS, rows(), datasheet.read_values(run),
                                        datasheet.read_report(run), partial)
    return {entry["name"]: entry for entry in table}, gaps


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


# -----------------------------------------------------------------------------
# Configuration, report and values
# -----------------------------------------------------------------------------
def test_config_reads_included_corners_and_rows():
    corners, found = datasheet.read_config(CASE / "config.toml", root=CASE)
    assert corners == CORNERS
    assert list(found) == ["tx_insertion_loss", "rx_isolation_stretch", "static_current", "model_agreement",
                           "tx_p1db"]
    with pytest.raises(RunError, match="missing"):
        datasheet.read_config(CASE / "absent.toml", root=CASE)


def test_rows_give_min_typ_max_and_source(run):
    found, gaps = entries(run)
    assert not gaps
    loss = found["tx_insertion_loss"]
    assert (loss["min"], loss["typ"], loss["max"]) == (0.6, 0.6, 0.7)
    assert loss["where"] == "2 corners" and loss["source"] == "extracted" and loss["limit"] == "≤ 1.8"
    isolation = found["rx_isolation_stretch"]
    assert (isolation["min"], isolation["typ"], isolation["max"]) == (31.0, 32.5, 32.5)
    assert isolation["limit"] == "≥ 30 (stretch)"
    current = found["static_current"]
    assert (current["min"], current["typ"], current["max"]) == (0.0036, 0.0036, 0.0036)
    assert current["where"] == "tt" and current["source"] == "schematic"
    assert found["model_agreement"]["note"] == "not measured: there is no [[bench]] named model yet"


def test_lower_bound_of_the_sweep_is_marked(run):
    found, _ = entries(run)
    assert found["tx_p1db"]["where"] == "2 corners; a lower bound at tt"
    assert "prefix" not in found["tx_p1db"]
    edit(run / "spec" / "compression" / "ss_hot" / "post.log", "p1db_is_lower_bound = 0", "p1db_is_lower_bound = 1")
    found, _ = entries(run)
    assert found["tx_p1db"]["prefix"] == "≥ " and found["tx_p1db"]["where"] == "2 corners"
    (run / "spec" / "compression" / "tt" / "post.log").write_text("p1db_dbm = 24\n")
    with pytest.raises(RunError, match="p1db_is_lower_bound"):
        entries(run)


def test_missing_corner_fails_unless_partial(run):
    edit(run / "spec" / "values.csv", "tx_insertion_loss,ss_hot,0.7,dB,schematic\n", "")
    with pytest.raises(RunError, match="no value at ss_hot"):
        entries(run)
    found, gaps = entries(run, partial=True)
    assert gaps == ["row tx_insertion_loss at ss_hot"]
    assert found["tx_insertion_loss"]["where"] == "tt"


def test_row_without_value_fails_when_the_report_passed_it(run):
    edit(run / "spec" / "values.csv", "static_current,tt,0.0036,uA,schematic\n", "")
    with pytest.raises(RunError, match="static_current has no value"):
        entries(run)


def test_values_that_disagree_with_the_run_folder_fail(run):
    edit(run / "spec" / "sparams" / "ss_hot" / "post.log", "tx_il_db = 0.7", "tx_il_db = 0.65")
    with pytest.raises(RunError, match="printed 0.65"):
        entries(run)


def test_missing_run_folder_fails(run):
    shutil.rmtree(run / "spec" / "sparams" / "ss_hot")
    with pytest.raises(RunError, match="no run folder for sparams at ss_hot"):
        entries(run)


@pytest.mark.parametrize("old, new, message", [
    ("row,where,value,unit,netlist", "row,where,value,unit", "header"),
    ("tx_insertion_loss,tt,0.6,dB", "tx_insertion_loss,tt,zero,dB", "not a number"),
    ("tx_insertion_loss,tt,0.6,dB", "tx_insertion_loss,tt,nan,dB", "not finite"),
    ("tx_insertion_loss,tt,0.6,dB,schematic", "tx_insertion_loss,tt,0.6,dB", "fields"),
    ("tx_insertion_loss,ss_hot,", "tx_insertion_loss,tt,", "twice"),
])
def test_garbled_values_fail(run, old, new, message):
    edit(run / "spec" / "values.csv", old, new)
    with pytest.raises(RunError, match=message):
        datasheet.read_values(run)


def test_missing_or_garbled_report_fails(run):
    edit(run / "report.json", '"spec": {', '"timing": {')
    with pytest.raises(RunError, match="spec check"):
        datasheet.read_report(run)
    (run / "report.json").write_text("{ not json")
    with pytest.raises(RunError, match="JSON"):
        datasheet.read_report(run)
    (run / "report.json").unlink()
    with pytest.raises(RunError, match="missing"):
        datasheet.read_report(run)
    (run / "spec" / "values.csv").unlink()
    with pytest.raises(RunError, match="missing"):
        datasheet.read_values(run)


def test_changed_inputs_are_named(tmp_path):
    (tmp_path / "deck.sp").write_text("* deck\n")
    digest = hashlib.sha256(b"* deck\n").hexdigest()
    report = {"inputs": {"deck.sp": digest}}
    assert datasheet.changed_inputs(report, root=tmp_path) == []
    (tmp_path / "deck.sp").write_text("* deck, changed\n")
    assert datasheet.changed_inputs(report, root=tmp_path) == ["deck.sp"]


# -----------------------------------------------------------------------------
# Run folders
# -----------------------------------------------------------------------------
FIGURE = [("sparams", "tx_mode_ant_return_loss_band_worst_db", "TX-mode return loss at ANT", "dB")]


def test_figures_over_the_corners(run):
    table, gaps = datasheet.figure_entries(run, CORNERS, figures=FIGURE)
    assert not gaps
    assert (table[0]["min"], table[0]["typ"], table[0]["max"]) == (11.25, 12.5, 12.5)
    shutil.rmtree(run / "spec" / "sparams" / "ss_hot")
    with pytest.raises(RunError, match="no run folder"):
        datasheet.figure_entries(run, CORNERS, figures=FIGURE)
    table, gaps = datasheet.figure_entries(run, CORNERS, partial=True, figures=FIGURE)
    assert gaps == ["sparams.tx_mode_ant_return_loss_band_worst_db at ss_hot"]
    assert table[0]["where"] == "tt"


def test_figure_missing_or_garbled_in_the_log_fails(run):
    edit(run / "spec" / "sparams" / "tt" / "post.log", "tx_mode_ant_return_loss_band_worst_db = 12.5\n", "")
    with pytest.raises(RunError, match="no value printed"):
        datasheet.figure_entries(run, CORNERS, figures=FIGURE)
    (run / "spec" / "sparams" / "tt" / "post.log").write_text("tx_mode_ant_return_loss_band_worst_db = 1..2\n")
    with pytest.raises(RunError, match="not a number"):
        datasheet.figure_entries(run, CORNERS, figures=FIGURE)


def test_netlist_of_the_core(run):
    assert datasheet.netlist_of(run / "spec" / "sparams" / "tt") == "extracted"
    assert datasheet.netlist_of(run / "spec" / "powerup" / "tt") == "schematic"
    (run / "spec" / "powerup" / "tt" / "cells.spice").write_text("* no core\n")
    with pytest.raises(RunError, match="no sw_core"):
        datasheet.netlist_of(run / "spec" / "powerup" / "tt")
    (run / "spec" / "powerup" / "tt" / "cells.spice").unlink()
    with pytest.raises(RunError, match="missing"):
        datasheet.netlist_of(run / "spec" / "powerup" / "tt")


def test_harmonic_on_its_floor_is_refused(tmp_path):
    folder = tmp_path / "spec" / "compression" / "tt"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text("h2_18dbm_dbc = -67\nh3_18dbm_dbc = -72\nharmonic_floor_18dbm_dbc = -130\n")
    datasheet.check_harmonics(tmp_path, CORNERS)
    (folder / "post.log").write_text("h2_18dbm_dbc = -67\nh3_18dbm_dbc = -72\nharmonic_floor_18dbm_dbc = -80\n")
    with pytest.raises(RunError, match="h3_18dbm_dbc .* reads the floor"):
        datasheet.check_harmonics(tmp_path, CORNERS)


# -----------------------------------------------------------------------------
# Worst corner of the S-parameter picture
# -----------------------------------------------------------------------------
FREQUENCY = np.linspace(2.400e9, 2.4835e9, 20)


def mode_network(through, leak):
    s = np.zeros((len(FREQUENCY), 3, 3), complex)
    s[:, 0, 1] = s[:, 1, 0] = through
    s[:, 2, 1] = s[:, 1, 2] = leak
    return skrf.Network(frequency=skrf.Frequency.from_f(FREQUENCY, unit="Hz"), s=s, z0=50)


@pytest.mark.parametrize("tt_through, hot_through, worst", [(0.9, 0.8, "ss_hot"), (0.8, 0.9, "tt")])
def test_worst_corner_in_either_order(tt_through, hot_through, worst):
    found = {"tt": {"tx": mode_network(tt_through, 0.02)}, "ss_hot": {"tx": mode_network(hot_through, 0.01)}}
    corner, value = datasheet.worst_corner(found, "tx", "ANT", "TX", max)
    assert corner == worst
    assert value == pytest.approx(-20 * np.log10(0.8), abs=1e-9)
    corner, value = datasheet.worst_corner(found, "tx", "RX", "TX", min)
    assert corner == "tt" and value == pytest.approx(33.979, abs=0.001)


# -----------------------------------------------------------------------------
# Model record
# -----------------------------------------------------------------------------
def test_model_record_is_read_and_sorted(tmp_path):
    path = tmp_path / "model.csv"
    path.write_text("corner,input_dbm,gain_db\ntt,26,-0.9\ntt,12,-0.6\nss_hot,12,-0.7\nss_hot,30,-1.8\n")
    record = datasheet.read_model_record(path, CORNERS)
    assert list(record["tt"][0]) == [12.0, 26.0]
    assert list(record["tt"][1]) == [-0.6, -0.9]
    assert list(record["ss_hot"][1]) == [-0.7, -1.8]


@pytest.mark.parametrize("text, message", [
    ("corner,input,gain_db\ntt,12,-0.6\ntt,14,-0.6\n", "header"),
    ("corner,input_dbm,gain_db\ntt,12,-0.6\ntt,14,low\n", "not a number"),
    ("corner,input_dbm,gain_db\nnokit_corner,12,-0.6\nnokit_corner,14,-0.6\n", "unknown corner"),
    ("corner,input_dbm,gain_db\ntt,12,-0.6\n", "two or more"),
    ("corner,input_dbm,gain_db\ntt,12,-0.6\ntt,14\n", "fields"),
    ("corner,input_dbm,gain_db\n", "no points"),
])
def test_garbled_model_record_fails(tmp_path, text, message):
    path = tmp_path / "model.csv"
    path.write_text(text)
    with pytest.raises(RunError, match=message):
        datasheet.read_model_record(path, CORNERS)


def test_missing_model_record_fails(tmp_path):
    with pytest.raises(RunError, match="missing"):
        datasheet.read_model_record(tmp_path / "absent.csv", CORNERS)


def test_model_curve_splits_at_the_top_of_the_fit():
    powers = np.array([12.0, 20.0, 28.0, 32.0])
    gains = np.array([-0.6, -0.6, -1.4, -3.0])
    fitted, extrapolated = datasheet.split_at(powers, gains, 24.0)
    assert list(fitted[0]) == [12.0, 20.0, 24.0] and fitted[1][-1] == pytest.approx(-1.0)
    assert list(extrapolated[0]) == [24.0, 28.0, 32.0] and extrapolated[1][0] == pytest.approx(-1.0)
    fitted, extrapolated = datasheet.split_at(powers, gains, 32.0)
    assert extrapolated is None and list(fitted[0]) == list(powers)
    fitted, extrapolated = datasheet.split_at(powers, gains, 10.0)
    assert fitted is None and list(extrapolated[0]) == list(powers)
