# =============================================================================
# test_esd.py    discharge shapes, device stress and ESD bench files
# =============================================================================
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import solve_ivp
from scipy.optimize import brentq

from steerswitch import MeasurementError, esd, post, stress

ROOT = Path(__file__).resolve().parents[1]


# -----------------------------------------------------------------------------
# Pulses with known answers
# -----------------------------------------------------------------------------
def double_exponential(time, scale, rise_tau, decay_tau):
    return scale * (np.exp(-time / decay_tau) - np.exp(-time / rise_tau))


def double_exponential_answer(scale, rise_tau, decay_tau):
    """Peak, 10 to 90 % rise and decay to 36.8 % of the peak, by root finding."""
    top = np.log(decay_tau / rise_tau) * rise_tau * decay_tau / (decay_tau - rise_tau)
    peak = double_exponential(top, scale, rise_tau, decay_tau)

    def at(share, low, high):
        return brentq(lambda t: double_exponential(t, scale, rise_tau, decay_tau) - share * peak, low, high)

    rise = at(0.9, 0, top) - at(0.1, 0, top)
    decay = at(0.368, top, 100 * decay_tau) - top
    return peak, rise, decay


def js001_short(volts, henry=5e-6, stray=1e-12, stop=600e-9, step=0.1e-9):
    """The JS-001 network with series L and stray C into a short, integrated."""
    def slope(_, state):
        charge_v, stray_v, current = state
        flow = (volts - charge_v - stray_v) / 1500
        return [flow / 100e-12, (flow - current) / stray, stray_v / henry]
    time = np.arange(0, stop, step)
    run = solve_ivp(slope, (0, stop), [0, 0, 0], t_eval=time, method="LSODA", rtol=1e-9, atol=1e-12,
                    max_step=step)
    return time, run.y[2]


def rlc_integrated(volts, ohm, henry, farad, stop=2e-9, step=1e-12):
    def slope(_, state):
        charge_v, current = state
        return [current / farad, (volts - charge_v - ohm * current) / henry]
    time = np.arange(0, stop, step)
    run = solve_ivp(slope, (0, stop), [0, 0], t_eval=time, method="LSODA", rtol=1e-10, atol=1e-14,
                    max_step=step)
    return time, run.y[1]


@pytest.mark.parametrize("sign", [1, -1])
def test_double_exponential_shape(sign):
    time = np.linspace(0, 900e-9, 9001)
    peak, rise, decay = esd.pulse_shape(time, sign * double_exponential(time, 1.4, 2.5e-9, 150e-9))
    known = double_exponential_answer(1.4, 2.5e-9, 150e-9)
    assert peak == pytest.approx(sign * known[0], rel=1e-3)
    assert rise == pytest.approx(known[1], rel=0.01)
    assert decay == pytest.approx(known[2], rel=0.01)


def test_pulse_that_never_decays_fails():
    time = np.linspace(0, 100e-9, 1001)
    with pytest.raises(MeasurementError, match="decay"):
        esd.pulse_shape(time, double_exponential(time, 1.4, 2.5e-9, 150e-9))
    with pytest.raises(MeasurementError, match="zero"):
        esd.pulse_shape(time, np.zeros_like(time))


def test_js001_network_lands_in_the_window():
    time, current = js001_short(2000)
    figures = esd.hbm_check(time, current, 2000)
    assert 1.20 < figures["short_peak_a"] < 1.48
    assert 2 < figures["short_rise_ns"] < 10
    assert 130 < figures["short_decay_ns"] < 170
    assert esd.hbm_check(*js001_short(-2000), -2000)["short_peak_a"] < 0


@pytest.mark.parametrize("change", ["twice the current", "slow rise", "long decay", "wrong sign"])
def test_network_outside_the_window_fails(change):
    time, current = js001_short(2000)
    if change == "twice the current":
        current = 2 * current
    elif change == "slow rise":
        time, current = js001_short(2000, henry=20e-6)
    elif change == "long decay":
        current = double_exponential(time, 1.4, 1.5e-9, 300e-9)
    else:
        current = -current
    with pytest.raises(MeasurementError):
        esd.hbm_check(time, current, 2000)


