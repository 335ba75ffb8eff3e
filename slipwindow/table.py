import bisect


def _interval(index, value):
    if len(index) < 2:
        raise ValueError("a table axis needs two or more index values")
    position = bisect.bisect_right(index, value) - 1
    return min(max(position, 0), len(index) - 2)


def bilinear(index_1, index_2, values, x, y):
    """A two-dimensional Liberty table at (x, y), interpolated linearly in each axis as static
    timing does, and extrapolated from the end intervals outside the grid."""
    i = _interval(index_1, x)
    j = _interval(index_2, y)
    x0, x1 = index_1[i], index_1[i + 1]
    y0, y1 = index_2[j], index_2[j + 1]
    u = (x - x0) / (x1 - x0)
    v = (y - y0) / (y1 - y0)
    return ((1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j]
            + (1 - u) * v * values[i][j + 1] + u * v * values[i + 1][j + 1])


def midpoint(index, k):
    return float(f"{(index[k] + index[k + 1]) / 2:.6g}")
