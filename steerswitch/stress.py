# =============================================================================
# stress.py    device ratings and peak stress of the switch core
# =============================================================================
import numpy as np

from steerswitch import MeasurementError

# -----------------------------------------------------------------------------
# Ratings
# -----------------------------------------------------------------------------
GATE_LIMIT_V = 5.5
VDS_LIMIT_V = 10.5
# SkyWater SKY130 PDK documentation, Device Details, MiM Capacitor: the models
# hold for |Vc0 - Vc1| of 0 to 5.0 V.
MIM_LIMIT_V = 5.0
# The kit's MOS junctions never break down in simulation (diomod 1), so a
# reverse bias past this counts as out of rating.
JUNCTION_LIMIT_V = 12.0

LIMITS = {"gate": GATE_LIMIT_V, "vds": VDS_LIMIT_V, "mim": MIM_LIMIT_V, "junction": JUNCTION_LIMIT_V}

# -----------------------------------------------------------------------------
# Nodes of the core in the whole IP
# -----------------------------------------------------------------------------
DEVICES = {
    "m1": ("v(xdut.xcore.g1)", "v(xdut.tx_core)", "v(xdut.ant_core)"),
    "m2": ("v(xdut.xcore.g2)", "v(xdut.xcore.d2)", "v(xdut.xcore.s2)"),
    "m3": ("v(xdut.xcore.g3)", "v(xdut.rx_core)", None),
}

# Each MIM across its own plates; Cbal is two in series about cb2
MIMS = {
    "c1": ("v(xdut.ant_core)", "v(xdut.xcore.d2)"),
    "c2": ("v(xdut.rx_core)", "v(xdut.xcore.s2)"),
    "cbal_gate": ("v(xdut.xcore.g2)", "v(xdut.xcore.cb2)"),
    "cbal_drain": ("v(xdut.xcore.cb2)", "v(xdut.xcore.d2)"),
}

# n+ regions of each device and the p-well they sit in; M3 sits in the substrate
JUNCTIONS = {
    "m1": (("v(xdut.tx_core)", "v(xdut.ant_core)"), "v(xdut.pw1)"),
    "m2": (("v(xdut.xcore.d2)", "v(xdut.xcore.s2)"), "v(xdut.pw2)"),
    "m3": (("v(xdut.rx_core)",), None),
}


# -----------------------------------------------------------------------------
# Peak stress
# -----------------------------------------------------------------------------
def trace_of(vectors, name, length):
    if name is None:
        return np.zeros(length)
    if name not in vectors:
        raise MeasurementError(f"{name} is not saved")
    return vectors[name][1]


def stresses(vectors, inside=None):
    """Peak stress of every device and capacitor, over the samples where `inside` is true."""
    time = vectors["v(ant)"][0]
    inside = np.ones(time.size, bool) if inside is None else inside

    def trace(name):
        values = trace_of(vectors, name, time.size)
        if values.size != time.size:
            raise MeasurementError(f"{name} has {values.size} points, v(ant) {time.size}")
        return values[inside]

    figures = {}
    for device, (gate, drain, source) in DEVICES.items():
        vg, vd, vs = trace(gate), trace(drain), trace(source)
        figures[f"{device}_vgs_v"] = float(np.max(np.abs(vg - vs)))
        figures[f"{device}_vgd_v"] = float(np.max(np.abs(vg - vd)))
        figures[f"{device}_vds_v"] = float(np.max(np.abs(vd - vs)))
    for capacitor, (top, bottom) in MIMS.items():
        figures[f"{capacitor}_v"] = float(np.max(np.abs(trace(top) - trace(bottom))))
    for device, (regions, well) in JUNCTIONS.items():
        body = trace(well)
        figures[f"{device}_junction_v"] = float(max(np.max(trace(region) - body) for region in regions))

    figures["gate_v"] = max(figures[f"{device}_{name}_v"] for device in DEVICES for name in ("vgs", "vgd"))
    figures["vds_v"] = max(figures[f"{device}_vds_v"] for device in DEVICES)
    figures["mim_v"] = max(figures[f"{capacitor}_v"] for capacitor in MIMS)
    figures["junction_v"] = max(figures[f"{device}_junction_v"] for device in JUNCTIONS)
    figures["margin_v"] = margin(figures)
    return figures


def margin(figures):
    """Least headroom of gate, drain-source, MIM and junction stress to their ratings."""
    return float(min(LIMITS[part] - figures[f"{part}_v"] for part in LIMITS))
