#!/usr/bin/env python3
# ==========================================================================
# weights.py  carry DNL of the array with clkgen
# ==========================================================================

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from kavringtune import linearity, probes, rawfile, waveform  # noqa: E402
from seq_controls import BITS, Sequence, pwl_text  # noqa: E402

SCHEMATIC = ROOT / "circuits" / "array.spice"
INSTANCE = "xarr"

RATING_V = 1.95
ONEHOT = [1 << k for k in range(10)]

# The carries are converted themselves. Built from the one-hot codes, the
# level of code 767 carried eight times the numerical error of code 0.
CARRY_CODES = [0, 255, 256, 511, 512, 767, 768, 1023]
ONEHOT_CODES = [0] + ONEHOT + [1023]
RESIDUE_FLOOR_V = 0.05
RESIDUE_SPAN_S = 2e-9

# Terminals (drain, gate, source, bulk) of every bootstrap device, by node name
BOOT_DEVICES = {
    "mj": ("s", "gate", "d", "boot_bottom"),
    "tn": ("s", "ton", "boot_bottom", "vss"),
    "tp": ("s", "tonb", "boot_bottom", "vdd"),
    "bb": ("boot_bottom", "bbw", "bbs", "vss"),

    "bt": ("boot_top", "gate", "pre", "boot_top"),
    "mg": ("gate", "x", "boot_top", "boot_top"),
    "xo": ("x", "gate", "boot_top", "boot_top"),
    "xn": ("x", "xon", "boot_bottom", "vss"),
    "xp": ("x", "xon", "pre", "vdd"),
    "gc": ("gate", "vdd", "mid", "mid"),
    "gd": ("mid", "gdw", "knee", "vss"),
    "gk": ("knee", "knee", "gds", "vss"),
}
BOOTSTRAPS = ("xjoin", "xrep")
PAIRS = ("a", "b")
SIDES = ("p", "n")


def boot_nodes(side, pair, bootstrap):
    """Node of every bootstrap pin, for the join bootstrap or its replica."""
    pair_inst = f"xarr.x{side}{pair}"
    inner = {name: f"{pair_inst}.{bootstrap}.xbs.{name}"
             for name in ("gate", "boot_top", "boot_bottom", "x", "mid", "knee")}
    inner.update({"vdd": "vdd", "vss": "0"})
    if bootstrap == "xjoin":
        inner.update({
            "s": f"{pair_inst}.ca_top",
            "d": f"{pair_inst}.cb_top",
            "ton": f"{pair_inst}.xjoin.ton",
            "tonb": f"{pair_inst}.xjoin.tonb",
            "xon": f"{pair_inst}.xjoin.xon",
            "bbw": f"{pair_inst}.xjoin.bbw",
            "gdw": f"{pair_inst}.xjoin.gdw",
            "pre": "vdd",
            "bbs": "0",
            "gds": "0",
        })
    else:
        inner.update({
            "s": f"{pair_inst}.cb_top",
            "d": f"{pair_inst}.cb_top",
            "ton": "vdd",
            "tonb": "0",
            "xon": f"{pair_inst}.xrep.rab",
            "bbw": "0",
            "gdw": f"ra_{pair}",
            "pre": f"{pair_inst}.xrep.pre",
            "bbs": "vref",
            "gds": f"{pair_inst}.xrep.rab",
        })
    return inner


def supply_lines(vdd):
    return [
        "* supplies ramp up from zero, references through their source impedance",
        f"vdd vdd 0 pwl(0 0 100n {vdd})",
        "vref vref_src 0 pwl(0 0 100n 0.6)",
        "rref vref_src vref 100",
        "vcm vout_src 0 0.9",
        "rop vout_src voutp 10k",
        "ron vout_src voutn 10k",
        "vvg vg_src 0 0.6",
        "rgp vg_src vgp 10k",
        "rgn vg_src vgn 10k",
    ]


