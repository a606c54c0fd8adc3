import logging
import math

import numpy as np
import pytest

from palm import measure, synthesis
from palm.trim import TrimError, least_ripple, lowest_reaching, trim

FP = 10e6
FREQ = np.concatenate([np.logspace(-3, 0, 900), np.logspace(0, math.log10(3.0), 200)[1:]]) * FP
TARGET = synthesis.cutoff() * FP
SECTIONS = synthesis.split()
VDDQ = 1.6


def response_db(scale=1.0, q_factor=1.0):
    sections = [dict(section) for section in SECTIONS]
    sections[0]["q"] *= q_factor
    return 20 * np.log10(np.abs(synthesis.cascade_response(sections, FREQ / FP / scale)))


class Model:
    def __init__(self, gm_offset, q_nominal, gm_step=0.03, q_step=0.025, cm1=None):
        self.gm_offset = gm_offset
        self.q_nominal = q_nominal
        self.gm_step = gm_step
        self.q_step = q_step
        self.cm1 = cm1 or (lambda gm, q: VDDQ / 2)
        self.calls = []

    def scale(self, gm_code):
        return (1 + self.gm_step) ** (gm_code - self.gm_offset)

    def q_factor(self, q_code):
        return 1 + self.q_step * (q_code - self.q_nominal)

    def __call__(self, gm_code, q_code):
        self.calls.append((gm_code, q_code))
        return {"freq": FREQ, "gain_db": response_db(self.scale(gm_code), self.q_factor(q_code)),
                "cm1": self.cm1(gm_code, q_code), "vddq": VDDQ}


def q_figure(gain, edge=FP):
    return measure.gain_at(FREQ, gain, edge) - gain[0]


def check_cutoff_rule(model, result, target=TARGET):
    gm, q = result["gm_code"], result["q_code"]
    cutoff = measure.cutoff(FREQ, response_db(model.scale(gm), model.q_factor(q)))
    below = measure.cutoff(FREQ, response_db(model.scale(gm - 1), model.q_factor(q)))
    assert cutoff >= target > below


def check_rules(model, result, target=TARGET):
    gm, q = result["gm_code"], result["q_code"]
    cutoff = measure.cutoff(FREQ, response_db(model.scale(gm), model.q_factor(q)))
    below = measure.cutoff(FREQ, response_db(model.scale(gm - 1), model.q_factor(q)))
    assert cutoff >= target > below
    assert abs(q - gm) <= 8
    edge = lambda other: FP * measure.cutoff(
        FREQ, response_db(model.scale(gm), model.q_factor(other))) / target
    figure = lambda other: q_figure(response_db(model.scale(gm), model.q_factor(other)),
                                    edge(other))
    ripple = lambda other: measure.ripple(FREQ, response_db(model.scale(gm), model.q_factor(other)), FP)
    # q holds the least ripple among the codes from two below the crossing of the q figure to
    # one above it
    crossing = next(code for code in range(gm - 8, gm + 9) if figure(code) >= 0)
    assert figure(crossing - 1) < 0
    window = range(crossing - 2, crossing + 2)
    assert q in window
    assert all(ripple(q) <= ripple(other) for other in window)
    assert len(model.calls) == len(set(model.calls)) == result["calls"]


def test_prototype_q_figure_is_zero():
    assert q_figure(response_db()) == pytest.approx(0.0, abs=1e-3)
    assert q_figure(response_db(q_factor=1.1)) > 0.1
    assert q_figure(response_db(q_factor=0.9)) < -0.1


def test_ripple_is_not_monotonic_in_q():
    ripples = [measure.ripple(FREQ, response_db(q_factor=factor), FP) for factor in (0.9, 1.0, 1.1)]
    assert ripples[1] < ripples[0] and ripples[1] < ripples[2]


@pytest.mark.parametrize("q_start", [8, 24])
def test_q_search_returns_nominal_from_either_side(q_start):
    model = Model(gm_offset=15, q_nominal=16)
    assert model.q_factor(q_start) == pytest.approx(0.8 if q_start < 16 else 1.2)
    result = trim(model, TARGET * 0.999, FP, q_start=q_start)
    assert (result["gm_code"], result["q_code"]) == (15, 16)
    check_rules(model, result, TARGET * 0.999)
    gain = result["measurement"]["gain_db"]
    assert measure.ripple(FREQ, gain, FP) == pytest.approx(0.5, abs=0.02)


