"""signoff/crossings.toml repeats palm.toml's cells and response bench, and names a crossing that
plain runs take from palm/bench.py; these tests keep the three in step."""
import tomllib
from pathlib import Path

from palm import bench

ROOT = Path(__file__).resolve().parent.parent


def load(name):
    return tomllib.loads((ROOT / "signoff" / name).read_text())


def test_cells_and_response_bench_equal_palm():
    palm, crossings = load("palm.toml"), load("crossings.toml")
    assert crossings["cell"] == palm["cell"]
    response = [entry for entry in palm["bench"] if entry["name"] == "response"]
    assert crossings["bench"] == response


def test_corner_equals_plain_run_crossing():
    for corner in load("crossings.toml")["corner"]:
        plain = bench.CORNERS[corner["name"]]
        assert corner["process"] == plain["process"]
        assert corner["vdd"] == plain["vddh"]
        assert corner["params"]["vddd"] == plain["vddd"]
        assert corner["temp"] == plain["temp"]
        for key in ("res", "cap", "hbt"):
            assert corner[key] == plain[key]


def test_rows_are_the_limits_rows():
    limits = {row["name"]: row for row in load("palm.limits.toml")["spec"]}
    limits.update({row["name"]: row for row in load("palm.toml").get("spec", [])})
    for row in load("crossings.toml")["spec"]:
        source = limits[row["name"]]
        assert row["figure"] == source["figure"]
        assert (row.get("min"), row.get("max")) == (source.get("min"), source.get("max"))
