# ============================================================================
# probes.py  inner-net probes of schematic and extracted netlists
# ============================================================================

import re


TWO_TERMINAL = "crlvidbfh"
GLOBAL_NETS  = ("0",)


class NetlistError(Exception):
    """A netlist that cannot be read, or a probe that it does not hold."""


# ----------------------------------------------------------------------------
# Netlist reading
# ----------------------------------------------------------------------------

class Subckt:
    def __init__(self, name, ports):
        self.name = name
        self.ports = ports
        self.instances = []
        self.nodes = set(ports)


def _cards(text):
    cards = []
    for raw in text.splitlines():
        line = re.split(r";|\s\$\s", raw, maxsplit=1)[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not cards:
                raise NetlistError("continuation line with nothing to continue")
            cards[-1] += " " + line[1:]
        else:
            cards.append(line)
    return cards


def _plain(tokens):
    return [token for token in tokens if "=" not in token and token != "params:"]


def read_subckts(text):
    """Every subcircuit of a SPICE netlist, by lower-case name."""
    subckts = {}
    current = None
    for card in _cards(text):
        tokens = card.replace(" = ", "=").split()
        keyword = tokens[0]
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"subcircuit {tokens[1:2]} opens inside {current.name}")
            if len(tokens) < 2:
                raise NetlistError(".subckt without a name")
            current = Subckt(tokens[1], _plain(tokens[2:]))
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(".ends outside a subcircuit")
            subckts[current.name] = current
            current = None
        elif current is None or keyword.startswith("."):
            continue
        else:
            plain = _plain(tokens)
            kind = keyword[0]
            if kind == "x":
                if len(plain) < 3:
                    raise NetlistError(f"instance without nodes: {card}")
                nodes = plain[1:-1]
                current.instances.append((keyword, nodes, plain[-1]))
            elif kind == "m":
                nodes = plain[1:5]
            elif kind in TWO_TERMINAL:
                nodes = plain[1:3]
            else:
                nodes = plain[1:-1]
            current.nodes.update(nodes)
    if current is not None:
        raise NetlistError(f"subcircuit {current.name} has no .ends")
    return subckts


def net_names(subckts, cell):
    """Every net of cell's hierarchy by dotted path, mapped to its top name.

    The top name is the one at the highest level, which ngspice gives the
    node (xpa.ca_top rather than xpa.xca.top).
    """
    cell = cell.lower()
    if cell not in subckts:
        raise NetlistError(f"no subcircuit {cell}")
    names = {}

    def walk(name, prefix, binding, depth):
        if depth > 20:
            raise NetlistError(f"subcircuit {name} nests itself")
        subckt = subckts[name]
        for node in subckt.nodes:
            top = node if node in GLOBAL_NETS else binding.get(node, prefix + node)
            names[prefix + node] = top
        for instance, nodes, child in subckt.instances:
            if child not in subckts:
                continue
            ports = subckts[child].ports
            if len(ports) != len(nodes):
                raise NetlistError(f"{prefix}{instance} has {len(nodes)} nodes, "
                                   f"{child} has {len(ports)} ports")
            inner = {port: names[prefix + node] for port, node in zip(ports, nodes)}
            walk(child, f"{prefix}{instance}.", inner, depth + 1)

    walk(cell, "", {port: port for port in subckts[cell].ports}, 0)
    return names


# ----------------------------------------------------------------------------
# Probe names
# ----------------------------------------------------------------------------

class Probes:
    """Node names of one instance of a cell, schematic or flattened.

    A probe is written as in the schematic (xarr.xpa.cb_top). Where the
    netlist keeps the hierarchy it is returned at its top name; where the
    netlist is flat, with x1/n written x1_n, the one flat alias of that net
    which the netlist holds is returned (xarr.xpa_cb_top).
    """

    def __init__(self, schematic_text, netlist_text, cell, instance):
        self.cell = cell.lower()
        self.prefix = instance.lower() + "."
        self.schematic = net_names(read_subckts(schematic_text), self.cell)
        netlist = read_subckts(netlist_text)
        self.netlist = net_names(netlist, self.cell)
        self.nodes = netlist[self.cell].nodes
        self.flat = not any(child in netlist for _, _, child in netlist[self.cell].instances)
        self.cache = {}

    def node(self, name):
        name = name.lower()
        if not name.startswith(self.prefix):
            return name
        if name not in self.cache:
            self.cache[name] = self.prefix + self._inner(name[len(self.prefix):])
        return self.cache[name]

    def _inner(self, path):
        if path not in self.schematic:
            raise NetlistError(f"the schematic of {self.cell} has no net {path}")
        if not self.flat:
            if path not in self.netlist:
                raise NetlistError(f"the netlist of {self.cell} has no net {path}")
            return self.netlist[path]
        top = self.schematic[path]
        aliases = {alias.replace(".", "_") for alias, net in self.schematic.items() if net == top}
        found = sorted(aliases & self.nodes)
        if len(found) != 1:
            raise NetlistError(f"the flat netlist of {self.cell} holds "
                               f"{len(found) or 'none'} of the names of {path}"
                               + (f" ({', '.join(found)})" if found else ""))
        return found[0]

    def vector(self, name):
        """A raw-file vector name, v(node) or a bare node."""
        match = re.fullmatch(r"\s*v\((.+)\)\s*", name, re.IGNORECASE)
        if match:
            return f"v({self.node(match.group(1))})"
        return self.node(name)


class ProbedRaw:
    """A raw file read through schematic probe names."""

    def __init__(self, raw, probes):
        self.raw = raw
        self.probes = probes
        self.scale = raw.scale

    def __getitem__(self, name):
        return self.raw[self.probes.vector(name)]

    def __contains__(self, name):
        return self.probes.vector(name) in self.raw