@pytest.mark.parametrize("gm_start", [4, 28])
@pytest.mark.parametrize("offset,expected", [(14.9, 15), (15.1, 16), (17.6, 18)])
def test_gm_search_takes_lowest_code_reaching_target(gm_start, offset, expected):
    model = Model(gm_offset=offset, q_nominal=16)
    result = trim(model, TARGET, FP, gm_start=gm_start)
    assert result["gm_code"] == expected
    assert result["cutoff"] >= TARGET
    check_rules(model, result)
    assert result["calls"] <= 24


def test_typical_call_count_and_log(caplog):
    model = Model(gm_offset=15.4, q_nominal=14)
    with caplog.at_level(logging.INFO, logger="palm.trim"):
        result = trim(model, TARGET, FP)
    calls = [record for record in caplog.records if "trim call" in record.getMessage()]
    assert len(calls) == result["calls"] == len(model.calls)
    assert result["calls"] <= 18
    check_rules(model, result)


def test_cm1_outside_window_is_rejected():
    cm1 = lambda gm, q: VDDQ / 2 + (0.06 if q == 16 else -0.01)
    model = Model(gm_offset=15, q_nominal=16, cm1=cm1)
    result = trim(model, TARGET * 0.999, FP)
    assert result["q_code"] in (15, 17)
    assert abs(result["cm1"] - VDDQ / 2) <= 0.05
    assert (result["gm_code"], 16) in model.calls


def test_cm1_outside_everywhere_raises():
    model = Model(gm_offset=15, q_nominal=16, cm1=lambda gm, q: VDDQ / 2 - 0.051)
    with pytest.raises(TrimError):
        trim(model, TARGET * 0.999, FP)


@pytest.mark.parametrize("offset,q_nominal,message", [(-0.5, 4, "gm code 0 is at the end"),
                                                      (30.5, 26, "gm code 31 is at the end"),
                                                      (45.0, 16, "stays below")])
def test_gm_end_of_span_raises(offset, q_nominal, message):
    with pytest.raises(TrimError, match=message):
        trim(Model(gm_offset=offset, q_nominal=q_nominal), TARGET, FP, q_start=q_nominal)


def test_q_end_of_span_raises():
    with pytest.raises(TrimError, match="q code 31 is at the end"):
        trim(Model(gm_offset=23.6, q_nominal=30.9), TARGET, FP, gm_start=24, q_start=28)


@pytest.mark.parametrize("q_nominal", [2, 30])
def test_q_outside_gm_window_raises(q_nominal):
    with pytest.raises(TrimError, match="does not cross"):
        trim(Model(gm_offset=15, q_nominal=q_nominal), TARGET * 0.999, FP)


def test_non_convergence_raises():
    model = Model(gm_offset=15.4, q_nominal=14)
    with pytest.raises(TrimError, match="still moving after 1 rounds"):
        trim(model, TARGET, FP, rounds=1)
    assert len(model.calls) < 20


def test_unusable_measurement_raises():
    with pytest.raises(TrimError):
        trim(lambda gm, q: {"freq": FREQ, "gain_db": response_db()}, TARGET, FP)


@pytest.mark.parametrize("start", [0, 5, 9, 10, 11, 20, 31])
@pytest.mark.parametrize("answer", [0, 1, 10, 30, 31, 32])
def test_lowest_reaching(start, answer):
    seen = []

    def value(code):
        seen.append(code)
        return float(code >= answer)

    assert lowest_reaching(value, 1.0, 0, 31, start) == answer
    assert all(0 <= code <= 31 for code in seen)


def test_literal_edge_from_high_side():
    model = Model(gm_offset=15, q_nominal=16)
    result = trim(model, TARGET * 0.999, FP, q_start=24, track_edge=False)
    assert (result["gm_code"], result["q_code"]) == (15, 16)
    assert result["measurement"]["freq"] is FREQ


def fine_point(ripple, cm_ok=True):
    return {"ripple": ripple, "cm_ok": cm_ok}


