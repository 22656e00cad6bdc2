# =============================================================================
# modelfit.py    element values of the model from block runs
# =============================================================================
import math
import re
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, minimize_scalar

from steerswitch import MeasurementError

# Largest current to ground, as a share of the largest terminal current, that
# a device group may show. All its terminals are driven, so KCL leaves none.
GROUND_SHARE = 1e-3


def branches(matrix, terminals, omega):
    """Branch (conductance S, capacitance F) between each pair of terminals of a Y matrix.

    The matrix is symmetrised, because the model's branches are reciprocal; each
    row must sum to nothing, because every terminal of the group is listed.
    """
    y = np.asarray(matrix, complex)
    size = len(terminals)
    if y.shape != (size, size):
        raise MeasurementError(f"Y matrix is {y.shape}, terminals {terminals}")
    if not np.all(np.isfinite(y)):
        raise MeasurementError("Y matrix holds a value that is not finite")
    scale = np.max(np.abs(y))
    if scale == 0:
        raise MeasurementError("Y matrix is zero")
    leak = np.max(np.abs(y.sum(axis=1)))
    if leak > GROUND_SHARE * scale:
        raise MeasurementError(f"device group sends {leak / scale:.2e} of its current to no terminal")
    found = {}
    for i in range(size):
        for j in range(i + 1, size):
            value = -(y[i, j] + y[j, i]) / 2
            found[terminals[i], terminals[j]] = (float(value.real), float(value.imag / omega))
    return found


def two_terminal(matrix, omega):
    """Conductance and capacitance between the two terminals of a 2 x 2 Y matrix."""
    return branches(matrix, ("a", "b"), omega)["a", "b"]


def channel(points):
    """Slope k (S/V), mobility term theta (1/V) and threshold (V) of G = k x / (1 + theta x).

    x is the gate voltage above threshold. 1/G is linear in 1/x, so the threshold
    is the one that puts three (gate, conductance) points on a line there.
    """
    points = sorted(points)
    if len(points) != 3 or len({gate for gate, _ in points}) != 3:
        raise MeasurementError("the channel needs three distinct gate levels")
    gates = np.array([gate for gate, _ in points], float)
    conductances = np.array([value for _, value in points], float)
    if not np.all(np.diff(conductances) > 0) or conductances[0] <= 0:
        raise MeasurementError("channel conductance does not rise with the gate")
    inverse = 1 / conductances

    def line(threshold):
        u = 1 / (gates - threshold)
        slope = (inverse[2] - inverse[0]) / (u[2] - u[0])
        return slope, inverse[0] - slope * u[0], u

    def residual(threshold):
        slope, offset, u = line(threshold)
        return slope * u[1] + offset - inverse[1]

    low, high = gates[0] - 5.0, gates[0] - 1e-6
    if residual(low) * residual(high) > 0:
        raise MeasurementError("no threshold puts the channel points on the model's curve")
    threshold = brentq(residual, low, high, xtol=1e-9)
    slope, offset, _ = line(threshold)
    if slope <= 0 or offset < 0:
        raise MeasurementError("channel points give a negative slope or mobility term")
    return 1 / slope, offset / slope, threshold


def overdrive(slope, theta, conductance):
    """Gate voltage above threshold at which the channel model gives `conductance`."""
    if not 0 < conductance < slope / theta if theta > 0 else conductance > 0:
        raise MeasurementError("conductance is outside the channel model's range")
    return conductance / (slope - theta * conductance)


def body_coefficient(slope, theta, threshold, gate, source, conductance):
    """Threshold shift per volt of source above the body, from one point at a raised source."""
    if source <= 0:
        raise MeasurementError("the body point needs the source above the body")
    shifted = gate - source - overdrive(slope, theta, conductance)
    return (shifted - threshold) / source


def softplus(x, width):
    return width * np.logaddexp(0.0, x / width)


def channel_current(gate, drain, source, body, slope, theta, threshold, coefficient, width):
    """Drain-to-source channel current of the model before velocity saturation, as in the Verilog-A."""
    xa = softplus(gate - drain - threshold - coefficient * (drain - body), width)
    xb = softplus(gate - source - threshold - coefficient * (source - body), width)
    return 0.5 * slope * (xb * xb - xa * xa) / ((1 + coefficient) * (1 + 0.5 * theta * (xa + xb)))


def saturation_voltage(vds, measured, ideal):
    """Drain-source voltage vc at which the conductance halves: I = ideal / (1 + vds / vc)."""
    if vds <= 0 or measured <= 0:
        raise MeasurementError("the saturation point needs a positive drain voltage and current")
    if measured >= ideal:
        raise MeasurementError("the channel does not lose conductance at the saturation point")
    return vds / (ideal / measured - 1)


def junction(v_low, i_low, v_high, i_high):
    """Saturation current (A) and slope voltage n*kT/q (V) of a diode from two forward points."""
    if v_high <= v_low:
        raise MeasurementError("the second forward voltage must be the higher")
    if not i_high > i_low > 0:
        raise MeasurementError("junction current does not rise with forward voltage")
    slope = (v_high - v_low) / math.log(i_high / i_low)
    return i_low / math.exp(v_low / slope), slope


def resistance(volts, amps):
    if amps == 0 or not math.isfinite(amps):
        raise MeasurementError("resistor carries no current")
    value = volts / amps
    if value <= 0:
        raise MeasurementError("resistance is not positive")
    return value


def tank(matrix, omega):
    """Series inductance (H) and resistance (ohm) of the tank from its 2 x 2 Y matrix."""
    y = -np.asarray(matrix, complex)[0, 1]
    if y == 0:
        raise MeasurementError("tank passes no current")
    z = 1 / y
    if z.real <= 0 or z.imag <= 0:
        raise MeasurementError("tank is not a lossy inductor")
    return float(z.imag / omega), float(z.real)


