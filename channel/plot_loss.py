#!/usr/bin/env python3
"""Makes docs/plots/channel_loss.png: the crestrx channel's differential insertion loss,
10 MHz to 20 GHz, with the 14 dB at 5 GHz point marked, and its pulse response (100 ps,
30 ps edges 0-100 %, 1 V differential into a matched load) from ngspice .tran beside the
inverse FFT of the .ac Sdd21. Also prints the figures and the cursors at a 100 ps UI.

Run from the project root: python3 channel/plot_loss.py [RUNDIR]
It runs ngspice 45 twice (one .ac on a 10 MHz grid to 40 GHz, one .tran with a 1 ps step to
6 ns), one after the other, single thread, in RUNDIR (default build/runs/channel-plot).
"""
import datetime
import pathlib
import subprocess
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import pulse as P  # noqa: E402

import matplotlib  # noqa: E402
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = HERE.parent
PNG = ROOT / "docs" / "plots" / "channel_loss.png"


def main(argv):
    rundir = pathlib.Path(argv[1]) if len(argv) > 1 else ROOT / "build" / "runs" / "channel-plot"
    f, h = P.run_ac(P.CHANNEL_SP, rundir, df=10e6, fmax=40e9)
    t_ref, y_ref = P.ifft_pulse(f, h)
    t, y = P.run_tran(P.CHANNEL_SP, rundir)
    il = -20 * np.log10(np.abs(h))
    il5 = P.loss_db_at(f, h, 5e9)
    c = P.compare(t_ref, y_ref, t, y)
    cur = P.cursors(t, y)
    tail = P.cursors(t, y, pre=2, post=10)
    for fx in (1e8, 1e9, 2.5e9, 5e9, 1e10, 2e10):
        print(f"il_{fx / 1e9:g}GHz_db = {P.loss_db_at(f, h, fx):.3f}")
    print(f"pulse_peak = {c['peak_sim']:.5f}")
    print(f"pulse_peak_time_ns = {c['t_sim'] * 1e9:.5f}")
    print(f"pulse_vs_ifft_peak_rel = {c['peak_rel']:.5f}")
    print(f"pulse_vs_ifft_delay_ps = {c['delay'] * 1e12:.4f}")
    print(f"pulse_vs_ifft_rms_rel = {c['rms_rel']:.5f}")
    for k, v in tail.items():
        print(f"h{k} = {v:.5f}")
    print(f"sum_h4_h10 = {sum(v for k, v in tail.items() if k >= 4):.5f}")

    ver = subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout
    ver = next((w for w in ver.split() if w.startswith("ngspice-")), "ngspice")
    when = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")

    fig, (a1, a2) = plt.subplots(2, 1, figsize=(7, 6.4))
    sel = (f >= 10e6) & (f <= 20e9)
    a1.semilogx(f[sel], -il[sel], lw=1.2)
    a1.plot([5e9], [-il5], "o", color="C3")
    a1.annotate(f"{il5:.2f} dB at 5 GHz", (5e9, -il5), xytext=(1.2e8, -30),
                arrowprops=dict(arrowstyle="->", color="C3"), color="C3")
    a1.set_xlim(10e6, 20e9)
    a1.set_xlabel("frequency (Hz)")
    a1.set_ylabel("Sdd21 (dB)")
    a1.set_title("crestrx channel: differential insertion loss (100 ohm diff. terminations)")
    a1.grid(True, which="both", alpha=0.3)

    w = (t > c["t_sim"] - 0.4e-9) & (t < c["t_sim"] + 1.2e-9)
    a2.plot(t[w] * 1e9, y[w], lw=1.4, label="ngspice .tran")
    wr = (t_ref > c["t_sim"] - 0.4e-9) & (t_ref < c["t_sim"] + 1.2e-9)
    a2.plot(t_ref[wr] * 1e9, y_ref[wr], "--", lw=1.0, label="IFFT of .ac Sdd21")
    tc = [c["t_sim"] + k * 100e-12 for k in cur]
    a2.plot(np.array(tc) * 1e9, list(cur.values()), "o", ms=4, color="C3",
            label="cursors h-1..h3 (100 ps UI)")
    a2.set_xlabel("time (ns)")
    a2.set_ylabel("V_diff out (V)")
    a2.set_title("pulse response: 100 ps, 30 ps edges, 1 V diff. into a matched load")
    a2.grid(True, alpha=0.3)
    a2.legend(fontsize=8)
    fig.text(0.01, 0.005, f"made by channel/plot_loss.py: {ver} .ac 10 MHz grid + .tran 1 ps "
             f"of channel/channel.sp, {when}", fontsize=7, color="0.35")
    fig.tight_layout(rect=(0, 0.02, 1, 1))
    PNG.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(PNG, dpi=90)
    print(f"wrote {PNG}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