def test_least_ripple_known_answer():
    points = {12: fine_point(0.81), 13: fine_point(0.62), 14: fine_point(0.67), 15: fine_point(1.35)}
    assert least_ripple(points) == 13


@pytest.mark.parametrize("low,high", [(0.52, 0.61), (0.61, 0.52)])
def test_least_ripple_unequal_both_orders(low, high):
    expected = 13 if low < high else 14
    assert least_ripple({13: fine_point(low), 14: fine_point(high)}) == expected
    assert least_ripple({14: fine_point(high), 13: fine_point(low)}) == expected


def test_least_ripple_tie_takes_lower_code():
    assert least_ripple({15: fine_point(0.7), 14: fine_point(0.7)}) == 14


def test_least_ripple_skips_common_mode_rejects():
    points = {12: fine_point(0.40, cm_ok=False), 13: fine_point(0.62), 14: fine_point(0.55)}
    assert least_ripple(points) == 14
    with pytest.raises(TrimError, match="outside its window"):
        least_ripple({code: fine_point(0.5, cm_ok=False) for code in (12, 13)})


@pytest.mark.parametrize("garbled", [float("nan"), float("inf"), None, "0.5", {}])
def test_least_ripple_garbled_fails(garbled):
    points = {12: fine_point(0.81), 13: fine_point(0.62), 14: fine_point(0.67)}
    points[12] = {} if garbled == {} else fine_point(garbled)
    with pytest.raises(TrimError):
        least_ripple(points)


def test_least_ripple_missing_fails():
    with pytest.raises(TrimError):
        least_ripple({})
    with pytest.raises(TrimError):
        least_ripple({13: None, 14: fine_point(0.6)})


class FineModel(Model):
    """The search sweep of Model, with a fine sweep that adds a known ripple per q code."""

    def __init__(self, extra, **options):
        super().__init__(**options)
        self.extra = extra
        self.fine_calls = []

    def fine(self, gm_code, q_code):
        self.fine_calls.append((gm_code, q_code))
        record = dict(Model.__call__(self, gm_code, q_code))
        self.calls.pop()
        gain = record["gain_db"].copy()
        bump = (FREQ > 0.3 * FP) & (FREQ < 0.35 * FP)
        gain[bump] += self.extra.get(q_code, 0.0)
        record["search"] = {"freq": FREQ, "gain_db": record["gain_db"]}
        record["gain_db"] = gain
        return record


def test_fine_sweep_decides_q():
    # the crossing is 16; the fine sweep adds 0.3 dB of peak at 16 and 17, so 15 or 14 wins
    model = FineModel({16: 0.3, 17: 0.3}, gm_offset=15, q_nominal=16)
    result = trim(model, TARGET * 0.999, FP, fine=model.fine)
    assert result["q_code"] in (14, 15)
    check_cutoff_rule(model, result, TARGET * 0.999)
    ripples = result["fine_ripples"]
    assert len(ripples) >= 4 and {15, 16, 17} <= set(ripples)
    assert ripples[result["q_code"]] == min(ripples.values())
    assert result["ripple"] == ripples[result["q_code"]]
    assert result["calls"] == len(model.calls) + len(model.fine_calls)
    assert len(set(model.fine_calls)) == len(model.fine_calls)


def test_fine_sweep_gives_search_figures():
    # a code swept fine first must not be swept again for its cutoff and q figure
    model = FineModel({}, gm_offset=15, q_nominal=16)
    order = []
    search, fine = model.__call__, model.fine
    result = trim(lambda gm, q: order.append(("search", gm, q)) or search(gm, q), TARGET * 0.999,
                  FP, fine=lambda gm, q: order.append(("fine", gm, q)) or fine(gm, q))
    for index, (kind, gm, q) in enumerate(order):
        if kind == "fine":
            assert ("search", gm, q) not in order[index:]
    assert (result["gm_code"], result["q_code"]) == (15, 16)


@pytest.mark.parametrize("start", [(15, 16), (16, 16), (10, 4), (24, 28), (4, 10)])
def test_start_costs_runs_only(start):
    model = Model(gm_offset=15.4, q_nominal=14)
    result = trim(model, TARGET, FP, gm_start=start[0], q_start=start[1])
    assert (result["gm_code"], result["q_code"]) == (16, 14)
    check_rules(model, result)