# -----------------------------------------------------------------------------
# RLC discharge against its closed form
# -----------------------------------------------------------------------------
def test_closed_form_matches_integration():
    time, current = rlc_integrated(250, 1.0, 1e-9, 4e-12)
    closed = esd.rlc_step_current(time, 250, 1.0, 1e-9, 4e-12)
    assert np.max(np.abs(closed - current)) < 1e-4 * np.max(np.abs(current))
    assert np.max(closed) == pytest.approx(250 * np.sqrt(4e-12 / 1e-9) * np.exp(-np.pi / 4 * 1 / np.sqrt(1e-9 / 4e-12)),
                                           rel=0.01)


def test_overdamped_closed_form():
    time, current = rlc_integrated(100, 50.0, 1e-9, 4e-12, stop=5e-9)
    closed = esd.rlc_step_current(time, 100, 50.0, 1e-9, 4e-12)
    assert np.max(np.abs(closed - current)) < 1e-4 * np.max(current)


def test_discharge_into_a_short_passes():
    time, current = rlc_integrated(250, 1.0, 1e-9, 4e-12)
    figures = esd.cdm_check(time, current, 1.0, 1e-9, 4e-12)
    assert abs(figures["short_peak_error_pct"]) < 0.5
    assert abs(figures["short_rise_error_pct"]) < 0.5
    assert figures["closed_rise_ps"] == pytest.approx(63, abs=2)


@pytest.mark.parametrize("henry, farad, volts", [(2e-9, 4e-12, 250), (1e-9, 2e-12, 250), (1e-9, 4e-12, -250),
                                                  (1e-9, 4e-12, 500)])
def test_discharge_unlike_its_network_fails(henry, farad, volts):
    time, current = rlc_integrated(volts, 1.0, henry, farad)
    with pytest.raises(MeasurementError, match="RLC"):
        esd.cdm_check(time, current, 1.0, 1e-9, 4e-12)


def test_leading_sign():
    time = np.linspace(0, 2e-9, 2001)
    ringing = esd.rlc_step_current(time, -250, 1.0, 1e-9, 4e-12)
    assert esd.leading_sign(time, ringing) == -1
    assert esd.leading_sign(time, -ringing) == 1


# -----------------------------------------------------------------------------
# Device stress
# -----------------------------------------------------------------------------
NODES = ["v(ant)", "v(tx)", "v(rx)", "v(xdut.xcore.g1)", "v(xdut.tx_core)", "v(xdut.ant_core)",
         "v(xdut.xcore.g2)", "v(xdut.xcore.d2)", "v(xdut.xcore.s2)", "v(xdut.xcore.g3)", "v(xdut.rx_core)",
         "v(xdut.pw1)", "v(xdut.pw2)", "v(xdut.xcore.cb2)", "i(l.xdut.xle.l1)"]
TIME = np.linspace(0, 300e-9, 601)
START = 2e-9


def bump(height, centre=40e-9, width=10e-9, time=TIME):
    return height * np.exp(-((time - centre) / width) ** 2)


def quiet(**waves):
    """Every node at 0 V but the ones given."""
    vectors = {name: (TIME, np.zeros_like(TIME)) for name in NODES}
    vectors["i(l.xdut.xle.l1)"] = (TIME, bump(1.3, 20e-9))
    for name, values in waves.items():
        vectors[name] = (TIME, values)
    return vectors


@pytest.mark.parametrize("first, second", [(3.0, 4.0), (4.0, 3.0)])
def test_gate_stress_takes_the_larger_device(first, second):
    figures = esd.stresses(quiet(**{"v(xdut.xcore.g1)": bump(first), "v(xdut.xcore.g3)": bump(-second)}))
    assert figures["m1_vgs_v"] == pytest.approx(first, rel=1e-3)
    assert figures["m3_vgd_v"] == pytest.approx(second, rel=1e-3)
    assert figures["gate_v"] == pytest.approx(max(first, second), rel=1e-3)
    assert figures["margin_v"] == pytest.approx(stress.GATE_LIMIT_V - max(first, second), rel=1e-3)


