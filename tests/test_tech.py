"""laygo2 technology tests."""

from ecrow import tech


def test_grids_follow_the_tracks():
    grids = tech.load_grids()
    routing = grids["routing_li1_met1"]
    assert list(routing[0, 0]) == [240, 185]
    assert list(routing[2, 9]) == [1200, 3515]
    assert list(grids["placement_row"][3, 1]) == [1440, 4070]
    assert list(grids["placement_device"][3, 2]) == [720, 370]


def test_route_drops_vias_on_pins():
    routing = tech.load_grids()["routing_li1_met1"]
    wires = routing.route(mn=[[0, 1], [3, 1]], via_tag=[True, True])
    kinds = [type(item).__name__ for item in wires]
    assert kinds == ["VirtualInstance", "Rect", "VirtualInstance"]


def test_template_library():
    assert set(tech.load_templates().keys()) == {"nfet", "pfet", "ptap", "ntap", "guard_ring", "via_stack",
                                                 "nfet_core", "pfet_core", "via_mcon"}
