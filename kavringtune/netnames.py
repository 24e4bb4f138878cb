# ============================================================================
# netnames.py  inner net names of a cell in a simulated netlist
# ============================================================================

import functools
import os
from pathlib import Path

# terminals of each primitive, by first letter
TERMINALS = {"c": 2, "r": 2, "l": 2, "v": 2, "i": 2, "d": 2, "e": 4, "g": 4, "m": 4, "q": 3}


class NetNameError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def logical_lines(text):
    lines = []
    for raw in text.lower().splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise NetNameError("netlist starts with a continuation line")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def read_cells(text):
    """Instances (name to model) and nets of every subcircuit of a netlist."""
    cells, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            if current is not None:
                raise NetNameError(f"subcircuit {current} has no .ends")
            if len(words) < 2:
                raise NetNameError("a .subckt line without a name")
            current = words[1]
            cells[current] = {"instances": {}, "nets": set(w for w in words[2:] if "=" not in w)}
        elif words[0] == ".ends":
            if current is None:
                raise NetNameError(".ends outside a subcircuit")
            current = None
        elif current is not None and words[0][0].isalpha():
            body = cells[current]
            nodes = [w for w in words[1:] if "=" not in w]
            if words[0][0] == "x":
                if len(nodes) < 2:
                    raise NetNameError(f"instance {words[0]} of {current} has no model")
                body["instances"][words[0]] = nodes[-1]
                body["nets"].update(nodes[:-1])
            else:
                body["nets"].update(nodes[:TERMINALS.get(words[0][0], 2)])
    if current is not None:
        raise NetNameError(f"subcircuit {current} has no .ends")
    if not cells:
        raise NetNameError("the netlist holds no subcircuit")
    return cells


@functools.lru_cache(maxsize=4)
def netlist_cells(path):
    path = Path(path)
    if not path.is_file():
        raise NetNameError(f"no netlist at {path}")
    return read_cells(path.read_text(errors="replace"))


# ----------------------------------------------------------------------------
# Names
# ----------------------------------------------------------------------------

def inner_net(cells, cell, path):
    """The name inside cell of the net that the schematic calls path
    (instances, then the net, joined by dots). Where an instance is not a
    subcircuit of this netlist the cell was extracted flat, and the rest of
    the path is one net with underscores."""
    if cell not in cells:
        raise NetNameError(f"no subcircuit {cell} in the netlist")
    parts = path.lower().split(".")
    kept, body = [], cells[cell]
    while len(parts) > 1 and body["instances"].get(parts[0]) in cells:
        body = cells[body["instances"][parts[0]]]
        kept.append(parts.pop(0))
    net = "_".join(parts)
    if net not in body["nets"]:
        raise NetNameError(f"net {path} of {cell} is not in the netlist (no net {net})")
    return ".".join(kept + [net])


def node(instance, cell, path, netlist=None):
    """Deck name of net path inside instance, a cell of the netlist that
    signoff simulates (SIGNOFF_NETLIST unless given)."""
    netlist = netlist or os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        raise NetNameError("SIGNOFF_NETLIST is not set, so inner nets cannot be named")
    return f"{instance}.{inner_net(netlist_cells(str(netlist)), cell, path)}"
