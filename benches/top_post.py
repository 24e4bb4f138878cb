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
        mode = int(waveform.value_at(time, raw["v(mode)"], sample) > vdd / 2)
        found.append((start, code, mode))

    runs = []
    for (start, code, mode), (next_start, _, _) in zip(found, found[1:]):
        hold_end = next_start + HOLD_EDGE
        if hold_end >= len(clock_edges):
            continue
        runs.append(dict(code=code, mode=mode, start=start, begin=clock_edges[start],
                         end_output=clock_edges[next_start], end_hold=clock_edges[hold_end]))
    return runs


# --------------------------------------------------------------------------
# Live MODE change
# --------------------------------------------------------------------------

def change_index(modes):
    """Index of the first conversion taken at the other speed, or None."""
    modes = list(modes)
    if not modes:
        raise ValueError("no conversion to look at")
    if any(mode not in (0, 1) for mode in modes):
        raise ValueError(f"modes must be 0 or 1, not {modes}")
    steps = [index for index in range(1, len(modes)) if modes[index] != modes[index - 1]]
    if len(steps) > 1:
        raise ValueError(f"MODE changes {len(steps)} times over the conversions {modes}")
    return steps[0] if steps else None


def line_error_lsb(codes, levels, level_zero, lsb):
    """Each level's distance in LSB from a given line through code 0."""
    codes = np.asarray(codes)
    levels = np.asarray(levels, dtype=float)
    if codes.ndim != 1 or codes.dtype.kind not in "iu" or codes.size == 0:
        raise ValueError("codes must be a non-empty list of integers")
    if levels.shape != codes.shape:
        raise ValueError(f"{codes.size} codes but levels of shape {levels.shape}")
    if np.any(codes < 0) or np.any(codes >= 2 ** BITS):
        raise ValueError(f"codes outside 0 .. {2 ** BITS - 1}: {codes.tolist()}")
    level_zero = waveform.finite_scalar(level_zero, "level_zero")
    lsb = waveform.finite_scalar(lsb, "lsb")
    if lsb <= 0:
        raise ValueError(f"lsb must be positive, not {lsb}")
    if not np.all(np.isfinite(levels)):
        raise ValueError("levels hold a non-finite value")
    return (levels - level_zero) / lsb - codes


def mode_change(raw, runs):
    """First conversion after the MODE change, the change's time and the bias switch's."""
    index = change_index([run["mode"] for run in runs])
    if index is None:
        raise SystemExit("MODE does not change between the judged conversions")

    time = raw.scale
    vdd = float(np.max(raw["v(vdd)"]))
    turns = waveform.crossings(time, raw["v(mode)"], vdd / 2, "both")
    turns = turns[turns > runs[0]["begin"]]
    if len(turns) != 1:
        raise SystemExit(f"MODE crosses {len(turns)} times after the first conversion starts")
    turn = turns[0]
    if not runs[index - 1]["begin"] < turn < runs[index]["begin"]:
        raise SystemExit(f"MODE changes at {turn:g} s, outside the conversion before the change")

    # The bias must be cut at cycle 0 of the first slow conversion, and
    # restored before cycle 0 of the first fast one.
    rising = runs[index]["mode"] == 1
    bias = waveform.crossings(time, raw["v(xdut.lowbias)"], vdd / 2, "rise" if rising else "fall")
    bias = bias[bias > turn]
    if len(bias) != 1:
        raise SystemExit(f"LOWBIAS switches {len(bias)} times after the MODE change")
    clock_edges = waveform.crossings(time, raw["v(clk)"], vdd / 2, "rise")
    if rising:
        first, second = runs[index]["begin"], clock_edges[runs[index]["start"] + 1]
        if not first < bias[0] < second:
            raise SystemExit(f"the bias is cut at {bias[0]:g} s, not in cycle 0 after the change")
    elif not bias[0] < runs[index]["begin"]:
        raise SystemExit(f"the bias returns at {bias[0]:g} s, after the first fast conversion starts")
    return index, turn, bias[0]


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


