import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import section_poles_spread as spread  # noqa: E402


def record(corner, range_5m, f0, q):
    return {"corner": corner, "range_5m": range_5m, "gm_code": 16, "q_code": 16,
            "sections": [{"f0_hz": f, "q": x, "f0_over_fp": f / 1e7} for f, x in zip(f0, q)]}


def test_shift_against_tt():
    tt = record("tt", 0, (10e6, 8e6, 5e6), (9.0, 2.2, 0.7))
    # section 1 down 2%: both later sections read +2.04% in f0; section 3's Q 3% up
    hot = record("ss_hot", 0, (9.8e6, 8e6, 5e6), (9.0, 2.2, 0.721))
    rows = {row["corner"]: row for row in spread.spread([hot, tt])}
    assert rows["tt"]["f0_2"] == pytest.approx(0.0, abs=1e-12)
    assert rows["ss_hot"]["f0_2"] == pytest.approx(100 * (1 / 0.98 - 1), rel=1e-9)
    assert rows["ss_hot"]["f0_3"] == pytest.approx(rows["ss_hot"]["f0_2"], rel=1e-12)
    assert rows["ss_hot"]["q_3"] == pytest.approx(3.0, rel=1e-9)
    assert rows["ss_hot"]["q_2"] == pytest.approx(0.0, abs=1e-12)


def test_sign_follows_the_section():
    tt = record("tt", 1, (5e6, 4e6, 2.5e6), (9.0, 2.2, 0.7))
    low = record("ff_cold", 1, (5e6, 3.96e6, 2.5e6), (9.0, 2.2, 0.7))
    high = record("ss_cold", 1, (5e6, 4.04e6, 2.5e6), (9.0, 2.2, 0.7))
    rows = {row["corner"]: row for row in spread.spread([tt, low, high])}
    assert rows["ff_cold"]["f0_2"] == pytest.approx(-1.0, rel=1e-9)
    assert rows["ss_cold"]["f0_2"] == pytest.approx(1.0, rel=1e-9)


def test_needs_tt_in_the_same_range():
    with pytest.raises(ValueError):
        spread.spread([record("tt", 0, (1, 1, 1), (1, 1, 1)), record("ss_hot", 1, (1, 1, 1), (1, 1, 1))])
