import json
import math
from pathlib import Path

import numpy as np
import pytest

from palm import synthesis


@pytest.fixture(scope="module")
def result():
    return synthesis.design()


def fit_biquad(w, response):
    s = 1j * np.asarray(w)
    rows = np.stack([s * s, s, np.ones_like(s), -response * s, -response], axis=1)
    coefficients = np.linalg.lstsq(rows, response * s * s, rcond=None)[0].real
    n2, n1, n0, d1, d0 = coefficients
    w0 = math.sqrt(d0)
    return {"w0": w0, "q": w0 / d1, "wz": math.sqrt(n0 / n2), "eps": n1 / (n2 * d1),
            "high": n2}


def test_prototype_edges():
    edge = synthesis.stopband_edge()
    assert 1.39 < edge < 1.41
    assert edge < synthesis.SELECTIVITY
    assert synthesis.cutoff() == pytest.approx(1.0276, abs=2e-4)


def test_split_sections():
    sections = synthesis.split()
    expected = [(1.0094, 9.51, 1.4357), (0.8317, 2.22, 1.8275), (0.4704, 0.70, 4.6249)]
    for section, (w0, q, wz) in zip(sections, expected):
        assert section["w0"] == pytest.approx(w0, abs=1e-4)
        assert section["q"] == pytest.approx(q, abs=6e-3)
        assert section["wz"] == pytest.approx(wz, abs=1e-4)


def test_split_matches_prototype():
    check = synthesis.split_check()
    assert check["prototype"]["ripple_db"] == pytest.approx(0.5, abs=1e-3)
    assert check["prototype"]["stopband_db"] == pytest.approx(60.0, abs=0.01)
    assert check["ripple_error_db"] <= 0.05
    assert check["stopband_error_db"] <= 0.05


def test_biquad_solve_against_closed_form():
    counts = {"gA": 5, "gB": 3, "gQ": 2, "c1": 1, "c2": 7, "n_in": 4, "n_a": 3, "n_d": 2}
    w0, rho = 0.83, 1.1
    w = np.logspace(-2, 1, 301)
    s = 1j * w
    c1_node = counts["gA"] * rho / w0
    c2_node = counts["gB"] / (rho * w0)
    a, d = 3 / 4, 2 / 4
    denominator = c1_node * c2_node * s * s + counts["gQ"] * c2_node * s + counts["gA"] * counts["gB"]
    numerator = -(d * c1_node * c2_node * s * s + (d * counts["gQ"] - a * counts["c1"]) * c2_node * s
                  + (d * counts["gA"] + a * counts["c2"]) * counts["gB"])
    mapped = synthesis.biquad(counts, w0, rho, w)
    assert np.allclose(mapped["out"], numerator / denominator, rtol=1e-10, atol=0)
    assert np.allclose(mapped["v2"], -a * counts["gB"] / denominator, rtol=1e-10, atol=0)

    fitted = fit_biquad(w, mapped["out"])
    assert fitted["w0"] == pytest.approx(w0, rel=1e-9)
    assert fitted["q"] == pytest.approx(rho * counts["gA"] / counts["gQ"], rel=1e-9)
    ratio = 1 + a * counts["c2"] / (d * counts["gA"])
    assert fitted["wz"] == pytest.approx(w0 * math.sqrt(ratio), rel=1e-9)
    assert fitted["high"] == pytest.approx(-d, rel=1e-9)

    at_w0 = synthesis.biquad(counts, w0, rho, [w0])
    assert abs(at_w0["v2"][0] / at_w0["v1"][0]) == pytest.approx(rho, rel=1e-12)


def test_crossed_c1_cancels_s_term():
    counts = {"gA": 4, "gB": 1, "gQ": 3, "c2": 9, "n_in": 5, "n_a": 2, "n_d": 1}
    counts["c1"] = (1 / 5) * counts["gQ"] / (2 / 5)
    w0, rho = 1.0, 0.9
    ratio = 1 + 2 * counts["c2"] / (1 * counts["gA"])
    wz = w0 * math.sqrt(ratio)
    notch = synthesis.biquad(counts, w0, rho, [wz])["out"][0]
    assert abs(notch) < 1e-12
    counts["c1"] = -counts["c1"]
    assert abs(synthesis.biquad(counts, w0, rho, [wz])["out"][0]) > 0.1