def figure(runs, index, after, kind, unit):
    """Name of one conversion's figure, marked when it follows the MODE change."""
    prefix = "change_" if index >= after else ""
    return f"{prefix}{kind}_code{runs[index]['code']}_{unit}"


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
    raw = rawfile.read_raw(run_dir / "top.raw")
    time = raw.scale
    out = raw["v(voutp)"] - raw["v(voutn)"]
    common = (raw["v(voutp)"] + raw["v(voutn)"]) / 2 - raw["v(vcm)"]

    runs = conversions(raw)
    after, turn, bias_switch = mode_change(raw, runs)
    codes = [run["code"] for run in runs]
    before = codes[:after]
    for group in (before, codes[after:]):
        if len(set(group)) != len(group):
            raise SystemExit(f"a code repeats among the run codes {group}")
    levels = [waveform.value_at(time, out, run["end_output"] - READ_BEFORE) for run in runs]

    # Every conversion is taken off the endpoint line of the codes before the
    # change, so a step in gain or offset between the speeds counts as error.
    fit = linearity.fit_error_lsb(before, levels[:after])
    zero = levels[before.index(0)]
    lsb = linearity.lsb_endpoint(zero, levels[before.index(1023)])
    line = list(line_error_lsb(codes, levels, zero, lsb))
    fit_worst, fit_index = droop.worst(line)

    settle = [settling.settle_error_lsb(time, out, run["end_output"], run["end_hold"], lsb) for run in runs]
    cm = [waveform.value_at(time, common, run["end_output"] - READ_BEFORE) for run in runs]

    print(f"fit_err_lsb = {abs(fit_worst):.4f}")
    print(f"fit_err_signed_lsb = {fit_worst:.4f}")
    print(f"fit_err_code = {codes[fit_index]}")
    print(f"fit_err_before_lsb = {abs(fit['worst']):.4f}")
    print(f"settle_lsb = {max(abs(s) for s in settle):.4f}")
    print(f"cm_err_mv = {max(abs(c) for c in cm) * 1e3:.3f}")
    print(f"lsb_mv = {lsb * 1e3:.5f}")
    print(f"codes_run = {after}")
    for index in range(len(runs)):
        print(f"{figure(runs, index, after, 'out', 'mv')} = {levels[index] * 1e3:.3f}")
        print(f"{figure(runs, index, after, 'fit', 'lsb')} = {line[index]:.4f}")
        print(f"{figure(runs, index, after, 'settle', 'lsb')} = {settle[index]:.4f}")
        print(f"{figure(runs, index, after, 'cm', 'mv')} = {cm[index] * 1e3:.3f}")

    # live MODE change, with the conversion whose output phase it falls in
    around = slice(after - 1, None)
    change_fit, change_at = droop.worst(line[around])
    print(f"change_fit_err_lsb = {abs(change_fit):.4f}")
    print(f"change_fit_err_signed_lsb = {change_fit:.4f}")
    print(f"change_fit_err_code = {codes[after - 1 + change_at]}")
    print(f"change_settle_lsb = {max(abs(s) for s in settle[around]):.4f}")
    print(f"change_cm_err_mv = {max(abs(c) for c in cm[around]) * 1e3:.3f}")
    print(f"change_codes_run = {len(runs) - after}")
    print(f"change_to_mode = {runs[after]['mode']}")
    print(f"change_bias_ns = {(bias_switch - turn) * 1e9:.3f}")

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
    for index, (pair, units, differential, _) in enumerate(held):
        print(f"{figure(runs, index, after, 'droop', 'mv')} = {differential * 1e3:.3f}")
        for name, value in units.items():
            print(f"{figure(runs, index, after, 'droop', f'{name}_mv')} = {value * 1e3:.3f}")

    # drift of the OTA inputs in the output phase
    drift = [input_drift(raw, run) for run in runs]
    for name in ("diff", "vgp", "vgn"):
        value, index = droop.worst([entry[name] for entry in drift])
        worst_name = "drift_mv" if name == "diff" else f"drift_{name}_mv"
        print(f"{worst_name} = {value * 1e3:.3f}")
    for index, entry in enumerate(drift):
        for name, value in entry.items():
            print(f"{figure(runs, index, after, 'drift', f'{name}_mv')} = {value * 1e3:.3f}")


if __name__ == "__main__":
    main()
