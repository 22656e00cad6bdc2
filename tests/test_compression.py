# =============================================================================
# test_compression.py    P1dB from a tanh compressor
# =============================================================================
import numpy as np
import pytest
from scipy.optimize import brentq

from steerswitch import MeasurementError, compression, post, tone

CARRIER = 2.44e9
SWEEP = np.arange(12, 25, 2)


def tanh_output_dbm(input_dbm, saturation_v):
    """Sampled tanh limiter into 50 ohm, read back with the FFT at the carrier."""
    time = np.arange(0, 20 / CARRIER, 1 / (CARRIER * 200))
    peak = tone.source_peak_v(input_dbm) / 2
    output = saturation_v * np.tanh(peak * np.sin(2 * np.pi * CARRIER * time) / saturation_v)
    return float(tone.load_dbm(tone.amplitude(time, output, CARRIER, 0.0, 20)))


def fundamental_ratio(x):
    """Fundamental of tanh(x sin) over x, by quadrature."""
    phase = np.linspace(0, 2 * np.pi, 4001)[:-1]
    return 2 * np.mean(np.tanh(x * np.sin(phase)) * np.sin(phase)) / x


def exact_p1db(saturation_v):
    """Input power where the gain is 1 dB below its value at the lowest sweep power."""
    def drop(power):
        reference = fundamental_ratio(tone.source_peak_v(SWEEP[0]) / 2 / saturation_v)
        here = fundamental_ratio(tone.source_peak_v(power) / 2 / saturation_v)
        return 20 * np.log10(reference / here) - 1.0
    return brentq(drop, SWEEP[0], 40)


def test_p1db_inside_the_sweep():
    saturation = 1.3
    output = [tanh_output_dbm(power, saturation) for power in SWEEP]
    point, is_bound, drop = compression.p1db(SWEEP, output)
    assert not is_bound
    assert 12 < exact_p1db(saturation) < 24
    assert point == pytest.approx(exact_p1db(saturation), abs=0.2)
    assert drop > 1.0


def test_p1db_above_the_sweep_is_a_lower_bound():
    saturation = 10.0
    output = [tanh_output_dbm(power, saturation) for power in SWEEP]
    point, is_bound, drop = compression.p1db(SWEEP, output)
    assert exact_p1db(saturation) > 24
    assert is_bound
    assert point == 24
    assert 0 < drop < 1.0


def test_linear_gain_has_no_compression():
    point, is_bound, drop = compression.p1db(SWEEP, SWEEP - 0.7)
    assert is_bound and point == 24 and drop == pytest.approx(0.0)


def test_fft_reads_power_not_voltage():
    time = np.arange(0, 10 / CARRIER, 1 / (CARRIER * 100))
    peak = 1.0
    wave = peak * np.sin(2 * np.pi * CARRIER * time)
    assert tone.load_dbm(tone.amplitude(time, wave, CARRIER, 0.0, 10)) == pytest.approx(10.0, abs=0.01)
    assert tone.available_dbm(2.0) == pytest.approx(10.0, abs=0.01)


@pytest.mark.parametrize("inputs, outputs", [
    ([12, 14], [10, 12]),
    ([12, 14, 14], [10, 12, 12]),
    ([12, 16, 14], [10, 14, 12]),
    ([12, 14, 16], [10, float("nan"), 14]),
])
def test_bad_sweeps_fail(inputs, outputs):
    with pytest.raises(MeasurementError):
        compression.p1db(inputs, outputs)


def bench_time(stop, seed=5):
    """Steps of 7 to 10 ps, as the compression bench saves them."""
    steps = np.random.default_rng(seed).uniform(7e-12, 10e-12, int(stop / 7e-12) + 2)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def distorted(time, h2_dbc, h3_dbc, spur_dbc=-300.0):
    phase = 2 * np.pi * CARRIER * time
    return 0.8 * (np.sin(phase) + 10 ** (h2_dbc / 20) * np.cos(2 * phase + 0.3)
                  + 10 ** (h3_dbc / 20) * np.sin(3 * phase + 1.1) + 10 ** (spur_dbc / 20) * np.sin(2.5 * phase))


