"""Reset switch leakage and node capacitance"""

import numpy as np

# BSIM4 instance currents that the drain and source formulas read
CURRENTS = ["id", "ibd", "igidl", "igd", "igcd", "igcs", "isub"]
SOURCE_CURRENTS = ["id", "ibs", "igisl", "igs", "igcd", "igcs", "isub"]

# Instance capacitances of a MOSFET's gate and of its drain, in F
GATE_CAPACITANCES = ["cgg", "cgso", "cgdo", "cgbo"]
DRAIN_CAPACITANCES = ["cdd", "css", "cgdo", "capbd"]
SOURCE_CAPACITANCES = ["cdd", "css", "cgso", "capbs"]


def polarity(model):
    if "__nfet_" in model:
        return 1
    if "__pfet_" in model:
        return -1
    raise ValueError(f"{model} is not a kit MOSFET")


def forward(kind, drain_volts, source_volts):
    """True where BSIM4 runs the device in its own forward mode (type times V_DS at least 0)."""
    return kind * (np.asarray(drain_volts, dtype=float) - np.asarray(source_volts, dtype=float)) >= 0


def drain_current(kind, forward_mode, currents):
    """Return the current into a MOSFET at its drain terminal, from ngspice's BSIM4 currents.

    kind is +1 for an nfet and -1 for a pfet; forward_mode is True where type * V_DS >= 0.
    ngspice reports [id] along the device's own mode, [ibd], [igidl] and [igd] at the real
    drain, and [igcd], [igcs] and [isub] at the drain of its own mode, so the channel term
    turns sign and the partitioned gate current swaps in reverse mode, and the impact
    ionisation current leaves the real drain only in forward mode. Every current is in the
    polarity of the device type.
    """
    mode = np.where(forward_mode, 1.0, -1.0)
    gate_to_drain = np.where(forward_mode, currents["igcd"], currents["igcs"])
    impact = np.where(forward_mode, currents["isub"], 0.0)
    return kind * (mode * currents["id"] - currents["ibd"] + currents["igidl"] - currents["igd"]
                   - gate_to_drain + impact)


def source_current(kind, forward_mode, currents):
    """Return the current into a MOSFET at its source terminal, the mirror of drain_current.

    An extracted layout may put a switch's floating gate on its source. The channel term
    leaves the source in the device's own forward mode, [ibs], [igisl] and [igs] sit at the
    real source, the partitioned gate current swaps with the mode, and the impact ionisation
    current leaves the real source only in reverse mode, where it is the drain of the
    device's own mode.
    """
    mode = np.where(forward_mode, 1.0, -1.0)
    gate_to_source = np.where(forward_mode, currents["igcs"], currents["igcd"])
    impact = np.where(forward_mode, 0.0, currents["isub"])
    return kind * (-mode * currents["id"] - currents["ibs"] + currents["igisl"] - currents["igs"]
                   - gate_to_source + impact)


def source_capacitance(forward_mode, values):
    """The capacitance that a MOSFET's source adds to its node."""
    intrinsic = values["css"] if forward_mode else values["cdd"]
    return intrinsic + values["cgso"] + values["capbs"]


def gate_capacitance(values):
    return sum(values[name] for name in GATE_CAPACITANCES)


def drain_capacitance(forward_mode, values):
    """The capacitance that a MOSFET's drain adds to its node; BSIM4 reports the intrinsic
    part at the drain of its own mode."""
    intrinsic = values["cdd"] if forward_mode else values["css"]
    return intrinsic + values["cgdo"] + values["capbd"]
