"""latch_memory: a first latch's memory with its position's real load, the previous decision forced.

memory = (threshold after a 1) - (threshold after a 0), in mV at the latch input, a threshold being
the input at which the decision turns from 0 to 1. Negative is sticky (after a 1 a smaller input
decides 1 again: a decision favours the last one); positive favours the opposite of the last one
(near its threshold the decision alternates). The model's latch_hyst_mv (model/blocks.py,
> 0 favours the previous decision) is -memory.

Circuit (the data-slicer position of benches/blocks/latch_hyst.sp, schematic cells of build/cells):
the summer output (an ideal source behind 250 ohm a side, CM vcc - 0.2) through lat_in (selb low,
cal low) into cml_latch X1 with its trim_dac on io_p/io_n (trim code `tcode`, lev code `lev`).
X1's outputs q1p/q1n carry the loads of one position (LOADS, from spice/slicers.sp,
spice/dfe_half.sp and spice/crestrx_lane.sp):
  l2      L2: a cml_latch on the opposite clock phase, io tied to q, its outputs on one npn13G2
          pair (the next stage's input; D_e's and S's second latch);
  tapsel  tap_sel input a (b static CML-H, sel low; outputs on one tap pair of 0.8 mA on
          100 ohm) and 10 fF of route a side (the other half's tap 1; D_e only);
  mon     the monitor (cells/mon.sch) whose first latch A is transparent on the L2 phase; its
          later clocks (c2, c4, ck125, ckl) are static here, so only A moves: A is what the
          first latch's outputs see (every position).
Positions: D_e = l2 + tapsel + mon; E_e = mon; S = l2 + mon (S's latch is cml_latch_sel in the
lane; here its load is put on the same cml_latch).
Clock 5 GHz CML-L (CM vcc - 1.0, 400 mVppd), 25 ps edges, 50 ohm source: X1 transparent while
ck_p > ck_n, it samples at 200k + 100 ps and its decision is read at the end of the hold,
200k + 195 ps. The input changes at 200k ps (25 ps edges) and holds for the period.
Input pattern: 20 periods alternating +-force (the thermal state settles on equal 1s and 0s),
then for each test level v (centre + offsets from -span to +span in steps of `step`) four
periods: +force, v, -force, v. The decision on v after +force is "after a 1", after -force
"after a 0". A threshold is the level at which the decision turns from 0 to 1, counted
(thresholds): lowest level - step/2 + step x (number of 0 decisions). `centre` is where the
threshold is expected (0 with lev 0; the level's own threshold with lev > 0: a first pass at
`--coarse` finds it: its forcing bits sit at +-15 mV about the middle of its own range, so it
gives a centre only). The fine scan fails unless every +force period decided 1 and every -force
period 0 (the forcing bits must straddle both thresholds: --force).
The transient starts from zero (uic), as latch_hyst's does, but for the trim DAC's mirror gate
(node iref), held at its operating point (iref_op) at t = 0: from zero, the 100 uA alone charges
its unit gates for tens of ns, and with a lev or trim code the threshold drifted through the scan
(a first version of this bench, lev 14 at tt: decisions 1 at 1 mV early in the run and 0 at 22 mV
late). The latches' own mirrors (about 1 pF, 100 uA) settle within the warm-up.

Usage: python3 benches/blocks/latch_memory.py --load l2,tapsel,mon [--first slicer_e] [--corner tt] [--lev 0]
       [--tcode 0] [--step 0.25] [--span 5] [--force 15] [--centre 0] [--coarse LO,HI] [--run DIR]
Prints memory_mv, thr_after1_mv, thr_after0_mv, offset_mv (their mean), resolution_mv.
"""
import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
PERIOD = 200e-12
T_CHANGE = 0.0          # input change in each period (centre of its 25 ps edge)
T_READ = 195e-12        # decision read, from the start of the period
EDGE = 25e-12
WARM = 20               # alternating periods before the scan
LOADS = ("l2", "tapsel", "mon")
POSITIONS = {"d_e": ("l2", "tapsel", "mon"), "e_e": ("mon",), "s": ("l2", "mon")}