@pytest.mark.parametrize("h2, h3", [(-40.0, -60.0), (-70.0, -55.0)])
def test_harmonics_known_answer(h2, h3):
    time = bench_time(20e-9)
    start = time[-1] - 20 / CARRIER
    vectors = {"v(ant)": (time, distorted(time, h2, h3, spur_dbc=-95.0)),
               "v(pa)": (time, 2.0 * np.sin(2 * np.pi * CARRIER * time))}
    figures = post._harmonics(vectors, 18, start)
    assert figures["h2_18dbm_dbc"] == pytest.approx(h2, abs=0.1)
    assert figures["h3_18dbm_dbc"] == pytest.approx(h3, abs=0.1)
    assert figures["harmonic_floor_18dbm_dbc"] == pytest.approx(-95.0, abs=0.5)


def test_floor_of_a_clean_tone_is_far_below_the_harmonics():
    time = bench_time(20e-9)
    start = time[-1] - 20 / CARRIER
    clean = 2.0 * np.sin(2 * np.pi * CARRIER * time)
    assert max(tone.harmonics_dbc(time, clean, CARRIER, start, 20, (2, 3)).values()) < -120
    assert tone.between_harmonics_dbc(time, clean, CARRIER, start, 20, 4) < -120


def test_harmonics_of_missing_or_garbled_data_fail():
    time = bench_time(20e-9)
    start = time[-1] - 20 / CARRIER
    with pytest.raises(MeasurementError, match="fundamental"):
        tone.harmonics_dbc(time, np.zeros_like(time), CARRIER, start, 20, (2, 3))
    with pytest.raises(MeasurementError, match="outside"):
        tone.harmonics_dbc(time, distorted(time, -40, -60), CARRIER, start, 20, (1, 2))
    with pytest.raises(MeasurementError, match="outside the data"):
        tone.harmonics_dbc(time, distorted(time, -40, -60), CARRIER, start + 1e-9, 20, (2, 3))
    with pytest.raises(MeasurementError, match="fundamental"):
        tone.between_harmonics_dbc(time, np.zeros_like(time), CARRIER, start, 20, 4)


def test_through_gain_of_a_matched_6_db_pad():
    time = bench_time(20e-9)
    start = time[-1] - 20 / CARRIER
    phase = 2 * np.pi * CARRIER * time
    vectors = {"v(pa)": (time, 2.0 * np.sin(phase)), "v(ant)": (time, 0.5 * np.sin(phase - 0.7))}
    assert post.through_gain_db(vectors, start) == pytest.approx(-6.0206, abs=0.005)
    swapped = {"v(pa)": vectors["v(ant)"], "v(ant)": vectors["v(pa)"]}
    assert post.through_gain_db(swapped, start) == pytest.approx(18.0618, abs=0.005)


def test_port_dc_of_a_swing_with_offsets():
    time = bench_time(20e-9)
    stop = time[-1]
    start = stop - 20 / CARRIER
    phase = 2 * np.pi * CARRIER * time
    vectors = {"v(ant)": (time, 2.3 * np.sin(phase) + 1.2e-3), "v(tx)": (time, 2.5 * np.sin(phase) - 0.8e-3)}
    figures = post._port_dc(vectors, 18, start, stop)
    assert figures["ant_dc_18dbm_mv"] == pytest.approx(1.2, abs=0.05)
    assert figures["tx_dc_18dbm_mv"] == pytest.approx(-0.8, abs=0.05)
    with pytest.raises(MeasurementError):
        post._port_dc(vectors, 18, start - 1e-6, stop)


@pytest.mark.parametrize("second, third", [(0.02, -0.004), (0.002, 0.03)])
def test_harmonics_of_a_known_polynomial(second, third):
    # y = x + a2 x^2 + a3 x^3 of x = A sin: H2 = a2 A^2 / 2, H3 = a3 A^3 / 4 and
    # the fundamental A + 3 a3 A^3 / 4, each in peak volts
    time = bench_time(20e-9)
    start = time[-1] - 20 / CARRIER
    peak = 2.5
    x = peak * np.sin(2 * np.pi * CARRIER * time)
    vectors = {"v(ant)": (time, x + second * x ** 2 + third * x ** 3), "v(pa)": (time, 2 * x)}
    fundamental = peak + 0.75 * third * peak ** 3
    h2 = 20 * np.log10(abs(second) * peak ** 2 / 2 / abs(fundamental))
    h3 = 20 * np.log10(abs(third) * peak ** 3 / 4 / abs(fundamental))
    figures = post._harmonics(vectors, 18, start)
    assert figures["h2_18dbm_dbc"] == pytest.approx(h2, abs=0.1)
    assert figures["h3_18dbm_dbc"] == pytest.approx(h3, abs=0.1)
    assert figures["harmonic_worst_18dbm_dbc"] == pytest.approx(max(h2, h3), abs=0.1)