@pytest.mark.parametrize("gate, drain", [(5.0, 10.4), (5.4, 10.0)])
def test_margin_takes_the_tightest_part(gate, drain):
    figures = esd.stresses(quiet(**{"v(xdut.xcore.g3)": bump(gate), "v(xdut.tx_core)": bump(drain, 100e-9),
                                    "v(xdut.xcore.g1)": bump(drain / 2, 100e-9)}))
    assert figures["vds_v"] == pytest.approx(drain, rel=1e-3)
    assert figures["margin_v"] == pytest.approx(min(5.5 - gate, 10.5 - drain), rel=1e-3)


def test_capacitor_and_junction_stress():
    figures = esd.stresses(quiet(**{"v(xdut.ant_core)": bump(6.0), "v(xdut.xcore.d2)": bump(1.0),
                                    "v(xdut.xcore.g1)": bump(6.0), "v(xdut.xcore.g2)": bump(1.0),
                                    "v(xdut.tx_core)": bump(6.0), "v(xdut.pw1)": bump(1.5),
                                    "v(xdut.rx_core)": bump(-3.0, 100e-9)}))
    assert figures["c1_v"] == pytest.approx(5.0, rel=1e-3)
    assert figures["mim_v"] == pytest.approx(5.0, rel=1e-3)
    assert figures["m1_junction_v"] == pytest.approx(4.5, rel=1e-3)
    # RX below the substrate is a forward junction, not a reverse bias
    assert figures["m3_junction_v"] == pytest.approx(0.0, abs=1e-9)
    assert figures["margin_v"] == pytest.approx(0.0, abs=1e-3)


def test_powered_gates_must_sit_at_their_levels():
    vectors = quiet(**{"v(xdut.xcore.g1)": np.full_like(TIME, 3.3)})
    esd.case_figures(vectors, START, powered=True, supply=3.3, sign=1)
    with pytest.raises(MeasurementError, match="TX mode"):
        esd.case_figures(quiet(), START, powered=True, supply=3.3, sign=1)
    with pytest.raises(MeasurementError, match="unpowered"):
        esd.case_figures(vectors, START, powered=False, sign=1)


def test_le_current_of_the_wrong_sign_fails():
    with pytest.raises(MeasurementError, match="wrong sign"):
        esd.case_figures(quiet(), START, sign=-1)


def test_stress_still_rising_at_the_end_fails():
    rising = 4.0 * TIME / TIME[-1]
    with pytest.raises(MeasurementError, match="last tenth"):
        esd.case_figures(quiet(**{"v(xdut.xcore.g3)": rising}), START, sign=1)
    settled = np.minimum(2 * rising, 4.0)
    assert esd.case_figures(quiet(**{"v(xdut.xcore.g3)": settled}), START, sign=1)["gate_v"] == pytest.approx(4.0)


@pytest.mark.parametrize("plus, minus", [(1.0, 2.0), (2.0, 1.0)])
def test_worst_case_of_two(plus, minus):
    cases = {"plus": {"margin_v": plus}, "minus": {"margin_v": minus}}
    assert esd.worst_case(cases, "margin_v") == (("plus", plus) if plus < minus else ("minus", minus))


# -----------------------------------------------------------------------------
# Bench files
# -----------------------------------------------------------------------------
def write_wrdata(path, time, columns):
    table = np.column_stack([values for column in columns for values in (time, column)])
    np.savetxt(path, table, fmt="%.10e")