class MemoryError_(ValueError):
    """An input that can't be measured (the message says why)."""


def pattern(levels, force):
    """Input level (V) of every period: warm-up, then +force, v, -force, v for each level v.

    `levels` are absolute input levels (V); `force` is the forcing bit's distance from the
    centre, taken as the mean of the levels."""
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or levels.size < 2 or not np.all(np.diff(levels) > 0):
        raise MemoryError_("levels must be at least two, rising")
    if not force > 0:
        raise MemoryError_("force must be positive")
    c = 0.5 * (levels[0] + levels[-1])
    warm = [c + force if k % 2 == 0 else c - force for k in range(WARM)]
    scan = []
    for v in levels:
        scan += [c + force, v, c - force, v]
    return np.array(warm + scan)


def pwl(values):
    """PWL points (t, v) for period values: each held for the period, 25 ps edges at T_CHANGE."""
    pts = [(0.0, values[0])]
    for k in range(1, len(values)):
        t = k * PERIOD + T_CHANGE
        pts.append((t - EDGE / 2, values[k - 1]))
        pts.append((t + EDGE / 2, values[k]))
    pts.append((len(values) * PERIOD, values[-1]))
    return pts


def decisions(t, vq, nper):
    """Decision (1 if q_p > q_n) at the end of the hold of periods 0..nper-1."""
    t = np.asarray(t, dtype=float)
    vq = np.asarray(vq, dtype=float)
    if t.ndim != 1 or t.size != vq.size or t.size < 2:
        raise MemoryError_("waveform missing or garbled")
    tq = np.arange(nper) * PERIOD + T_READ
    if tq[-1] > t[-1] or tq[0] < t[0]:
        raise MemoryError_(f"waveform ends at {t[-1]:.4g} s before the last read at {tq[-1]:.4g} s")
    return (np.interp(tq, t, vq) > 0).astype(int)


def thresholds(levels, after1, after0):
    """(threshold after a 1, threshold after a 0) in the levels' unit, by counting 0 decisions.

    The lowest level must decide 0 and the highest 1 in both sets (else the threshold is outside
    the scan)."""
    levels = np.asarray(levels, dtype=float)
    out = []
    for name, d in (("after a 1", after1), ("after a 0", after0)):
        d = np.asarray(d)
        if d.shape != levels.shape or levels.size < 2:
            raise MemoryError_(f"decisions {name}: {d.shape} for {levels.shape} levels")
        if not set(np.unique(d)) <= {0, 1}:
            raise MemoryError_(f"decisions {name} are not 0/1")
        if d[0] != 0 or d[-1] != 1:
            raise MemoryError_(f"threshold {name} outside the scan ({levels[0]:.4g} .. {levels[-1]:.4g})")
        step = levels[1] - levels[0]
        out.append(levels[0] - step / 2 + step * int(np.sum(d == 0)))
    return tuple(out)


def split(dec, nlev, forced=True):
    """(after-1 decisions, after-0 decisions) from every period's decision.

    forced: every +force period must have decided 1 and every -force period 0 (else the previous
    decision was not what the figure names, and the scan can't be read)."""
    dec = np.asarray(dec)
    if dec.size != WARM + 4 * nlev:
        raise MemoryError_(f"{dec.size} decisions for {nlev} levels")
    scan = dec[WARM:].reshape(nlev, 4)
    if forced:
        bad1, bad0 = int(np.sum(scan[:, 0] != 1)), int(np.sum(scan[:, 2] != 0))
        if bad1 or bad0:
            raise MemoryError_(f"forcing bits not decided as forced: {bad1} +force periods not 1, "
                               f"{bad0} -force periods not 0 (force too small or centre off)")
    return scan[:, 1], scan[:, 3]


