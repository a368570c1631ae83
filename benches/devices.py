"""MUDIF core devices by role"""

import netlist

CORE = "mudif_intcore"

# Every MOSFET of mudif_intcore, each in exactly one role
CORE_ROLES = {
    "input_pair": ["xmip", "xmin"],
    "input_sources": ["xmsip", "xmsin"],
    "output_devices": ["xmoap", "xmoan", "xmobp", "xmobn", "xmoc1p", "xmoc1n", "xmoc2p", "xmoc2n"],
    "cmff_copies": ["xmcap", "xmcan", "xmcbp", "xmcbn", "xmcc1p", "xmcc1n", "xmcc2p", "xmcc2n"],
    "cmff_diodes_sense": ["xmdp", "xmdn", "xmosp", "xmosn"],
    # xmss feeds the sense node as the drain sources feed the outputs
    "drain_sources": ["xmsap", "xmsan", "xmsbp", "xmsbn", "xmsc1p", "xmsc1n", "xmsc2p", "xmsc2n", "xmss"],
    "switches": ["xrip", "xrin", "xripp", "xrinp", "xrop", "xron", "xropp", "xronp", "xrm", "xrmp",
                 "xkp", "xkn", "xks", "xkpp", "xkpn"],
}

def role_of(name):
    roles = [role for role, names in CORE_ROLES.items() if name in names]
    if len(roles) != 1:
        raise netlist.NetlistError(f"core device {name} is in {len(roles)} roles, not one")
    return roles[0]


def check_core(cells):
    """Every kit MOSFET of the core must have a role."""
    core = cells.get(CORE)
    if core is None:
        raise netlist.NetlistError(f"no subcircuit {CORE}")
    for element in core.elements:
        if netlist.kit_device(element):
            role_of(element.name)


def device(cells, path, name):
    """The ngspice name of core device name in the core at path, such as
    m.xdut.xfilter.xint1.xcore.xmcap.msky130_fd_pr__nfet_01v8."""
    inner = netlist.kit_device(cells[CORE].element(name))
    if inner is None:
        raise netlist.NetlistError(f"{name} in {CORE} is not a kit MOSFET")
    return f"m.{path}.{name}.{inner}"


def core_path(integrator):
    """The instance path from the top of a channel bench to the core of one integrator."""
    return [("xdut", "mudif_top"), ("xfilter", "mudif_filter"), (integrator, f"mudif_{integrator[1:]}"),
            ("xcore", CORE)]


def biased(cells, top, integrator):
    """The core devices of one integrator that carry a current by design.

    A device whose drain or gate sits on its own source is parked (int1 and int2 do so with
    pair C), and the reset switches and clamps are off when awake.
    """
    path = core_path(integrator)
    names = []
    for element in cells[CORE].elements:
        if not netlist.kit_device(element) or role_of(element.name) == "switches":
            continue
        drain, gate, source = (netlist.resolve(cells, top, path, node) for node in element.nodes[:3])
        if source not in (drain, gate):
            names.append(element.name)
    return names
