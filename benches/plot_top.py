#!/usr/bin/env python3
# ==========================================================================
# plot_top.py  differential output of the top bench
# ==========================================================================

import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from kavringtune import rawfile, waveform  # noqa: E402


def main(raw_path, png_path):
    raw = rawfile.read_raw(raw_path)
    time_us = raw.scale * 1e6
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.0), sharex=True)
    top.plot(time_us, raw["v(voutp)"] - raw["v(voutn)"], linewidth=0.8)
    top.set_ylabel("VOUTP - VOUTN (V)")
    bottom.plot(time_us, raw["v(voutp)"], linewidth=0.8, label="VOUTP")
    bottom.plot(time_us, raw["v(voutn)"], linewidth=0.8, label="VOUTN")
    bottom.set_ylabel("output (V)")
    bottom.set_xlabel("time (us)")
    bottom.legend(loc="upper right", fontsize=8)
    for axis in (top, bottom):
        axis.grid(True, linewidth=0.3)

    # live MODE change, leaving out the supply ramp
    vdd = raw["v(vdd)"]
    turns = waveform.crossings(raw.scale, raw["v(mode)"], vdd.max() / 2, "both")
    for turn in turns[np.interp(turns, raw.scale, vdd) > 0.9 * vdd.max()]:
        for axis in (top, bottom):
            axis.axvline(turn * 1e6, color="gray", linestyle="--", linewidth=0.6)
    top.set_title("MODE changes at the dashed line", fontsize=8, loc="right")
    figure.tight_layout()
    figure.savefig(png_path, dpi=80)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_top.py RAW PNG")
    main(sys.argv[1], sys.argv[2])