def deck_text(sequence, vdd, saves, includes=()):
    lines = [
        "* weights bench of the array and clkgen",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        *(f".include {path}" for path in includes),
        "",
        *supply_lines(vdd),
        "",
        "* controls through 1 kOhm with 0.5 ns edges",
    ]
    for name, points in sequence.pwl(vdd).items():
        lines.append(f"v{name} {name}_src 0 pwl({pwl_text(points)})")
        lines.append(f"r{name} {name}_src {name} 1k")
    lines += [
        "",
        "xclk vdd 0 clk bit conva convb rstacc xfer",
        "+ p1_a ra_a gndp_a gndn_a refp_a refn_a refb_a p2_a p2b_a p2wb_a p3_a p3b_a p3v_a",
        "+ p1_b ra_b gndp_b gndn_b refp_b refn_b refb_b p2_b p2b_b p2wb_b p3_b p3b_b p3v_b",
        "+ ph1 ph1b ph2 ph2b clkgen",
        "xarr vdd 0 vref voutp voutn vgp vgn",
        "+ p1_a ra_a gndp_a gndn_a refp_a refn_a refb_a p2_a p2b_a p2wb_a p3_a p3b_a p3v_a",
        "+ p1_b ra_b gndp_b gndn_b refp_b refn_b refb_b p2_b p2b_b p2wb_b p3_b p3b_b p3v_b array",
        "",
        "* CMFB phase loads",
        "cph1 ph1 0 10f",
        "cph1b ph1b 0 10f",
        "cph2 ph2 0 10f",
        "cph2b ph2b 0 10f",
        "",
        # At this tolerance the carry DNL holds about 0.1 LSB of numerical
        # error, and any change of these settings moves it by up to a few
        # tenths of an LSB. Looser truncation halves the run but moves it
        # further, and reltol 3e-5 settles it to about 0.03 LSB for twice
        # the time.
        ".options reltol=3e-4 bypass=1 klu",
        f".tran 0.1n {sequence.stop:.6e} 0 2n uic",
        ".save " + " ".join(f"v({node})" for node in saves),
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        "run",
        "write weights.raw",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def pair_level(raw, pair, t0, t1):
    time = raw.scale
    level = 0.0
    for side, sign in (("p", 1.0), ("n", -1.0)):
        top = raw[f"v(xarr.x{side}{pair}.cb_top)"]
        bottom = raw[f"v(xarr.x{side}{pair}.cb_bottom)"]
        level += sign * waveform.mean_between(time, top - bottom, t0, t1)
    return level


def boot_vmax(raw, t_from):
    time = raw.scale
    keep = time >= t_from
    worst = (0.0, "")
    for side in SIDES:
        for pair in PAIRS:
            for bootstrap in BOOTSTRAPS:
                nodes = boot_nodes(side, pair, bootstrap)
                for device, terminals in BOOT_DEVICES.items():
                    waves = [raw["v(vdd)"][keep] * 0 if nodes[n] == "0" else raw[f"v({nodes[n]})"][keep]
                             for n in terminals]
                    for i in range(4):
                        for j in range(i + 1, 4):
                            peak = float(np.max(np.abs(waves[i] - waves[j])))
                            if peak > worst[0]:
                                worst = (peak, f"{side}{pair}.{bootstrap}.{device}")
    return worst


def conversions(codes=CARRY_CODES):
    """Codes and pairs in the order converted, from power-up.

    Code 0 comes first on each pair, with nothing before it, and again at
    the end, so that a level left over from power-up shows as a change.
    """
    if codes[0] != 0:
        raise SystemExit("the conversions must start with code 0")
    order = [(code, pair) for code in codes for pair in ("b", "a")]
    return order + [(0, "b"), (0, "a")]


def bench_sequence(order):
    # The hold after each conversion is cut to three cycles, which leaves the
    # bit weights alone and halves the run.
    sequence = Sequence([code for code, _ in order], lead_cycles=6, first_edge=150e-9,
                        cycles=14, transfer_cycle=13)
    if [pair for _, pair in order] != sequence.pairs:
        raise SystemExit("pair order of the stimulus differs from the sequencer's")
    return sequence


def saved_nodes():
    saves = {"vdd", "vref"}
    for side in SIDES:
        for pair in PAIRS:
            saves |= {f"xarr.x{side}{pair}.{plate}"
                      for plate in ("ca_top", "ca_bottom", "cb_top", "cb_bottom")}
            for bootstrap in BOOTSTRAPS:
                saves |= {n for n in boot_nodes(side, pair, bootstrap).values() if n != "0"}
    return saves


def pair_levels(raw, sequence, order):
    """Each pair's level of every code converted, and its repeated code 0."""
    levels = {pair: {} for pair in PAIRS}
    repeats = {}
    for index, (code, pair) in enumerate(order):
        t0, t1 = sequence.wait_window(index)
        level = pair_level(raw, pair, t0, t1)
        if not np.isfinite(level):
            raise SystemExit(f"level of code {code} on pair {pair} is {level}")
        if code in levels[pair]:
            repeats[pair] = level
        else:
            levels[pair][code] = level
    return levels, repeats


def onehot_pairs(levels):
    """Pair levels as linearity takes them, from the one-hot conversions."""
    try:
        return {
            pair: {
                "zero": codes[0],
                "onehot": [codes[c] for c in ONEHOT],
                "full": codes[1023],
            }
            for pair, codes in levels.items()
        }
    except KeyError as error:
        raise SystemExit(f"no conversion of code {error} for the bit weights") from None


def p2_residue(raw, sequence, order):
    """Worst fraction of the top plates' difference left at the end of a P2."""
    time = raw.scale
    worst = (0.0, "")
    for index, (code, pair) in enumerate(order):
        windows = [(sequence.edge(index, cycle), sequence.edge(index, cycle) + sequence.period / 2)
                   for cycle in range(1, BITS + 1)]
        for side in SIDES:
            a = raw[f"v(xarr.x{side}{pair}.ca_top)"]
            b = raw[f"v(xarr.x{side}{pair}.cb_top)"]
            try:
                ratio, cycle = waveform.share_residue(time, a, b, windows, RESIDUE_FLOOR_V,
                                                     RESIDUE_SPAN_S)
            except ValueError:
                continue
            if ratio > worst[0]:
                worst = (ratio, f"code {code} on {side}{pair}, P2 of cycle {cycle + 1}")
    if not worst[1]:
        raise SystemExit("no P2 started from a step large enough to judge")
    return worst


def p1_residue(raw, sequence, order):
    """Worst fraction of Ca's old voltage left at the end of a P1.

    In P1 Ca's plate voltage goes from the last shared value to the bit's
    level, VREF on the P side for a clear bit and on the N side for a set
    one, and ground otherwise.
    """
    time = raw.scale
    vref = raw["v(vref)"]
    worst = (0.0, "")
    for index, (code, pair) in enumerate(order):
        for side in SIDES:
            plate = raw[f"v(xarr.x{side}{pair}.ca_top)"] - raw[f"v(xarr.x{side}{pair}.ca_bottom)"]
            for cycle in range(BITS):
                bit = (code >> cycle) & 1
                target = vref if bit != (side == "n") else 0.0 * vref
                start = sequence.edge(index, cycle) + sequence.period / 2
                window = [(start, start + sequence.period / 2)]
                try:
                    ratio, _ = waveform.share_residue(time, plate, target, window, RESIDUE_FLOOR_V,
                                                      RESIDUE_SPAN_S)
                except ValueError:
                    continue
                if ratio > worst[0]:
                    worst = (ratio, f"code {code} on {side}{pair}, P1 of cycle {cycle}")
    if not worst[1]:
        raise SystemExit("no P1 started from a step large enough to judge")
    return worst


def array_probes():
    """Probe names of the run's array, whether schematic or extracted."""
    try:
        return probes.Probes(SCHEMATIC.read_text(), Path(os.environ["SIGNOFF_NETLIST"]).read_text(),
                             "array", INSTANCE)
    except (OSError, probes.NetlistError) as error:
        raise SystemExit(f"cannot name the array's nets: {error}") from None


def probed_saves(names):
    try:
        return sorted(names.node(node) for node in saved_nodes())
    except probes.NetlistError as error:
        raise SystemExit(f"cannot probe the array: {error}") from None


def simulate_levels(run_dir, vdd):
    """Run the weights deck in run_dir and return each pair's levels in volts.

    Returns each pair's level of every code converted, each pair's repeated
    code-0 level, the raw file read through the schematic's net names, the
    control sequence and the order of conversions.
    """
    run_dir = Path(run_dir)
    order = conversions()
    sequence = bench_sequence(order)
    names = array_probes()
    (run_dir / "weights.sp").write_text(deck_text(sequence, vdd, probed_saves(names)))
    result = subprocess.run(["ngspice", "-b", "-o", "weights.log", "weights.sp"], cwd=run_dir)
    log = (run_dir / "weights.log").read_text(errors="replace")
    if result.returncode != 0 or "error" in log.lower().split("total analysis time")[0].replace("errors=", ""):
        raise SystemExit(f"ngspice failed (exit {result.returncode}); see weights.log")
    raw = probes.ProbedRaw(rawfile.read_raw(run_dir / "weights.raw"), names)
    try:
        levels, repeats = pair_levels(raw, sequence, order)
    except (KeyError, ValueError) as error:
        raise SystemExit(f"no pair level: {error}") from None
    return levels, repeats, raw, sequence, order


def print_figures(levels, repeats, raw, sequence, order):
    """Print the bench's figures from what simulate_levels returns."""
    try:
        dnl = linearity.dnl_measured(levels)
    except ValueError as error:
        raise SystemExit(f"no carry DNL: {error}") from None
    carry, first, second = dnl["worst_at"]
    lsb = dnl["lsb"]

    print(f"dnl_lsb = {abs(dnl['worst']):.4f}")
    print(f"dnl_signed_lsb = {dnl['worst']:.4f}")
    print(f"dnl_carry = {carry}")
    print(f"dnl_from_pair_b = {int(first == 'b')}")
    print(f"dnl_to_pair_b = {int(second == 'b')}")
    same_pair = [v for (c, p, q), v in dnl["table"].items() if p == q]
    print(f"dnl_same_pair_lsb = {max(abs(v) for v in same_pair):.4f}")
    print(f"lsb_mv = {lsb * 1e3:.5f}")
    print(f"pair_offset_lsb = {(levels['b'][0] - levels['a'][0]) / lsb:.4f}")
    for pair in PAIRS:
        for code in sorted(levels[pair]):
            print(f"level_{pair}{code}_lsb = {(levels[pair][code] - levels[pair][0]) / lsb:.4f}")

    ends = {pair: {"zero": codes[0], "full": codes[1023]} for pair, codes in levels.items()}
    first = linearity.first_conversion(ends, repeats)
    print(f"first_conversion_lsb = {abs(first['worst']):.4f}")
    print(f"first_conversion_signed_lsb = {first['worst']:.4f}")
    print(f"* first conversion of code 0 worst on pair {first['worst_at']}")

    residue, where = p2_residue(raw, sequence, order)
    print(f"p2_residue = {residue:.4e}")
    print(f"* largest P2 residue at {where}")
    residue, where = p1_residue(raw, sequence, order)
    print(f"p1_residue = {residue:.4e}")
    print(f"* largest P1 residue at {where}")

    peak, where = boot_vmax(raw, sequence.edge(0))
    print(f"boot_vmax_v = {peak:.4f}")
    print(f"boot_vmax_over_rating = {int(peak > RATING_V)}")
    print(f"* largest bootstrap terminal voltage at {where}")


def main():
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    print_figures(*simulate_levels(run_dir, vdd))


if __name__ == "__main__":
    main()
