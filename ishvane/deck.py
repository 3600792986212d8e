def ns(time):
    return f"{time * 1e9:.4f}n"


def pwl(points, digits=6):
    """ngspice pwl() of (time, level) pairs, six pairs a line."""
    pairs = [f"{ns(time)} {level:.{digits}g}" for time, level in points]
    lines = [" ".join(pairs[index:index + 6]) for index in range(0, len(pairs), 6)]
    return "pwl(" + "\n+ ".join(lines) + ")"
