# =============================================================================
# test_sparams.py    Touchstone round trip and loss figures
# =============================================================================
import numpy as np
import pytest
import skrf

from steerswitch import MeasurementError, sparams, touchstone

FREQUENCY = np.linspace(2.400e9, 2.4835e9, 168)


def network(entries, names=("ANT", "TX", "RX")):
    """A three-port with the given {(to, from): S} entries, reciprocal."""
    s = np.zeros((len(FREQUENCY), 3, 3), complex)
    for (to_port, from_port), value in entries.items():
        row, col = names.index(to_port), names.index(from_port)
        s[:, row, col] = value
        s[:, col, row] = value
    result = skrf.Network(frequency=skrf.Frequency.from_f(FREQUENCY, unit="Hz"), s=s, z0=50)
    result.port_names = list(names)
    return result


# Matched attenuators: 6.02 dB TX to ANT in TX mode, 3.01 dB ANT to RX in RX mode
TX_MODE = {("ANT", "TX"): 0.5, ("RX", "TX"): 0.01, ("RX", "ANT"): 0.02}
RX_MODE = {("RX", "ANT"): 1 / np.sqrt(2), ("RX", "TX"): 0.02, ("ANT", "TX"): 0.1}


def round_trip(tmp_path, net, stem):
    return touchstone.read(touchstone.write(net, tmp_path / stem))


def test_known_attenuator_returns_its_loss(tmp_path):
    figures = sparams.figures(round_trip(tmp_path, network(TX_MODE), "tx"),
                              round_trip(tmp_path, network(RX_MODE), "rx"))
    assert figures["tx_il_db"] == pytest.approx(6.0206, abs=0.005)
    assert figures["rx_il_db"] == pytest.approx(3.0103, abs=0.005)
    assert figures["tx_iso_db"] == pytest.approx(40.0, abs=0.005)
    assert figures["rx_iso_db"] == pytest.approx(33.979, abs=0.005)


def test_worst_over_band_picks_the_bad_edge(tmp_path):
    slope = network(TX_MODE)
    slope.s[:, 0, 1] = slope.s[:, 1, 0] = np.linspace(0.5, 0.25, len(FREQUENCY))
    figures = sparams.figures(round_trip(tmp_path, slope, "tx"), round_trip(tmp_path, network(RX_MODE), "rx"))
    assert figures["tx_il_band_worst_db"] == pytest.approx(12.041, abs=0.005)
    assert figures["tx_il_db"] < figures["tx_il_band_worst_db"]

    rising = network(TX_MODE)
    rising.s[:, 0, 1] = rising.s[:, 1, 0] = np.linspace(0.25, 0.5, len(FREQUENCY))
    figures = sparams.figures(round_trip(tmp_path, rising, "tx2"), round_trip(tmp_path, network(RX_MODE), "rx"))
    assert figures["tx_il_band_worst_db"] == pytest.approx(12.041, abs=0.005)


def test_port_order_in_file_is_followed(tmp_path):
    reordered = network(TX_MODE, names=("RX", "TX", "ANT"))
    canonical = round_trip(tmp_path, reordered, "tx")
    assert canonical.port_names == ["ANT", "TX", "RX"]
    assert abs(canonical.s[0, 0, 1]) == pytest.approx(0.5)
    assert abs(canonical.s[0, 2, 1]) == pytest.approx(0.01)


def test_swapped_ports_are_caught(tmp_path):
    swapped = network({("RX", "TX"): 0.5, ("ANT", "TX"): 0.01, ("RX", "ANT"): 0.02})
    with pytest.raises(MeasurementError, match="swapped"):
        sparams.figures(round_trip(tmp_path, swapped, "tx"), round_trip(tmp_path, network(RX_MODE), "rx"))


def test_wrdata_order_is_row_major(tmp_path):
    rows = []
    for frequency in (2.40e9, 2.44e9):
        fields = []
        for index in range(9):
            value = {3: 0.5, 1: 0.25}.get(index, 0.0)
            fields += [frequency, value, 0.0]
        rows.append(" ".join(f"{field:.8e}" for field in fields))
    path = tmp_path / "sp.txt"
    path.write_text("\n".join(rows) + "\n")
    net = touchstone.from_wrdata(path, ["ANT", "TX", "RX"])
    assert abs(net.s[0, 1, 0]) == pytest.approx(0.5)
    assert abs(net.s[0, 0, 1]) == pytest.approx(0.25)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        touchstone.read(tmp_path / "absent.s3p")
    with pytest.raises(MeasurementError, match="missing"):
        touchstone.from_wrdata(tmp_path / "absent.txt", ["ANT", "TX", "RX"])


def test_garbled_files_fail(tmp_path):
    garbled = tmp_path / "garbled.s3p"
    garbled.write_text("# Hz S RI R 50\n2.4e9 0.1 zero 0.2\n")
    with pytest.raises(MeasurementError):
        touchstone.read(garbled)

    unnamed = network(TX_MODE)
    unnamed.port_names = None
    unnamed.write_touchstone(str(tmp_path / "unnamed"), write_z0=False)
    with pytest.raises(MeasurementError, match="port names"):
        touchstone.read(tmp_path / "unnamed.s3p")

    short = tmp_path / "short.txt"
    short.write_text("2.4e9 0.1 0.0\n2.44e9 0.1 0.0\n")
    with pytest.raises(MeasurementError, match="columns"):
        touchstone.from_wrdata(short, ["ANT", "TX", "RX"])


