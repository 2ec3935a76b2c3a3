# ---------------------------------------------------------------------------
# sicora/flow.py   Readers of the OpenROAD flow's reports
# ---------------------------------------------------------------------------
import json
import math
import re
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
WORST = re.compile(rf"^worst slack (max|min) ({NUMBER})\s*$")
SETUP_PROBLEM = re.compile(r"^Warning: .*(missing|unclocked|unconstrained|loop|multiple clocks)", re.I)


class ReportError(ValueError):
    pass


def _text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"{path}: not readable ({error.strerror})") from error


def worst_slacks(path):
    """Setup and hold worst slack (ns) of one corner's report_worst_slack lines."""
    found = {}
    for line in _text(path).splitlines():
        if SETUP_PROBLEM.match(line):
            raise ReportError(f"{path}: {line.strip()}")
        if not line.startswith("worst slack"):
            continue
        match = WORST.match(line.strip())
        if not match:
            raise ReportError(f"{path}: unparsed line {line!r}")
        kind = "setup" if match.group(1) == "max" else "hold"
        if kind in found:
            raise ReportError(f"{path}: {kind} slack given twice")
        value = float(match.group(2))
        if not math.isfinite(value) or abs(value) > 1e3:
            raise ReportError(f"{path}: {kind} slack {value} is not a timed path")
        found[kind] = value
    for kind in ("setup", "hold"):
        if kind not in found:
            raise ReportError(f"{path}: no {kind} slack")
    return found


def worst_of(corners):
    """Smallest slack over every corner and check, with its corner and check."""
    if not corners:
        raise ReportError("no corner was timed")
    cases = [(slack, corner, kind) for corner, slacks in corners.items()
             for kind, slack in slacks.items()]
    slack, corner, kind = min(cases)
    return slack, corner, kind


def metric(path, key, count=False):
    """One figure of a flow step's metrics file."""
    try:
        data = json.loads(_text(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: not JSON ({error.msg})") from error
    if not isinstance(data, dict) or key not in data:
        raise ReportError(f"{path}: no {key}")
    value = data[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ReportError(f"{path}: {key} is {value!r}")
    if value < 0 or (count and value != int(value)):
        raise ReportError(f"{path}: {key} is {value!r}, not a count")
    return int(value) if count else float(value)
