# =============================================================================
# test_powerup.py    static current of each state from power-up runs
# =============================================================================
import numpy as np
import pytest

from steerswitch import MeasurementError, post

VECTORS = ("v(vdd33) v(vdd18) v(txen) v(rxen) v(xdut.vgtx) v(xdut.vgrx) v(xdut.vbrx) i(vdd33) i(vdd18)"
           " v(ant) v(tx) v(rx)")
DECK = (".param t_second=6u t_b=12u t_c=18u t_d=24u t_a2=30u t_drop=36u t_end=42u\n"
        f"wrdata powerup_{{$order}}_{{$run}}.txt {VECTORS}\n")
TIMES = {"t_second": 6e-6, "t_b": 12e-6, "t_c": 18e-6, "t_d": 24e-6, "t_a2": 30e-6, "t_drop": 36e-6,
         "t_end": 42e-6}

# Pin states A, B, C, D of the four runs, as in the deck
SEQUENCES = (((0, 0), (0, 1), (1, 0), (1, 1)), ((0, 1), (0, 0), (1, 1), (1, 0)),
             ((1, 0), (0, 0), (0, 1), (1, 1)), ((1, 1), (0, 1), (0, 0), (1, 0)))

# VDD33 current in uA for each pin state; VDD18 adds 0.25 uA while it is up.
# TX is drawn at two levels so that the larger has to be found in either order.
PIN_CURRENT_UA = {(0, 0): 1.0, (0, 1): 2.0, (1, 0): 3.0, (1, 1): 3.5}
VDD18_CURRENT_UA = 0.25
ABSENT_EARLY_UA = 4.3
ABSENT_LATE_UA = 4.0


def run_vectors(order, sequence):
    time = np.round(np.arange(0, 42e-6 + 1e-9, 20e-9), 12)
    start33 = 0.1e-6 if order else TIMES["t_second"]
    start18 = TIMES["t_second"] if order else 0.1e-6
    vdd33 = np.where(time >= start33 + 1e-6, 3.3, 0.0)
    vdd18 = np.where((time >= start18 + 1e-6) & (time < TIMES["t_drop"]), 1.8, 0.0)

    edges = [TIMES[name] for name in ("t_b", "t_c", "t_d", "t_a2")]
    state = np.searchsorted(edges, time, side="right") % 4
    pins = np.array(sequence)[state]
    present = vdd18 > 0.9
    txen, rxen = pins[:, 0] * vdd18, pins[:, 1] * vdd18

    current = np.array([PIN_CURRENT_UA[tuple(pair)] for pair in pins])
    current = np.where(present, current, np.where(time < TIMES["t_second"], ABSENT_EARLY_UA, ABSENT_LATE_UA))
    tx_mode = present & (pins[:, 0] == 1)
    rx_mode = present & (pins[:, 0] == 0) & (pins[:, 1] == 1)
    vgtx = np.where(tx_mode, vdd33, 0.0)
    vgrx = np.where(rx_mode, vdd33, 0.0)
    vbrx = np.where(rx_mode, 0.0, vdd33)
    zero = np.zeros_like(time)
    columns = [vdd33, vdd18, txen, rxen, vgtx, vgrx, vbrx, -current * 1e-6,
               np.where(present, -VDD18_CURRENT_UA * 1e-6, 0.0), zero, zero, zero]
    return np.column_stack([value for column in columns for value in (time, column)])


def write_runs(folder, sequences=SEQUENCES):
    (folder / "run.sp").write_text(DECK)
    for order in (1, 0):
        for run, sequence in enumerate(sequences):
            np.savetxt(folder / f"powerup_{order}_{run}.txt", run_vectors(order, sequence), fmt="%.9e")


def test_current_of_each_state(tmp_path):
    write_runs(tmp_path)
    figures = post.powerup_figures(tmp_path)
    assert figures["idd_pd_ua"] == pytest.approx(1.25, abs=1e-6)
    assert figures["idd_rx_ua"] == pytest.approx(2.25, abs=1e-6)
    assert figures["idd_tx_ua"] == pytest.approx(3.75, abs=1e-6)
    assert figures["idd_vdd18_absent_ua"] == pytest.approx(ABSENT_EARLY_UA, abs=1e-6)
    assert figures["idd_ua"] == pytest.approx(ABSENT_EARLY_UA, abs=1e-6)
    assert figures["idd_least_ua"] == pytest.approx(1.25, abs=1e-6)
    assert figures["level_margin_v"] == pytest.approx(0.33, abs=1e-6)


def test_state_that_is_never_held_fails(tmp_path):
    no_rx = tuple(tuple((tx, 0) for tx, _ in sequence) for sequence in SEQUENCES)
    write_runs(tmp_path, no_rx)
    with pytest.raises(MeasurementError, match="rx"):
        post.powerup_figures(tmp_path)


def test_missing_and_garbled_runs_fail(tmp_path):
    write_runs(tmp_path)
    (tmp_path / "powerup_0_3.txt").unlink()
    with pytest.raises(MeasurementError, match="8 power-up runs"):
        post.powerup_figures(tmp_path)
    np.savetxt(tmp_path / "powerup_0_3.txt", run_vectors(0, SEQUENCES[3])[:, :20], fmt="%.9e")
    with pytest.raises(MeasurementError, match="columns"):
        post.powerup_figures(tmp_path)
