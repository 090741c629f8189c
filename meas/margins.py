from meas.waves import MeasureError, edges, finite

# Comparators and clamp flags are registered 225 ns into a conversion, 125 ns before the read
CAPTURE_BEFORE_READ_NS = 125.0

# What each range must do at each point: stay short of its comparator's trip and of its clamp
# flag, or be flagged as clamped by either of them. Range 2 has no dump and no flag.
ROLES = {
    "12u": {0: "short"},
    "30u": {0: "clamped"},
    "192u": {0: "clamped", 1: "short"},
    "1m": {0: "clamped", 1: "clamped"},
    "9m": {0: "clamped", 1: "clamped", 2: "short"},
}


def threshold(sweep, output, level):
    """The input of a DC sweep at which a rising output first crosses level."""
    found = edges(sweep, output, level, rising=True)
    if not found:
        raise MeasureError(f"the output never rises through {level:g} V")
    return found[0]


def range_margin(role, hold, trip, dump=None, flag_trip=None):
    """Margin in volts of one range at its capture.

    The comparator margin is hold - trip (positive while short of the trip), the flag margin
    flag_trip - dump (positive while the dump is off). A range that must stay short needs both,
    so the lesser counts; a clamped range is flagged by either, so the greater of their
    negatives counts.
    """
    margins = [finite(hold, "a hold") - finite(trip, "a threshold")]
    if dump is not None:
        margins.append(finite(flag_trip, "a flag threshold") - finite(dump, "a dump base"))
    if role == "short":
        return min(margins)
    if role == "clamped":
        return max(-margin for margin in margins)
    raise MeasureError(f"unknown role {role}")