def hbm_folder(folder, stresses):
    """A run folder of the HBM bench whose M1 gate peaks at stresses[case] in each case."""
    (folder / "run.sp").write_text(".param vdd=3.3\n" + (ROOT / "benches/hbm.sp").read_text())
    time, current = js001_short(2000, stop=300e-9, step=0.5e-9)
    write_wrdata(folder / "hbm_short.txt", time, [current])
    for case, (file_name, volts, powered) in esd.HBM_CASES.items():
        sign = np.sign(volts)
        columns = []
        for name in NODES + ["i(lhbm)"]:
            values = np.zeros_like(time)
            if name == "v(xdut.xcore.g1)":
                values = bump(stresses[case], time=time) + (3.3 if powered else 0.0)
            elif name in ("i(l.xdut.xle.l1)", "i(lhbm)"):
                values = sign * current
            columns.append(values)
        write_wrdata(folder / file_name, time, columns)


@pytest.mark.parametrize("plus, minus", [(2.0, 3.0), (3.0, 2.0)])
def test_hbm_row_reads_the_unpowered_2kv_cases(tmp_path, plus, minus):
    stresses = {"plus_2kv": plus, "minus_2kv": minus, "plus_4kv": 5.0, "minus_4kv": 5.2,
                "tx_plus_2kv": 1.0, "tx_minus_2kv": 1.0}
    hbm_folder(tmp_path, stresses)
    figures = esd.hbm_figures(tmp_path)
    assert figures["gate_stress_v"] == pytest.approx(max(plus, minus), rel=1e-3)
    assert figures["stress_margin_v"] == pytest.approx(5.5 - max(plus, minus), rel=1e-3)
    assert figures["plus_4kv_gate_v"] == pytest.approx(5.0, rel=1e-3)
    assert figures["tx_plus_2kv_gate_v"] == pytest.approx(3.3 + 1.0, rel=1e-3)
    assert 1.2 < figures["short_peak_a"] < 1.48


def test_missing_run_fails(tmp_path):
    for bench in esd.BENCHES:
        assert post.main([bench, str(tmp_path)]) == 1
        assert post.main([bench, str(tmp_path / "absent")]) == 2
    assert post.main(["nobench", str(tmp_path)]) == 2


def test_missing_case_file_fails(tmp_path):
    hbm_folder(tmp_path, {case: 1.0 for case in esd.HBM_CASES})
    (tmp_path / "hbm_off_-4000.txt").unlink()
    assert post.main(["hbm", str(tmp_path)]) == 1


@pytest.mark.parametrize("garble", ["words", "columns", "nan"])
def test_garbled_file_fails(tmp_path, garble):
    hbm_folder(tmp_path, {case: 1.0 for case in esd.HBM_CASES})
    path = tmp_path / "hbm_off_2000.txt"
    lines = path.read_text().splitlines()
    if garble == "words":
        lines[10] = "simulation interrupted"
    elif garble == "columns":
        lines[10] = " ".join(lines[10].split()[:-2])
    else:
        fields = lines[10].split()
        fields[7] = "nan"
        lines[10] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    assert post.main(["hbm", str(tmp_path)]) == 1


# -----------------------------------------------------------------------------
# Clamp strings
# -----------------------------------------------------------------------------
def test_string_diodes_run_from_ant_to_vss():
    assert esd.string_diodes("pn", 3, False) == [("v(xclamp.pn1)", "v(ant)"), ("v(xclamp.pn2)", "v(xclamp.pn1)"),
                                                  (None, "v(xclamp.pn2)")]
    assert esd.string_diodes("pp", 2, True) == [("v(ant)", "v(xclamp.pp1)"), ("v(xclamp.pp1)", None)]


@pytest.mark.parametrize("first, second", [(0.3, 0.5), (0.5, 0.3)])
def test_forward_peaks_of_a_string(first, second):
    time = np.linspace(0, 10e-9, 2001)
    wave = np.sin(2 * np.pi * 2.44e9 * time)
    vectors = {"v(ant)": (time, -(first + second) * wave), "v(xclamp.pn1)": (time, -second * wave)}
    peaks = esd.forward_peaks(vectors, esd.string_diodes("pn", 2, False), 5e-9, 10e-9)
    assert peaks == pytest.approx([first, second], rel=1e-3)
    with pytest.raises(MeasurementError):
        esd.forward_peaks({"v(ant)": vectors["v(ant)"]}, esd.string_diodes("pn", 2, False), 5e-9, 10e-9)
