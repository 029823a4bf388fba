#!/usr/bin/env python3
"""First peak-distortion estimate of the lane's codes, from a transistor pulse run.

One isolated "1" (in a run of zeros) from the bench transmitter goes through the channel,
pads, termination, CTLE (at each CTLE code asked) and one DFE summer with its taps at code 0.
With symbols s = 2b - 1, the summer output is y(t) = -sum(h) + 2 h(t - t1), so the pulse
response to one symbol is h(t) = (y(t) - y(before the pulse)) / 2. Its cursors at the 100 ps
UI, h0 at the peak, give the tap codes (tap k cancels h_k: code = round(h_k / tap LSB)) and
the residual peak distortion after two taps:
    eye_pd = 2 * (h0 - sum over k != 0, 1, 2 of |h_k|)     (differential, peak to peak)
The tap LSB is the first cut's, 3.24 mV at the summer output (its tap_dac's 30 uA times its
dfe_sum's 0.108 mV/uA at tt; docs/codes.md), so the tap codes printed are the first cut's:
tap_dac now sinks 15 uA a code, 1.32 to 1.42 mV at the data latch's input (cells/tap_dac.sch).

usage: python3 benches/lane/pulse_codes.py [tt|slow|fast] [CTLE codes ...]
Runs with tools/rundeck.sh (the corner's models, every cell in build/cells/); `make cells` first.
"""
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches" / "lane"))
import measure  # noqa: E402
import tx  # noqa: E402

UI = 100e-12
PRE, POST = 30, 40          # zeros before and after the pulse
# The first cut's tap LSB at the summer output: its tap_dac's I_lsb times its dfe_sum's tap gain
# at tt (docs/codes.md); not today's tap_dac (15 uA a code, cells/tap_dac.sch)
TAP_I_LSB_UA = 30.0
TAP_GAIN_MV_PER_UA = 0.108
TAP_LSB_MV = TAP_I_LSB_UA * TAP_GAIN_MV_PER_UA      # 3.24 mV
TAP_MIN, TAP_MAX = -32, 31                          # tap1[5:0], tap2[5:0], two's complement


def ctle_code_lines(ctle_code):
    """The CTLE code's static sources: ct0 (the LSB) .. ct3, each at vdd or 0 through 1 kohm."""
    if not isinstance(ctle_code, int) or not 0 <= ctle_code <= 15:
        raise ValueError(f"CTLE code must be 0..15, got {ctle_code!r}")
    return [f"r_ct{k} {'vdd_b' if (ctle_code >> k) & 1 else '0'} ct{k} 1k" for k in range(4)]


def tap_codes(h, lsb_mv=TAP_LSB_MV):
    """Tap 1 and tap 2 codes that cancel h1 and h2: round(h_k / LSB), h = [h-1, h0, h1, ..., h5]
    in mV (a positive code cancels a positive post-cursor). Raises ValueError for a code that
    the 6-bit DAC cannot set."""
    codes = round(h[2] / lsb_mv), round(h[3] / lsb_mv)
    for name, c in zip(("tap1", "tap2"), codes):
        if not TAP_MIN <= c <= TAP_MAX:
            raise ValueError(f"{name} code {c} is outside {TAP_MIN}..{TAP_MAX}")
    return codes


def eye_pd_mv(h):
    """Peak-distortion eye with two taps, differential peak to peak (mV):
    2 * (h0 - |h-1| - |h3| - |h4| - |h5|), h = [h-1, h0, h1, ..., h5] in mV."""
    return 2 * (h[1] - abs(h[0]) - sum(abs(x) for x in h[4:]))


