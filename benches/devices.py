"""MUDIF core devices by role"""

import netlist

CORE = "mudif_intcore"

ROLES = ["input_pair", "input_sources", "output_devices", "cmff_copies", "cmff_diodes_sense",
         "switches", "dummies"]
SWITCH_GATES = {"fgrst", "fgrstb", "clamp", "clampb"}
NODES = {"inp", "inn"}

# The roles follow from each device's wiring, not its name, because an extracted layout
# renames its devices, splits them into fingers and swaps drain and source freely.


def role(element):
    """The role of one kit MOSFET of the core, from its terminals; a device that fits no role
    raises."""
    if not netlist.kit_device(element) or len(element.nodes) < 4:
        raise netlist.NetlistError(f"{element.name} is not a kit MOSFET of {CORE}")
    drain, gate, source = element.nodes[:3]
    channel = {drain, source}
    pfet = "pfet" in element.model

    # Check the wiring, most specific first
    if {drain, gate, source} in ({"vss"}, {"vdd"}, {"vddc"}):
        return "dummies"
    if gate in SWITCH_GATES:
        return "switches"
    if not pfet and gate in ("fgip", "fgin") and "vss" in channel:
        return "input_pair"
    if pfet and gate == "vbpi" and "vdd" in channel and channel & NODES:
        return "input_sources"
    if not pfet and gate in ("fgop", "fgon") and "vss" in channel:
        return "cmff_diodes_sense" if "vs" in channel else "output_devices"
    if pfet and gate == "fgm" and channel & {"vdd", "vddc"}:
        return "cmff_diodes_sense" if "vs" in channel else "cmff_copies"
    raise netlist.NetlistError(f"core device {element.name} ({' '.join(element.nodes[:4])}) fits no role")


def core_roles(cells):
    """Every kit MOSFET of the core by name, with its role."""
    core = cells.get(CORE)
    if core is None:
        raise netlist.NetlistError(f"no subcircuit {CORE}")
    return {element.name: role(element) for element in core.elements if netlist.kit_device(element)}


def check_core(cells):
    """Every kit MOSFET of the core must have a role."""
    return core_roles(cells)


def members(cells, wanted):
    if wanted not in ROLES:
        raise netlist.NetlistError(f"no role {wanted}")
    return [name for name, found in core_roles(cells).items() if found == wanted]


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

    A device whose channel ends on one net, or whose gate sits on one end of its channel, is
    parked (int1 and int2 do so with pair C, whose copies' rail they ground), and the reset
    switches and clamps are off when awake.
    """
    path = core_path(integrator)
    roles = core_roles(cells)
    names = []
    for element in cells[CORE].elements:
        if element.name not in roles or roles[element.name] in ("switches", "dummies"):
            continue
        drain, gate, source = (netlist.resolve(cells, top, path, node) for node in element.nodes[:3])
        if drain != source and gate not in (drain, source):
            names.append(element.name)
    return names


def groups(cells, top, integrator, wanted):
    """The biased devices of one role in one integrator, grouped by the nets of their terminals.

    An extracted layout splits a device into fingers, each its own element, so a group holds
    every finger of the devices that share those nets, with their summed width.
    """
    path = core_path(integrator)
    carrying = set(biased(cells, top, integrator))
    found = {}
    for element in cells[CORE].elements:
        if element.name not in carrying or role(element) != wanted:
            continue
        drain, gate, source = (netlist.resolve(cells, top, path, node) for node in element.nodes[:3])
        key = (frozenset((drain, source)), gate)
        names, total = found.get(key, ([], 0.0))
        found[key] = (names + [element.name], total + netlist.width(element))
    return list(found.values())
