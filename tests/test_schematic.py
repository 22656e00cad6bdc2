# =============================================================================
# test_schematic.py    bench choice and figure reading of the schematic runs
# =============================================================================
from pathlib import Path

from scripts import schematic


def test_benches_that_carry_a_row():
    corners, benches, unbuilt = schematic.plan(Path("signoff/steerswitch.toml"))
    assert corners == ["tt", "ss_hot", "ss_cold", "fs_cold", "ff_hot"]
    assert benches == ["sparams", "compression", "settling", "turnaround", "function", "powerup", "model",
                       "junction", "hbm", "cdm"]
    assert "interlock_wait" not in benches and "devtable" not in benches
    assert "logic_tb" not in benches and "logic_flow" not in benches
    assert unbuilt == []


def test_figures_of_a_run_folder(tmp_path):
    (tmp_path / "run.log").write_text("No. of Data Rows : 168\nmean_current_na = 0.41\n")
    (tmp_path / "post.log").write_text("tx_il_db = 0.371296\nbad = 1..2\nrx_il_db = 7e-06\n")
    figures, garbled = schematic.figures_of(tmp_path)
    assert figures == {"mean_current_na": 0.41, "tx_il_db": 0.371296, "rx_il_db": 7e-06}
    assert len(garbled) == 1 and garbled[0].endswith("bad = 1..2")
    assert schematic.figures_of(tmp_path / "absent") == ({}, [])
