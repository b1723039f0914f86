"""Unit patterns for matched devices."""


class PatternError(ValueError):
    pass


def common_centroid(first, second, units):
    """Two rows, ABBA over BAAB repeated, for two devices of `units` units each."""
    if units < 2 or units % 2:
        raise PatternError(f"a common-centroid pair needs an even unit count, got {units}")
    quad = [first, second, second, first]
    top = (quad * units)[: units]
    bottom = [second if name == first else first for name in top]
    return [bottom, top]


def interdigitated(sides):
    """One row; the right half mirrors the left half with the two sides exchanged.

    `sides` is a pair of lists, one per side, of (name, units), with the same
    unit counts in the same order on both sides. The last device listed ends
    up nearest the middle.
    """
    left, right = sides
    if [units for _, units in left] != [units for _, units in right]:
        raise PatternError("both sides of an interdigitated row need the same units")
    partner = {a: b for (a, _), (b, _) in zip(left, right)}
    half = [name for name, units in left for _ in range(units)]
    # alternate the sides within the half so that the two sides interleave
    mixed = [name if index % 2 == 0 else partner[name] for index, name in enumerate(half)]
    swap = {**partner, **{b: a for a, b in partner.items()}}
    return [mixed + [swap[name] for name in reversed(mixed)]]


def centroid(rows, name):
    points = [(x, y) for y, row in enumerate(rows) for x, unit in enumerate(row) if unit == name]
    if not points:
        raise PatternError(f"{name} has no units in the pattern")
    return (sum(p[0] for p in points) / len(points), sum(p[1] for p in points) / len(points))


def check_common_centroid(rows, first, second):
    a, b = centroid(rows, first), centroid(rows, second)
    if abs(a[0] - b[0]) > 1e-9 or abs(a[1] - b[1]) > 1e-9:
        raise PatternError(f"{first} and {second} do not share a centroid: {a} and {b}")
    return a
