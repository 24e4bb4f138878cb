#!/usr/bin/env python3
# ==========================================================================
# plot_datasheet.py  typical performance curves from a sign-off run
# ==========================================================================

import argparse
import io
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from kavringtune import datasheet, rawfile, settling, spectrum, waveform  # noqa: E402
import model  # noqa: E402
import top_post  # noqa: E402

CONFIG = "signoff/kavringtune.toml"
MODES = ("0", "1")
MODE_NAMES = {"0": "acquisition, 1 MS/s", "1": "tracking, 125 kS/s"}
POWER_PARTS = ("vdd", "vref", "vcm", "ibias", "sequencer")
STEP_CODES = (0, 1023)
RESIDUE_CLIP_LSB = 4
DPI = 90
COLOURS = 64

# Each curve is recomputed from the run's files and must reproduce the
# figure that the run printed, to within the printed digits.
INL_TOLERANCE_LSB = 1e-5
SFDR_TOLERANCE_DB = 1e-3
SETTLE_TOLERANCE_LSB = 1e-3
POWER_TOLERANCE_UW = 0.01


class PlotError(Exception):
    pass


# --------------------------------------------------------------------------
# Run files
# --------------------------------------------------------------------------

def worst_sample(lines, name):
    """Seed of the worst entry of a mismatch row, with its figure."""
    found = [line for line in lines if line.row.name == name]
    if len(found) != 1:
        raise PlotError(f"row {name} has {len(found)} lines, not one")
    entry = found[0].worst
    if entry.sample is None:
        raise PlotError(f"row {name} runs no mismatch seeds")
    return entry.sample, entry.value


def row_source(lines, name):
    """Source of a row's figures as the datasheet names it."""
    found = [line for line in lines if line.row.name == name]
    if not found:
        raise PlotError(f"no row {name} in the run")
    netlists = list(dict.fromkeys(entry.netlist for line in found for entry in line.entries))
    return datasheet.source(found[0].row, netlists)


def model_levels(folder, name, codes):
    path = folder / f"{name}_levels.txt"
    try:
        text = path.read_text()
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error}") from error
    try:
        return model.read_levels(text, codes)
    except model.BenchError as error:
        raise PlotError(f"{path}: {error}") from error


def stamp(figure, commit, source):
    figure.text(0.995, 0.005, f"{source}, commit {commit[:7]}", ha="right", va="bottom",
                fontsize=7, color="dimgray")


def save(figure, path):
    """PNG with a small palette, which keeps line plots to a few tens of kB."""
    buffer = io.BytesIO()
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(buffer, dpi=DPI, format="png")
    plt.close(figure)
    image = Image.open(buffer).convert("RGB").quantize(colors=COLOURS)
    part = Path(str(path) + ".part")
    image.save(part, format="PNG", optimize=True)
    part.replace(path)
    return path


# --------------------------------------------------------------------------
# Transfer, DNL and INL of the worst seed
# --------------------------------------------------------------------------

def plot_linearity(spec_dir, lines, commit, path):
    sample, printed = worst_sample(lines, "inl")
    folder = spec_dir / "model" / f"tt_sample_{sample}"
    pairs, levels = model_levels(folder, "ramp", model.ramp_codes())
    by_pair = model.ramp_levels(pairs, levels)
    inl = model.inl_common_line(by_pair)
    if abs(abs(inl["worst"]) - printed) > INL_TOLERANCE_LSB * max(1.0, printed):
        raise PlotError(f"INL of seed {sample} is {abs(inl['worst']):.6g} LSB here, "
                        f"{printed} LSB in values.csv")

    codes = np.arange(model.FULL_CODE + 1)
    figure, (transfer, dnl, inl_axis) = plt.subplots(3, 1, figsize=(6.4, 5.6), sharex=True)
    for pair, style in zip(model.PAIRS, ("-", "--")):
        transfer.plot(codes, by_pair[pair] * 1e3, style, linewidth=0.9, label=f"pair {pair.upper()}")
        dnl.plot(codes[1:], np.diff(by_pair[pair]) / inl["lsb"] - 1, linewidth=0.6,
                 label=f"pair {pair.upper()}")
        inl_axis.plot(codes, inl["per_pair"][pair], linewidth=0.8, label=f"pair {pair.upper()}")
    for limit in (-1, 1):
        inl_axis.axhline(limit, color="red", linewidth=0.6, linestyle=":")
    transfer.set_ylabel("pair level (mV)")
    dnl.set_ylabel("DNL (LSB)")
    inl_axis.set_ylabel("INL (LSB)")
    inl_axis.set_xlabel("code")
    inl_axis.set_xlim(0, model.FULL_CODE)
    transfer.legend(loc="upper left", fontsize=7)
    inl_axis.legend(loc="lower right", fontsize=7)
    for axis in (transfer, dnl, inl_axis):
        axis.grid(True, linewidth=0.3)
    stamp(figure, commit, f"{row_source(lines, 'inl')}, seed {sample} (worst INL)")
    return save(figure, path)