def deck(loads, values, lev=0, tcode=0, title="latch_memory", first="cml_latch", iref_ic=None):
    """The bench deck (first line its title; the header comes from tools/rundeck.sh).

    first: "cml_latch" (X1 and its trim_dac, as latch_hyst) or "slicer_e" (spice/slicers.sp's
    error slicer, with whatever it carries beside its latch; $ROOT is the project's root).
    iref_ic: the trim DAC's mirror gate (node iref) at t = 0, V (from iref_op)."""
    if first not in ("cml_latch", "slicer_e"):
        raise MemoryError_(f"unknown first stage {first}")
    bad = set(loads) - set(LOADS)
    if bad:
        raise MemoryError_(f"unknown loads {sorted(bad)}")
    if not (0 <= lev <= 63 and -32 <= tcode <= 31):
        raise MemoryError_("lev 0..63, tcode -32..31")
    tc = tcode & 63
    bits = [(tc >> k) & 1 for k in range(6)]
    lbits = [(lev >> k) & 1 for k in range(6)]
    pts = pwl(values)
    tstop = len(values) * PERIOD
    L = [f"{title}: first-latch memory, loads {'+'.join(loads) or 'none'}, lev {lev}, trim {tcode}"]
    L.append("Vvcc vcc 0 {vcc}")
    L.append("Vvdd vdd 0 {vdd}")
    L.append("Vckp ckp0 0 PULSE({vcc-1.0+0.1} {vcc-1.0-0.1} 87.5p 25p 25p 75p 200p)")
    L.append("Vckn ckn0 0 PULSE({vcc-1.0-0.1} {vcc-1.0+0.1} 87.5p 25p 25p 75p 200p)")
    L.append("Rckp ckp0 ckp 50")
    L.append("Rckn ckn0 ckn 50")
    body = " ".join(f"{t:.6g} {v:.6g}" for t, v in pts)
    L.append(f"Vd vd 0 PWL({body})")
    L.append("Rvd vd 0 1k")
    L.append("Bsp sp0 0 V = {vcc-0.2} + 0.5*v(vd)")
    L.append("Bsn sn0 0 V = {vcc-0.2} - 0.5*v(vd)")
    L.append("Rsp sp0 sp 250")
    L.append("Rsn sn0 sn 250")
    L.append("Vcm cm0 0 {vcc-0.2}")
    L.append("Rcm cm0 cm 100")
    L.append("Rselb selb 0 1k")
    L.append("Rcal cal 0 1k")
    L.append("XSW sp sn sp sn cm selb cal lp ln vcc vdd 0 lat_in")
    L.append("Iib1 vdd ib1 100u")
    L.append("Rpd pd 0 1k")
    L.append("Iref vdd iref 100u")
    if first == "slicer_e":
        L.append(".include $ROOT/spice/slicers.sp")
        L.append("XE lp ln ckp ckn q1p q1n tc0 tc1 tc2 tc3 tc4 tc5 lc0 lc1 lc2 lc3 lc4 lc5 pd ib1 iref"
                 " vcc vdd 0 slicer_e")
    else:
        L.append("X1 lp ln ckp ckn q1p q1n io1p io1n pd ib1 vcc vdd 0 cml_latch")
    for k in range(6):
        L.append(f"Vt{k} t{k}x 0 {{{bits[k]}*vdd}}")
        L.append(f"Rt{k} t{k}x tc{k} 1k")
        L.append(f"Vl{k} l{k}x 0 {{{lbits[k]}*vdd}}")
        L.append(f"Rl{k} l{k}x lc{k} 1k")
    if first == "cml_latch":
        L.append("XT tc0 tc1 tc2 tc3 tc4 tc5 lc0 lc1 lc2 lc3 lc4 lc5 iref io1p io1n vdd 0 trim_dac")
    if "l2" in loads:
        L.append("Iib2 vdd ib2 100u")
        L.append("X2 q1p q1n ckn ckp q2p q2n q2p q2n pd ib2 vcc vdd 0 cml_latch")
        L.append("XQC1 cc1 q2p ec 0 npn13G2 Nx=1")
        L.append("XQC2 cc2 q2n ec 0 npn13G2 Nx=1")
        L.append("RC1 vcc cc1 250")
        L.append("RC2 vcc cc2 250")
        L.append("IC ec 0 1m")
    if "tapsel" in loads:
        L.append("Iib3 vdd ib3 100u")
        L.append("Vbp bp0 0 {vcc}")
        L.append("Vbn bn0 0 {vcc-0.25}")
        L.append("Rbp bp0 bp 250")
        L.append("Rbn bn0 bn 250")
        L.append("Rsel sel 0 1k")
        L.append("XTS q1p q1n bp bn sel tsp tsn ib3 vcc vdd 0 tap_sel")
        L.append("XQT1 ct1 tsp et 0 npn13G2 Nx=1")
        L.append("XQT2 ct2 tsn et 0 npn13G2 Nx=1")
        L.append("IT et 0 0.8m")
        L.append("RTL1 vcc ct1 100")
        L.append("RTL2 vcc ct2 100")
        L.append("CL1P q1p 0 10f")
        L.append("CL1N q1n 0 10f")
    if "mon" in loads:
        # A on the L2 phase (ck_p = ckn), the later clocks static: c2/c4 at cml_cbuf's levels
        L.append("Iib4 vdd ib4 100u")
        L.append("Vc2p c2p 0 {vcc-1.0}")
        L.append("Vc2n c2n 0 {vcc-1.24}")
        L.append("Vc4p c4p 0 {vcc-1.0}")
        L.append("Vc4n c4n 0 {vcc-1.24}")
        L.append("Vk125 k125 0 {vdd}")
        L.append("Vkl kl 0 0")
        L.append("XM q1p q1n ckn ckp c2p c2n c4p c4n k125 kl monout ib4 vcc vdd 0 mon")
        L.append("CM monout 0 2f")
    if iref_ic is not None:
        L.append(f".ic v(iref)={iref_ic:.6g}")
    L.append(".control")
    L.append("set num_threads=1")
    L.append("option method=gear")
    L.append("save v(q1p) v(q1n)")
    L.append(f"tran 1p {tstop:.6g} uic")
    L.append("let vq = v(q1p)-v(q1n)")
    L.append("set wr_singlescale")
    L.append("wrdata vq.txt vq")
    L.append(".endc")
    L.append(".end")
    return "\n".join(L) + "\n"


