# ---------------------------------------------------------------------------
# sicora/derate.py   Inverter-chain delay and the slow supply derate
# ---------------------------------------------------------------------------
from . import detector
from .detector import MeasurementError


def stage_delay(times, first, last, stages, vdd):
    """Mean delay of one stage between two nodes of an even chain, over every input edge."""
    if stages <= 0 or stages % 2:
        raise MeasurementError(f"{stages} stages: the chain must have an even count")
    half = vdd / 2
    edges = []
    for rising in (True, False):
        start = times[0]
        while (found := detector.crossing(times, first, half, start, times[-1], rising)) is not None:
            edges.append((found, rising))
            start = found + 1e-15
    edges.sort()
    if len({rising for _, rising in edges}) < 2:
        raise MeasurementError("the chain saw no rising and falling edge")

    # each output edge must follow its own input edge before the next one
    delays = []
    for index, (launch, rising) in enumerate(edges):
        limit = edges[index + 1][0] if index + 1 < len(edges) else times[-1]
        arrival = detector.crossing(times, last, half, launch, limit, rising)
        if arrival is None:
            raise MeasurementError(f"edge at {launch:.4g} s did not reach the last stage in time")
        delays.append((arrival - launch) / stages)
    return sum(delays) / len(delays)


def largest_ratio(delays, reference):
    """Largest of the delays over the reference delay, with the name of its case."""
    if reference <= 0:
        raise MeasurementError(f"reference delay {reference} is not positive")
    if not delays:
        raise MeasurementError("no delays to compare")
    name = max(delays, key=delays.get)
    return name, delays[name] / reference
