import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import node_resistance  # noqa: E402

KIT = {"Metal3": 0.1, "Metal4": 0.1, "TopMetal2": 0.01, "Via3": 9.0}


def metal(a, b, ohms):
    return {"a": a, "b": b, "layer": "Metal3", "length": ohms * 10.0, "width": 1.0, "cuts": 0}


def tap(point, role, units=0.0, part=""):
    return {"point": point, "role": role, "units": units, "part": part}


def test_line_from_one_end():
    # two taps 1 ohm apart on a line fed from one end: transfer resistance min(i, j) ohms
    net = {"edges": [metal("sink", "one", 1.0), metal("one", "two", 1.0)],
           "taps": [tap("one", "driver"), tap("two", "driver"), tap("one", "reader"),
                    tap("two", "reader"), tap("sink", "capacitor", 4.0, "main")]}
    assert node_resistance.node_resistance(net, KIT, ("main",)) == pytest.approx(1.25)


@pytest.mark.parametrize("left, right, expected", [(4.0, 2.0, 1.375), (2.0, 4.0, 2.375)])
def test_sinks_share_current_by_capacitance(left, right, expected):
    # a tap between two sinks of 1 and 3 units: R1 a^2 + R2 b^2 with a = 0.25, b = 0.75
    net = {"edges": [metal("a", "mid", left), metal("mid", "b", right)],
           "taps": [tap("mid", "driver"), tap("mid", "reader"), tap("a", "capacitor", 1.0, "main"),
                    tap("b", "capacitor", 3.0, "main")]}
    assert node_resistance.node_resistance(net, KIT, ("main",)) == pytest.approx(expected)


def test_bank_sinks_count_in_their_range_only():
    net = {"edges": [metal("main", "mid", 1.0), metal("mid", "bank", 1.0)],
           "taps": [tap("mid", "driver"), tap("mid", "reader"), tap("main", "capacitor", 1.0, "main"),
                    tap("bank", "capacitor", 1.0, "bank")]}
    assert node_resistance.node_resistance(net, KIT, ("main",)) == pytest.approx(1.0)
    assert node_resistance.node_resistance(net, KIT, ("main", "bank")) == pytest.approx(0.5)


def test_via_array_divides_by_its_cuts():
    via = {"a": "track", "b": "riser", "layer": "Via3", "length": 0.0, "width": 0.0, "cuts": 6}
    net = {"edges": [via, metal("riser", "sink", 0.5)],
           "taps": [tap("track", "driver"), tap("track", "reader"), tap("sink", "capacitor", 1.0, "main")]}
    assert node_resistance.node_resistance(net, KIT, ("main",)) == pytest.approx(2.0)


def test_broken_wiring_fails():
    no_sink = {"edges": [metal("one", "two", 1.0)], "taps": [tap("one", "driver"), tap("two", "reader")]}
    with pytest.raises(node_resistance.EstimateError):
        node_resistance.node_resistance(no_sink, KIT, ("main",))
    apart = {"edges": [metal("one", "two", 1.0), metal("three", "sink", 1.0)],
             "taps": [tap("one", "driver"), tap("two", "reader"), tap("sink", "capacitor", 1.0, "main")]}
    with pytest.raises(node_resistance.EstimateError):
        node_resistance.node_resistance(apart, KIT, ("main",))
    unknown = {"edges": [dict(metal("one", "sink", 1.0), layer="Metal9")],
               "taps": [tap("one", "driver"), tap("one", "reader"), tap("sink", "capacitor", 1.0, "main")]}
    with pytest.raises(node_resistance.EstimateError):
        node_resistance.node_resistance(unknown, KIT, ("main",))
    uncut = {"edges": [{"a": "one", "b": "sink", "layer": "Via3", "length": 0.0, "width": 0.0, "cuts": 0}],
             "taps": [tap("one", "driver"), tap("one", "reader"), tap("sink", "capacitor", 1.0, "main")]}
    with pytest.raises(node_resistance.EstimateError):
        node_resistance.node_resistance(uncut, KIT, ("main",))


def test_kit_file_is_read_and_checked(tmp_path):
    lines = [f"CONDUCTOR {name} {{THICKNESS=1.0 RPSQ=0.{index + 1}}}"
             for index, name in enumerate(node_resistance.METALS)]
    lines += [f"VIA {name} {{ FROM=a TO=b AREA=0.1 RPV={index + 2} }}"
              for index, name in enumerate(node_resistance.VIAS)]
    path = tmp_path / "kit.itf"
    path.write_text("\n".join(lines) + "\n")
    values = node_resistance.kit_resistances(path)
    assert values["Metal1"] == 0.1 and values["TopMetal2"] == 0.7
    assert values["Via1"] == 2.0 and values["TopVia2"] == 7.0
    path.write_text("\n".join(lines[1:]) + "\n")
    with pytest.raises(node_resistance.EstimateError):
        node_resistance.kit_resistances(path)
    with pytest.raises(node_resistance.EstimateError):
        node_resistance.kit_resistances(tmp_path / "missing.itf")
