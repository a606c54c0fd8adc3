import logging

from palm import measure as figures

LOG = logging.getLogger(__name__)

CODE_LOW = 0
CODE_HIGH = 31
Q_SPAN = 8
CM_WINDOW = 0.05
ROUNDS = 4


class TrimError(RuntimeError):
    pass


class _Bench:
    def __init__(self, measure, fp, target, cm_window, track_edge):
        self.measure = measure
        self.fp = fp
        self.target = target
        self.cm_window = cm_window
        self.track_edge = track_edge
        self.cache = {}

    def __call__(self, gm_code, q_code):
        key = (gm_code, q_code)
        if key in self.cache:
            return self.cache[key]
        result = self.measure(gm_code, q_code)
        try:
            freq, gain = result["freq"], result["gain_db"]
            cutoff = figures.cutoff(freq, gain)

            # the edge follows the measured cutoff, because at the literal fp a response left
            # up to one gm step high reads as extra Q and the passes can lock on a low q code
            edge = self.fp * cutoff / self.target if self.track_edge else self.fp
            point = {"gm_code": gm_code, "q_code": q_code, "cutoff": cutoff, "edge": edge,
                     "q_figure": figures.gain_at(freq, gain, edge)
                     - figures.gain_at(freq, gain, freq[0]),
                     "ripple": figures.ripple(freq, gain, self.fp),
                     "cm1": float(result["cm1"]), "vddq": float(result["vddq"])}
        except (KeyError, TypeError, ValueError) as error:
            raise TrimError(f"measurement at gm {gm_code}, q {q_code} is unusable: {error}") from error
        point["cm_ok"] = abs(point["cm1"] - point["vddq"] / 2) <= self.cm_window
        point["measurement"] = result
        self.cache[key] = point
        LOG.info("trim call %d: gm %2d q %2d cutoff %.6g Hz q figure %+.3f dB cm1 %.4f V "
                 "vddq %.4f V%s", len(self.cache), gm_code, q_code, point["cutoff"],
                 point["q_figure"], point["cm1"], point["vddq"],
                 "" if point["cm_ok"] else " (cm1 rejected)")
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


def _gm_pass(bench, target, gm_code, q_code):
    code = lowest_reaching(lambda gm: bench(gm, q_code)["cutoff"], target, CODE_LOW, CODE_HIGH,
                           gm_code)
    if code > CODE_HIGH:
        raise TrimError(f"cutoff stays below {target:.6g} Hz up to gm code {CODE_HIGH} "
                        f"(q code {q_code})")
    return code


def _q_pass(bench, gm_code, q_code):
    low, high = max(CODE_LOW, gm_code - Q_SPAN), min(CODE_HIGH, gm_code + Q_SPAN)
    figure = lambda q: bench(gm_code, q)["q_figure"]
    crossing = lowest_reaching(figure, 0.0, low, high, q_code)
    if crossing == low or crossing > high:
        raise TrimError(f"q figure does not cross 0 dB within q codes {low}..{high} "
                        f"(gm code {gm_code})")

    # nearest accepted code on each side of the crossing, and of the two the one with less
    # ripple: where one q step moves Q by tens of percent, the code nearer a flat edge can
    # still hold the larger passband peak
    choices = []
    for codes in (range(crossing - 1, low - 1, -1), range(crossing, high + 1)):
        for code in codes:
            if bench(gm_code, code)["cm_ok"]:
                choices.append(code)
                break
    if not choices:
        raise TrimError(f"every q code in {low}..{high} puts cm1 outside vddq/2 +- "
                        f"{bench.cm_window * 1e3:.0f} mV (gm code {gm_code})")
    return min(choices, key=lambda q: (bench(gm_code, q)["ripple"], q))


def trim(measure, target_cutoff, fp, gm_start=16, q_start=16, rounds=ROUNDS, cm_window=CM_WINDOW,
         track_edge=True):
    bench = _Bench(measure, fp, target_cutoff, cm_window, track_edge)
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
    LOG.info("trim done: gm %d q %d after %d calls", gm_code, q_code, len(bench.cache))
    return {"gm_code": gm_code, "q_code": q_code, "cutoff": final["cutoff"],
            "q_figure": final["q_figure"], "cm1": final["cm1"], "vddq": final["vddq"],
            "gm_step": final["cutoff"] / below - 1,
            "measurement": final["measurement"], "calls": len(bench.cache),
            "rounds": round_number}
