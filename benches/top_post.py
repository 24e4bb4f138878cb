#!/usr/bin/env python3
# ==========================================================================
# top_post.py  run codes, settling and common mode of top
# ==========================================================================

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from kavringtune import droop, linearity, netnames, rawfile, settling, waveform  # noqa: E402

BITS = 10
READ_BEFORE = 1e-9
HOLD_EDGE = 18
SHARE_EDGE = 10
WAIT_AFTER = 5e-9
ARRAY = "xdut.xarr"
PAIRS = {"a": ("xpa", "xna"), "b": ("xpb", "xnb")}
UNITS = ("ca", "cb")


def conversions(raw):
    """Start edge, hold-end edge and code of every conversion the run holds."""
    time = raw.scale
    vdd = float(np.max(raw["v(vdd)"]))
    clock_edges = waveform.crossings(time, raw["v(clk)"], vdd / 2, "rise")
    sync_rises = waveform.crossings(time, raw["v(sync)"], vdd / 2, "rise")
    if len(sync_rises) < 2:
        raise SystemExit(f"only {len(sync_rises)} SYNC pulses in the run")

    found = []
    for rise in sync_rises:
        before = clock_edges[clock_edges < rise]
        if not len(before):
            raise SystemExit("SYNC rose before any CLK edge")
        start = int(np.searchsorted(clock_edges, before[-1]))
        sample = clock_edges[start] - 0.5e-9
        code = sum(int(waveform.value_at(time, raw[f"v(din{bit})"], sample) > vdd / 2) << bit
                   for bit in range(BITS))
        found.append((start, code))

    runs = []
    for (start, code), (next_start, _) in zip(found, found[1:]):
        hold_end = next_start + HOLD_EDGE
        if hold_end >= len(clock_edges):
            continue
        runs.append(dict(code=code, start=start, end_output=clock_edges[next_start],
                         end_hold=clock_edges[hold_end]))
    return runs


# --------------------------------------------------------------------------
# Held levels and OTA inputs
# --------------------------------------------------------------------------

def holding_pair(raw, when):
    """Name of the pair whose bottoms are on the OTA inputs at time when."""
    vdd = float(np.max(raw["v(vdd)"]))
    closed = [name for name in PAIRS
              if waveform.value_at(raw.scale, raw[f"v(xdut.p3v_{name})"], when) > vdd / 2]
    if len(closed) != 1:
        raise SystemExit(f"{len(closed)} pairs in the output phase at {when:g} s")
    return closed[0]


def wait_window(raw, run):
    """From just after the last share ends to just before the output phase."""
    time = raw.scale
    vdd = float(np.max(raw["v(vdd)"]))
    clock_edges = waveform.crossings(time, raw["v(clk)"], vdd / 2, "rise")
    clock_falls = waveform.crossings(time, raw["v(clk)"], vdd / 2, "fall")
    share_rise = clock_edges[run["start"] + SHARE_EDGE]
    share_end = clock_falls[clock_falls > share_rise]
    if not len(share_end):
        raise SystemExit("no CLK fall after the last share")
    return share_end[0] + WAIT_AFTER, clock_edges[run["start"] + HOLD_EDGE] - READ_BEFORE


def array_node(path):
    """Deck name of an inner net of the array, flat where it is extracted."""
    try:
        return netnames.node(ARRAY, "array", path)
    except netnames.NetNameError as error:
        raise SystemExit(f"array net: {error}") from None


def held_droop(raw, run):
    """Change of every unit's level and of the differential pair level in the wait phase."""
    time = raw.scale
    pair = holding_pair(raw, run["end_output"] - READ_BEFORE)
    start, stop = wait_window(raw, run)

    units = {}
    sides = []
    for side, instance in zip("pn", PAIRS[pair]):
        plates = {(unit, plate): raw[f"v({array_node(f'{instance}.{unit}_{plate}')})"]
                  for unit in UNITS for plate in ("top", "bottom")}
        levels = {unit: droop.held_level(plates[(unit, "top")], plates[(unit, "bottom")])
                  for unit in UNITS}
        for unit, level in levels.items():
            units[f"{unit}_{side}"] = droop.change(time, level, start, stop)
        sides.append(droop.pair_level(*(plates[(unit, plate)]
                                        for unit in UNITS for plate in ("top", "bottom"))))
    differential = droop.change(time, sides[0] - sides[1], start, stop)
    return pair, units, differential, stop - start


