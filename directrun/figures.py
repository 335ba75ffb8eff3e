import numpy as np

pushout = 1.10
slope = -1.0


class Unresolved(Exception):
    pass


def pass_fail(x, captured):
    failing = [index for index, good in enumerate(captured) if not good]
    if not failing:
        raise Unresolved("the dense sweep captures from its first sample")
    last = failing[-1]
    if last == len(x) - 1:
        raise Unresolved("the dense sweep never captures")
    return (x[last] + x[last + 1]) / 2, last + 1


def settled_crossing(x, y, level, first):
    """Least x from which every sample from index first on is at or below level, or None if all are."""
    above = [index for index in range(first, len(x)) if y[index] > level]
    if not above:
        return None
    last = above[-1]
    if last == len(x) - 1:
        raise Unresolved(f"the curve never falls to {level * 1e12:.3f} ps")
    return x[last] + (level - y[last]) * (x[last + 1] - x[last]) / (y[last + 1] - y[last])


def slope_point(x, y, first, target=slope):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    centres = list(range(first + 1, len(x) - 1))
    if len(centres) < 2:
        raise Unresolved("too few capturing samples for a slope")
    slopes = [(y[index + 1] - y[index - 1]) / (x[index + 1] - x[index - 1]) for index in centres]
    if slopes[0] >= target:
        raise Unresolved(f"the slope is {slopes[0]:.3f} at the first capture, never below {target}")
    for previous in range(len(centres) - 1):
        low, high = slopes[previous], slopes[previous + 1]
        if low < target <= high:
            left, right = x[centres[previous]], x[centres[previous + 1]]
            return left + (target - low) * (right - left) / (high - low)
    raise Unresolved(f"the slope never rises to {target}")


def setup_figures(x, tcq, captured, tcq_inf):
    edge, first = pass_fail(x, captured)
    values = [value if good else np.nan for value, good in zip(tcq, captured)]
    point = slope_point(x, values, first)
    tpcq = float(np.interp(point, x[first:], values[first:]))
    late = settled_crossing(x, values, pushout * tcq_inf, first)
    return {
        "weste_harris": float(point),
        "tpcq": tpcq,
        "pushout": float(edge if late is None else late),
        "pass_fail": float(edge),
        "tcq_inf": float(tcq_inf),
    }


def hold_figures(x, tcq, captured, tpcq, tcq_inf):
    edge, first = pass_fail(x, captured)
    values = [value if good else np.nan for value, good in zip(tcq, captured)]
    figures = {"pass_fail": float(edge)}
    if tcq_inf is not None:
        late = settled_crossing(x, values, pushout * tcq_inf, first)
        figures["pushout"] = float(edge if late is None else late)
    if tpcq is not None:
        late = settled_crossing(x, values, tpcq, first)
        figures["weste_harris"] = float(edge if late is None else late)
    return figures
