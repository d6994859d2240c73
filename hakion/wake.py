"""Wake-up finder: when, after PD release, the codes stay within a tolerance of their settled value."""


def settled_code(codes, count=3):
    """The settled value: the mean of the last `count` codes, which must agree within one code."""
    if len(codes) < count:
        raise ValueError(f"need at least {count} codes to know the settled value, got {len(codes)}")
    tail = [float(c) for c in codes[-count:]]
    if max(tail) - min(tail) > 1:
        raise ValueError(f"the last {count} codes {tail} have not settled")
    return sum(tail) / count


def wake_time(release, strobes, tolerance=1.0, count=3):
    """Time from release to the first code after which every code lies within tolerance.

    strobes is a list of (time, code) pairs, one for each VALID strobe, in any order.
    """
    if not strobes:
        raise ValueError("no code was strobed after release")
    strobes = sorted((float(t), float(c)) for t, c in strobes)
    if strobes[0][0] <= release:
        raise ValueError("a code was strobed before PD release")
    target = settled_code([c for _, c in strobes], count)
    first = None
    for time, code in strobes:
        if abs(code - target) <= tolerance:
            if first is None:
                first = time
        else:
            first = None
    if first is None:
        raise ValueError("no code lies within tolerance of the settled value")
    return first - release
