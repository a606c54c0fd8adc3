import numpy as np
import pytest

from palm import stress


def test_regulator_devices_are_found():
    ports, found = stress.devices("regulator")
    assert ports == ["vddh", "vddd", "vss", "vref", "set", "en", "rail", "sense"]
    assert len(found) > 20 and all(len(nets) == 4 for _, nets in found)


def test_largest_known_answer():
    time = np.linspace(0, 1, 101)
    drain = 3.0 * time
    terminals = [("x1", ["v(d)", "v(g)", "0", "0"])]
    peak, where = stress.largest(["v(d)", "v(g)", "0"], [drain, 0.5 * drain, 0.0], terminals)
    assert peak == pytest.approx(3.0)
    assert "v(d)" in where and "0" in where


def test_largest_picks_the_worst_device_in_both_orders():
    low = [("xa", ["v(a)", "0", "0", "0"])]
    high = [("xb", ["v(b)", "0", "0", "0"])]
    signals = {"v(a)": np.array([1.0, 2.0]), "v(b)": np.array([3.3, 3.6])}
    names = list(signals) + ["0"]
    values = list(signals.values()) + [0.0]
    for terminals in (low + high, high + low):
        peak, where = stress.largest(names, values, terminals)
        assert peak == pytest.approx(3.6) and where.startswith("xb")


def test_missing_block_or_net_fails():
    with pytest.raises((ValueError, FileNotFoundError)):
        stress.devices("missing_block")
    with pytest.raises(KeyError):
        stress.largest(["v(a)"], [np.zeros(3)], [("xa", ["v(a)", "v(missing)", "0", "0"])])