def test_chosen_sections_meet_targets(result):
    w = np.logspace(-2, 1.2, 41)
    for item in result["sections"]:
        target = item["target"]
        counts = dict(item["counts"])
        fitted = fit_biquad(w, synthesis.biquad(counts, target["w0"], item["rho"], w)["out"])
        assert fitted["w0"] == pytest.approx(target["w0"], rel=0.003)
        assert fitted["q"] == pytest.approx(target["q"], rel=0.003)
        assert fitted["wz"] == pytest.approx(target["wz"], rel=item["fz_tolerance"])
        assert fitted["eps"] == pytest.approx(item["eps"], abs=1e-6)
        assert item["errors"]["fz"] == pytest.approx(fitted["wz"] / target["wz"] - 1, abs=1e-9)


def test_chosen_counts_are_whole_and_in_range(result):
    assert sorted(item["name"] for item in result["sections"]) == ["section1", "section2", "section3"]
    for item in result["sections"]:
        counts = item["counts"]
        assert all(isinstance(value, int) for value in counts.values())
        assert counts["n_in"] >= 2
        assert all(counts[key] >= 1 for key in ("gA", "gB", "gQ", "c2", "n_a", "n_d"))
        assert counts["c1"] >= 0
        assert synthesis.RHO_LOW <= item["rho"] <= synthesis.RHO_HIGH
        assert item["rho"] == pytest.approx(item["target"]["q"] * counts["gQ"] / counts["gA"])
        assert abs(item["errors"]["f0"]) <= 0.003
        assert abs(item["errors"]["q"]) <= 0.003
        assert abs(item["errors"]["fz"]) <= item["fz_tolerance"]
        exact = counts["n_d"] * counts["gQ"] / counts["n_a"]
        assert item["eps"] == pytest.approx(1 - counts["c1"] / exact)
        if counts["c1"] == 0:
            assert any(item["name"] in warning and "c1" in warning for warning in result["warnings"])


def test_capacitances(result):
    unit = result["g_u"] / (2 * math.pi * result["fp"])
    for item in result["sections"]:
        counts, cap = item["counts"], item["capacitance"]
        w0 = item["target"]["w0"]
        assert cap["c1_total"] == pytest.approx(counts["gA"] * item["rho"] * unit / w0)
        assert cap["c2_total"] == pytest.approx(counts["gB"] * unit / (item["rho"] * w0))
        parasitic2 = 9e-15 * (counts["gA"] + counts["c2"]) + 12e-15 * counts["gB"]
        assert cap["c2_parasitic"] == pytest.approx(parasitic2)
        assert cap["c1_added"] == pytest.approx(cap["c1_total"] - cap["c1_parasitic"])
        assert cap["c1_added"] > 0 and cap["c2_added"] > 0


def test_half_rate_range_doubles_capacitance(result):
    half = synthesis.design(fp=5e6)
    assert half["prototype"]["cutoff_hz"] == pytest.approx(5.138e6, rel=1e-4)
    assert result["prototype"]["cutoff_hz"] == pytest.approx(10.276e6, rel=1e-4)
    for fast, slow in zip(result["sections"], half["sections"]):
        assert slow["counts"] == fast["counts"]
        assert slow["capacitance"]["c1_total"] == pytest.approx(2 * fast["capacitance"]["c1_total"])


def test_parasitics_are_parameters():
    bare = synthesis.design(c_in_unit=0.0, c_out_unit=0.0, c_mirror_out=0.0)
    for item in bare["sections"]:
        assert item["capacitance"]["c1_added"] == item["capacitance"]["c1_total"]
        assert item["capacitance"]["c2_parasitic"] == 0


def test_node_swings_and_full_scale(result):
    for item in result["sections"]:
        for swing in item["swing"].values():
            assert synthesis.SWING_LOW <= swing <= synthesis.SWING_HIGH
    assert not [warning for warning in result["warnings"] if "swing" in warning]

    # the last output peaks at full scale times the passband ripple
    last = result["sections"][-1]
    ripple = result["mapped"]["ripple_db"]
    expected = synthesis.FULL_SCALE * result["g_load"] * 10 ** (ripple / 20)
    assert last["output_current"] == pytest.approx(expected, rel=2e-3)

    order = [int(name[-1]) - 1 for name in result["cascade"]]
    counts = {index: {**item["counts"], "rho": item["rho"]}
              for index, item in zip(order, result["sections"])}
    f = result["full_scale"]["lowest_gain_frequency"] / result["fp"]
    _, total = synthesis.cascade_nodes(counts, order, np.array([f]))
    output = result["full_scale"]["input_current"] * abs(total[0]) / result["g_load"]
    assert output == pytest.approx(synthesis.FULL_SCALE, rel=1e-9)


