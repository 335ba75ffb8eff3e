import numpy as np

pushout = 1.10
slope = -1.0


class Unresolved(Exception):
    """A figure that cannot be given; side tells where a window's figure lies when the window does
    not bracket it (below, above or undecided), and is None for every other reason."""

    def __init__(self, message, side=None):
        super().__init__(message)
        self.side = side


def pass_fail(x, captured):
    failing = [index for index, good in enumerate(captured) if not good]
    if not failing:
        raise Unresolved("the dense sweep captures from its first sample")
    last = failing[-1]
    if last == len(x) - 1:
        raise Unresolved("the dense sweep never captures")
    return (x[last] + x[last + 1]) / 2, last + 1


def last_above(x, y, level, first):
    """The last sample from index first on that lies above level, or None if none does."""
    above = [index for index in range(first, len(x)) if y[index] > level]
    if not above:
        return None
    if above[-1] == len(x) - 1:
        raise Unresolved(f"the curve never falls to {level * 1e12:.3f} ps")
    return above[-1]


def settled_crossing(x, y, level, first):
    """Least x from which every sample from index first on is at or below level, or None if all are."""
    last = last_above(x, y, level, first)
    if last is None:
        return None
    return x[last] + (level - y[last]) * (x[last + 1] - x[last]) / (y[last + 1] - y[last])


at_edge = "the hold lies at the pass-fail edge, with no captured sample above tpcq, so no pair of samples brackets it"


def hold_crossing(x, y, tpcq, first):
    """The hold curve's slope dtCQ/dtCD between the sample before its crossing of tpcq and the one
    after; a hold at the pass-fail edge has no such pair, and says so."""
    last = last_above(x, y, tpcq, first)
    if last is None:
        return {"crossing_slope": None, "crossing": at_edge}
    return {"crossing_slope": float((y[last + 1] - y[last]) / (x[last + 1] - x[last]))}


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
        figures.update(hold_crossing(x, values, tpcq, first))
    return figures


def inside(x, value, step, name):
    """A window's figure must lie a whole step inside its first and last samples."""
    spare = step * (1 - 1e-3)
    if value - x[0] < spare or x[-1] - value < spare:
        raise Unresolved(f"the Weste-Harris {name} {value * 1e12:.2f} ps lies at the window's edge "
                         f"({x[0] * 1e12:.2f} to {x[-1] * 1e12:.2f} ps)",
                         "below" if value - x[0] < spare else "above")
    return float(value)


def capturing_slope_point(x, tcq, captured):
    x = np.asarray(x, dtype=float)
    failing = [index for index, good in enumerate(captured) if not good]
    first = failing[-1] + 1 if failing else 0
    values = [value if good else np.nan for value, good in zip(tcq, captured)]
    point = slope_point(x, values, first)
    return point, float(np.interp(point, x[first:], values[first:]))


def last_fails(failing, x):
    """A window whose last sample fails lies wholly before the pass-fail edge only if no sample
    captures; a capture before the last failure is no setup or hold curve, so its side is left open."""
    return "above" if len(failing) == len(x) else "undecided"


def setup_side(x, tcq, captured):
    """Where the slope -1 point lies against a setup window without it: above when no sample
    captures or the curve is steeper than -1 through the window's end, below when every sample
    captures and the curve is nowhere steeper than -1, and otherwise undecided."""
    x = np.asarray(x, dtype=float)
    failing = [index for index, good in enumerate(captured) if not good]
    if failing and failing[-1] == len(x) - 1:
        return last_fails(failing, x)
    first = failing[-1] + 1 if failing else 0
    values = [value if good else np.nan for value, good in zip(tcq, captured)]
    slopes = [(values[index + 1] - values[index - 1]) / (x[index + 1] - x[index - 1])
              for index in range(first + 1, len(x) - 1)]
    if len(slopes) < 2:
        return "undecided"
    if all(value < slope for value in slopes):
        return "above"
    if not failing and all(value >= slope for value in slopes):
        return "below"
    return "undecided"


def window_setup(x, tcq, captured, step):
    x = np.asarray(x, dtype=float)
    try:
        point, tpcq = capturing_slope_point(x, tcq, captured)
    except Unresolved as reason:
        raise Unresolved(f"the Weste-Harris setup lies at the window's edge "
                         f"({x[0] * 1e12:.2f} to {x[-1] * 1e12:.2f} ps): {reason}",
                         setup_side(x, tcq, captured)) from None
    inside(x, point, step, "setup")
    return {"weste_harris": float(point), "tpcq": tpcq}


def tpcq_error(x, tcq, captured):
    """The error of tpcq that the window's step makes, taken as a third of how far tpcq moves when
    every other sample is dropped (either way), because the error grows with the square of the step."""
    _, tpcq = capturing_slope_point(x, tcq, captured)
    x = np.asarray(x, dtype=float)
    return max(abs(capturing_slope_point(x[offset::2], tcq[offset::2], captured[offset::2])[1] - tpcq)
               for offset in (0, 1)) / 3


def hold_shift(x, tcq, captured, tpcq, step, error):
    """How far the Weste-Harris hold moves when tpcq moves by error either way."""
    figure = window_hold(x, tcq, captured, tpcq, step)["weste_harris"]
    return max(abs(window_hold(x, tcq, captured, tpcq + sign * error, step)["weste_harris"] - figure)
               for sign in (-1, 1))


def window_hold(x, tcq, captured, tpcq, step):
    x = np.asarray(x, dtype=float)
    span = f"({x[0] * 1e12:.2f} to {x[-1] * 1e12:.2f} ps)"
    failing = [index for index, good in enumerate(captured) if not good]
    if failing and failing[-1] == len(x) - 1:
        raise Unresolved(f"the Weste-Harris hold lies at the window's edge {span}: the last sample fails",
                         last_fails(failing, x))
    first = failing[-1] + 1 if failing else 0
    values = [value if good else np.nan for value, good in zip(tcq, captured)]
    try:
        late = settled_crossing(x, values, tpcq, first)
    except Unresolved as reason:
        raise Unresolved(f"the Weste-Harris hold lies at the window's edge {span}: {reason}", "above") from None
    if late is None:
        if not failing:
            raise Unresolved(f"the Weste-Harris hold lies at the window's edge {span}: every sample "
                             f"captures at or below tpcq", "below")
        late = (x[first - 1] + x[first]) / 2
    return {"weste_harris": inside(x, late, step, "hold"), **hold_crossing(x, values, tpcq, first)}
