import logging
import math

from palm import measure as figures

LOG = logging.getLogger(__name__)

CODE_LOW = 0
CODE_HIGH = 31
Q_SPAN = 8
CM_WINDOW = 0.05
ROUNDS = 4

# q codes about the crossing whose fine-sweep ripple the q pass compares
CHOICE_BELOW = 2
CHOICE_ABOVE = 1


class TrimError(RuntimeError):
    pass


class _Bench:
    """Search figures and fine ripple by code, each code simulated at most once per sweep.

    A fine record may carry the search sweep's own points under "search"; its search figures
    then come from those points, so they equal a search run's at the same code.
    """

    def __init__(self, measure, fine, fp, target, cm_window, track_edge):
        self.measure = measure
        self.fine_measure = fine
        self.fp = fp
        self.target = target
        self.cm_window = cm_window
        self.track_edge = track_edge
        self.cache = {}
        self.fine_cache = {}
        self.runs = 0

    def _record(self, gm_code, q_code, fine):
        self.runs += 1
        return (self.fine_measure if fine else self.measure)(gm_code, q_code)

    def __call__(self, gm_code, q_code, fine=False):
        key = (gm_code, q_code)
        if fine and self.fine_measure is not None:
            self.fine(gm_code, q_code)
        if key in self.cache:
            return self.cache[key]
        if key in self.fine_cache:
            record = self.fine_cache[key]["measurement"]
            result = {**record, **record.get("search", {})}
        else:
            result = self._record(gm_code, q_code, False)
        try:
            freq, gain = result["freq"], result["gain_db"]
            cutoff = figures.cutoff(freq, gain)

            # the edge follows the measured cutoff, because at the literal fp a response left
            # up to one gm step high reads as extra Q and the passes can lock on a low q code
            edge = self.fp * cutoff / self.target if self.track_edge else self.fp
            point = {"gm_code": gm_code, "q_code": q_code, "cutoff": cutoff, "edge": edge,
                     "q_figure": figures.gain_at(freq, gain, edge)
                     - figures.gain_at(freq, gain, freq[0]),
                     "cm1": float(result["cm1"]), "vddq": float(result["vddq"])}
        except (KeyError, TypeError, ValueError) as error:
            raise TrimError(f"measurement at gm {gm_code}, q {q_code} is unusable: {error}") from error
        point["cm_ok"] = abs(point["cm1"] - point["vddq"] / 2) <= self.cm_window
        point["measurement"] = result
        self.cache[key] = point
        LOG.info("trim call %d: gm %2d q %2d cutoff %.6g Hz q figure %+.3f dB cm1 %.4f V "
                 "vddq %.4f V%s", self.runs, gm_code, q_code, point["cutoff"],
                 point["q_figure"], point["cm1"], point["vddq"],
                 "" if point["cm_ok"] else " (cm1 rejected)")
        return point

    def fine(self, gm_code, q_code):
        """Passband ripple and common-mode check of one code on the fine sweep."""
        key = (gm_code, q_code)
        if key in self.fine_cache:
            return self.fine_cache[key]
        if self.fine_measure is None:
            result = self(gm_code, q_code)["measurement"]
        else:
            result = self._record(gm_code, q_code, True)
        try:
            point = {"gm_code": gm_code, "q_code": q_code,
                     "ripple": figures.ripple(result["freq"], result["gain_db"], self.fp),
                     "cm1": float(result["cm1"]), "vddq": float(result["vddq"])}
        except (KeyError, TypeError, ValueError) as error:
            raise TrimError(f"fine sweep at gm {gm_code}, q {q_code} is unusable: {error}") from error
        point["cm_ok"] = abs(point["cm1"] - point["vddq"] / 2) <= self.cm_window
        point["measurement"] = result
        self.fine_cache[key] = point
        LOG.info("trim fine %d: gm %2d q %2d ripple %.3f dB%s", self.runs, gm_code, q_code,
                 point["ripple"], "" if point["cm_ok"] else " (cm1 rejected)")
        return point


def lowest_reaching(value, target, low, high, start):
    # bracket from the start code, then bisect; high + 1 means even high falls short
    start = min(max(start, low), high)
    if value(start) >= target:
        reached, step = start, 1
        while reached > low:
            probe = max(reached - step, low)
            if value(probe) < target:
                short = probe
                break
            reached, step = probe, 2 * step
        else:
            return low
    else:
        short, step = start, 1
        while True:
            if short == high:
                return high + 1
            probe = min(short + step, high)
            if value(probe) >= target:
                reached = probe
                break
            short, step = probe, 2 * step
    while reached - short > 1:
        middle = (reached + short) // 2
        if value(middle) >= target:
            reached = middle
        else:
            short = middle
    return reached


