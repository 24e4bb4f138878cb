#!/usr/bin/env python3
# ==========================================================================
# phases.py  clkgen switch phases as PWL sources
# ==========================================================================

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from kavringtune import probes, rawfile, waveform  # noqa: E402
from seq_controls import Sequence, pwl_text  # noqa: E402
import weights  # noqa: E402

PAIRS       = ("a", "b")
NAMES       = ("p1", "ra", "gndp", "gndn", "refp", "refn", "refb",
               "p2", "p2b", "p2wb", "p3", "p3b", "p3v")
PORTS       = tuple(f"{name}_{pair}" for pair in PAIRS for name in NAMES)
ACTIVE_LOW  = ("refp", "refn", "refb", "p2b", "p2wb", "p3b")
SUPPLY_RAMP = 100e-9
SWING       = 0.8
CLKGEN      = Path(__file__).resolve().parents[1] / "circuits" / "clkgen.spice"

# Edge kinds of the table that measured_edges returns. Conversion phases
# count from the CLK edge that starts or ends them, the output phase from
# the rising CLK edge at which XFER changes.
KINDS = ("p1", "ra", "gnd", "ref", "p2", "p2b", "p2wb",
         *(f"{name}_{pair}" for pair in PAIRS for name in ("p3", "p3b", "p3v", "refb", "ref")))


# --------------------------------------------------------------------------
# Phase logic
# --------------------------------------------------------------------------

def base_name(port):
    return port.rsplit("_", 1)[0]


def pulses(sequence):
    """Asserted intervals of every port, as CLK edge times and edge kinds.

    Each interval is (start, start kind, end, end kind). A start of None
    means asserted from power-up, an end of None asserted to the end.
    """
    states = sequence.levels()
    half = sequence.period / 2
    result = {port: [] for port in PORTS}

    def rise(index):
        return sequence.first_edge + index * sequence.period

    # conversion phases
    for index, state in enumerate(states):
        for pair in PAIRS:
            if not state[f"conv{pair}"]:
                continue
            # P1 takes the controls of this edge in the low half, P2 follows
            # in the high half of the next cycle
            p1 = (rise(index) + half, rise(index + 1))
            p2 = (rise(index + 1), rise(index + 1) + half)
            side = "p" if state["bit"] else "n"
            result[f"p1_{pair}"].append((p1[0], "p1", p1[1], "p1"))
            if state["rstacc"]:
                result[f"ra_{pair}"].append((p1[0], "ra", p1[1], "ra"))
            result[f"gnd{side}_{pair}"].append((p1[0], "gnd", p1[1], "gnd"))
            result[f"ref{side}_{pair}"].append((p1[0], "ref", p1[1], "ref"))
            for name in ("p2", "p2b", "p2wb"):
                result[f"{name}_{pair}"].append((p2[0], name, p2[1], name))

    # output phase, pair a from power-up
    def output_phase(pair, begin, end):
        for name in ("p3", "p3b", "p3v", "refb", "refp", "refn"):
            kind = f"{'ref' if name in ('refp', 'refn') else name}_{pair}"
            result[f"{name}_{pair}"].append((begin, kind, end, kind))

    output, since = "a", None
    for index, state in enumerate(states):
        arriving = "b" if state["xfer"] else "a"
        if arriving != output:
            output_phase(output, since, rise(index))
            output, since = arriving, rise(index)
    output_phase(output, since, None)

    for intervals in result.values():
        intervals.sort(key=lambda interval: -1.0 if interval[0] is None else interval[0])
    return result


# --------------------------------------------------------------------------
# Edges and PWL
# --------------------------------------------------------------------------

def transitions(sequence, edges):
    """Per port, the initial state and every (50 % time, new state, 10-90 % time)."""
    result = {}
    for port, intervals in pulses(sequence).items():
        initial = bool(intervals) and intervals[0][0] is None
        steps = []
        for start, start_kind, end, end_kind in intervals:
            if start is not None:
                delay, edge = edges[start_kind][0:2]
                steps.append((start + delay * 1e-9, True, edge * 1e-9))
            if end is not None:
                delay, edge = edges[end_kind][2:4]
                steps.append((end + delay * 1e-9, False, edge * 1e-9))
        result[port] = (initial, steps)
    return result


def pwl(sequence, vdd, edges, supply_ramp=SUPPLY_RAMP):
    """PWL points of every array phase, as clkgen drives them from sequence."""
    waves = {}
    for port, (initial, steps) in transitions(sequence, edges).items():
        low_active = base_name(port) in ACTIVE_LOW

        def level(asserted):
            return 0.0 if asserted == low_active else vdd

        # outputs that start asserted high follow the supply up
        points = [(0.0, 0.0), (supply_ramp, level(initial))]
        state = initial
        for middle, asserted, edge in steps:
            if asserted == state:
                raise ValueError(f"{port} asserted twice at {middle * 1e9:.3f} ns")
            ramp = edge / SWING / 2
            if middle - ramp <= points[-1][0]:
                raise ValueError(f"{port} edges collide at {middle * 1e9:.3f} ns")
            points += [(middle - ramp, level(state)), (middle + ramp, level(asserted))]
            state = asserted
        waves[port] = points
    return waves


def source_lines(sequence, vdd, edges, resistance=100):
    lines = []
    for port, points in pwl(sequence, vdd, edges).items():
        lines.append(f"v{port} {port}_src 0 pwl({pwl_text(points)})")
        lines.append(f"r{port} {port}_src {port} {resistance}")
    return lines


