# ============================================================================
# extraction.py  top-plate and bootstrap figures of the drawn array
# ============================================================================

import math
import sys
from pathlib import Path

PAIRS = ("pa", "pb", "na", "nb")
C_AB_MAX_FF = 0.05
IMBALANCE_MAX_FF = 0.15
PAIR_LOAD_MAX_FF = 0.3

# Cb's top carries this much more wiring than Ca's. The join bootstrap takes
# charge from the joined tops in proportion to their level, which the
# replica on Cb matches only in part, and the rest shows as a radix error.
# With the carry codes converted and the six-fold gate discharge, 5 fF left
# code 512 0.76 LSB short of 511 at tt on the extracted array.
IMBALANCE_TARGET_FF = -3.5
BOOT_NETS = ("boot_bottom", "boot_top", "gate", "x", "mid", "knee")
BOOT_CORES = {"join": "xjoin_xbs", "replica": "xrep_xbs"}

SUFFIX = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class ExtractionError(ValueError):
    pass


def spice_value(text):
    word = text.lower()
    try:
        return float(word)
    except ValueError:
        pass
    if word[-1:] in SUFFIX:
        try:
            return float(word[:-1]) * SUFFIX[word[-1]]
        except ValueError:
            pass
    raise ExtractionError(f"not a capacitance: {text!r}")


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def read_netlist(path):
    """Capacitors (a, b, farad) and the set of every net of a flat netlist."""
    path = Path(path)
    if not path.is_file():
        raise ExtractionError(f"no extracted netlist at {path}")
    capacitors, nets = [], set()
    lines = path.read_text().splitlines()
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        kind = words[0][0].lower()
        if kind == "c":
            if len(words) < 4:
                raise ExtractionError(f"{path.name}:{number}: short capacitor line")
            value = spice_value(words[3])
            if not math.isfinite(value) or value < 0:
                raise ExtractionError(f"{path.name}:{number}: capacitance {words[3]}")
            capacitors.append((words[1], words[2], value))
            nets.update(words[1:3])
        elif kind == "x":
            nets.update(w for w in words[1:] if "=" not in w)
        elif words[0].lower() == ".subckt":
            nets.update(words[2:])
    if not capacitors:
        raise ExtractionError(f"{path.name} holds no parasitic capacitor")
    return capacitors, nets


def coupling(capacitors, a, b):
    values = [c for x, y, c in capacitors if {x, y} == {a, b}]
    if not values:
        raise ExtractionError(f"no capacitor between {a} and {b}")
    return sum(values)


def total(capacitors, net):
    values = [c for x, y, c in capacitors if (x == net) != (y == net)]
    if not values:
        raise ExtractionError(f"no capacitor on {net}")
    return sum(values)


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def pair_figures(capacitors, nets, pair):
    """C_ab, Cpa and Cpb of one pair, in fF."""
    top_a, top_b = f"x{pair}_ca_top", f"x{pair}_cb_top"
    for net in (top_a, top_b):
        if net not in nets:
            raise ExtractionError(f"net {net} is not in the netlist")
    c_ab = coupling(capacitors, top_a, top_b) * 1e15
    c_pa = total(capacitors, top_a) * 1e15
    c_pb = total(capacitors, top_b) * 1e15
    return {"c_ab": c_ab, "c_pa": c_pa, "c_pb": c_pb, "imbalance": c_pa - c_pb,
            "trim_error": c_pa - c_pb - IMBALANCE_TARGET_FF, "load": (c_pa + c_pb) / 2}


def pair_loads(figures):
    """Mean top-plate load of pair A less that of pair B, per side, in fF.
    The bit's lift is C / (C + Cp), so this sets the pairs' gain step."""
    try:
        return {side: figures[f"{side}a"]["load"] - figures[f"{side}b"]["load"]
                for side in ("p", "n")}
    except KeyError as error:
        raise ExtractionError(f"no pair {error} to compare") from None


def report(path):
    capacitors, nets = read_netlist(path)
    return {pair: pair_figures(capacitors, nets, pair) for pair in PAIRS}


def boot_figures(capacitors, nets, pair):
    """Total capacitance in fF of each own net of the join bootstrap's core
    and of the replica's, and join less replica."""
    rows = {}
    for name in BOOT_NETS:
        row = {}
        for role, core in BOOT_CORES.items():
            net = f"x{pair}_{core}_{name}"
            if net not in nets:
                raise ExtractionError(f"net {net} is not in the netlist")
            row[role] = total(capacitors, net) * 1e15
        row["difference"] = row["join"] - row["replica"]
        rows[name] = row
    return rows


def boot_report(path):
    capacitors, nets = read_netlist(path)
    return {pair: boot_figures(capacitors, nets, pair) for pair in PAIRS}


def worst_boot(figures):
    """The pair and net whose join and replica totals differ most."""
    cases = [(pair, name, row["difference"]) for pair, rows in figures.items()
             for name, row in rows.items()]
    if not cases:
        raise ExtractionError("no bootstrap net to pick from")
    return max(cases, key=lambda case: abs(case[2]))


def worst(figures, key):
    """The pair with the largest magnitude of one figure."""
    if not figures:
        raise ExtractionError("no pair to pick from")
    pair = max(figures, key=lambda p: abs(figures[p][key]))
    return pair, figures[pair][key]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    path = argv[0] if argv else "build/extracted/array.spice"
    try:
        figures = report(path)
        boot = boot_report(path)
    except ExtractionError as error:
        print(f"extraction: {error}", file=sys.stderr)
        return 1

    print(f"Top-plate figures of {path} (fF), bounds C_ab < {C_AB_MAX_FF}, "
          f"|Cpa - Cpb - ({IMBALANCE_TARGET_FF})| < {IMBALANCE_MAX_FF} and "
          f"|pair A load - pair B load| < {PAIR_LOAD_MAX_FF}")
    print(f"{'pair':<6}{'C_ab':>10}{'Cpa':>10}{'Cpb':>10}{'Cpa-Cpb':>10}")
    for pair, row in figures.items():
        print(f"{pair:<6}{row['c_ab']:>10.4f}{row['c_pa']:>10.3f}{row['c_pb']:>10.3f}"
              f"{row['imbalance']:>10.4f}")
    pair, value = worst(figures, "c_ab")
    verdict = "met" if value < C_AB_MAX_FF else "missed"
    print(f"c_ab_ff = {value:.4f}  ({pair}, {verdict})")
    pair, value = worst(figures, "trim_error")
    verdict = "met" if abs(value) < IMBALANCE_MAX_FF else "missed"
    print(f"imbalance_error_ff = {value:.4f}  ({pair}, {verdict})")
    loads = pair_loads(figures)
    side = max(loads, key=lambda key: abs(loads[key]))
    verdict = "met" if abs(loads[side]) < PAIR_LOAD_MAX_FF else "missed"
    print(f"pair_load_ff = {loads[side]:.4f}  (side {side}, {verdict})")

    print()
    print("Bootstrap core nets, total capacitance (fF), join and replica")
    print(f"{'pair':<6}{'net':<13}{'join':>10}{'replica':>10}{'join-rep':>10}")
    for pair, rows in boot.items():
        for name, row in rows.items():
            print(f"{pair:<6}{name:<13}{row['join']:>10.3f}{row['replica']:>10.3f}"
                  f"{row['difference']:>10.4f}")
    pair, name, value = worst_boot(boot)
    print(f"boot_mismatch_ff = {value:.4f}  ({pair} {name})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
