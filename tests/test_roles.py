from sabrel.devices import Device
from sabrel.roles import plain_net, role_of


def fet(name, drain, gate, source):
    return Device(f"m.xdut.{name}.msky130_fd_pr__nfet_01v8_lvt", drain, gate, source, "nmos")


def test_nets_of_either_netlist():
    assert plain_net("xdut.x1.a1") == plain_net("xdut.x1_a1") == "a1"
    assert plain_net("xdut.xn") == "xn"
    assert plain_net("0") == "vss"
    assert plain_net("VBP") == "vbp"


def test_roles_on_both_sides():
    assert role_of(fet("x1.xmm1", "xdut.x1.m1", "xdut.x1.a1", "0")) == ("master", 1)
    assert role_of(fet("x1.xmm2", "xdut.x1_m2", "xdut.x1_a2", "0")) == ("master", 2)
    assert role_of(fet("x1.xmsc1a", "outp", "vcns", "xdut.x1.d1a")) == ("slave_a_cascode", 1)
    assert role_of(fet("x1.xmsc2a", "outn", "vcns", "xdut.x1.d2a")) == ("slave_a_cascode", 2)
    assert role_of(fet("x1.xmpoc2", "outp", "vcp", "xdut.x1.f2")) == ("cross_output_cascode", 2)
    assert role_of(fet("x1.xmpd2", "xdut.x1.e2", "xdut.xp", "vdd")) == ("cross_diode", 2)
    assert role_of(fet("x1.xmp2", "xdut.x1.a2", "inn", "xdut.x1.s2")) == ("pair", 2)


def test_cmfb_and_fixture_devices_have_no_role():
    assert role_of(fet("x2.xmt", "xdut.x2.t", "vbp", "vdd")) is None
    assert role_of(fet("x1.xmm1", "xdut.x1.m1", "xdut.x1.a2", "0")) is None
