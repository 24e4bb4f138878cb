# ==========================================================================
# topsim.py  the whole-circuit deck for command benches
# ==========================================================================

import os
import subprocess
from pathlib import Path

ROOT        = Path(__file__).resolve().parents[1]
COSIM_IMAGE = ROOT / "build" / "rtl" / "sequencer_cosim.vvp"
CHANGE_ON   = ".param change  = 1"
CHANGE_OFF  = ".param change  = 0"


def deck_text(mode):
    body = (ROOT / "benches" / "top.sp").read_text()
    title, rest = body.split("\n", 1)

    # ngspice folds the case of the image path, so the image is linked here
    rest = rest.replace('sim_args=["$ROOT/build/rtl/sequencer_cosim.vvp"]', 'sim_args=["sequencer_cosim.vvp"]')
    rest = rest.replace("$ROOT", str(ROOT))
    if "$ROOT" in rest or "sequencer_cosim.vvp" not in rest:
        raise SystemExit("top.sp no longer has the expected includes")

    # power and agreement are taken at one speed, so the MODE change is left out
    if rest.count(CHANGE_ON) != 1:
        raise SystemExit(f"top.sp no longer holds the line '{CHANGE_ON}'")
    rest = rest.replace(CHANGE_ON, CHANGE_OFF)
    header = [
        title,
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".param mode={mode}",
    ]
    return "\n".join(header) + "\n" + rest


def bench_mode():
    mode = float(os.environ["SIGNOFF_MODE"])
    if mode not in (0, 1):
        raise SystemExit(f"mode {mode} is neither 0 nor 1")
    return int(mode)


def simulate(run_dir, mode):
    """Run the top deck in run_dir and return the path of its raw file."""
    run_dir = Path(run_dir)
    if not COSIM_IMAGE.is_file():
        raise SystemExit(f"missing {COSIM_IMAGE}; run make cosim")
    link = run_dir / "sequencer_cosim.vvp"
    if not link.exists():
        link.symlink_to(COSIM_IMAGE)
    (run_dir / "top.sp").write_text(deck_text(mode))
    result = subprocess.run(["ngspice", "-b", "-o", "top.log", "top.sp"], cwd=run_dir)
    log = (run_dir / "top.log").read_text(errors="replace")
    if result.returncode != 0 or "error" in log.lower().split("total analysis time")[0].replace("errors=", ""):
        raise SystemExit(f"ngspice failed (exit {result.returncode}); see top.log")
    return run_dir / "top.raw"