def input_drift(raw, run):
    """Change of the OTA inputs over the part of the output phase that settling compares."""
    time = raw.scale
    start, stop = run["end_output"] - READ_BEFORE, run["end_hold"] - READ_BEFORE
    vgp, vgn = raw["v(xdut.vgp)"], raw["v(xdut.vgn)"]
    return {"vgp": droop.change(time, vgp, start, stop),
            "vgn": droop.change(time, vgn, start, stop),
            "diff": droop.change(time, vgp - vgn, start, stop)}


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
    raw = rawfile.read_raw(run_dir / "top.raw")
    time = raw.scale
    out = raw["v(voutp)"] - raw["v(voutn)"]
    common = (raw["v(voutp)"] + raw["v(voutn)"]) / 2 - raw["v(vcm)"]

    runs = conversions(raw)
    codes = [run["code"] for run in runs]
    if len(set(codes)) != len(codes):
        raise SystemExit(f"a code repeats among the run codes {codes}")
    levels = [waveform.value_at(time, out, run["end_output"] - READ_BEFORE) for run in runs]
    fit = linearity.fit_error_lsb(codes, levels)
    lsb = linearity.lsb_endpoint(levels[codes.index(0)], levels[codes.index(1023)])

    settle = [settling.settle_error_lsb(time, out, run["end_output"], run["end_hold"], lsb) for run in runs]
    cm = [waveform.value_at(time, common, run["end_output"] - READ_BEFORE) for run in runs]

    print(f"fit_err_lsb = {abs(fit['worst']):.4f}")
    print(f"fit_err_signed_lsb = {fit['worst']:.4f}")
    print(f"fit_err_code = {fit['worst_code']}")
    print(f"settle_lsb = {max(abs(s) for s in settle):.4f}")
    print(f"cm_err_mv = {max(abs(c) for c in cm) * 1e3:.3f}")
    print(f"lsb_mv = {lsb * 1e3:.5f}")
    print(f"codes_run = {len(runs)}")
    for run, level, error in zip(runs, levels, settle):
        print(f"out_code{run['code']}_mv = {level * 1e3:.3f}")
        print(f"settle_code{run['code']}_lsb = {error:.4f}")

    # droop of the held tops in the wait phase
    held = [held_droop(raw, run) for run in runs]
    pair_droop, pair_index = droop.worst([entry[2] for entry in held])
    unit_droop = [droop.worst(list(entry[1].values())) for entry in held]
    unit_worst, unit_index = droop.worst([value for value, _ in unit_droop])
    print(f"droop_mv = {pair_droop * 1e3:.3f}")
    print(f"droop_code = {runs[pair_index]['code']}")
    print(f"droop_unit_mv = {unit_worst * 1e3:.3f}")
    print(f"droop_unit_code = {runs[unit_index]['code']}")
    print(f"droop_window_us = {held[0][3] * 1e6:.3f}")
    for run, (pair, units, differential, _) in zip(runs, held):
        print(f"droop_code{run['code']}_mv = {differential * 1e3:.3f}")
        for name, value in units.items():
            print(f"droop_code{run['code']}_{name}_mv = {value * 1e3:.3f}")

    # drift of the OTA inputs in the output phase
    drift = [input_drift(raw, run) for run in runs]
    for name in ("diff", "vgp", "vgn"):
        value, index = droop.worst([entry[name] for entry in drift])
        label = "drift_mv" if name == "diff" else f"drift_{name}_mv"
        print(f"{label} = {value * 1e3:.3f}")
    for run, entry in zip(runs, drift):
        for name, value in entry.items():
            print(f"drift_code{run['code']}_{name}_mv = {value * 1e3:.3f}")


if __name__ == "__main__":
    main()
