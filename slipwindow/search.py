import math

# every crossing is resolved on a lattice of this pitch, so a figure is the least lattice point
# that meets its condition, whatever bracket the search started from
PITCH = 0.5e-12


class SearchError(RuntimeError):
    pass


class Budget:
    def __init__(self, limit):
        self.limit = limit
        self.used = 0

    def spend(self):
        if self.used >= self.limit:
            raise SearchError(f"search stopped at its limit of {self.limit} transients")
        self.used += 1


class Curve:
    """Cached samples of one curve on the lattice; `simulate(x)` returns (tcq or None, captured)."""

    def __init__(self, simulate, budget):
        self.simulate = simulate
        self.budget = budget
        self.samples = {}

    def at(self, k):
        if k not in self.samples:
            self.budget.spend()
            self.samples[k] = self.simulate(k * PITCH)
        return self.samples[k]

    def captured(self, k):
        return self.at(k)[1]

    def delay(self, k):
        tcq, captured = self.at(k)
        return tcq if captured else None

    def known(self):
        return sorted((k, tcq) for k, (tcq, captured) in self.samples.items() if captured and tcq is not None)

    def table(self):
        return [[k * PITCH, tcq, captured] for k, (tcq, captured) in sorted(self.samples.items())]


def to_lattice(x):
    return int(round(x / PITCH))


def bracket(predicate, guess, floor, ceiling, width=16, limit=12):
    """Lattice points lo < hi with the predicate false at lo and true at hi, grown from a guess
    and kept within [floor, ceiling]."""
    guess = min(max(guess, floor), ceiling)
    if predicate(guess):
        hi = guess
        for _ in range(limit):
            if hi == floor:
                break
            lo = max(hi - width, floor)
            if not predicate(lo):
                return lo, hi
            hi, width = lo, width * 2
    else:
        lo = guess
        for _ in range(limit):
            if lo == ceiling:
                break
            hi = min(lo + width, ceiling)
            if predicate(hi):
                return lo, hi
            lo, width = hi, width * 2
    raise SearchError(f"no change of outcome between {floor * PITCH:.4e} s and {ceiling * PITCH:.4e} s")


def least_true(predicate, lo, hi, estimate=None, first=None, held=True, limit=40):
    """Least lattice point in (lo, hi] where a monotonic predicate holds, or None where it does not
    hold at hi either.

    predicate(lo) is false. With held false, predicate(hi) is not yet known and is evaluated only
    when the search needs it. Each step tries the point nearest estimate(lo, hi) (first, at the
    first step), or else the centre of the bracket, or without a known upper end the point past lo
    at a doubling distance. After three steps running that moved the same end by at most two
    points, the next point is placed 4, 8, 16 ... points from that end, and a bracket that four
    steps did not halve is bisected."""
    last, creep, reach = None, 0, 1
    widths = []
    while hi - lo > 1:
        if len(widths) >= limit:
            raise SearchError(f"bracket still {(hi - lo) * PITCH:.3e} s wide after {limit} steps")
        widths.append(hi - lo if held else math.inf)
        middle = (lo + hi) // 2
        proposal = first if len(widths) == 1 else None
        if proposal is None and estimate is not None:
            proposal = estimate(lo, hi)
        if proposal is None or math.isnan(proposal):
            proposal = middle if held else lo + reach
        point = int(round(min(max(proposal, lo + 1), hi - 1 if held else hi)))
        end = {"hi": hi, "lo": lo}.get(last)
        near = end is not None and abs(point - end) <= 2
        if len(widths) > 4 and widths[-1] > widths[-5] / 2:
            point = middle
        elif near and creep >= CREEP:
            distance = 2 ** (creep - CREEP + 2)
            point = max(hi - distance, middle) if last == "hi" else min(lo + distance, middle if held else hi)
        if predicate(point):
            side, hi, held = "hi", point, True
        elif point == hi:
            return None
        else:
            side, lo = "lo", point
            reach *= 2
        creep = creep + 1 if side == last and near else 0
        last = side
    if not held and not predicate(hi):
        return None
    return hi


# steps next to the same end of a bracket before an estimate is overruled
CREEP = 3