def least_ripple(points):
    """q code of least ripple among the compared codes whose cm1 lies in its window.

    points maps each q code to its fine-sweep figures (ripple, cm_ok). A tie goes to the lower
    code. Every compared code must carry a finite ripple, so that a lost run cannot hand the
    choice to its neighbour.
    """
    if not points:
        raise TrimError("no q code to compare")
    for code, point in points.items():
        ripple = point.get("ripple") if isinstance(point, dict) else None
        if not isinstance(ripple, (int, float)) or not math.isfinite(ripple):
            raise TrimError(f"q code {code} has no usable ripple ({ripple!r})")
        if not isinstance(point.get("cm_ok"), bool):
            raise TrimError(f"q code {code} has no common-mode check")
    accepted = [code for code, point in points.items() if point["cm_ok"]]
    if not accepted:
        raise TrimError(f"every compared q code ({min(points)}..{max(points)}) puts cm1 "
                        "outside its window")
    return min(accepted, key=lambda code: (points[code]["ripple"], code))


def _gm_pass(bench, target, gm_code, q_code):
    code = lowest_reaching(lambda gm: bench(gm, q_code)["cutoff"], target, CODE_LOW, CODE_HIGH,
                           gm_code)
    if code > CODE_HIGH:
        raise TrimError(f"cutoff stays below {target:.6g} Hz up to gm code {CODE_HIGH} "
                        f"(q code {q_code})")
    return code


def _q_pass(bench, gm_code, q_code):
    low, high = max(CODE_LOW, gm_code - Q_SPAN), min(CODE_HIGH, gm_code + Q_SPAN)

    # the probes near the crossing are compared on the fine sweep below, so they run it at once
    figure = lambda q: bench(gm_code, q, fine=True)["q_figure"]
    crossing = lowest_reaching(figure, 0.0, low, high, q_code)
    if crossing == low or crossing > high:
        raise TrimError(f"q figure does not cross 0 dB within q codes {low}..{high} "
                        f"(gm code {gm_code})")

    # where one q step moves Q by tens of percent, the code nearest a flat edge can still hold
    # the larger passband peak, so the ripple itself decides among the codes about the crossing
    codes = range(max(low, crossing - CHOICE_BELOW), min(high, crossing + CHOICE_ABOVE) + 1)
    return least_ripple({code: bench.fine(gm_code, code) for code in codes})


def trim(measure, target_cutoff, fp, gm_start=16, q_start=16, rounds=ROUNDS, cm_window=CM_WINDOW,
         track_edge=True, fine=None):
    """Codes of the filter: the lowest gm code whose cutoff reaches the target, and the q code
    of least passband ripple about the crossing of the q figure.

    measure(gm, q) returns the search sweep (cutoff and q figure) and fine(gm, q) the sweep
    whose ripple decides q; without fine, measure serves both.
    """
    bench = _Bench(measure, fine, fp, target_cutoff, cm_window, track_edge)
    gm_code, q_code = gm_start, q_start
    for round_number in range(1, rounds + 1):
        gm_next = _gm_pass(bench, target_cutoff, gm_code, q_code)
        q_next = _q_pass(bench, gm_next, q_code)
        moved = (gm_next, q_next) != (gm_code, q_code)
        LOG.info("trim round %d: gm %d -> %d, q %d -> %d", round_number, gm_code, gm_next,
                 q_code, q_next)
        gm_code, q_code = gm_next, q_next
        if not moved:
            break
    else:
        raise TrimError(f"codes still moving after {rounds} rounds (gm {gm_code}, q {q_code})")

    # the cutoff rule must hold at the final q code too
    final = bench(gm_code, q_code)
    below = bench(gm_code - 1, q_code)["cutoff"] if gm_code > CODE_LOW else float("nan")
    if below >= target_cutoff:
        raise TrimError(f"gm code {gm_code - 1} already reaches the cutoff at q code {q_code}")
    if final["cutoff"] < target_cutoff:
        raise TrimError(f"cutoff {final['cutoff']:.6g} Hz at gm {gm_code}, q {q_code} is below target")
    if not final["cm_ok"]:
        raise TrimError(f"cm1 {final['cm1']:.4f} V at gm {gm_code}, q {q_code} is outside its window")
    for name, code in (("gm", gm_code), ("q", q_code)):
        if code in (CODE_LOW, CODE_HIGH):
            raise TrimError(f"{name} code {code} is at the end of its span")
    LOG.info("trim done: gm %d q %d after %d runs", gm_code, q_code, bench.runs)
    # every run at the trimmed gm code gives its ripple where one sweep serves both
    if bench.fine_measure is None:
        for gm, q in list(bench.cache):
            if gm == gm_code:
                bench.fine(gm, q)
    ripples = {q: point["ripple"] for (gm, q), point in bench.fine_cache.items() if gm == gm_code}
    return {"gm_code": gm_code, "q_code": q_code, "cutoff": final["cutoff"],
            "q_figure": final["q_figure"], "cm1": final["cm1"], "vddq": final["vddq"],
            "gm_step": final["cutoff"] / below - 1, "ripple": ripples[q_code],
            "measurement": final["measurement"], "calls": bench.runs,
            "rounds": round_number, "fine_ripples": ripples}