# Largest relative error of the fitted inductor branch over the band.
INDUCTOR_FIT_TOLERANCE = 1e-3


def inductor_admittance(frequency, inductance, resistance, conductance, capacitance):
    """Admittance of the model's shunt inductor branch: series L and R, shunt G and C."""
    omega = 2 * np.pi * np.asarray(frequency, float)
    return 1 / (resistance + 1j * omega * inductance) + conductance + 1j * omega * capacitance


def shunt_inductor(frequency, admittance, dc_resistance):
    """Series inductance (H) and resistance (ohm), shunt conductance (S) and capacitance (F) of
    an inductor to ground, and the largest relative error of the fit over the band.

    `admittance` is the one-port admittance over the band. The series resistance
    in parallel with the shunt conductance gives `dc_resistance`. For a trial
    inductance the shunt terms are linear, so they come from least squares, and
    the inductance is the one that leaves the smallest residue. The shunt
    capacitance and the series inductance are told apart by how the susceptance
    moves over the band.
    """
    frequency = np.asarray(frequency, float)
    y = np.asarray(admittance, complex)
    if frequency.ndim != 1 or y.shape != frequency.shape or len(frequency) < 3:
        raise MeasurementError("the inductor fit needs the admittance at three frequencies or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(y))):
        raise MeasurementError("the inductor's admittance holds a value that is not finite")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("the inductor's frequencies do not rise from above zero")
    if not (math.isfinite(dc_resistance) and dc_resistance > 0):
        raise MeasurementError("the inductor's DC resistance is not positive")
    if np.any(y == 0):
        raise MeasurementError("the inductor passes no current")
    z = 1 / y
    if np.any(z.imag <= 0):
        raise MeasurementError("the one-port is not inductive over the band")

    omega = 2 * np.pi * frequency
    columns = np.vstack([np.concatenate([np.ones_like(omega), np.zeros_like(omega)]),
                         np.concatenate([np.zeros_like(omega), omega])]).T
    scale = np.concatenate([np.abs(y), np.abs(y)])

    def shunt(inductance):
        resistance = dc_resistance
        for _ in range(4):
            rest = y - 1 / (resistance + 1j * omega * inductance)
            target = np.concatenate([rest.real, rest.imag])
            terms, *_ = np.linalg.lstsq(columns / scale[:, None], target / scale, rcond=None)
            resistance = 1 / (1 / dc_resistance - terms[0]) if terms[0] * dc_resistance < 0.5 \
                else dc_resistance
        return resistance, terms, float(np.linalg.norm((columns @ terms - target) / scale))

    centre = len(omega) // 2
    apparent = z[centre].imag / omega[centre]
    low, high = 0.2 * apparent, 1.5 * apparent
    found = minimize_scalar(lambda value: shunt(value)[2], bounds=(low, high), method="bounded",
                            options={"xatol": 1e-9 * apparent, "maxiter": 500})
    inductance = float(found.x)
    if not low * 1.001 < inductance < high * 0.999:
        raise MeasurementError("the inductor fit ends at the edge of its search")
    resistance, (conductance, capacitance), _ = shunt(inductance)
    if not (0 < conductance < 0.5 / dc_resistance) or capacitance < 0:
        raise MeasurementError(f"the inductor fit gives a shunt of {conductance:.3g} S and "
                               f"{capacitance:.3g} F, which is not a passive branch")
    fitted = inductor_admittance(frequency, inductance, resistance, conductance, capacitance)
    error = float(np.max(np.abs(fitted - y) / np.abs(y)))
    if error > INDUCTOR_FIT_TOLERANCE:
        raise MeasurementError(f"the inductor branch misses its run by {error:.2e} of the admittance")
    return inductance, float(resistance), float(conductance), float(capacitance), error


def wiring(capacitors, net_names, grounds, known):
    """Extracted capacitors summed into the model's parameters cw_<a>_<b>.

    `net_names` maps extracted nets to model nodes, `grounds` lists the nets
    held at a fixed potential (they become gnd), and `known` is the set of the
    model's parameter names. A capacitor with no parameter to go to fails.
    """
    sums = {}
    for a, b, value in capacitors:
        nodes = []
        for net in (a, b):
            if net in grounds:
                nodes.append("gnd")
            elif net in net_names:
                nodes.append(net_names[net])
            else:
                raise MeasurementError(f"extracted net {net} has no node in the model")
        if nodes[0] == nodes[1]:
            continue
        for first, second in (nodes, nodes[::-1]):
            name = f"cw_{first}_{second}"
            if name in known:
                sums[name] = sums.get(name, 0.0) + value
                break
        else:
            raise MeasurementError(f"capacitance between {a} and {b} has no parameter in the model")
    return sums


def replica_time_constant(trip_s, threshold, rising):
    """Time constant of a first-order replica that trips at `threshold` (share of the supply)."""
    if not 0 < threshold < 1:
        raise MeasurementError(f"replica trips at {threshold:.3f} of the supply")
    if trip_s <= 0:
        raise MeasurementError("replica trips before its edge")
    remaining = 1 - threshold if rising else threshold
    return trip_s / math.log(1 / remaining)


def model_parameters(path):
    """Parameter names that a Verilog-A file declares."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: model source is missing")
    names = []
    for statement in re.findall(r"parameter\s+real\s+([^;]+);", path.read_text()):
        names += [item.split("=")[0].strip() for item in statement.split(",")]
    if not names:
        raise MeasurementError(f"{path}: declares no parameter")
    return names