# excess delays below this are too close to the settled delay to say anything about its decay
RELIABLE = 0.3e-12


def _tail(points, floor):
    return [(k, d - floor) for k, d in points if d - floor >= RELIABLE]


def exponential_estimate(points, target, floor):
    """Lattice position where the delay falls to target. The log of the excess over floor is
    interpolated between the two samples that straddle the target, bent through the next sample
    beside them where that keeps the result between the two, or else extrapolated from the two
    samples nearest the target."""
    tail = [(k, math.log(excess)) for k, excess in _tail(points, floor)]
    if len(tail) < 2 or target - floor <= 0:
        return None
    level = math.log(target - floor)
    above = [p for p in tail if p[1] > level]
    below = [p for p in tail if p[1] <= level]
    if above and below:
        pair = [max(above), min(below)]
    elif above:
        pair = sorted(above)[-2:]
    else:
        pair = sorted(below)[:2]
    (k1, y1), (k2, y2) = pair
    if y1 <= y2:
        # a tail that has stopped falling above the target meets it, if at all, at the far end
        return math.inf if not below else None
    position = k1 + (k2 - k1) * (y1 - level) / (y1 - y2)
    beside = sorted(above)[-2:-1] + sorted(below)[1:2]
    if above and below and beside:
        third = min(beside, key=lambda p: min(abs(p[0] - k1), abs(p[0] - k2)))
        nodes = [(k1, y1), (k2, y2), third]
        if len({y for _, y in nodes}) == 3:
            bent = sum(k * math.prod((level - y_other) / (y - y_other) for _, y_other in nodes if y_other != y)
                       for k, y in nodes)
            if k1 < bent < k2:
                return bent
    return position


# a difference over more lattice steps than this says little about the local slope
SPAN = 40


def slope_estimate(points, drop):
    """Lattice position where the forward difference of the delay over one step falls to drop.

    The difference of each two neighbouring samples, per step, stands for the forward difference
    at their centre, scaled as on an exponential. Its log is interpolated linearly between the two
    positions nearest to where it crosses drop, or extrapolated from the two nearest where none
    does."""
    drops = []
    for (k1, d1), (k2, d2) in zip(points, points[1:]):
        if k2 - k1 <= SPAN:
            drops.append(((k1 + k2) / 2 - 0.5, (d1 - d2) / (k2 - k1), k2 - k1))
    steep = [found for found in drops if found[1] > drop]
    flat = [found for found in drops if found[1] <= drop]
    if steep and flat:
        return _crossing(steep[-1], flat[0], drop) if flat[0][0] > steep[-1][0] else None
    if len(steep) >= 2:
        return _crossing(*steep[-2:], drop)
    if len(flat) >= 2:
        return _crossing(*flat[:2], drop)
    return None


def _crossing(first, second, drop):
    (k1, d1, h1), (k2, d2, h2) = first, second
    if d2 <= 0:
        return k1 + (k2 - k1) * (d1 - drop) / (d1 - d2) if d1 > drop else None
    rate = math.log(d1 / d2) / (k2 - k1)
    for _ in range(20):
        if rate <= 0 or rate * max(h1, h2) > 50:
            return None
        # on an exponential the difference over h steps exceeds the one-step difference at the
        # same centre by sinh(rate h / 2) / (h sinh(rate / 2))
        c1 = d1 * h1 * math.sinh(rate / 2) / math.sinh(rate * h1 / 2)
        c2 = d2 * h2 * math.sinh(rate / 2) / math.sinh(rate * h2 / 2)
        rate = math.log(c1 / c2) / (k2 - k1)
    if rate <= 0:
        return None
    return k1 + math.log(c1 / drop) / rate


def edge_estimate(points, floor):
    """Lattice position where the delay would grow without bound, taking the inverse of the excess
    delay over floor as linear in x through the two samples nearest the edge. On the measured
    curves this lands up to a few picoseconds before the edge."""
    tail = [(k, excess) for k, excess in _tail(points, floor) if excess >= 1e-12][:2]
    if len(tail) < 2:
        return None
    (k1, d1), (k2, d2) = tail
    if d1 <= d2:
        return None
    return k1 - (k2 - k1) * d2 / (d1 - d2)