def deck(ctle_code, run):
    bits = [0] * PRE + [1] + [0] * POST
    (run / "tx_pulse.sp").write_text("\n".join(tx.pwl_lines(bits, ui=UI, name="tx_pulse")) + "\n")
    codes = ctle_code_lines(ctle_code)
    t_stop = len(bits) * UI
    return "\n".join([
        "pulse response: transmitter, channel, pads, CTLE, one DFE summer with its taps at 0",
        f".include {ROOT / 'spice' / 'bias.sp'}",
        f".include {ROOT / 'channel' / 'channel.sp'}",
        f".include {run / 'tx_pulse.sp'}",
        "vvcc vcc 0 {vcc}",
        "vvdd vdd 0 {vdd}",
        "vvdd_b vdd_b 0 {vdd}",
        "iiref vdd_b iref 100u",
        "riref vdd_b iref 1meg",
        "xtx txp txn tx_pulse",
        "xch txp txn chp chn channel",
        "ccp chp rxp 100n",
        "ccn chn rxn 100n",
        "xbias iref " + " ".join(f"ib{k}" for k in range(48)) + " vtt vcc vdd 0 bias",
        "xpadp rxp in_p vcc 0 rx_pad",
        "xpadn rxn in_n vcc 0 rx_pad",
        "xterm in_p in_n vtt 0 rx_term",
        "xctle in_p in_n ct_p ct_n ct0 ct1 ct2 ct3 ib0 vcc vdd 0 ctle",
        *codes,
        "* the summer with its tap pairs' tails off (tap DACs at code 0) and its bases at a",
        "* CML-H level; the second summer stands in as the CTLE's other load",
        "vt t_p 0 {vcc-0.13}",
        "vtn t_n 0 {vcc-0.13}",
        "xsum ct_p ct_n t_p t_n t_p t_n s_p s_n a1p a1n a2p a2n ib1 vcc 0 dfe_sum",
        "xsum2 ct_p ct_n t_p t_n t_p t_n s2_p s2_n b1p b1n b2p b2n ib2 vcc 0 dfe_sum",
        "* tap DACs at code 0 (their outputs off), as in the lane",
        "xda1 0 0 0 0 0 0 0 ib6 a1p a1n vdd 0 tap_dac",
        "xda2 0 0 0 0 0 0 0 ib7 a2p a2n vdd 0 tap_dac",
        "xdb1 0 0 0 0 0 0 0 ib8 b1p b1n vdd 0 tap_dac",
        "xdb2 0 0 0 0 0 0 0 ib9 b2p b2n vdd 0 tap_dac",
        "* the summer's slicer loads: lat_in's switches measured 35 fF per side at the summer node",
        "* (their block bench); the switches themselves are left out of this estimate",
        "cl1 s_p 0 35f",
        "cl2 s_n 0 35f",
        ".option rshunt=1e9",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        "save v(s_p) v(s_n) v(ct_p) v(ct_n)",
        f"tran 1p {t_stop:.4e} 0 5p",
        f"wrdata {run / 'pulse.dat'} v(s_p) v(s_n) v(ct_p) v(ct_n)",
        ".endc",
        ".end",
    ]) + "\n"


def cursors(t, v, t_pulse):
    """Pulse response to one symbol and its cursors h-1..h5 at the UI, h0 at the peak."""
    base = np.interp(t_pulse - 2e-10, t, v)
    h = (v - base) / 2
    k0 = int(np.argmax(h))
    tp = t[k0]
    return tp, [float(np.interp(tp + k * UI, t, h)) for k in range(-1, 6)]


def main():
    corner = sys.argv[1] if len(sys.argv) > 1 else "tt"
    codes = [int(c) for c in sys.argv[2:]] or [10, 15]
    for n, c in enumerate(codes, start=1):
        run = ROOT / "build" / "runs" / f"pulse-{corner}-c{c}"
        run.mkdir(parents=True, exist_ok=True)
        print(f"# ctle {c} ({n} of {len(codes)}): pulse run at {corner} in {run}", flush=True)
        d = run / "pulse_in.sp"
        d.write_text(deck(c, run))
        subprocess.run([str(ROOT / "tools" / "rundeck.sh"), str(d), corner, str(run)], check=True)
        w = measure.read_wrdata(run / "pulse.dat")
        t = w["time"]
        tp, h = cursors(t, (w["v(s_p)"] - w["v(s_n)"]) * 1e3, PRE * UI)
        tap1, tap2 = tap_codes(h)
        print(f"ctle {c}: peak at {tp * 1e12:.1f} ps; cursors h-1..h5 (mV) "
              + " ".join(f"{x:.2f}" for x in h)
              + f"; tap1 code {tap1}, tap2 code {tap2}"
              + f"; peak-distortion eye with two taps {eye_pd_mv(h):.1f} mV (h-1 and h3..h5 only)")


if __name__ == "__main__":
    main()
