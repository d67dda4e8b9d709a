import math
import sys
from pathlib import Path

import pytest

LAYOUT = Path(__file__).resolve().parent.parent / "layout"
sys.path.insert(0, str(LAYOUT))
import wiring  # noqa: E402

UNIT = 350.0


def strap_network(segments=4, shared=False):
    """1 mA through a unit and a Metal2 strap of 100 um by 2 um (50 squares, 4.4 ohm) to the star."""
    network = wiring.Network()
    network.device("port", "bottom", UNIT, "unit")
    step = 100.0 / segments
    nodes = ["bottom"] + [f"s{k}" for k in range(1, segments)] + ["star"]
    for a, b in zip(nodes, nodes[1:]):
        network.metal(a, b, "m2", step, 2.0, "strap")
    if shared:
        network.device("second", "bottom", UNIT, "second unit")
    return network


# KNOWN ANSWERS

def test_uniform_strap_drop():
    network = strap_network()
    volts = network.solve({"port": 1e-3}, "star")
    ideal = network.solve_ideal({"port": 1e-3}, "star")
    # 50 squares at 0.088 ohm is 4.4 ohm: 4.4 mV on 350 mV
    assert volts["bottom"] == pytest.approx(4.4e-3, rel=1e-12)
    assert ideal["port"] == pytest.approx(0.350, rel=1e-12)
    assert wiring.error_pct(volts["port"], ideal["port"]) == pytest.approx(1.2571428571, rel=1e-9)


def test_segments_do_not_change_the_strap():
    one = strap_network(segments=1).solve({"port": 1e-3}, "star")["port"]
    ten = strap_network(segments=10).solve({"port": 1e-3}, "star")["port"]
    assert one == pytest.approx(ten, rel=1e-12)


def test_shared_return_doubles_the_error():
    # Two units, each with its own 1 mA: on a shared strap each port sees both currents.
    network = strap_network(shared=True)
    currents = {"port": 1e-3, "second": 1e-3}
    volts = network.solve(currents, "star")
    ideal = network.solve_ideal(currents, "star")
    assert wiring.error_pct(volts["port"], ideal["port"]) == pytest.approx(2.5142857143, rel=1e-9)
    assert wiring.error_pct(volts["second"], ideal["second"]) == pytest.approx(2.5142857143, rel=1e-9)


def test_via_arrays_and_stitched_ladder():
    network = wiring.Network()
    network.vias("a", "b", "m1", 8, "Via1")
    network.vias("b", "star", "m5", 2, "TopVia1")
    assert network.solve({"a": 1.0}, "star")["a"] == pytest.approx(9.0 / 8 + 2.2 / 2, rel=1e-12)

    # Metal2 and Metal3, 10 um by 1 um, joined at both ends by one via: 0.88 ohm each,
    # the pair 0.44 ohm with 9 ohm vias in series with one of them
    network = wiring.Network()
    wiring.ladder(network, "p", ["m2", "m3"], [0.0, 10.0], 1.0, [[1, 1]], "pair")
    network.resistor("in", wiring.node("p", "m2", 0), 1e-9, "lead")
    network.resistor(wiring.node("p", "m2", 1), "star", 1e-9, "lead")
    upper = 9.0 + 0.88 + 9.0
    expected = 1 / (1 / 0.88 + 1 / upper)
    assert network.solve({"in": 1.0}, "star")["in"] == pytest.approx(expected, rel=1e-6)


def test_sense_taps_average_the_tops():
    # Five units, each 2 ohm from the star, forced through unequal leads: equal taps
    # with no current read the mean of the tops, which is 5 mA (350 + 2) / 5 whatever
    # the leads do to the share of each unit.
    network = wiring.Network()
    for k in range(5):
        network.resistor("force", f"top{k}", 1.0 + 3 * k, f"force lead {k}")
        network.device(f"top{k}", f"bottom{k}", UNIT, f"unit {k}")
        network.resistor(f"bottom{k}", "star", 2.0, f"return {k}")
        network.device(f"top{k}", "sense", 165.0, f"tap {k}")
    volts = network.solve({"force": 5e-3}, "star")
    ideal = network.solve_ideal({"force": 5e-3}, "star")
    tops = [volts[f"top{k}"] for k in range(5)]
    assert volts["sense"] == pytest.approx(sum(tops) / 5, rel=1e-9)
    assert ideal["sense"] == pytest.approx(5e-3 * UNIT / 5, rel=1e-12)
    assert wiring.error_pct(volts["sense"], ideal["sense"]) == pytest.approx(100 * 2 / 350, rel=1e-9)
    assert wiring.error_pct(volts["force"], ideal["force"]) > 1.0


def test_rppd_nominal_values():
    assert wiring.rppd_ohms(4.0, 5.13) == pytest.approx(260 * 5.13 / 4.006 + 17.5, rel=1e-12)
    assert wiring.rppd_ohms(2.0, 1.0) == pytest.approx(164.6, abs=0.05)


def test_vias_shared_to_nearest_node():
    centres = [(x, 0.0) for x in (-3.0, -0.4, 0.2, 2.4, 2.6, 9.0)]
    assert wiring.share(centres, [0.0, 5.0], 2.5) == [3, 1]


# MISSING OR GARBLED INPUT

