#!/usr/bin/env python3
"""Plot the two summer eyes of one lane run (schematic) into a small PNG.

usage: python3 benches/lane/plot_eye.py RUN_DIR OUT.png "what made the run"
RUN_DIR is a lane bench folder (lane.dat and tx_prbs7.sp from benches/lane/lane.py).
"""
import sys
from pathlib import Path

import numpy as np
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import lane  # noqa: E402
import measure  # noqa: E402


def main():
    run, out, note = Path(sys.argv[1]), Path(sys.argv[2]), sys.argv[3]
    v = lane.VECTORS
    names = [*v["sum_e"], *v["sum_o"], *v["clock"], v["ck312"]]
    w = measure.read_wrdata(run / "lane.dat", names)
    t = w["time"]
    n_bits = int(round(t[-1] / lane.UI))
    sent = lane.tx.prbs7(n_bits, lane.SEED)
    fig, axes = plt.subplots(1, 2, figsize=(8, 3.2), sharey=True)
    for ax, half, rising in ((axes[0], "e", True), (axes[1], "o", False)):
        edges = measure.clock_edges(t, *(w[n] for n in v["clock"]), rising)
        edges = edges[edges > 8e-9]
        p, n = v["sum_" + half]
        _, eye = measure.best_eye(t, w[p], w[n], edges, 2 * lane.UI, sent, lane.UI)
        vd = (w[p] - w[n]) * 1e3
        for te in edges[:-1]:
            sel = (t > te - lane.UI) & (t < te + lane.UI)
            ax.plot((t[sel] - te) * 1e12, vd[sel], color="tab:blue", lw=0.4, alpha=0.5)
        ax.axvline(eye.best_phase * 1e12, color="k", lw=0.6, ls="--")
        ax.set_title(f"summer {half}: {eye.height_mv:.0f} mV, {eye.width_ui:.2f} UI")
        ax.set_xlabel("time from the sampling edge (ps)")
    axes[0].set_ylabel("differential summer output (mV)")
    fig.text(0.01, 0.005, note, fontsize=6)
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    fig.savefig(out, dpi=90)


if __name__ == "__main__":
    main()