def test_swing_flagged_when_window_missed(monkeypatch):
    monkeypatch.setattr(synthesis, "SWING_HIGH", 0.050)
    monkeypatch.setattr(synthesis, "SWING_LOW", 0.045)
    synthesis.choose.cache_clear()
    try:
        squeezed = synthesis.design()
    finally:
        synthesis.choose.cache_clear()
    outside = [warning for warning in squeezed["warnings"] if "peak swing" in warning]
    assert outside
    assert any("swing window" in warning for warning in squeezed["warnings"])
    for warning in outside:
        name, node = warning.split()[:2]
        item = next(item for item in squeezed["sections"] if item["name"] == name)
        assert not 0.045 <= item["swing"][node] <= 0.050


def test_mapped_cascade_response(result):
    mapped = result["mapped"]
    assert abs(mapped["ripple_error_db"]) <= 0.1
    assert abs(mapped["stopband_error_db"]) <= 0.1


def test_entry_point(tmp_path, capsys):
    path = tmp_path / "synthesis.json"
    synthesis.main(["--json", str(path)])
    table = capsys.readouterr().out
    for name in ("section1", "section2", "section3", "input amplitude"):
        assert name in table
    data = json.loads(path.read_text())
    assert data["fp"] == 10e6
    assert data["g_u"] == pytest.approx(66.6e-6)
    assert {item["name"] for item in data["sections"]} == {"section1", "section2", "section3"}


def _netlisted_counts(path):
    counts = {"gA": 0, "gB": 0, "gQ": 0, "c1": 0, "c2": 0}
    prefixes = {"xga": "gA", "xgb": "gB", "xgq": "gQ", "xc1": "c1", "xc2": "c2"}
    damping = 0
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[-1] == "transconductor":
            counts[prefixes[words[0][:3]]] += 1
        if words[0].startswith("xdamp"):
            damping += 1
        if words[0] == "xmirror_p":
            options = dict(word.split("=") for word in words if "=" in word)
            counts.update(n_in=int(options["nin"]), n_a=int(options["n1"]), n_d=int(options["n2"]))

    # a damping inverter is one pmos and one nmos on each side
    assert damping % 4 == 0
    counts["gD"] = damping // 4
    return counts


def test_netlists_carry_the_netlisted_counts():
    root = Path(__file__).resolve().parent.parent
    for index, expected in enumerate(synthesis.NETLISTED):
        assert _netlisted_counts(root / "spice" / f"section{index + 1}.spice") == expected


def test_netlisted_design_holds_the_prototype():
    result = synthesis.design(counts=synthesis.NETLISTED)
    assert result["cascade"] == ["section1", "section2", "section3"]
    assert abs(result["mapped"]["ripple_error_db"]) < 0.05
    assert result["mapped"]["stopband_db"] > 59.0
    for section in result["sections"]:
        assert abs(section["errors"]["f0"]) < 1e-9 and abs(section["errors"]["q"]) < 1e-9
        assert abs(section["errors"]["fz"]) <= section["fz_tolerance"]


def test_capacitor_arrays_match_their_generator(tmp_path):
    import subprocess
    import sys
    root = Path(__file__).resolve().parent.parent
    out = tmp_path / "capacitors.spice"
    subprocess.run([sys.executable, str(root / "scripts" / "gen_capacitors.py"), str(out)], check=True)
    assert out.read_text() == (root / "spice" / "capacitors.spice").read_text()


@pytest.mark.parametrize("k, key", [
    (1, "main_error"), (1, "bank_error"), (2, "main_error"), (2, "bank_error"),
    (3, "main_error"), (3, "bank_error")])
def test_unit_capacitors_keep_each_section_frequency(k, key):
    nodes = synthesis.unit_capacitors()
    one, two = nodes[f"section{k}_node1"], nodes[f"section{k}_node2"]
    # the arrays must leave f0 within 0.2% of its target
    assert abs((1 + one[key]) * (1 + two[key]) - 1) < 0.004
    assert one["main"] >= 1 and two["main"] >= 1


def test_trim_capacitor_side():
    for fraction in (0.1, 0.4378, 0.9):
        side = synthesis.trim_side(fraction) * 1e-6
        capacitance = synthesis.MIM_AREA_CAP * (side * 1e6) ** 2 + \
            synthesis.MIM_PERIMETER_CAP * 4 * side * 1e6
        assert abs(capacitance / (fraction * synthesis.UNIT_CAP) - 1) < 0.01
    assert abs(synthesis.trim_side(1.0) - 5.72) < 0.01


def test_layout_units_leave_drawable_arrays():
    nodes = synthesis.unit_capacitors()
    for name, offsets in synthesis.LAYOUT_UNITS.items():
        node = nodes[name]
        assert node["main"] + offsets["main"] >= 1 and node["bank"] + offsets["bank"] >= 1
        # a drawn trim is a plate of 0.3 to 1.3 units, large enough for its own TopVia2
        for key in ("trim", "bank_trim"):
            if key in offsets:
                assert 0.3 <= offsets[key] < 1.3
