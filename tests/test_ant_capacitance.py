# =============================================================================
# test_ant_capacitance.py    shunt capacitance at ANT on known networks
# =============================================================================
import csv

import numpy as np
import pytest
import skrf

from scripts import ant_capacitance
from scripts.datasheet import RunError
from steerswitch import sparams, touchstone

FREQUENCY_HZ = np.linspace(2.39e9, 2.49e9, 201)
DELAY_S      = 0.1e-9
Z0           = 50.0
TOP_HZ       = 2.4835e9

CONFIG = """
[[corner]]
name = "tt"

[[corner]]
name = "ss_hot"

[[spec]]
name = "tx_loss_goal"
figure = "sparams.tx_il_band_worst_db"
max = 0.6

[[spec]]
name = "rx_loss_goal"
figure = "sparams.rx_il_band_worst_db"
max = 1.0

[[spec]]
name = "return_loss"
figure = "sparams.through_return_loss_db"
min = 10
"""


# -----------------------------------------------------------------------------
# Known networks
# -----------------------------------------------------------------------------
def mode_network(mode, through, reflection=0.0, leak=0.0, off_reflection=-0.7):
    """Three-port with `through` between ANT and the mode's port, a delay, and weak leaks."""
    frequency = skrf.Frequency.from_f(FREQUENCY_HZ, unit="Hz")
    phase = np.exp(-2j * np.pi * FREQUENCY_HZ * DELAY_S)
    on, off = (1, 2) if mode == "tx" else (2, 1)
    s = np.zeros((len(FREQUENCY_HZ), 3, 3), complex)
    s[:, 0, on] = s[:, on, 0] = np.asarray(through) * phase
    s[:, 0, 0] = s[:, on, on] = reflection * phase ** 2
    s[:, off, off] = off_reflection
    for port in (0, on):
        s[:, off, port] = s[:, port, off] = leak * phase
    network = skrf.Network(frequency=frequency, s=s, z0=Z0)
    network.port_names = list(touchstone.PORTS)
    return network


def lossy_pair(extra_loss=0.0):
    slope = (FREQUENCY_HZ - 2.4e9) / 1e9
    return {"tx": mode_network("tx", 0.93 - extra_loss - 0.3 * slope, reflection=0.12, leak=0.03),
            "rx": mode_network("rx", 0.89 - extra_loss - 0.5 * slope, reflection=0.2, leak=0.02)}


def line_pair():
    return {"tx": mode_network("tx", np.ones_like(FREQUENCY_HZ), off_reflection=-1.0),
            "rx": mode_network("rx", np.ones_like(FREQUENCY_HZ), off_reflection=-1.0)}


@pytest.fixture
def run(tmp_path):
    """A run folder of two corners whose post.log holds the figures as the post prints them."""
    folder = tmp_path / "run"
    for corner, extra_loss in (("tt", 0.0), ("ss_hot", 0.02)):
        sparams_folder = folder / "spec" / "sparams" / corner
        sparams_folder.mkdir(parents=True)
        read = {}
        for mode, network in lossy_pair(extra_loss).items():
            written = touchstone.write(network, sparams_folder / f"{mode}_mode.s3p")
            read[mode] = touchstone.read(written)
        figures = sparams.figures(read["tx"], read["rx"])
        (sparams_folder / "post.log").write_text("".join(f"{name} = {value:.6g}\n" for name, value in figures.items()))
        (sparams_folder / "cells.spice").write_text("* sw_core, extracted\n.subckt sw_core ant tx rx\n.ends\n")
    (tmp_path / "config.toml").write_text(CONFIG)
    return folder


def main(run, *extra):
    return ant_capacitance.main(["--run", str(run), "--config", str(run.parent / "config.toml"),
                                 "--out", str(run.parent / "out"), *extra])


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


# -----------------------------------------------------------------------------
# Nothing added
# -----------------------------------------------------------------------------
def test_nothing_added_gives_the_sparams_figures():
    networks = lossy_pair()
    expected = sparams.figures(networks["tx"], networks["rx"])
    found = ant_capacitance.figures_with(networks, 0.0)
    assert set(found) == {"tx_il_band_worst_db", "rx_il_band_worst_db", "through_return_loss_db"}
    for name, value in found.items():
        assert value == pytest.approx(expected[name], abs=1e-9)


