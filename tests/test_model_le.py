# =============================================================================
# test_model_le.py    Le branch, band errors and model symmetry
# =============================================================================
import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

from steerswitch import MeasurementError, modelfit

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import bench  # noqa: E402

CASES = Path(__file__).parent / "cases" / "model"
BAND = np.linspace(2.4e9, 2.4835e9, 41)


def omega(frequency):
    return 2 * np.pi * np.asarray(frequency)


def series_shunt(frequency, inductance, resistance, conductance, capacitance):
    w = omega(frequency)
    return 1 / (resistance + 1j * w * inductance) + conductance + 1j * w * capacitance


def dc_of(resistance, conductance):
    return 1 / (1 / resistance + conductance)


# -----------------------------------------------------------------------------
# Fit of the branch
# -----------------------------------------------------------------------------
def test_shunt_inductor_returns_a_known_branch():
    known = (5.8e-9, 3.55, 0.3e-3, 0.103e-12)
    y = series_shunt(BAND, *known)
    inductance, resistance, conductance, capacitance, error = modelfit.shunt_inductor(
        BAND, y, dc_of(known[1], known[2]))
    assert inductance == pytest.approx(known[0], rel=1e-6)
    assert resistance == pytest.approx(known[1], rel=1e-6)
    assert conductance == pytest.approx(known[2], rel=1e-4)
    assert capacitance == pytest.approx(known[3], rel=1e-4)
    assert error < 1e-6


def test_shunt_inductor_sees_a_doubled_inductance():
    single = modelfit.shunt_inductor(BAND, series_shunt(BAND, 5.8e-9, 3.55, 0.3e-3, 0.1e-12),
                                     dc_of(3.55, 0.3e-3))
    double = modelfit.shunt_inductor(BAND, series_shunt(BAND, 11.6e-9, 3.55, 0.3e-3, 0.1e-12),
                                     dc_of(3.55, 0.3e-3))
    assert double[0] == pytest.approx(2 * single[0], rel=1e-5)
    assert double[3] == pytest.approx(single[3], rel=1e-3)


def test_shunt_inductor_splits_a_turn_capacitance_from_the_inductance():
    # A coil whose parts are not the branch's own: the turn capacitance has a
    # series resistance and the substrate loss sits behind its oxide.
    w = omega(BAND)
    coil = 1 / (3.5 + 1j * w * 6e-9)
    turn = 1 / (10 + 1 / (1j * w * 0.1e-12))
    substrate = 1 / (3.6e3 + 1 / (1j * w * 0.35e-12))
    y = coil + turn + substrate
    inductance, resistance, conductance, capacitance, error = modelfit.shunt_inductor(BAND, y, 3.5)
    assert inductance == pytest.approx(6e-9, rel=0.01)
    assert capacitance == pytest.approx(0.1e-12, rel=0.05)
    assert conductance == pytest.approx(1 / 3.6e3, rel=0.1)
    assert resistance > 3.5
    assert error < 1e-3


def test_shunt_inductor_refuses_what_is_not_an_inductor():
    y = series_shunt(BAND, 5.8e-9, 3.55, 0.3e-3, 0.1e-12)
    with pytest.raises(MeasurementError):
        modelfit.shunt_inductor(BAND[:2], y[:2], 3.55)
    with pytest.raises(MeasurementError):
        modelfit.shunt_inductor(BAND, y[:-1], 3.55)
    with pytest.raises(MeasurementError):
        modelfit.shunt_inductor(BAND[::-1], y, 3.55)
    with pytest.raises(MeasurementError):
        modelfit.shunt_inductor(BAND, y, 0.0)
    garbled = y.copy()
    garbled[3] = np.nan
    with pytest.raises(MeasurementError, match="not finite"):
        modelfit.shunt_inductor(BAND, garbled, 3.55)
    with pytest.raises(MeasurementError, match="not inductive"):
        modelfit.shunt_inductor(BAND, 1j * omega(BAND) * 1e-12, 3.55)


