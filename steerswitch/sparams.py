# =============================================================================
# sparams.py    insertion loss and isolation from the mode networks
# =============================================================================
import numpy as np

from steerswitch import MeasurementError
from steerswitch.touchstone import PORTS

CENTRE_HZ = 2.44e9
BAND_HZ = (2.400e9, 2.4835e9)

# Ports that carry the signal in each mode; the off port of a mode is shunted
# or faces the open switch, so its return loss is printed but not held.
THROUGH_PORTS = (("tx", "ANT"), ("tx", "TX"), ("rx", "ANT"), ("rx", "RX"))


def transmission_db(network, to_port, from_port):
    """|S(to, from)| in dB over the network's frequencies."""
    row, col = PORTS.index(to_port), PORTS.index(from_port)
    return 20 * np.log10(np.maximum(np.abs(network.s[:, row, col]), 1e-15))


def _centre_index(network):
    frequency = network.frequency.f
    index = int(np.argmin(np.abs(frequency - CENTRE_HZ)))
    if abs(frequency[index] - CENTRE_HZ) > 1e6:
        raise MeasurementError("no frequency point within 1 MHz of 2.44 GHz")
    return index


def _at_centre(network, values):
    return float(values[_centre_index(network)])


def _in_band(network, values):
    frequency = network.frequency.f
    inside = (frequency >= BAND_HZ[0] - 1) & (frequency <= BAND_HZ[1] + 1)
    if frequency.min() > BAND_HZ[0] + 1e6 or frequency.max() < BAND_HZ[1] - 1e6:
        raise MeasurementError("the sweep does not span 2.400 to 2.4835 GHz")
    return values[inside]


def check_selected(network, mode, selected, blocked):
    """Fail when a blocked path carries more than the selected one: swapped ports or a dead mode."""
    through = transmission_db(network, *selected)
    for path in blocked:
        leak = transmission_db(network, *path)
        if np.any(leak >= through):
            raise MeasurementError(
                f"{mode} mode: {path[1]} to {path[0]} is not below {selected[1]} to {selected[0]};"
                " ports swapped or mode not selected")


def return_loss_band_worst(network, port):
    """Smallest return loss at `port` over 2.400 to 2.4835 GHz, in dB."""
    return float(np.min(_in_band(network, -transmission_db(network, port, port))))


def figures(tx_mode, rx_mode):
    """Loss and isolation figures in dB (positive numbers), at 2.44 GHz and worst over the band."""
    check_selected(tx_mode, "TX", ("ANT", "TX"), [("RX", "TX"), ("RX", "ANT")])
    check_selected(rx_mode, "RX", ("RX", "ANT"), [("RX", "TX"), ("ANT", "TX")])

    tx_loss = -transmission_db(tx_mode, "ANT", "TX")
    rx_loss = -transmission_db(rx_mode, "RX", "ANT")
    tx_isolation = -transmission_db(tx_mode, "RX", "TX")
    rx_isolation = -transmission_db(rx_mode, "RX", "TX")
    values = {
        "tx_il_db": _at_centre(tx_mode, tx_loss),
        "rx_il_db": _at_centre(rx_mode, rx_loss),
        "tx_iso_db": _at_centre(tx_mode, tx_isolation),
        "rx_iso_db": _at_centre(rx_mode, rx_isolation),
        "tx_il_band_worst_db": float(np.max(_in_band(tx_mode, tx_loss))),
        "rx_il_band_worst_db": float(np.max(_in_band(rx_mode, rx_loss))),
        "tx_iso_band_worst_db": float(np.min(_in_band(tx_mode, tx_isolation))),
        "rx_iso_band_worst_db": float(np.min(_in_band(rx_mode, rx_isolation))),
        "tx_return_loss_db": _at_centre(tx_mode, -transmission_db(tx_mode, "TX", "TX")),
        "rx_return_loss_db": _at_centre(rx_mode, -transmission_db(rx_mode, "ANT", "ANT")),
        "rx_port_return_loss_db": _at_centre(rx_mode, -transmission_db(rx_mode, "RX", "RX")),
    }
    for mode, network in (("tx", tx_mode), ("rx", rx_mode)):
        for port in PORTS:
            values[f"{mode}_mode_{port.lower()}_return_loss_band_worst_db"] = return_loss_band_worst(network, port)
        # what the LNA sees at RX
        impedance = port_impedance(network, "RX")
        values[f"{mode}_mode_rx_resistance_ohm"] = impedance.real
        values[f"{mode}_mode_rx_reactance_ohm"] = impedance.imag
    values["iso_band_worst_db"] = min(values["tx_iso_band_worst_db"], values["rx_iso_band_worst_db"])
    values["through_return_loss_db"] = min(
        values[f"{mode}_mode_{port.lower()}_return_loss_band_worst_db"] for mode, port in THROUGH_PORTS)
    return values


def port_impedance(network, port, z0=50.0):
    """Impedance looking into `port` at 2.44 GHz with the other ports in z0."""
    index = PORTS.index(port)
    reflection = complex(network.s[_centre_index(network), index, index])
    if reflection == 1:
        raise MeasurementError(f"{port} is an open circuit")
    return complex(z0 * (1 + reflection) / (1 - reflection))