# --------------------------------------------------------------------------
# Measurement on clkgen
# --------------------------------------------------------------------------

def measured_edges(raw, sequence, vdd):
    """Delay and 10-90 % time of every predicted edge in a clkgen run, in ns."""
    time = raw.scale
    window = time[-1] - sequence.period / 2
    found = {kind: ([], []) for kind in KINDS}
    for port, intervals in pulses(sequence).items():
        wave = raw[f"v({port})"]
        low_active = base_name(port) in ACTIVE_LOW
        matched = []
        for start, start_kind, end, end_kind in intervals:
            for reference, kind, asserted, slot in ((start, start_kind, True, 0),
                                                    (end, end_kind, False, 1)):
                if reference is None or reference > window:
                    continue
                direction = "fall" if asserted == low_active else "rise"
                middle = [t for t in waveform.crossings(time, wave, vdd / 2, direction)
                          if reference <= t < reference + sequence.period / 2]
                if len(middle) != 1:
                    raise ValueError(f"{port} shows {len(middle)} {direction} edges after "
                                     f"{reference * 1e9:.3f} ns, one expected")
                low = waveform.crossings(time, wave, 0.1 * vdd, direction)
                high = waveform.crossings(time, wave, 0.9 * vdd, direction)
                first, last = (low, high) if direction == "rise" else (high, low)
                begin = max(t for t in first if t <= middle[0])
                finish = min(t for t in last if t >= middle[0])
                found[kind][slot].append(((middle[0] - reference) * 1e9, (finish - begin) * 1e9))
                matched.append(middle[0])

        # Every other crossing from the second clock edge on is an edge that
        # the logic misses. Until the first high phase has loaded clkgen's
        # control latches they hold what power-up left, and on some seeds P1
        # pulses once then, before any conversion starts.
        crossings = waveform.crossings(time, wave, vdd / 2, "both")
        settled = sequence.first_edge + sequence.period
        stray = [t for t in crossings if settled <= t <= window and t not in matched]
        if stray:
            raise ValueError(f"{port} crosses mid-supply at {stray[0] * 1e9:.3f} ns, "
                             "where no edge is predicted")
    return found


def edge_table(found):
    """Mean delay and 10-90 % time of each kind, as pwl takes them, in ns."""
    table = {}
    for kind in KINDS:
        slots = found.get(kind)
        if slots is None or len(slots) != 2:
            raise ValueError(f"no measured edges of {kind}")
        row = []
        for slot, values in zip(("start", "end"), slots):
            if not values:
                raise ValueError(f"no {slot} edge of {kind}")
            delays, times = np.array(values, dtype=float).reshape(-1, 2).T
            if not (np.all(np.isfinite(delays)) and np.all(times > 0)):
                raise ValueError(f"{slot} edge of {kind} is not a finite delay and positive edge")
            row += [float(delays.mean()), float(times.mean())]
        table[kind] = tuple(row)
    return table


def measurement_sequence():
    return Sequence([682, 341, 682], lead_cycles=6, first_edge=150e-9,
                    cycles=14, transfer_cycle=13)


def clkgen_includes(netlist):
    """clkgen's schematic where the run's cells leave it out."""
    try:
        subckts = probes.read_subckts(Path(netlist).read_text())
    except (OSError, probes.NetlistError) as error:
        raise SystemExit(f"cannot read the run's cells: {error}") from None
    return [] if "clkgen" in subckts else [str(CLKGEN)]


def measure(run_dir, vdd):
    """Every phase edge of a short clkgen run at this run's corner and seed.

    clkgen drives the run's array with the weights bench's controls, so its
    outputs see the same load. Returns what measured_edges returns.
    """
    folder = Path(run_dir) / "phases"
    folder.mkdir(parents=True, exist_ok=True)
    sequence = measurement_sequence()
    includes = clkgen_includes(os.environ["SIGNOFF_NETLIST"])
    deck = weights.deck_text(sequence, vdd, ["clk", *PORTS], includes)
    raw_path = folder / "weights.raw"
    raw_path.unlink(missing_ok=True)
    (folder / "phases.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "-o", "phases.log", "phases.sp"], cwd=folder)
    if result.returncode != 0 or not raw_path.exists():
        raise SystemExit(f"ngspice failed (exit {result.returncode}); see phases/phases.log")
    raw = rawfile.read_raw(raw_path)
    try:
        return measured_edges(raw, sequence, vdd)
    except (KeyError, ValueError) as error:
        raise SystemExit(f"phase edges: {error}") from None


def corner_edges(run_dir, vdd):
    """The edge table of clkgen at this run's corner, for pwl."""
    try:
        return edge_table(measure(run_dir, vdd))
    except ValueError as error:
        raise SystemExit(f"phase edges: {error}") from None


def main():
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    found = measure(run_dir, vdd)
    try:
        table = edge_table(found)
    except ValueError as error:
        raise SystemExit(f"phase edges: {error}") from None
    for kind, row in table.items():
        for slot, (delay, edge), values in zip(("start", "end"), (row[0:2], row[2:4]), found[kind]):
            delays = np.array(values)[:, 0]
            print(f"{kind}_{slot}_delay_ns = {delay:.4f}")
            print(f"{kind}_{slot}_edge_ns = {edge:.4f}")
            print(f"{kind}_{slot}_spread_ps = {(delays.max() - delays.min()) * 1e3:.2f}")


if __name__ == "__main__":
    main()