def test_shunt_inductor_refuses_a_band_it_cannot_follow():
    # A series resistance four times the kit's that rises by 40 % over the band
    resistance = 14.2 * (BAND / 2.44e9) ** 10
    y = 1 / (resistance + 1j * omega(BAND) * 6e-9)
    with pytest.raises(MeasurementError, match="misses its run"):
        modelfit.shunt_inductor(BAND, y, 3.55)


# -----------------------------------------------------------------------------
# Block run of Le
# -----------------------------------------------------------------------------
def copy_run(tmp_path, *names):
    for name in names:
        shutil.copy(CASES / f"{name}_raw.txt", tmp_path / f"{name}.raw")
    return tmp_path


def test_inductor_values_from_a_run_of_the_kit_card(tmp_path):
    values, record = bench.inductor_values(copy_run(tmp_path, "le_op", "le_ac"))
    # ind_05_125 at 27 C: two 2.895 nH halves, 3.55 ohm at DC, Q 13 at 2.44 GHz
    assert values["le"] == pytest.approx(5.79e-9, rel=0.005)
    assert record["le_rdc_ohm"] == pytest.approx(3.55, rel=1e-3)
    assert dc_of(values["rle"], values["gle"]) == pytest.approx(3.55, rel=1e-3)
    assert values["cle"] == pytest.approx(0.103e-12, rel=0.03)
    assert record["le_q"] == pytest.approx(13.0, abs=0.1)


def test_inductor_values_refuse_a_missing_run(tmp_path):
    copy_run(tmp_path, "le_op")
    with pytest.raises(MeasurementError, match="missing"):
        bench.inductor_values(tmp_path)
    (tmp_path / "le_op.raw").unlink()
    copy_run(tmp_path, "le_ac")
    with pytest.raises(MeasurementError, match="missing"):
        bench.inductor_values(tmp_path)


