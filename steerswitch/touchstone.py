# =============================================================================
# touchstone.py    three-port Touchstone writer and reader
# =============================================================================
import numpy as np
import skrf

from steerswitch import MeasurementError
from steerswitch.spice_data import read_columns

PORTS = ("ANT", "TX", "RX")


def from_wrdata(path, port_names):
    """Build a network from ngspice's wrdata of S_1_1 .. S_3_3, row-major."""
    count = len(port_names)
    data = read_columns(path, 3 * count * count)
    frequency = data[:, 0]
    for column in range(3, data.shape[1], 3):
        if not np.allclose(data[:, column], frequency, rtol=1e-9):
            raise MeasurementError(f"{path}: frequency columns disagree")
    s = np.empty((len(frequency), count, count), complex)
    for index in range(count * count):
        row, col = divmod(index, count)
        s[:, row, col] = data[:, 3 * index + 1] + 1j * data[:, 3 * index + 2]
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=s, z0=50)
    network.port_names = list(port_names)
    return network


def write(network, path):
    """Write a named three-port network; names go in the file as port comments."""
    if network.port_names is None or sorted(network.port_names) != sorted(PORTS):
        raise MeasurementError(f"port names {network.port_names} are not {PORTS}")
    stem = str(path)[:-4] if str(path).endswith(".s3p") else str(path)
    network.write_touchstone(stem, write_z0=False)
    return stem + ".s3p"


def read(path):
    """Read a three-port file and return it with its ports in the order ANT, TX, RX."""
    try:
        network = skrf.Network(str(path))
    except FileNotFoundError:
        raise MeasurementError(f"{path}: file is missing") from None
    except Exception as error:
        raise MeasurementError(f"{path}: not a readable Touchstone file ({error})") from None
    if network.nports != 3:
        raise MeasurementError(f"{path}: {network.nports} ports, expected 3")
    names = network.port_names
    if names is None or sorted(names) != sorted(PORTS):
        raise MeasurementError(f"{path}: port names {names} are not {list(PORTS)}")
    order = [names.index(name) for name in PORTS]
    s = network.s[:, order, :][:, :, order]
    canonical = skrf.Network(frequency=network.frequency, s=s, z0=50)
    canonical.port_names = list(PORTS)
    return canonical
