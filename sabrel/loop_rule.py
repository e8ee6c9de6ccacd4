# the decision rule of rtl/tune_logic.sv over a table code -> D (the difference of the two
# counts, falling as the code rises); error = D - target > 0 means Gm is still too low

TOP = 63


def effective_target(n, trim, trim_step):
    return n - (trim - 8) * trim_step


def walk(d, target, start):
    """Walk from start one code at a time while the neighbour is nearer; equal errors go to the lower code."""
    code, error = start, d[start] - target
    up = error > 0
    if error == 0 or (up and code == TOP) or (not up and code == 0):
        return code
    while True:
        step = code + 1 if up else code - 1
        new = d[step] - target
        nearer = abs(new) < abs(error) if up else abs(new) <= abs(error)
        if not nearer:
            return code
        code, error = step, new
        if not ((up and error > 0 and code != TOP) or (not up and error < 0 and code != 0)):
            return code


def cold_search(d, target, short=None, short_shift=3):
    """Bits 5 to 1 on short counts (short: code -> short-count D, default d / 2**short_shift),
    bit 0's code on the full count, then the walk that starts with the neighbour check."""
    base = 0
    for bit in range(5, 0, -1):
        code = base | (1 << bit)
        counted = short[code] if short is not None else d[code] / 2**short_shift
        if counted * 2**short_shift >= target:
            base = code
    return walk(d, target, base | 1)


def warm_start(d, target, pins):
    return walk(d, target, pins)


def track(d, target, held, reference, hyst):
    """One tracking decision: the held code's measurement, and the visit of a neighbour if it is
    due. Returns (held, reference, visited). After a search the reference is the held code's error."""
    error = d[held] - target
    if error > hyst and error - reference > hyst and held != TOP:
        up = True
    elif error < -hyst and reference - error > hyst and held != 0:
        up = False
    else:
        return held, reference, None
    visited = held + 1 if up else held - 1
    new = d[visited] - target
    if abs(new) + hyst < abs(error):
        # still short of the target: the next code may be nearer still
        return visited, (0 if (new > 0 if up else new < 0) else new), visited
    return held, error, visited


def settle(d, target, held, reference, hyst, limit=200):
    """Tracking decisions until the held code and its reference stop changing."""
    for _ in range(limit):
        new_held, new_reference, visited = track(d, target, held, reference, hyst)
        if visited is None or (new_held, new_reference) == (held, reference):
            return new_held, new_reference
        held, reference = new_held, new_reference
    raise RuntimeError("tracking did not settle")
