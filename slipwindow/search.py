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


def least_true(predicate, lo, hi, estimate=None, first=None, limit=40):
    """Least lattice point in (lo, hi] where a monotonic predicate holds.

    predicate(lo) is false and predicate(hi) true. estimate(lo, hi) may propose a point, which is
    tried together with its neighbour, so a good estimate closes the bracket in two steps. An
    estimate that fails to halve the bracket is followed by a bisection step."""
    steps = 0
    guided = estimate is not None
    while hi - lo > 1:
        steps += 1
        if steps > limit:
            raise SearchError(f"bracket still {(hi - lo) * PITCH:.3e} s wide after {limit} steps")
        width = hi - lo
        point = None
        if first is not None and steps == 1 and lo < first < hi:
            point = first
        elif guided:
            proposal = estimate(lo, hi)
            if proposal is not None and math.isfinite(proposal):
                point = min(max(int(round(proposal)), lo + 1), hi - 1)
        if point is None:
            point = (lo + hi) // 2
            guided = False
        if predicate(point):
            hi = point
            if guided and hi - lo > 1:
                if predicate(hi - 1):
                    hi -= 1
                else:
                    lo = hi - 1
        else:
            lo = point
            if guided and hi - lo > 1:
                if predicate(lo + 1):
                    hi = lo + 1
                else:
                    lo += 1
        guided = estimate is not None and hi - lo <= width / 2
    return hi


# excess delays below this are too close to the settled delay to say anything about its decay
RELIABLE = 0.3e-12


def _tail(points, floor):
    return [(k, d - floor) for k, d in points if d - floor >= RELIABLE]


def exponential_estimate(points, target, floor):
    """Lattice position where the delay falls to target, taking the excess over floor as
    exponential in x, from the two samples nearest the target (straddling it where possible)."""
    tail = _tail(points, floor)
    excess = target - floor
    if len(tail) < 2 or excess <= 0:
        return None
    above = [p for p in tail if p[1] > excess]
    below = [p for p in tail if p[1] <= excess]
    if above and below:
        pair = [max(above), min(below)]
    elif above:
        pair = sorted(above)[-2:]
    else:
        pair = sorted(below)[:2]
    (k1, d1), (k2, d2) = pair
    if k1 == k2 or d1 == d2:
        return None
    rate = (math.log(d1) - math.log(d2)) / (k2 - k1)
    if rate <= 0:
        return None
    return k1 + (math.log(d1) - math.log(excess)) / rate


def slope_estimate(points, floor):
    """Lattice position where the delay's slope against x is -1: under the same exponential model
    that is where the excess delay equals its decay length."""
    tail = sorted(_tail(points, floor))
    best = None
    for (k1, d1), (k2, d2) in zip(tail, tail[1:]):
        if d1 <= d2:
            continue
        length = (k2 - k1) * PITCH / math.log(d1 / d2)
        position = k1 + length * math.log(d1 / length) / PITCH
        miss = abs(math.log(math.sqrt(d1 * d2) / length))
        if best is None or miss < best[0]:
            best = (miss, position)
    return None if best is None else best[1]
