#!/usr/bin/env python3
# ==========================================================================
# array_drawn.py  carry DNL of the array alone on clkgen's phases
# ==========================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import array_weights  # noqa: E402
import phases  # noqa: E402
import weights  # noqa: E402


def main():
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])

    # clkgen's schematic at this corner, then the run's array on its edges
    edges = phases.corner_edges(run_dir, vdd)
    weights.print_figures(*array_weights.simulate_levels(run_dir, vdd, edges))


if __name__ == "__main__":
    main()