# --------------------------------------------------------------------------
# Output spectrum of the SFDR tone
# --------------------------------------------------------------------------

def plot_spectrum(spec_dir, lines, commit, path):
    sample, printed = worst_sample(lines, "sfdr")
    folder = spec_dir / "model" / f"tt_sample_{sample}"
    tone = spectrum.sine_codes(model.SINE_POINTS, model.SINE_CYCLES, model.BITS)
    _, levels = model_levels(folder, "sine", list(tone) * 2)
    record = levels[model.SINE_POINTS:]
    sfdr = spectrum.sfdr_db(record, model.SINE_CYCLES)
    if abs(sfdr - printed) > SFDR_TOLERANCE_DB:
        raise PlotError(f"SFDR of seed {sample} is {sfdr:.4f} dB here, {printed} dB in values.csv")

    amplitude = np.abs(np.fft.rfft(record - record.mean())) * 2 / record.size
    amplitude[-1] /= 2
    relative = 20 * np.log10(np.maximum(amplitude[1:], 1e-12) / amplitude[model.SINE_CYCLES])
    spur = model.largest_spur_bin(record, model.SINE_CYCLES)

    figure, axis = plt.subplots(figsize=(6.4, 3.4))
    axis.plot(np.arange(1, amplitude.size), relative, linewidth=0.6)
    axis.axhline(-sfdr, color="red", linewidth=0.6, linestyle=":")
    axis.annotate(f"largest spur, bin {spur}: SFDR {sfdr:.1f} dB", (spur, relative[spur - 1]),
                  xytext=(spur + 150, -30), fontsize=7, arrowprops=dict(arrowstyle="->", linewidth=0.6))
    axis.set_xlim(0, amplitude.size - 1)
    axis.set_ylim(-160, 5)
    axis.set_xlabel(f"bin ({model.SINE_POINTS} points, tone in bin {model.SINE_CYCLES})")
    axis.set_ylabel("dB below the tone")
    axis.grid(True, linewidth=0.3)
    stamp(figure, commit, f"{row_source(lines, 'sfdr')}, seed {sample} (worst SFDR)")
    return save(figure, path)


# --------------------------------------------------------------------------
# Settling of a full-scale step in each mode
# --------------------------------------------------------------------------

def step_run(raw, mode):
    """The first conversion to code 1023 after code 0 at the run's own speed."""
    runs = top_post.conversions(raw)
    for before, after in zip(runs, runs[1:]):
        if (before["code"], after["code"]) == STEP_CODES and after["mode"] == int(mode):
            return after
    raise PlotError(f"no step from code {STEP_CODES[0]} to {STEP_CODES[1]} in mode {mode}")


def plot_settling(spec_dir, lines, commit, path):
    figure, axes = plt.subplots(2, 2, figsize=(7.2, 4.6))
    for column, mode in enumerate(MODES):
        folder = spec_dir / "top" / f"tt_mode_{mode}"
        printed = datasheet.log_figures(folder)
        for name in ("lsb_mv", "settle_code1023_lsb"):
            if name not in printed:
                raise PlotError(f"{folder} printed no {name}")
        try:
            raw = rawfile.read_raw(folder / "top.raw")
        except rawfile.RawFileError as error:
            raise PlotError(str(error)) from error
        run = step_run(raw, mode)
        time = raw.scale
        out = raw["v(voutp)"] - raw["v(voutn)"]
        lsb = printed["lsb_mv"] * 1e-3
        error = settling.settle_error_lsb(time, out, run["end_output"], run["end_hold"], lsb)
        if abs(error - printed["settle_code1023_lsb"]) > SETTLE_TOLERANCE_LSB:
            raise PlotError(f"settling of code 1023 in mode {mode} is {error:.4f} LSB here, "
                            f"{printed['settle_code1023_lsb']} LSB in {folder / 'post.log'}")

        clock_edges = waveform.crossings(time, raw["v(clk)"], float(np.max(raw["v(vdd)"])) / 2, "rise")
        start = clock_edges[run["start"] + top_post.HOLD_EDGE]
        period = clock_edges[run["start"] + 1] - clock_edges[run["start"]]
        window = (time >= start - 2 * period) & (time <= run["end_hold"])
        held = waveform.value_at(time, out, run["end_hold"] - top_post.READ_BEFORE)
        scale, unit = (1e9, "ns") if mode == "0" else (1e6, "us")
        since = (time[window] - start) * scale
        read_at = (run["end_output"] - top_post.READ_BEFORE - start) * scale

        # deepest excursion over the cycles that follow the settling reading
        after = (time >= run["end_output"]) & (time <= run["end_hold"] - top_post.READ_BEFORE)
        offsets = (out[after] - held) / lsb
        glitch = float(offsets[np.argmax(np.abs(offsets))])
        mean = float(np.trapezoid(offsets, time[after]) / (time[after][-1] - time[after][0]))
        print(f"glitch_mode{mode}_lsb = {glitch:.2f}")
        print(f"hold_mean_mode{mode}_lsb = {mean:.2f}")

        level, residue = axes[0][column], axes[1][column]
        level.plot(since, out[window], linewidth=0.8)
        residue.plot(since, np.clip((out[window] - held) / lsb, -RESIDUE_CLIP_LSB, RESIDUE_CLIP_LSB),
                     linewidth=0.8)
        residue.text(0.98, 0.72, f"deepest {glitch:.1f} LSB (clipped at {RESIDUE_CLIP_LSB})\n"
                     f"mean over the hold {mean:+.1f} LSB",
                     transform=residue.transAxes, ha="right", fontsize=7)
        residue.axhspan(-0.5, 0.5, color="green", alpha=0.15, linewidth=0)
        for axis in (level, residue):
            axis.axvline(read_at, color="gray", linestyle="--", linewidth=0.6)
            axis.grid(True, linewidth=0.3)
        level.set_title(f"mode {mode}, {MODE_NAMES[mode]}", fontsize=9)
        level.set_ylabel("VOUTP - VOUTN (V)")
        residue.set_ylabel("off the held level (LSB)")
        residue.set_ylim(-RESIDUE_CLIP_LSB - 0.2, RESIDUE_CLIP_LSB + 0.2)
        residue.set_xlabel(f"time from the output phase's start ({unit})")
        residue.annotate(f"{error:+.3f} LSB", (read_at, 0), xytext=(-60, 25), textcoords="offset points",
                         fontsize=7, arrowprops=dict(arrowstyle="->", linewidth=0.6))
    stamp(figure, commit, f"top bench, {row_source(lines, 'settling')}, tt")
    return save(figure, path)