def read_table(path):
    """(t, vq) from the deck's wrdata file."""
    try:
        a = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as e:
        raise MemoryError_(f"waveform table {path}: {e}") from e
    if a.shape[1] < 2 or a.shape[0] < 2:
        raise MemoryError_(f"waveform table {path}: shape {a.shape}")
    return a[:, 0], a[:, 1]


def _rundeck(text, corner, rundir, name):
    rundir.mkdir(parents=True, exist_ok=True)
    d = rundir / name
    d.write_text(text)
    env = dict(os.environ, PDK="ihp-sg13g2")
    r = subprocess.run([str(ROOT / "tools/rundeck.sh"), str(d), corner, str(rundir)],
                       cwd=ROOT, env=env, capture_output=True, text=True)
    if r.returncode != 0:
        raise MemoryError_(f"ngspice failed in {rundir}: {r.stderr[-800:]}")
    return r.stdout


IREF_DECK = """iref_op: the trim DAC's mirror gate at 100 uA (the bench's transient starts from zero, and
* this gate, about 400 unit gates of 2u/2u, would take tens of ns to charge from the 100 uA alone)
Vvdd vdd 0 {vdd}
Iref vdd iref 100u
Vio io 0 0.7
Rz z 0 1k
XT z z z z z z z z z z z z iref io io vdd 0 trim_dac
.control
set num_threads=1
op
echo "iref_v = $&v(iref)"
.endc
.end
"""


