#!/usr/bin/env python3
# ==========================================================================
# array_weights.py  pair levels of the array on clkgen's phases
# ==========================================================================

import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from kavringtune import rawfile  # noqa: E402
from sequence import Sequence  # noqa: E402
import phases  # noqa: E402
import weights  # noqa: E402

PHASE_RESISTANCE = 100


def deck_text(sequence, vdd, saves):
    ports = phases.PORTS
    half = len(ports) // 2
    lines = [
        "* weights bench of the array on clkgen's phases",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        "",
        *weights.supply_lines(vdd),
        "",
        f"* switch phases with clkgen's edges at tt, through {PHASE_RESISTANCE} Ohm",
        *phases.source_lines(sequence, vdd, PHASE_RESISTANCE),
        "",
        "xarr vdd 0 vref voutp voutn vgp vgn",
        "+ " + " ".join(ports[:half]),
        "+ " + " ".join(ports[half:]) + " array",
        "",
        ".options reltol=3e-4 bypass=1 klu",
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


def simulate_pairs(run_dir, vdd):
    """Pair levels of the weights bench's conversions, array alone.

    Returns what weights.simulate_pairs returns.
    """
    run_dir = Path(run_dir)
    order = weights.conversions()
    sequence = weights.bench_sequence(order)
    saves = weights.saved_nodes()

    # run
    raw_path = run_dir / "array_weights.raw"
    raw_path.unlink(missing_ok=True)
    (run_dir / "array_weights.sp").write_text(deck_text(sequence, vdd, sorted(saves)))
    result = subprocess.run(["ngspice", "-b", "-o", "array_weights.log", "array_weights.sp"],
                            cwd=run_dir)
    log_path = run_dir / "array_weights.log"
    log = log_path.read_text(errors="replace") if log_path.exists() else "error: no log"
    if result.returncode != 0 or not raw_path.exists() \
            or "error" in log.lower().split("total analysis time")[0].replace("errors=", ""):
        raise SystemExit(f"ngspice failed (exit {result.returncode}); see array_weights.log")
    raw = rawfile.read_raw(raw_path)

    try:
        pairs, repeats = weights.pair_levels(raw, sequence, order)
    except (KeyError, ValueError) as error:
        raise SystemExit(f"no pair level: {error}") from None
    return pairs, repeats, raw, sequence, order