def test_bad_elements_fail():
    network = wiring.Network()
    with pytest.raises(ValueError, match="no sheet resistance"):
        network.metal("a", "b", "m7", 1.0, 1.0, "strap")
    with pytest.raises(ValueError, match="um by"):
        network.metal("a", "b", "m2", 1.0, 0.0, "strap")
    with pytest.raises(ValueError, match="vias"):
        network.vias("a", "b", "m1", 0, "empty array")
    with pytest.raises(ValueError, match="vias"):
        network.vias("a", "b", "m1", 2.5, "half a via")
    with pytest.raises(ValueError, match="no via above"):
        network.vias("a", "b", "tm1", 4, "TopVia2")
    with pytest.raises(ValueError, match="both ends"):
        network.resistor("a", "a", 1.0, "loop")
    with pytest.raises(ValueError, match="resistance"):
        network.resistor("a", "b", math.nan, "garbled")
    with pytest.raises(ValueError, match="positive"):
        wiring.rppd_ohms(0.0, 1.0)


def test_bad_networks_fail():
    network = strap_network()
    with pytest.raises(ValueError, match="not in the network"):
        network.solve({"nowhere": 1e-3}, "star")
    with pytest.raises(ValueError, match="reference"):
        network.solve({"port": 1e-3}, "ground")
    with pytest.raises(ValueError, match="not in the network"):
        network.solve_ideal({"nowhere": 1e-3}, "star")
    network.metal("island", "lake", "m1", 1.0, 1.0, "floating strap")
    with pytest.raises(ValueError, match="no path"):
        network.solve({"port": 1e-3}, "star")


def test_bad_ladders_and_figures_fail():
    network = wiring.Network()
    with pytest.raises(ValueError, match="via counts"):
        wiring.ladder(network, "p", ["m1", "m2"], [0.0, 5.0], 1.0, [[1]], "short list")
    with pytest.raises(ValueError, match="rise"):
        wiring.ladder(network, "p", ["m1"], [5.0, 0.0], 1.0, [], "backwards")
    with pytest.raises(ValueError):
        wiring.error_pct(0.35, 0.0)
    with pytest.raises(ValueError):
        wiring.error_pct(math.inf, 0.35)


# DRAWN CORE

def test_drawn_tails_sense_past_their_force_wiring():
    # Draws the tail arrays from the kit's cells (KLayout, once into build/layout/cells).
    import gdstk
    import lna_core

    library = gdstk.Library("test")
    kit = lna_core.Kit(library)
    ports = []
    arrays = lna_core.tails(kit, gdstk.Cell("tails"), -2.4, lambda name, layer, box: ports.append(name))
    assert sorted(ports) == ["rep", "sense1", "tail1", "tail2"]
    figures = lna_core.wiring_errors(arrays["network"], arrays)
    assert all(0 < value < 0.3 for value in figures.values())
    assert figures["tail1_sense_pct"] < figures["tail1_port_pct"] / 2

    # one tap left out: the sense no longer averages every unit, and the figure moves
    network = lna_core.wiring.Network()
    network.branches = [branch for branch in arrays["network"].branches if branch[3] != "sense tap 0"]
    moved = lna_core.wiring_errors(network, arrays)["tail1_sense_pct"]
    assert moved != pytest.approx(figures["tail1_sense_pct"], rel=1e-3)


# EXTRACTED CORE AGAINST THE DRAWING

CORE = Path(__file__).parent / "cases" / "wiring" / "core.spice"


def test_extracted_core_holds_the_drawn_units():
    import lna_core

    found = lna_core.extracted_units(CORE)
    assert found[("gnd", "tail1", "4u", "5.13u")] == 5
    assert found[("sense1", "tail1", "2u", "1u")] == 5
    assert found[("gnd", "shunt_top", "4u", "5.13u")] == 13     # one written on a continuation line
    assert ("gnd", "gnd", "4u", "5.13u") not in found
    lna_core.check_extracted(CORE)


@pytest.mark.parametrize("old, new, message", [
    ("X5 tail1 sense1", "X5 tail1 tail1", "between sense1 and tail1"),        # a tap shorted
    ("X16 net_1 rep", "X16 net_1 rep_open", "replica"),                       # rep not on the string
    ("X25 shunt_top net_9", "X25 net_9b net_9", "replica"),                   # a break in the string
    ("X26 gnd shunt_top", "X26 gnd net_5", "replica"),                        # a shunt on the wrong node
    ("X13 tail2 gnd gnd rppd l=5.13u", "X13 tail2 gnd gnd rppd l=5.14u", "tail2"),
])
def test_extracted_core_that_differs_fails(tmp_path, old, new, message):
    import lna_core

    text = CORE.read_text()
    assert old in text
    (tmp_path / "core.spice").write_text(text.replace(old, new, 1))
    with pytest.raises(ValueError, match=message):
        lna_core.check_extracted(tmp_path / "core.spice")


def test_extracted_core_missing_or_garbled_fails(tmp_path):
    import lna_core

    with pytest.raises(FileNotFoundError):
        lna_core.check_extracted(tmp_path / "none.spice")
    (tmp_path / "other.spice").write_text(".subckt mixer a b\nX0 a b gnd rppd w=4u l=5.13u\n.ends\n")
    with pytest.raises(ValueError, match="no subcircuit lna_core"):
        lna_core.check_extracted(tmp_path / "other.spice")
    (tmp_path / "garbled.spice").write_text(CORE.read_text().replace("w=2u", "w"))
    with pytest.raises(ValueError, match="without its size"):
        lna_core.check_extracted(tmp_path / "garbled.spice")