def iref_op(corner, rundir):
    """The trim DAC's mirror gate voltage at 100 uA (V), from an operating point of the DAC alone."""
    out = _rundeck(IREF_DECK, corner, Path(rundir), "iref_op.sp")
    for line in out.splitlines():
        if line.startswith("iref_v ="):
            return float(line.split("=")[1])
    raise MemoryError_(f"iref_op printed no iref_v in {rundir}")


def run(loads, levels, force, corner, rundir, lev=0, tcode=0, first="cml_latch", forced=True):
    """Runs one scan; returns (thr_after1, thr_after0) in V (forced: see split)."""
    rundir = Path(rundir)
    values = pattern(levels, force)
    vg = iref_op(corner, rundir / "iref")
    _rundeck(deck(loads, values, lev, tcode, first=first, iref_ic=vg), corner, rundir, "latch_memory.sp")
    t, vq = read_table(rundir / "vq.txt")
    a1, a0 = split(decisions(t, vq, values.size), len(levels), forced)
    return thresholds(levels, a1, a0)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--load", default="l2,tapsel,mon", help="comma list of " + ",".join(LOADS)
                    + ", or a position " + ",".join(POSITIONS) + ", or none")
    ap.add_argument("--corner", default="tt", choices=("tt", "slow", "fast"))
    ap.add_argument("--lev", type=int, default=0)
    ap.add_argument("--tcode", type=int, default=0)
    ap.add_argument("--step", type=float, default=0.25, help="mV")
    ap.add_argument("--span", type=float, default=5.0, help="mV either side of the centre")
    ap.add_argument("--force", type=float, default=15.0, help="mV from the centre")
    ap.add_argument("--centre", type=float, default=0.0, help="mV")
    ap.add_argument("--coarse", default=None, metavar="LO,HI",
                    help="first find the centre with a 4 mV scan from LO to HI mV (for lev > 0)")
    ap.add_argument("--first", default="cml_latch", choices=("cml_latch", "slicer_e"),
                    help="the first latch: cml_latch with its trim_dac, or spice/slicers.sp's slicer_e")
    ap.add_argument("--run", default=None)
    a = ap.parse_args(argv)
    if a.load in POSITIONS:
        loads = POSITIONS[a.load]
    elif a.load == "none":
        loads = ()
    else:
        loads = tuple(x for x in a.load.split(",") if x)
    tag = ("se-" if a.first == "slicer_e" else "") + ("-".join(loads) or "none")
    base = Path(a.run) if a.run else ROOT / "build/runs" / f"latch_memory-{tag}-lev{a.lev}-t{a.tcode}-{a.corner}"
    centre = a.centre * 1e-3
    if a.coarse:
        lo, hi = (float(x) * 1e-3 for x in a.coarse.split(","))
        lv = np.arange(lo, hi + 1e-6, 4e-3)
        u, d = run(loads, lv, 15e-3, a.corner, base / "coarse", a.lev, a.tcode, a.first, forced=False)
        centre = 0.5 * (u + d)
        print(f"coarse_centre_mv = {1e3 * centre:.3f}")
    n = int(round(a.span / a.step))
    levels = centre + 1e-3 * a.step * np.arange(-n, n + 1)
    u, d = run(loads, levels, a.force * 1e-3, a.corner, base / "fine", a.lev, a.tcode, a.first)
    print(f"thr_after1_mv = {1e3 * u:.3f}")
    print(f"thr_after0_mv = {1e3 * d:.3f}")
    print(f"memory_mv = {1e3 * (u - d):.3f}")
    print(f"offset_mv = {1e3 * (u + d) / 2:.3f}")
    print(f"resolution_mv = {a.step:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
