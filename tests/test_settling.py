# =============================================================================
# test_settling.py    settle time from envelopes, worst-case picking
# =============================================================================
import numpy as np
import pytest

from steerswitch import MeasurementError, settling, tone
from steerswitch.spice_data import read_waveform

EDGE = 20e-9
TAU = 100e-9


def exponential(start_db, final_db, tau=TAU):
    time = np.arange(0, 1.2e-6 + 0.5e-9, 1e-9)
    after = np.clip(time - EDGE, 0, None)
    gain = np.where(time < EDGE, start_db, final_db + (start_db - final_db) * np.exp(-after / tau))
    return time, gain


@pytest.mark.parametrize("start_db", [-10.0, 3.0])
def test_rising_and_falling_settle(start_db):
    time, gain = exponential(start_db, 0.0)
    settle, final, drift = settling.settle_time(time, gain, EDGE, 1.0e-6, 1.2e-6)
    expected = TAU * np.log(abs(start_db) / 0.1)
    assert settle == pytest.approx(expected, abs=2e-9)
    assert final == pytest.approx(0.0, abs=1e-3)
    assert abs(drift) < 1e-3


def test_edge_time_is_subtracted():
    time, gain = exponential(-10.0, 0.0)
    late, _, _ = settling.settle_time(time, gain, EDGE, 1.0e-6, 1.2e-6)
    early, _, _ = settling.settle_time(time, gain, 0.0, 1.0e-6, 1.2e-6)
    assert early - late == pytest.approx(EDGE, abs=2e-9)


def test_envelope_of_a_tone():
    carrier = 2.44e9
    time = np.arange(0, 1.0e-6, 10e-12)
    amplitude = np.where(time < EDGE, 0.01, 1 - 0.5 * np.exp(-np.clip(time - EDGE, 0, None) / TAU))
    wave = amplitude * np.sin(2 * np.pi * carrier * time)
    centres, envelope = tone.envelope(time, wave, carrier, 0.0, time[-1])
    gain = 20 * np.log10(envelope)
    settle, _, _ = settling.settle_time(centres, gain, EDGE, 0.85e-6, centres[-1])
    expected = TAU * np.log(0.5 / (1 - 10 ** (-0.1 / 20)))
    assert settle == pytest.approx(expected, rel=0.01)


def test_drift_shows_an_unsettled_window():
    time, gain = exponential(-10.0, 0.0, tau=400e-9)
    _, _, drift = settling.settle_time(time, gain, EDGE, 1.0e-6, 1.2e-6)
    assert drift > 0.005


@pytest.mark.parametrize("values, sense, expected", [
    ({"pd_tx": 0.3, "tx_rx": 0.5}, "max", ("tx_rx", 0.5)),
    ({"tx_rx": 0.5, "pd_tx": 0.3}, "max", ("tx_rx", 0.5)),
    ({"pd_tx": 0.3, "tx_rx": 0.5}, "min", ("pd_tx", 0.3)),
    ({"tx_rx": 0.5, "pd_tx": 0.3}, "min", ("pd_tx", 0.3)),
])
def test_worst_in_both_orders(values, sense, expected):
    assert settling.worst(values, sense) == expected


def test_bad_inputs_fail(tmp_path):
    with pytest.raises(MeasurementError):
        settling.worst({}, "max")
    time, gain = exponential(-10.0, 0.0)
    with pytest.raises(MeasurementError):
        settling.settle_time(time, gain, EDGE, 1.3e-6, 1.4e-6)
    gain[500] = np.nan
    with pytest.raises(MeasurementError):
        settling.settle_time(time, gain, EDGE, 1.0e-6, 1.2e-6)
    with pytest.raises(MeasurementError, match="missing"):
        read_waveform(tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 0\n1e-9 oops\n")
    with pytest.raises(MeasurementError, match="not a number"):
        read_waveform(garbled)


def test_window_mean_cancels_alternating_ringing():
    time = np.arange(0, 1e-6 + 1e-12, 1e-9)
    ringing = 1e-9 + 20e-6 * (-1.0) ** np.arange(len(time))
    assert tone.window_mean(time, ringing, 0.2e-6, 0.8e-6) == pytest.approx(1e-9, abs=1e-10)
    assert tone.window_mean(time, np.full_like(time, 2.0), 0.1e-6, 0.3e-6) == pytest.approx(2.0)
    with pytest.raises(MeasurementError):
        tone.window_mean(time, ringing, 0.5e-6, 1.5e-6)


def test_final_change_of_a_settled_and_a_moving_tail():
    time, gain = exponential(-10.0, 0.0)
    change = settling.final_change(time, gain, 1.15e-6, 1.2e-6, 0.001)

    def mean(start, stop):
        return -10 * TAU / (stop - start) * (np.exp(-(start - EDGE) / TAU) - np.exp(-(stop - EDGE) / TAU))

    assert change == pytest.approx(mean(1.15e-6, 1.2e-6) - mean(1.1e-6, 1.15e-6), rel=0.05)
    assert 0 < change < 1e-3
    time, gain = exponential(-10.0, 0.0, tau=400e-9)
    with pytest.raises(MeasurementError, match="settled"):
        settling.final_change(time, gain, 1.15e-6, 1.2e-6, 0.001)
    with pytest.raises(MeasurementError):
        settling.final_change(time, gain, 0.02e-6, 0.1e-6, 0.001)
