#!/usr/bin/env python3
# ==========================================================================
# seq_signoff.py  sequencer bench and reset test around the model
# ==========================================================================

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT    = Path(__file__).resolve().parents[1]
SOURCES = ("benches/seq_model_tb.sv", "model/kavringtune_top_model.sv",
           "model/kavringtune_model.sv", "rtl/sequencer.sv")
FIGURES = ("checked_levels", "conversions", "failures", "unknown_outputs")
FIGURE  = re.compile(r"^(\w+) = (\d+)$")


class BenchError(Exception):
    pass


def read_figures(text):
    """Figures of the testbench's output, which holds nothing else but FAIL lines."""
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("FAIL "):
            continue
        match = FIGURE.match(line)
        if not match or match.group(1) not in FIGURES:
            raise BenchError(f"unexpected line {number} of the testbench output: {line!r}")
        if match.group(1) in figures:
            raise BenchError(f"{match.group(1)} printed twice")
        figures[match.group(1)] = int(match.group(2))
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise BenchError(f"testbench printed no {', '.join(missing)}")
    return figures


def run(run_dir):
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    image = run_dir / "seq_model_tb.vvp"
    image.unlink(missing_ok=True)

    command = ["iverilog", "-g2012", "-Wall", "-s", "seq_model_tb", "-o", str(image)]
    command += [str(ROOT / source) for source in SOURCES]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not image.exists():
        raise BenchError(f"iverilog failed (exit {result.returncode}):\n{result.stderr}")
    if result.stderr.strip():
        raise BenchError(f"iverilog warned:\n{result.stderr}")

    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=run_dir)
    (run_dir / "seq.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"vvp failed (exit {result.returncode}):\n{result.stdout}{result.stderr}")
    if result.stderr.strip():
        raise BenchError(f"vvp reported:\n{result.stderr}")

    failures = [line for line in result.stdout.splitlines() if line.startswith("FAIL ")]
    if failures:
        print("\n".join(failures), file=sys.stderr)
    return read_figures(result.stdout)


def main(argv=None):
    parser = argparse.ArgumentParser(description="sequencer bench around the real-number model")
    parser.add_argument("--dir", help="work folder when SIGNOFF_DIR is not set")
    options = parser.parse_args(argv)
    run_dir = os.environ.get("SIGNOFF_DIR") or options.dir
    if not run_dir:
        raise BenchError("no work folder: SIGNOFF_DIR is not set and --dir is not given")

    figures = run(Path(run_dir).resolve())
    for name in FIGURES:
        print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"seq bench: {error}", file=sys.stderr)
        sys.exit(1)
