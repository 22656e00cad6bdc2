# =============================================================================
# test_tone.py    tone amplitude at the coarsest bench step
# =============================================================================
import numpy as np
import pytest

from steerswitch import MeasurementError, tone

CARRIER = 2.44e9


def jittered_time(step, stop, seed=3):
    """Simulator-like points: steps between 0.8 and 1.0 of `step`."""
    steps = step * np.random.default_rng(seed).uniform(0.8, 1.0, int(stop / (0.8 * step)) + 2)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


@pytest.mark.parametrize("step", [25e-12, 50e-12])
def test_amplitude_and_envelope_at_coarse_steps(step):
    time = jittered_time(step, 60e-9)
    wave = 0.8 * np.sin(2 * np.pi * CARRIER * time + 0.4) + 0.05 * np.sin(6 * np.pi * CARRIER * time)
    level_db = 20 * np.log10(tone.amplitude(time, wave, CARRIER, 20e-9, 40) / 0.8)
    assert abs(level_db) < 0.01
    _, envelope = tone.envelope(time, wave, CARRIER, 10e-9, 50e-9)
    assert np.max(np.abs(20 * np.log10(envelope / 0.8))) < 0.01


def test_step_under_eight_points_a_period_fails():
    time = np.arange(0, 60e-9, 1 / (6 * CARRIER))
    wave = np.sin(2 * np.pi * CARRIER * time)
    with pytest.raises(MeasurementError, match="too coarse"):
        tone.amplitude(time, wave, CARRIER, 20e-9, 40)
    with pytest.raises(MeasurementError, match="too coarse"):
        tone.envelope(time, wave, CARRIER, 10e-9, 50e-9)