def test_band_must_be_covered(tmp_path):
    narrow = network(TX_MODE)
    narrow = narrow[:90]
    narrow.port_names = ["ANT", "TX", "RX"]
    with pytest.raises(MeasurementError, match="span"):
        sparams.figures(round_trip(tmp_path, narrow, "tx"), round_trip(tmp_path, network(RX_MODE), "rx"))


# Reflections per port, unequal so that a swapped port or mode shows
TX_MODE_REFLECTION = {"ANT": 0.1, "TX": 0.2, "RX": 0.05}
RX_MODE_REFLECTION = {"ANT": 0.3, "TX": 0.02, "RX": 0.25}


def reflecting(entries, reflections):
    net = network(entries)
    for index, port in enumerate(("ANT", "TX", "RX")):
        net.s[:, index, index] = reflections[port]
    return net


def test_return_loss_of_each_port_and_mode(tmp_path):
    figures = sparams.figures(round_trip(tmp_path, reflecting(TX_MODE, TX_MODE_REFLECTION), "tx"),
                              round_trip(tmp_path, reflecting(RX_MODE, RX_MODE_REFLECTION), "rx"))
    for mode, reflections in (("tx", TX_MODE_REFLECTION), ("rx", RX_MODE_REFLECTION)):
        for port, magnitude in reflections.items():
            expected = -20 * np.log10(magnitude)
            name = f"{mode}_mode_{port.lower()}_return_loss_band_worst_db"
            assert figures[name] == pytest.approx(expected, abs=0.005), name


@pytest.mark.parametrize("edges", [(0.1, 0.2), (0.2, 0.1)])
def test_return_loss_worst_is_the_smallest_in_either_order(tmp_path, edges):
    tx = reflecting(TX_MODE, TX_MODE_REFLECTION)
    tx.s[:, 2, 2] = np.linspace(*edges, len(FREQUENCY))
    figures = sparams.figures(round_trip(tmp_path, tx, "tx"),
                              round_trip(tmp_path, reflecting(RX_MODE, RX_MODE_REFLECTION), "rx"))
    assert figures["tx_mode_rx_return_loss_band_worst_db"] == pytest.approx(13.979, abs=0.005)


def test_return_loss_needs_the_whole_band(tmp_path):
    narrow = reflecting(TX_MODE, TX_MODE_REFLECTION)[:90]
    narrow.port_names = ["ANT", "TX", "RX"]
    with pytest.raises(MeasurementError, match="span"):
        sparams.return_loss_band_worst(round_trip(tmp_path, narrow, "tx"), "ANT")


def test_rx_port_impedance_in_each_mode(tmp_path):
    # 34.5 - j30 ohm in RX mode and 9 ohm in TX mode, where the shunt grounds RX
    rx_z, tx_z = 34.5 - 30j, 9.0 - 0.8j
    tx = reflecting(TX_MODE, {**TX_MODE_REFLECTION, "RX": (tx_z - 50) / (tx_z + 50)})
    rx = reflecting(RX_MODE, {**RX_MODE_REFLECTION, "RX": (rx_z - 50) / (rx_z + 50)})
    figures = sparams.figures(round_trip(tmp_path, tx, "tx"), round_trip(tmp_path, rx, "rx"))
    assert figures["rx_mode_rx_resistance_ohm"] == pytest.approx(34.5, abs=0.01)
    assert figures["rx_mode_rx_reactance_ohm"] == pytest.approx(-30.0, abs=0.01)
    assert figures["tx_mode_rx_resistance_ohm"] == pytest.approx(9.0, abs=0.01)
    assert figures["tx_mode_rx_reactance_ohm"] == pytest.approx(-0.8, abs=0.01)


@pytest.mark.parametrize("port", ["ANT", "TX"])
def test_through_return_loss_holds_the_through_ports_only(tmp_path, port):
    # The shunted RX port in TX mode reflects most; it must not set the figure
    tx_reflection = {**TX_MODE_REFLECTION, "RX": 0.9, port: 0.5}
    figures = sparams.figures(round_trip(tmp_path, reflecting(TX_MODE, tx_reflection), "tx"),
                              round_trip(tmp_path, reflecting(RX_MODE, RX_MODE_REFLECTION), "rx"))
    assert figures["through_return_loss_db"] == pytest.approx(6.021, abs=0.005)


def test_through_return_loss_sees_the_rx_mode_ports(tmp_path):
    rx_reflection = {**RX_MODE_REFLECTION, "TX": 0.95, "RX": 0.4}
    figures = sparams.figures(round_trip(tmp_path, reflecting(TX_MODE, TX_MODE_REFLECTION), "tx"),
                              round_trip(tmp_path, reflecting(RX_MODE, rx_reflection), "rx"))
    assert figures["through_return_loss_db"] == pytest.approx(7.959, abs=0.005)


@pytest.mark.parametrize("leaks", [(0.01, 0.05), (0.05, 0.01)])
def test_band_isolation_is_the_smaller_of_both_modes(tmp_path, leaks):
    tx = network({**TX_MODE, ("RX", "TX"): leaks[0]})
    rx = network({**RX_MODE, ("RX", "TX"): leaks[1]})
    figures = sparams.figures(round_trip(tmp_path, tx, "tx"), round_trip(tmp_path, rx, "rx"))
    assert figures["iso_band_worst_db"] == pytest.approx(26.021, abs=0.005)
