#!/usr/bin/env python3
# ==========================================================================
# array_weights.py  pair levels of the array on clkgen's phases
# ==========================================================================

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from kavringtune import probes, rawfile  # noqa: E402
import phases  # noqa: E402
import weights  # noqa: E402

PHASE_RESISTANCE = 100

# At reltol 3e-4 the carry DNL of this deck moved by 0.02 LSB at tt and
# 0.09 LSB at ss_cold against tighter runs. At 3e-5 it lies within 0.01 LSB
# of 1e-5 at tt, for about twice the time. At ss_cold, where the unfinished
# P2 share sets the DNL, it still moves by about 0.1 LSB between 3e-5, 1e-5
# and 3e-6.
RELTOL = 3e-5


def deck_text(sequence, vdd, edges, saves):
    ports = phases.PORTS
    half = len(ports) // 2
    lines = [
        "* weights bench of the array on clkgen's phases",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        "",
        *weights.supply_lines(vdd),
        "",
        f"* switch phases with clkgen's edges, through {PHASE_RESISTANCE} Ohm",
        *phases.source_lines(sequence, vdd, edges, PHASE_RESISTANCE),
        "",
        f"{weights.INSTANCE} vdd 0 vref voutp voutn vgp vgn",
        "+ " + " ".join(ports[:half]),
        "+ " + " ".join(ports[half:]) + " array",
        "",
        f".options reltol={RELTOL:g} bypass=1 klu",
        f".tran 0.1n {sequence.stop:.6e} 0 2n uic",
        ".save " + " ".join(f"v({node})" for node in saves),
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        "run",
        "write array_weights.raw",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate_pairs(run_dir, vdd, edges):
    """Pair levels of the one-hot codes as linearity takes them, array
    alone, with what else simulate_levels returns."""
    levels, *rest = simulate_levels(run_dir, vdd, edges, weights.ONEHOT_CODES)
    return (weights.onehot_pairs(levels), *rest)


def simulate_levels(run_dir, vdd, edges, codes=weights.CARRY_CODES):
    """Levels of the given codes on each pair, array alone.

    edges is the table of phases.corner_edges. Returns what
    weights.simulate_levels returns, with the raw file read through the
    schematic's net names.
    """
    run_dir = Path(run_dir)
    order = weights.conversions(codes)
    sequence = weights.bench_sequence(order)
    names = weights.array_probes()
    saves = weights.probed_saves(names)

    # run
    raw_path = run_dir / "array_weights.raw"
    raw_path.unlink(missing_ok=True)
    (run_dir / "array_weights.sp").write_text(deck_text(sequence, vdd, edges, saves))
    result = subprocess.run(["ngspice", "-b", "-o", "array_weights.log", "array_weights.sp"],
                            cwd=run_dir)
    log_path = run_dir / "array_weights.log"
    log = log_path.read_text(errors="replace") if log_path.exists() else "error: no log"
    if result.returncode != 0 or not raw_path.exists() \
            or "error" in log.lower().split("total analysis time")[0].replace("errors=", ""):
        raise SystemExit(f"ngspice failed (exit {result.returncode}); see array_weights.log")
    raw = probes.ProbedRaw(rawfile.read_raw(raw_path), names)

    try:
        levels, repeats = weights.pair_levels(raw, sequence, order)
    except (KeyError, ValueError) as error:
        raise SystemExit(f"no pair level: {error}") from None
    return levels, repeats, raw, sequence, order