# --------------------------------------------------------------------------
# Power by source
# --------------------------------------------------------------------------

def plot_power(spec_dir, lines, commit, path):
    figure, axes = plt.subplots(1, 2, figsize=(7.2, 2.8))
    for axis, mode in zip(axes, MODES):
        folder = spec_dir / "power" / f"tt_mode_{mode}"
        printed = datasheet.log_figures(folder)
        missing = [f"{part}_uw" for part in (*POWER_PARTS, "total") if f"{part}_uw" not in printed]
        if missing:
            raise PlotError(f"{folder} printed no {', '.join(missing)}")
        parts = [printed[f"{part}_uw"] for part in POWER_PARTS]
        if abs(sum(parts) - printed["total_uw"]) > POWER_TOLERANCE_UW:
            raise PlotError(f"{folder}: the parts add to {sum(parts):.3f} uW, not {printed['total_uw']}")

        names = [part.upper() if part != "sequencer" else "sequencer" for part in POWER_PARTS]
        axis.barh(names, parts, color="tab:blue")
        for index, value in enumerate(parts):
            axis.text(max(value, 0) + printed["total_uw"] * 0.02, index, f"{value:.3g}",
                      va="center", fontsize=7)
        axis.invert_yaxis()
        axis.set_xlim(min(0, min(parts)) * 1.2, printed["total_uw"] * 1.05)
        axis.set_xlabel("power (uW)")
        axis.set_title(f"mode {mode}, {MODE_NAMES[mode]}: {printed['total_uw']:.1f} uW", fontsize=9)
        axis.grid(True, axis="x", linewidth=0.3)
    stamp(figure, commit, f"power bench, {row_source(lines, 'power_acquisition')} and OpenSTA, tt")
    return save(figure, path)


# --------------------------------------------------------------------------
# Command
# --------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="typical performance curves from a sign-off run")
    parser.add_argument("run", help="a clone's build/signoff folder")
    parser.add_argument("--commit", help="commit of the run (default: HEAD of the clean clone that holds it)")
    parser.add_argument("--doc", default=str(ROOT / "doc"), help="folder of the pictures")
    options = parser.parse_args(argv)

    try:
        run = datasheet.read_run(options.run, CONFIG)
        commit = (datasheet.named_commit(options.commit) if options.commit
                  else datasheet.clone_commit(options.run, run.finished))
        spec_dir = Path(options.run) / run.name / "spec"
        doc = Path(options.doc)
        written = [
            plot_linearity(spec_dir, run.lines, commit, doc / "linearity_worst_seed.png"),
            plot_spectrum(spec_dir, run.lines, commit, doc / "sfdr_spectrum.png"),
            plot_settling(spec_dir, run.lines, commit, doc / "settling_modes.png"),
            plot_power(spec_dir, run.lines, commit, doc / "power_sources.png"),
        ]
    except (PlotError, datasheet.DatasheetError, model.BenchError, rawfile.RawFileError, ValueError) as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"{path}  {path.stat().st_size // 1024} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
