from pathlib import Path

import pytest

from palm import model, synthesis

ROOT = Path(__file__).resolve().parents[1]
GROUPS = {"gA": ("n2", "n1"), "gB": ("n1", "n2"), "gQ": ("n1", "n1"), "c1": ("n1", "out"),
          "c2": ("n2", "out")}


def section(number):
    if not model.SECTIONS[number].is_file():
        pytest.fail(f"{model.SECTIONS[number]} not built (run make)")
    return model.section_lines(number)


@pytest.mark.parametrize("number", [1, 2, 3])
def test_groups_follow_synthesis(number):
    units, mirrors = model.cells_of(number, section(number))
    counts = synthesis.NETLISTED[number - 1]
    for name, nodes in GROUPS.items():
        found = sum(1 for unit in units if (unit.source, unit.drain) == nodes)
        assert found == counts[name], f"section {number} {name}"
    assert len(units) == sum(counts[name] for name in GROUPS)
    assert len(mirrors) == 2
    for mirror in mirrors:
        assert {key: int(value) for key, value in mirror.counts.items()} == {
            "nin": counts["n_in"], "n1": counts["n_a"], "n2": counts["n_d"]}


def test_model_netlist_replaces_every_cell():
    sections = {}
    parameters = {}
    for number in (1, 2, 3):
        lines = section(number)
        units, mirrors = model.cells_of(number, lines)
        sections[number] = (lines, units, mirrors)
        for cell in units + mirrors:
            kind = "transconductor" if isinstance(cell, model.Unit) else "current_mirror"
            parameters[cell.group] = dict(kind=kind, **{key: 1e-6 for key in model.MODEL_KEYS[kind]})
    text = model.model_netlist(parameters, sections)
    assert " transconductor" not in text and " current_mirror" not in text
    instances = [line for line in text.splitlines() if line.startswith("n")]
    expected = sum(len(units) + len(mirrors) for _, units, mirrors in sections.values())
    assert len(instances) == expected
    for line in instances:
        assert line.split()[-1] in parameters


@pytest.mark.parametrize("number", [1, 2, 3])
def test_section_wiring_must_name_its_nets(number):
    extracted = [f".subckt section{number} inp inn outp outn vdd vddq vss int_rst int_rst_n bank_en",
                 "Cw0 n1p nowhere 1e-15", f".ends section{number}"]
    with pytest.raises(model.ModelError, match="nowhere"):
        model.section_lines(number, extracted)


def test_split_netlist_takes_every_section_view(tmp_path):
    cell = tmp_path / "transconductor.spice"
    cell.write_text(".subckt transconductor ip in op on vdd vddq vss\n.ends transconductor\n")
    included = tmp_path / "section3.spice"
    included.write_text(".subckt section3 inp inn outp outn vdd vddq vss int_rst int_rst_n bank_en\n"
                        "Cw0 n1p vss 1e-15\n.ends section3\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join([
        f'.include "{cell}"',
        "* section1, extracted by Magic",
        ".subckt section1 inp inn outp outn vdd vddq vss int_rst int_rst_n bank_en",
        "C0 n1p vss 2e-15", ".ends section1",
        ".subckt section2 inp inn outp outn vdd vddq vss int_rst int_rst_n bank_en",
        "C0 n2p vss 3e-15", ".ends section2",
        f".include {included}",
        ".subckt output_stage inp inn outp outn vdd vss", ".ends output_stage", ""]))
    kept, views = model.split_netlist(netlist)
    assert sorted(views) == [1, 2, 3]
    assert views[3][1] == "Cw0 n1p vss 1e-15"
    assert not any("section" in line and line.startswith((".subckt", ".include")) for line in kept)
    assert ".subckt output_stage inp inn outp outn vdd vss" in kept
    assert f'.include "{cell}"' in kept
    netlist.write_text(netlist.read_text().replace(f".include {included}", ""))
    with pytest.raises(model.ModelError, match="section3"):
        model.split_netlist(netlist)


def test_pair_must_be_one_pair():
    with pytest.raises(model.ModelError):
        model.pair_of(["n1p", "n2n"], "xbad")
    assert model.pair_of(["n2n", "n2p"], "xgood") == "n2"


def test_drawn_devices():
    drawn = ["x", "X1 a b c d sg13_lv_nmos w=1u l=1u pre_layout=0", "x"]
    schematic = ["x", "XM1 a b c d sg13_lv_nmos w=1u l=1u m=1", "x"]
    assert model.drawn_devices(drawn)
    assert not model.drawn_devices(schematic)
    with pytest.raises(model.ModelError):
        model.drawn_devices(drawn[:2] + schematic[1:])
