import math


class TcError(ValueError):
    pass


def box(vmax, vmin, vmid, span):
    """Box-method TC in ppm/C from the extreme outputs, the output at mid-range and the whole span."""
    values = (vmax, vmin, vmid, span)
    if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in values):
        raise TcError(f"every value must be a finite number: {values}")
    if vmid <= 0:
        raise TcError(f"the mid-range output must be positive, not {vmid}")
    if span <= 0:
        raise TcError(f"the temperature span must be positive, not {span}")
    if vmax < vmin:
        raise TcError(f"the maximum {vmax} is below the minimum {vmin}")
    return (vmax - vmin) / vmid / span * 1e6


def box_curve(temperatures, outputs):
    """Box-method TC in ppm/C of a sampled curve.

    The points are sorted by temperature first, so an axis swept downwards gives the same result.
    Vmid is the output at the middle of the temperature range, interpolated linearly between the
    two nearest points where no point lies there, and the span is the whole range. A curve needs
    at least three points, distinct temperatures and finite values.
    """
    points = list(zip(temperatures, outputs))
    if len(points) != len(temperatures) or len(points) != len(outputs):
        raise TcError(f"{len(temperatures)} temperatures but {len(outputs)} outputs")
    if len(points) < 3:
        raise TcError(f"a curve of {len(points)} points has no middle")
    for t, v in points:
        if not all(isinstance(x, (int, float)) and math.isfinite(x) for x in (t, v)):
            raise TcError(f"not a finite point: ({t}, {v})")
    points.sort()
    if any(a[0] == b[0] for a, b in zip(points, points[1:])):
        raise TcError("two points share one temperature")

    low, high = points[0][0], points[-1][0]
    middle = (low + high) / 2
    for (t1, v1), (t2, v2) in zip(points, points[1:]):
        if t1 <= middle <= t2:
            vmid = v1 + (v2 - v1) * (middle - t1) / (t2 - t1)
            break
    values = [v for _, v in points]
    return box(max(values), min(values), vmid, high - low)
