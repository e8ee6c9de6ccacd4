"""The devices of one gm cell found by their nets, in the schematic or the extracted netlist."""

# each device of gm by its gate and channel nets, one side of the core; the other side swaps 1 and 2
# and, at the outputs, p and n
ROLES = {
    "tail": ("vbp", {"s1", "vdd"}),
    "pair": ("inp", {"s1", "a1"}),
    "master": ("a1", {"m1", "vss"}),
    "master_cascode": ("vcn", {"a1", "m1"}),
    "tune_sink": ("vtn", {"a1", "vss"}),
    "tune_source": ("vtp", {"g1", "vdd"}),
    "slave_a": ("g1", {"d1a", "vss"}),
    "slave_b": ("g1", {"d1b", "vss"}),
    "slave_a_cascode": ("vcns", {"outp", "d1a"}),
    "slave_b_cascode": ("vcns", {"xn", "d1b"}),
    "cross_diode": ("xn", {"e1", "vdd"}),
    "cross_diode_cascode": ("vcp", {"xn", "e1"}),
    "cross_output": ("xn", {"f1", "vdd"}),
    "cross_output_cascode": ("vcp", {"outn", "f1"}),
}
OTHER_SIDE = {"s1": "s2", "a1": "a2", "m1": "m2", "g1": "g2", "d1a": "d2a", "d1b": "d2b", "outp": "outn",
              "outn": "outp", "xn": "xp", "e1": "e2", "f1": "f2", "inp": "inn"}


def plain_net(net):
    """A net of the core as gm.sp names it, from the flattened name of either netlist."""
    name = net.lower().rsplit(".", 1)[-1]
    for prefix in ("x1_", "x2_"):
        if name.startswith(prefix):
            name = name[len(prefix):]
    return "vss" if name == "0" else name


def role_of(device):
    """(role, side) of a gm device, or None for the CMFB's and the fixture's."""
    gate = plain_net(device.gate)
    ends = {plain_net(net) for net in device.ends}
    for role, (role_gate, role_ends) in ROLES.items():
        if gate == role_gate and ends == role_ends:
            return role, 1
        if gate == OTHER_SIDE.get(role_gate, role_gate) and ends == {OTHER_SIDE.get(net, net) for net in role_ends}:
            return role, 2
    return None