def test_inductor_values_refuse_a_garbled_run(tmp_path):
    copy_run(tmp_path, "le_op", "le_ac")
    text = (tmp_path / "le_ac.raw").read_text()
    (tmp_path / "le_ac.raw").write_text(text[:len(text) // 2])
    with pytest.raises(MeasurementError):
        bench.inductor_values(tmp_path)
    (tmp_path / "le_ac.raw").write_text(text.replace("i(v_le)", "i(v_other)"))
    with pytest.raises(MeasurementError, match="holds no"):
        bench.inductor_values(tmp_path)


# -----------------------------------------------------------------------------
# Le as the top level writes it
# -----------------------------------------------------------------------------
TOP = """.subckt steerswitch ANT TX RX VSS
xcore ant_core tx_core rx_core VSS sw_core
rw_ant ANT ant_core 0.3
xle   ANT    le_rise le_ct VSS sky130_fd_pr__ind_05_125
rle_hot le_rise VSS r={1m + 3.53*3.1m*max(temper - 27, 0)}
.ends steerswitch
"""


def test_inductor_network_takes_the_instance_and_its_inner_nets():
    lines = bench.inductor_network(TOP)
    assert lines == ["xle le_ant n_le_rise n_le_ct 0 sky130_fd_pr__ind_05_125",
                     "rle_hot n_le_rise 0 r={1m + 3.53*3.1m*max(temper - 27, 0)}"]


def test_inductor_network_follows_the_committed_top_level():
    lines = bench.inductor_network(bench.TOP.read_text())
    assert lines[0].startswith("xle le_ant ")
    assert lines[0].split()[-1].startswith("sky130_fd_pr__ind_")
    assert any(line.startswith("rle_hot ") for line in lines)


def test_inductor_network_refuses_a_wrong_top_level():
    with pytest.raises(MeasurementError, match="0 kit inductors"):
        bench.inductor_network(TOP.replace("xle ", "* xle "))
    with pytest.raises(MeasurementError, match="2 kit inductors"):
        bench.inductor_network(TOP.replace("rw_ant", "xle2 TX a b VSS sky130_fd_pr__ind_05_125\nrw_ant"))
    with pytest.raises(MeasurementError, match="does not touch ANT"):
        bench.inductor_network(TOP.replace("xle   ANT", "xle   ant_core"))
    with pytest.raises(MeasurementError, match="reaches the ports"):
        bench.inductor_network(TOP.replace("rle_hot le_rise VSS", "rle_hot le_rise TX"))
    with pytest.raises(MeasurementError, match="does not reach VSS"):
        bench.inductor_network(TOP.replace("le_ct VSS sky130", "le_ct le_sub sky130")
                               .replace("le_rise VSS r=", "le_rise le_sub r="))
    with pytest.raises(MeasurementError, match="unparsed element"):
        bench.inductor_network(TOP.replace("rw_ant", "vprobe le_rise VSS 0\nrw_ant"))


# -----------------------------------------------------------------------------
# Band errors
# -----------------------------------------------------------------------------
FREQUENCY = np.linspace(2.4e9, 2.4835e9, 168)


def figures(**shift):
    base = {"tx_il": 0.5, "rx_il": 0.9, "tx_iso": 33.5, "rx_iso": 31.9}
    return {name: np.full(len(FREQUENCY), value) + shift.get(name, 0.0)
            for name, value in base.items()}


def test_band_errors_take_the_worst_point_of_the_band():
    model = figures()
    model["rx_il"] = model["rx_il"].copy()
    model["rx_il"][-1] -= 0.25
    model["rx_il"][80] += 0.1
    found = bench.band_errors(model, figures(), FREQUENCY, FREQUENCY)
    assert found["rx_il_err_db"] == pytest.approx(0.25)
    assert found["tx_il_err_db"] == 0
    assert found["rx_il_model_db"] == pytest.approx(1.0)


@pytest.mark.parametrize("tx_shift, rx_shift", [(0.4, -0.7), (-0.7, 0.4)])
def test_band_errors_take_the_larger_isolation_in_either_order(tx_shift, rx_shift):
    found = bench.band_errors(figures(tx_iso=tx_shift, rx_iso=rx_shift), figures(), FREQUENCY,
                              FREQUENCY)
    assert found["iso_err_db"] == pytest.approx(0.7)
    assert found["tx_iso_err_db"] == pytest.approx(abs(tx_shift))
    assert found["rx_iso_err_db"] == pytest.approx(abs(rx_shift))


def test_band_errors_refuse_a_sweep_that_is_not_the_band():
    short = np.linspace(2.41e9, 2.4835e9, 168)
    with pytest.raises(MeasurementError, match="cover"):
        bench.band_errors(figures(), figures(), short, short)
    with pytest.raises(MeasurementError, match="different frequencies"):
        bench.band_errors(figures(), figures(), FREQUENCY, FREQUENCY[:-1])
    with pytest.raises(MeasurementError, match="different frequencies"):
        bench.band_errors(figures(), figures(), FREQUENCY, FREQUENCY * 1.001)
    cut = figures()
    cut["rx_iso"] = cut["rx_iso"][:-1]
    with pytest.raises(MeasurementError, match="rx_iso"):
        bench.band_errors(cut, figures(), FREQUENCY, FREQUENCY)


# -----------------------------------------------------------------------------
# Symmetry of the model's S-matrix
# -----------------------------------------------------------------------------
def network(s):
    frequency = skrf.Frequency.from_f(FREQUENCY[:2], unit="Hz")
    return skrf.Network(frequency=frequency, s=np.array([s, s]), z0=50)


def test_reciprocal_model_passes_and_an_asymmetric_one_fails():
    s = np.array([[0.1, 0.9j, 0.01], [0.9j, 0.1, 0.02], [0.01, 0.02, -0.9]], complex)
    assert bench.check_reciprocal({"tx": network(s), "rx": network(s)}, "model") == 0
    skew = s.copy()
    skew[2, 0] += 1e-4
    with pytest.raises(MeasurementError, match="asymmetric"):
        bench.check_reciprocal({"tx": network(s), "rx": network(skew)}, "model")
    skew = s.copy()
    skew[0, 2] += 1e-4
    with pytest.raises(MeasurementError, match="asymmetric"):
        bench.check_reciprocal({"tx": network(skew), "rx": network(s)}, "model")
    assert math.isclose(bench.asymmetry(network(skew)), 1e-4, rel_tol=1e-9)