def test_run_gives_back_the_printed_figures(run, capsys):
    assert main(run) == 0
    printed = capsys.readouterr().out
    assert "worst corner ss_hot" in printed
    table = (run.parent / "out" / "ant_capacitance.csv").read_text().splitlines()
    assert str(run) in table[0] and "revision" in table[0]
    rows = list(csv.DictReader(line for line in table if not line.startswith("#")))
    assert {row["corner"] for row in rows} == {"tt", "ss_hot"}
    assert [float(row["added_ff"]) for row in rows if row["corner"] == "tt"][-1] == 500
    logged = dict(line.split(" = ") for line in (run / "spec/sparams/ss_hot/post.log").read_text().splitlines())
    first = next(row for row in rows if row["corner"] == "ss_hot")
    assert float(first["added_ff"]) == 0
    assert float(first["rx_il_band_worst_db"]) == float(logged["rx_il_band_worst_db"])
    assert (run.parent / "out" / "ant_capacitance.png").stat().st_size > 0


# -----------------------------------------------------------------------------
# Known capacitance on a matched line
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("farad", [200e-15, 1e-12])
def test_shunt_on_a_matched_line_follows_its_closed_form(farad):
    networks = line_pair()
    susceptance = 2 * np.pi * TOP_HZ * farad * Z0
    found = ant_capacitance.figures_with(networks, farad)
    loss = 10 * np.log10(1 + (susceptance / 2) ** 2)
    assert found["tx_il_band_worst_db"] == pytest.approx(loss, rel=1e-9)
    assert found["rx_il_band_worst_db"] == pytest.approx(loss, rel=1e-9)
    assert found["through_return_loss_db"] == pytest.approx(
        -10 * np.log10(susceptance ** 2 / (4 + susceptance ** 2)), rel=1e-9)


def test_shunt_sits_at_ant():
    farad = 300e-15
    shunted = ant_capacitance.with_shunt(line_pair()["tx"], farad)
    admittance = 2j * np.pi * FREQUENCY_HZ * farad * Z0
    assert shunted.port_names == list(touchstone.PORTS)
    assert np.allclose(shunted.s[:, 0, 0], -admittance / (2 + admittance), rtol=0, atol=1e-12)
    assert np.allclose(shunted.s[:, 2, 2], -1.0, rtol=0, atol=1e-12)


def test_aim_is_reached_where_the_closed_form_says():
    networks = line_pair()
    limit = 0.1
    expected_ff = 2 / (2 * np.pi * TOP_HZ * Z0) * np.sqrt(10 ** (limit / 10) - 1) * 1e15
    found = ant_capacitance.aim_reached_ff(networks, "tx_il_band_worst_db", limit, "max")
    assert found == pytest.approx(expected_ff, abs=1e-3)
    assert ant_capacitance.aim_reached_ff(networks, "tx_il_band_worst_db", 3.0, "max") is None
    assert ant_capacitance.aim_reached_ff(lossy_pair(), "tx_il_band_worst_db", 0.1, "max") == 0.0


# -----------------------------------------------------------------------------
# Run folders that must fail
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("change", ["shifted", "absent", "nan", "garbled"])
def test_post_log_that_disagrees_or_lacks_the_figure_fails(run, change, capsys):
    log = run / "spec" / "sparams" / "ss_hot" / "post.log"
    lines = log.read_text().splitlines()
    index = next(number for number, line in enumerate(lines) if line.startswith("rx_il_band_worst_db "))
    value = float(lines[index].split(" = ")[1])
    replacement = {"shifted": [f"rx_il_band_worst_db = {value + 1e-5:.6g}"], "absent": [],
                   "nan": ["rx_il_band_worst_db = nan"], "garbled": ["rx_il_band_worst_db = 0.9x"]}[change]
    log.write_text("\n".join(lines[:index] + replacement + lines[index + 1:]) + "\n")
    assert main(run) == 1
    assert "rx_il_band_worst_db" in capsys.readouterr().err


def test_missing_post_log_fails(run):
    (run / "spec" / "sparams" / "tt" / "post.log").unlink()
    assert main(run) == 1


def test_missing_corner_fails(run):
    (run / "spec" / "sparams" / "ss_hot" / "rx_mode.s3p").unlink()
    assert main(run) == 1


def test_aim_row_on_another_figure_fails(run):
    edit(run.parent / "config.toml", 'figure = "sparams.through_return_loss_db"',
         'figure = "sparams.tx_mode_ant_return_loss_band_worst_db"')
    with pytest.raises(RunError, match="return_loss"):
        ant_capacitance.aims(ant_capacitance.datasheet.read_config(run.parent / "config.toml")[1])
    assert main(run) == 1
