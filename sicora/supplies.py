# ---------------------------------------------------------------------------
# sicora/supplies.py   Top level with a sense source per block supply
# ---------------------------------------------------------------------------
import re

SPLIT_TOP = "sicora_split"

# kit-cell instances by name; every other instance by its cell
KIT_GROUPS = [(re.compile(r"^xclk"), "clock_buffers")]
KIT_DEFAULT = "interface"
CELL_GROUPS = {
    "boost_pump":       "pump",
    "bootstrap_switch": "switches",
    "cdac":             "dac",
    "level_detector":   "detector",
    "sar_control":      "logic",
    "step_enables":     "enables",
}


class NetlistError(ValueError):
    pass


def logical_lines(text):
    """SPICE lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation before any line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def group_of(instance, cell):
    if cell.startswith("sg13g2_"):
        for pattern, group in KIT_GROUPS:
            if pattern.match(instance.lower()):
                return group
        return KIT_DEFAULT
    if cell not in CELL_GROUPS:
        raise NetlistError(f"instance {instance} of {cell} belongs to no supply group")
    return CELL_GROUPS[cell]


def split(text, top="sicora"):
    """The top subcircuit renamed, each block fed from vdd through its own 0 V source.

    Returns the netlist and the groups in order of first use. The sense source of
    group G is v<name>.vsense_G inside the instance of the split top.
    """
    body = []
    groups = []
    inside = False
    found = False
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == top:
            if "vdd" not in words[2:]:
                raise NetlistError(f"{top} has no vdd port")
            body.append(" ".join([".subckt", SPLIT_TOP] + words[2:]))
            inside = found = True
            continue
        if keyword == ".ends" and inside:
            inside = False
            for group in groups:
                body.append(f"vsense_{group} vdd vdd_{group} 0")
            body.append(".ends " + SPLIT_TOP)
            continue
        if not inside:
            continue
        if keyword.startswith("x"):
            instance, nodes, cell = words[0], words[1:-1], words[-1]
            if "vdd" not in nodes:
                raise NetlistError(f"instance {instance} has no vdd connection")
            group = group_of(instance, cell)
            if group not in groups:
                groups.append(group)
            nodes = [f"vdd_{group}" if node == "vdd" else node for node in nodes]
            body.append(" ".join([instance] + nodes + [cell]))
        else:
            body.append(line)
    if not found:
        raise NetlistError(f"no subcircuit {top}")
    if inside:
        raise NetlistError(f"{top} has no .ends")
    if not groups:
        raise NetlistError(f"{top} holds no instances")
    return "\n".join(body) + "\n", groups
