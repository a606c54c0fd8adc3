import pytest

from palm import bench, spice

PORTS = "inp inn outp outn vdd vddq vss int_rst int_rst_n bank_en"


def test_first_definition_wins(tmp_path):
    schematic = tmp_path / "section2.spice"
    schematic.write_text(f".subckt section2 {PORTS}\n.ends section2\n")
    extracted = tmp_path / "cells.spice"
    extracted.write_text("\n".join([
        '.include "other.spice"',
        "* section1, extracted by Magic", f".subckt section1 {PORTS}", ".ends section1",
        "* section3, extracted by Magic", f".subckt SECTION3 {PORTS}", ".ends SECTION3", ""]))
    (tmp_path / "other.spice").write_text(f"* section1, extracted by Magic\n.subckt other {PORTS}\n"
                                          ".ends other\n")
    later = tmp_path / "later.spice"
    later.write_text(f"* section2, extracted by Magic\n.subckt section2 {PORTS}\n.ends section2\n")
    found = bench.first_definitions([extracted, schematic, later], bench.DRAWN)
    assert found["section1"]["extracted"] and found["section3"]["extracted"]
    assert not found["section2"]["extracted"]
    assert found["section2"]["file"] == str(schematic)
    assert "output_stage" not in found


def test_mark_must_name_the_block(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f"* section1, extracted by Magic\n.subckt section2 {PORTS}\n.ends section2\n")
    assert not bench.first_definitions([netlist], bench.DRAWN)["section2"]["extracted"]


def test_views_cover_every_drawn_block():
    for view, paths in bench.VIEWS.items():
        assert sorted(paths) == sorted(bench.DRAWN), view


def test_plain_view(monkeypatch):
    monkeypatch.delenv("PALM_VIEW", raising=False)
    monkeypatch.delenv("PALM_SECTION1", raising=False)
    assert bench.plain_view() == "extracted"
    monkeypatch.setenv("PALM_VIEW", "design")
    assert bench.plain_view() == "design"
    monkeypatch.setenv("PALM_VIEW", "layout")
    with pytest.raises(spice.SimulationError, match="PALM_VIEW"):
        bench.plain_view()
    monkeypatch.setenv("PALM_VIEW", "schematic")
    monkeypatch.setenv("PALM_SECTION1", "schematic")
    with pytest.raises(spice.SimulationError, match="PALM_SECTION1"):
        bench.plain_view()
