# =============================================================================
# test_overlap.py    time both series switches conduct
# =============================================================================
import numpy as np
import pytest

from steerswitch import MeasurementError, overlap, post

VDD = 3.3
TIME = np.arange(0, 100.5e-9, 1e-9)
ZERO = np.zeros_like(TIME)


def ramp(start, stop, low, high):
    """Linear from `low` at `start` to `high` at `stop`, flat outside."""
    return np.interp(TIME, [start, stop], [low, high])


def test_known_overlap():
    falling = ramp(40e-9, 60e-9, VDD, 0.0)
    rising = ramp(40e-9, 60e-9, 0.0, VDD)
    share = overlap.CONDUCTS_V / VDD
    expected = 20e-9 * (1 - 2 * share)
    result = overlap.both_conduct_s(TIME, (falling, ZERO, ZERO), (rising, ZERO, ZERO))
    assert result == pytest.approx(expected, rel=1e-9)


def test_break_before_make_is_zero():
    falling = ramp(20e-9, 40e-9, VDD, 0.0)
    rising = ramp(60e-9, 80e-9, 0.0, VDD)
    assert overlap.both_conduct_s(TIME, (falling, ZERO, ZERO), (rising, ZERO, ZERO)) == 0.0


def test_swapped_edge_overlaps():
    rising = ramp(20e-9, 40e-9, 0.0, VDD)
    falling = ramp(60e-9, 80e-9, VDD, 0.0)
    result = overlap.both_conduct_s(TIME, (falling, ZERO, ZERO), (rising, ZERO, ZERO))
    share = overlap.CONDUCTS_V / VDD
    assert result == pytest.approx(40e-9 + 20e-9 * (1 - 2 * share), rel=1e-9)


def test_gate_counts_against_lower_terminal():
    gate = np.full_like(TIME, VDD)
    high = np.full_like(TIME, VDD)
    on = (gate, ZERO, ZERO)
    assert overlap.both_conduct_s(TIME, on, (gate, high, high)) == 0.0
    assert overlap.both_conduct_s(TIME, on, (gate, high, ZERO)) == pytest.approx(TIME[-1])


def test_first_crossing():
    rising = ramp(40e-9, 60e-9, 0.0, VDD)
    crossing = overlap.first_crossing(TIME, rising - overlap.CONDUCTS_V)
    assert crossing == pytest.approx(40e-9 + 20e-9 * overlap.CONDUCTS_V / VDD, rel=1e-9)
    with pytest.raises(MeasurementError):
        overlap.first_crossing(TIME, -np.ones_like(TIME))
    with pytest.raises(MeasurementError):
        overlap.first_crossing(TIME, np.ones_like(TIME))


@pytest.mark.parametrize("garble", ["nan", "short", "time"])
def test_garbled_input_fails(garble):
    gate = ramp(40e-9, 60e-9, VDD, 0.0)
    time = TIME.copy()
    if garble == "nan":
        gate[10] = np.nan
    elif garble == "short":
        gate = gate[:-1]
    else:
        time[5] = time[4]
    with pytest.raises(MeasurementError):
        overlap.both_conduct_s(time, (gate, ZERO, ZERO), (ZERO, ZERO, ZERO))


def test_turnaround_without_pulse_runs_fails(tmp_path):
    (tmp_path / "run.sp").write_text("* deck\n.param t_edge=20n\nwrdata turnaround_rx.txt v(rx)\n")
    time = np.arange(0, 400e-9, 10e-12)
    rx = 0.1 * np.sin(2 * np.pi * 2.44e9 * time)
    np.savetxt(tmp_path / "turnaround_rx.txt", np.column_stack([time, rx]))
    assert post.main(["turnaround", str(tmp_path)]) == 1


def test_garbled_pulse_run_fails(tmp_path):
    vectors = " ".join(name for triple in post.SERIES for name in triple)
    (tmp_path / "run.sp").write_text(
        f"* deck\n.param t_edge=20n\nwrdata pulse_tx_{{$width}}.txt {vectors}\n"
        f"wrdata pulse_rx_{{$width}}.txt {vectors}\n")
    for mode, widths in post.PULSE_WIDTHS_NS.items():
        for width in widths:
            (tmp_path / f"pulse_{mode}_{width}.txt").write_text("0 1 2\nnot numbers\n")
    with pytest.raises(MeasurementError):
        post.pulse_figures(tmp_path, (tmp_path / "run.sp").read_text())


def test_closest_gap():
    falling = ramp(20e-9, 40e-9, VDD, 0.0)
    rising = ramp(60e-9, 80e-9, 0.0, VDD)
    gap = overlap.closest_gap_s(TIME, (falling, ZERO, ZERO), (rising, ZERO, ZERO))
    share = overlap.CONDUCTS_V / VDD
    assert gap == pytest.approx(20e-9 + 20e-9 * 2 * share, abs=2.01e-9)
    late = ramp(30e-9, 50e-9, 0.0, VDD)
    assert overlap.closest_gap_s(TIME, (falling, ZERO, ZERO), (late, ZERO, ZERO)) == 0.0
    assert overlap.closest_gap_s(TIME, (falling, ZERO, ZERO), (ZERO, ZERO, ZERO)) is None
