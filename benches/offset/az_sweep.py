#!/usr/bin/env python3
"""az_sweep: the clocked auto-zero of D_e (half e) and its clocked operating threshold, at one
corner (transistors, schematic, no mismatch). A design bench: it shows whether, with the 5 GHz
clock running, the shorted latch's decision is steady at every trim code and whether its flip
code is the code at which the clocked operating threshold is zero.

usage: python3 benches/offset/az_sweep.py --corner tt|tt100|slow|fast [--out DIR]
       [--codes C,C,...] [--ramp C,C] (make cells first; one ngspice run, one thread)

Circuit, as the lane wires half e (spice/crestrx_lane.sp): dfe_half e (dfe_sum, both tap_dac,
tap_sel, the lat_in1 of D_e and E_e, D_e's cml_latch with its trim_dac and L2), cm_replica e on
the cm pins, mon on D_e's first-latch output (wired as the lane's mon0: latch A on clk_buf's ckb,
its other clocks bench sources, benches/offset/monclocks.py) into a kit inverter, half o's
tap_sel (a input) as D_e's load, 20 fF a side on L2's output;
clk_buf from a 5 GHz clock of 500 mVppd at its pins (50 ohm a side, 40 ps edges, AC-coupled).
Tap 1 = tap 2 = +31, their data static and balanced (both pins at vcc - 0.125 V behind 250 ohm);
codes and cal from 0 / vdd through 1 kohm; the summer input from vcc - 0.2 V behind 200 ohm a
side (the CTLE's load), static during the auto-zero; 100 uA into every ib pin.

Procedure (one transient, its schedule fixed in advance): a settle of SETTLE with cal high (the
HBTs' thermal nodes), then trim_de stepped over CODES with cal high, each code held NCAL
decisions (the first two not counted); then cal low and the summer input ramped up and down
(about RAMP_STEP of latch input a decision over +-RAMP_SPAN) at the codes RAMP: the clocked
operating threshold there is the mean of the first flip up and the first flip down, as the
summer output differential (the latch input at DC: lat_in1 carries no DC current). The
decision is the sign of D_e's latch output 90 ps after each sampling instant (cka's rising zero
crossing), the latch input is read at that instant; mon0 is read MON_READ (monclocks.py) after each
rising edge of ckl at mon's pin, and carries the decision of the ckb edge MON_AT before that edge.

Start: as the offset bench's (benches/offset/offset.py, docs/notes/offset-bench-operating-point.md):
the circuit in its t = 0 state solved in partitions with self-heating off (benches/lane/start.py),
held by .ic while the run (self-heating on) solves its own operating point, released at t = 0.

Figures: cal_short_rdiff_ohm / cal_short_rcm_ohm (a side deck: lat_in1 alone, cal high, the
differential resistance at out_p/out_n, and the resistance from both tied together to cm, the
replica's 100 ohm taken off; inputs and cm at vcc - 0.2 V), cal_band_codes (how many swept codes alternate with cal high), cal_flip_code (the first
steady code whose decision differs from the lowest code's), op_slope_mv_per_code and
op_zero_code (the clocked operating threshold's line through the RAMP codes and its zero),
az_error_codes (cal_flip_code - op_zero_code), az_residual_mv (the clocked operating threshold at
the flip code, from that line), ramp_transitions_max (decision changes in one ramp: 1 is clean),
mon_disagree of mon_reads (mon0 against D_e's decision that its word carries, cal windows), runtime_s; then '#'
lines: per code the decisions and mon, per ramp the decisions and thresholds.
"""
import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches" / "lane"))
import start as lane_start  # noqa: E402  (the HBT library without self-heating, thermal prints)
import partstart  # noqa: E402  (the partitioned start of the half-e decks)
import monclocks  # noqa: E402  (mon's clock sources and their timing)

CORNERS = {   # as tools/rundeck.sh, and typical process at 100 C
    "tt": ("mos_tt", "res_typ", "cap_typ", "hbt_typ", "dio_tt", 1.2, 2.5, 27),
    "tt100": ("mos_tt", "res_typ", "cap_typ", "hbt_typ", "dio_tt", 1.2, 2.5, 100),
    "slow": ("mos_ss", "res_wcs", "cap_wcs", "hbt_wcs", "dio_ss", 1.14, 2.375, 100),
    "fast": ("mos_ff", "res_bcs", "cap_bcs", "hbt_bcs", "dio_ff", 1.26, 2.625, 0),
}
TP = 200e-12           # the 5 GHz clock's period: one decision of D_e
TDEL = 100e-12         # the source clock's first rising edge
SETTLE = 10e-9         # cal high at the first code before the sweep (thermal nodes, about 10 ns)
TRIM_BITS = 7          # trim_de: signed, -64..63 (cells/trim_dac.sch)
CODES = [-64, -40, -20, -14, -8, -5, -4, -3, -2, -1, 0, 1, 2, 3, 4, 5, 8, 14, 20, 40, 63]  # the range, finer near 0
NCAL = 7               # decisions a code (the first two not counted: the trim DAC settles)
RAMP = [-10, 6]
RAMP_SPAN = 15e-3      # +- at the latch input
RAMP_STEP = 1.25e-3    # a decision, at the latch input
G_SUM = 0.42           # the summer's gain (only to scale the ramp at its input)
TMAX = 1e-12           # largest step (clocked latch decks: 2 ps stopped in tap_sel)
FLATTEN = (("xhe", "dfe_half"), ("xhe.xd", "slicer_d"))
PARTS = (("replica", ("xre",)), ("clock", ("xckb",)), ("monclk", ("xdrk", "xdrl")),
         ("summer", ("xhe.xsum", "xhe.xt1", "xhe.xt2", "xhe.xts")),
         ("lat_in", ("xhe.xswd", "xhe.xswe")),
         ("data", ("xhe.xd.xl1", "xhe.xd.xtrim")),
         ("l2", ("xhe.xd.xl2",)), ("load", ("xtso",)), ("mon", ("xmon0", "xml0")))
GUESS_BELOW_VCC = {}
# mon's clocks: mon_tb's t = 0 on a rising edge of ckb (the source's rising crossing, 20 ps into its
# edge, and clk_buf's delay); the word that ckl loads at MON_AT after such an edge carries its decision
MON_REF = TDEL + 20e-12 + monclocks.D_BUF
MON_AT = monclocks.MON_CKL     # ckb's edge to the ckl edge whose word carries its decision
PROBES_B = ("bd", "bcm")


def header(run, corner):
    mos, res, cap, hbt, dio, vdd, vcc, temp = CORNERS[corner]
    pdk = os.environ["PDK_ROOT"] + "/ihp-sg13g2"
    m = pdk + "/libs.tech/ngspice/models"
    txt = [f"* az_sweep header, corner {corner}", f".lib {m}/cornerMOSlv.lib {mos}",
           f".lib {m}/cornerMOShv.lib {mos}", f".lib {m}/cornerRES.lib {res}",
           f".lib {m}/cornerCAP.lib {cap}", f".lib {m}/cornerHBT.lib {hbt}",
           f".lib {m}/cornerDIO.lib {dio}", f".temp {temp}", f".param vdd={vdd}", f".param vcc={vcc}",
           ]
    (run / "header.spice").write_text("\n".join(txt) + "\n")
    return run / "header.spice", vcc


def cells(run):
    leaf = sorted((ROOT / "build" / "cells").glob("*.spice"))
    inc = [f".include {f}" for f in leaf]
    if not inc:
        sys.exit("az_sweep: no netlists in build/cells (make cells)")
    # the kit's standard cells that the leaf cells and this deck use (cm_replica's gates, mon's
    # load and its clock drivers) copied beside the leaf cells, as signoff's netlists carry the
    # kit cells they use: the start's partitions take every instance's subcircuit from the
    # netlist, not from the kit's files
    lib = (Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice").read_text()
    used = set(re.findall(r"\bsg13g2_[a-z0-9]+_\d+\b", "\n".join(
        [f.read_text() for f in leaf] + netlist_part())))
    subs = []
    for name in sorted(used):
        m = re.search(rf"^\.subckt {name}\b.*?^\.ends\b[^\n]*", lib, re.S | re.M | re.I)
        if not m:
            sys.exit(f"az_sweep: no {name} in the kit's standard cells")
        subs.append(m.group(0))
    (run / "stdcells.spice").write_text("* the kit's standard cells that az_sweep's deck uses, copied by it\n"
                                        + "\n".join(subs) + "\n")
    inc.append(f".include {run / 'stdcells.spice'}")
    (run / "cells.spice").write_text("\n".join(inc) + "\n")
    return run / "cells.spice"


def schedule(codes, ramp):
    """[(t0, t1, cal, code, vin at t0, vin at t1, tag)] and the end time."""
    t, ev = SETTLE, []
    for c in codes:
        ev.append((t, t + NCAL * TP, 1, c, 0.0, 0.0, "cal"))
        t += NCAL * TP
    n = int(round(2 * RAMP_SPAN / RAMP_STEP))
    lo, hi = -RAMP_SPAN / G_SUM, RAMP_SPAN / G_SUM
    for c in ramp:
        for k, dt, a, b in (("pre", 5, lo, lo), ("up", n, lo, hi), ("top", 2, hi, hi), ("dn", n, hi, lo)):
            ev.append((t, t + dt * TP, 0, c, a, b, k))
            t += dt * TP
    return ev, t + TP


def pwl_steps(points):
    out, last = [], None
    for t, v in points:
        if last is None:
            out.append((0.0, v))
        elif v != last:
            out += [(t, last), (t + 20e-12, v)]
        last = v
    return "pwl(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in out) + ")"


def code_src(name, value, n=6):
    """A 0/1 source times {vdd}, through 1 kohm into NAMEk (k = 0..n-1)."""
    out = []
    for k in range(n):
        b = ((value & ((1 << n) - 1)) >> k) & 1
        out += [f"Vb_{name}{k} b_{name}{k} 0 {b}", f"Eb_{name}{k} x_{name}{k} 0 b_{name}{k} 0 {{vdd}}",
                f"Rb_{name}{k} x_{name}{k} {name}{k} 1k"]
    return out


def netlist_part(ev=None):
    """The bench's circuit; ev None: its t = 0 state (the start), else with the schedule's sources
    (the codes and cal change half a period before a window's first sampling instant)."""
    L = ["Vvcc vcc 0 {vcc}", "Vvdd vdd 0 {vdd}", "Vvss vss 0 0", "Vvdb vdb 0 {vdd}"]
    L += code_src("t1_", 31) + code_src("t2_", 31)
    first = ev[0][3] if ev else CODES_RUN[0]
    if ev is None:
        L += ["Vb_cal b_cal 0 1"] + code_src("trde", first, TRIM_BITS) + ["Vvin vin 0 0"]
    else:
        off = -0.5 * TP
        L.append("Vb_cal b_cal 0 " + pwl_steps([(e[0] + off, e[2]) for e in ev]))
        for k in range(TRIM_BITS):
            L += [f"Vb_trde{k} b_trde{k} 0 " + pwl_steps([(e[0] + off, ((e[3] & ((1 << TRIM_BITS) - 1)) >> k) & 1)
                                                           for e in ev]),
                  f"Eb_trde{k} x_trde{k} 0 b_trde{k} 0 {{vdd}}", f"Rb_trde{k} x_trde{k} trde{k} 1k"]
        pts = [(0.0, 0.0)] + sorted(p for e in ev for p in ((e[0] + off, e[4]), (e[1] + off, e[5])))
        L.append("Vvin vin 0 pwl(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in pts) + ")")
    L += ["Eb_cal x_cal 0 b_cal 0 {vdd}", "Rcal0 x_cal cal0 1k", "Rcal2 x_cal cal2 1k"]
    L += ["Bip ip0 0 V = {vcc-0.2} + 0.5*v(vin)", "Bin in0 0 V = {vcc-0.2} - 0.5*v(vin)",
          "Rip ip0 ine_p 200", "Rin in0 ine_n 200"]
    for n in ("fe_p", "fe_n", "t2e_p", "t2e_n", "fs_p", "fs_n", "qs_p", "qs_n"):
        L += [f"V{n} {n}x 0 {{vcc-0.125}}", f"R{n} {n}x {n} 250"]
    L += ["Rselx 0 selx 1k", "Rpdt2 0 pdt2 1k", "Rpd 0 pdl 1k"]
    L += [f"Iib{k} vdb ib{k} 100u" for k in (1, 3, 5, 7, 8, 11, 12, 19, 24, 33, 34, 40)]
    L += [f"vsqc sqc 0 pulse(-1 1 {TDEL:g} 40p 40p 60p 200p)", "rsqc sqc 0 1k",
          f"Bckp ckp_s 0 V = 0.25*v(sqc)*min(1, max(0, (time - {TDEL:g} + 80e-12)/40e-12))",
          f"Bckn ckn_s 0 V = -0.25*v(sqc)*min(1, max(0, (time - {TDEL:g} + 80e-12)/40e-12))",
          "rckp ckp_s ckp_r 50", "rckn ckn_s ckn_r 50", "cckp ckp_r ck_p 100n", "cckn ckn_r ck_n 100n",
          "xckb ck_p ck_n cka_p cka_n ckb_p ckb_n ib24 vcc vss clk_buf"]
    t1 = " ".join(f"t1_{k}" for k in range(6))
    t2 = " ".join(f"t2_{k}" for k in range(6))
    tr = " ".join(f"trde{k}" for k in range(TRIM_BITS))
    L += ["xhe ine_p ine_n t2e_p t2e_n se_p se_n fe_p fe_n qs_p qs_n selx",
          "+ cka_n cka_p ckb_p ckb_n qde_p qde_n q2de_p q2de_n cme cal0 cal2 lee_p lee_n",
          f"+ {t1} {t2} pdt2 {tr} pdl ib1 ib3 ib5 ib7 ib11 ib12 ib19 vcc vdd vss dfe_half",
          f"xre {t1} {t2} pdt2 cme ib33 ib34 vcc vdd vss cm_replica",
          "xtso qde_p qde_n fs_p fs_n selx tso_p tso_n ib8 vcc vdd vss tap_sel",
          "Ctsop tso_p 0 10f", "Ctson tso_n 0 10f", "Cq2p q2de_p 0 20f", "Cq2n q2de_n 0 20f",
          *monclocks.mon_clock_lines(MON_REF),
          "xmon0 qde_p qde_n ckb_p ckb_n c2_p c2_n c4_p c4_n ck125 ckl mon0 ib40 vcc vdd vss mon",
          "xml0 ml0 mon0 vdd vss sg13g2_inv_1"]
    return L


CODES_RUN = list(CODES)


def deck_head(title, header, netlist):
    return [title, f".include {header}", f".include {netlist}",
            f".include {ROOT / 'spice' / 'slicers.sp'}", ".option rshunt=1e9"]


# ---- the start: benches/offset/partstart.py, the offset bench's, on this deck's plan ----
def start_plan():
    texts = "\n".join((ROOT / "spice" / f).read_text() for f in ("dfe_half.sp", "slicers.sp"))
    # mon's latch outputs set one way where its partition fails at once, as the offset bench's start did
    nodeset = {"mon": monclocks.mon_latch_nodeset(["xmon0"])}
    return partstart.Plan(netlist_part(), FLATTEN, texts, PARTS, GUESS_BELOW_VCC, PROBES_B,
                          deck_head, "az_sweep start: operating point with self-heating off", nodeset)


def solve_start(run, header, netlist, env):
    return partstart.solve_start(run, header, netlist, env, start_plan())




def short_impedance(run, hdr, net, env):
    """lat_in1 alone with cal high, cm from vcc - 0.2 V behind 100 ohm (the replica's output), its
    a inputs at vcc - 0.2 V behind 90 ohm (the summer): the differential resistance at out_p/out_n
    (1 A differential of 1 MHz ac current) and the common-mode one to cm (1 A into each side)."""
    (run / "short.sp").write_text("\n".join(short_deck(hdr, net)) + "\n")
    r = subprocess.run(["ngspice", "-b", str(run / "short.sp")], cwd=run, capture_output=True, text=True, env=env)
    got = dict(re.findall(r"^SHORT (rd|rc) (\S+)", r.stdout, re.M))
    if r.returncode or len(got) != 2:
        sys.exit(f"az_sweep: the cal-short deck failed:\n{r.stdout[-1500:]}{r.stderr[-500:]}")
    return float(got["rd"]), float(got["rc"])


def short_deck(hdr, net):
    """short_impedance's deck (lines)."""
    return deck_head("az_sweep: lat_in1's cal short", str(hdr), str(net)) + [
        "Vvcc vcc 0 {vcc}", "Vvdd vdd 0 {vdd}", "Vcal c0 0 {vdd}", "Rcal c0 cal 1k",
        "Vcm cm0 0 {vcc-0.2}", "Rcm cm0 cm 100", "Va a0 0 {vcc-0.2}", "Rap a0 ap 90", "Ran a0 an 90",
        "xs ap an cm cal op on vcc vdd 0 lat_in1",
        "Ip op 0 dc 0 ac {kp}", "In on 0 dc 0 ac {kn}", ".param kp=1 kn=-1",
        ".control", "set num_threads=1", "ac lin 1 1e6 1e6",
        "let rd = abs(v(op)-v(on))", "echo \"SHORT rd $&rd\"",
        "alterparam kn=1", "reset", "ac lin 1 1e6 1e6", "let rc = abs(v(op)+v(on))/4 - 100",
        "echo \"SHORT rc $&rc\"", ".endc", ".end"]


VECS = "cka_p cka_n qde_p qde_n xhe.ld_p xhe.ld_n se_p se_n cme mon0 ckl vin"


def analyse(run, ev):
    names = VECS.split()
    raw = np.loadtxt(run / "wave.txt")
    t = raw[:, 0]
    v = {n: raw[:, 2 * i + 1] for i, n in enumerate(names)}

    def at(n, tt):
        return np.interp(tt, t, v[n])
    ck = v["cka_p"] - v["cka_n"]
    i = np.where((ck[:-1] < 0) & (ck[1:] >= 0))[0]
    ts = t[i] - ck[i] * (t[i + 1] - t[i]) / (ck[i + 1] - ck[i])
    ts = ts[ts > 1e-9]
    dec = ((at("qde_p", ts + 90e-12) - at("qde_n", ts + 90e-12)) > 0).astype(int)
    lin = 1e3 * (at("xhe.ld_p", ts) - at("xhe.ld_n", ts))
    sei = 1e3 * (at("se_p", ts) - at("se_n", ts))
    vdd = float(np.max(v["ckl"]))
    c3 = v["ckl"] - vdd / 2
    i3 = np.where((c3[:-1] < 0) & (c3[1:] >= 0))[0]
    t3 = t[i3] - MON_AT            # the ckb edge whose decision each ckl edge's word carries
    mon = (at("mon0", t[i3] + monclocks.MON_READ) > vdd / 2).astype(int)
    # D_e's decision at that edge: the sampling instant nearest to it
    dprev = np.array([dec[np.argmin(np.abs(ts - x))] if len(ts) else -1 for x in t3])
    lines, cal, ramps, agree = [], {}, {}, []
    for (t0, t1, c_, code, a, b, tag) in ev:
        s = (ts > t0) & (ts < t1)
        d, li, se = dec[s], lin[s], sei[s]
        ms = (t3 > t0) & (t3 < t1)
        if tag == "cal":
            k = d[2:]
            cal[code] = (k, int(np.sum(k[1:] != k[:-1])))
            agree += [int(x == y) for x, y in zip(mon[ms], dprev[ms])]
            lines.append(f"# cal code {code:+3d}: decisions {''.join(map(str, d))} (alternations "
                         f"{cal[code][1]}), mon {''.join(map(str, mon[ms])) or '-'}, latch input at "
                         f"the sampling instants (mV) {' '.join(f'{x:+.2f}' for x in li[2:6])}")
        elif tag in ("up", "dn"):
            want = 1 if tag == "up" else 0
            j = np.where(d == want)[0]
            th = float(se[j[0]]) if len(j) else float("nan")
            ramps.setdefault(code, {})[tag] = (th, int(np.sum(d[1:] != d[:-1])))
            lines.append(f"# ramp {tag} at code {code:+3d}: decisions {''.join(map(str, d))}, first "
                         f"flip at {th:+.2f} mV")
    codes = sorted(cal)
    band = [c for c in codes if cal[c][1] > 0]
    flip, first = None, None
    for c in codes:
        if cal[c][1] == 0:
            if first is None:
                first = cal[c][0][0]
            elif cal[c][0][0] != first:
                flip = c
                break
    th = {c: 0.5 * (r["up"][0] + r["dn"][0]) for c, r in ramps.items() if "up" in r and "dn" in r}
    out = {"cal_band_codes": len(band), "cal_flip_code": flip if flip is not None else float("nan")}
    if len(th) >= 2:
        cs = sorted(th)
        slope = (th[cs[-1]] - th[cs[0]]) / (cs[-1] - cs[0])
        zero = cs[0] - th[cs[0]] / slope
        out["op_slope_mv_per_code"] = slope
        out["op_zero_code"] = zero
        if flip is not None:
            out["az_error_codes"] = flip - zero
            out["az_residual_mv"] = th[cs[0]] + slope * (flip - cs[0])
    out["ramp_transitions_max"] = max((r[k][1] for r in ramps.values() for k in r), default=-1)
    out["mon_disagree"] = len(agree) - sum(agree)
    out["mon_reads"] = len(agree)
    for c in sorted(th):
        lines.append(f"# clocked operating threshold at code {c:+3d}: up {ramps[c]['up'][0]:+.2f}, "
                     f"down {ramps[c]['dn'][0]:+.2f}, mean {th[c]:+.2f} mV")
    lines.append(f"# alternating codes: {band or 'none'}")
    return out, lines


def sweep_deck(run, hdr, net, ev, tend, ics):
    """The sweep's deck (lines): the schedule ev to tend, held at the start's .ic lines ics."""
    lines = deck_head("az_sweep: clocked auto-zero of D_e", str(hdr), str(net)) + netlist_part(ev)
    lines += list(ics)
    lines += [".control", "set num_threads=1", "option numdgt=8", f"save {VECS}",
              f"tran 1p {tend:.6e} 0 {TMAX * 1e12:g}p", f"wrdata {run / 'wave.txt'} {VECS}",
              'echo "END"', ".endc", ".end"]
    return lines


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", required=True, choices=sorted(CORNERS))
    ap.add_argument("--out")
    ap.add_argument("--codes")
    ap.add_argument("--ramp")
    a = ap.parse_args()
    global CODES_RUN
    codes = [int(x) for x in a.codes.split(",")] if a.codes else CODES
    ramp = [int(x) for x in a.ramp.split(",")] if a.ramp else RAMP
    CODES_RUN = codes
    run = Path(a.out or ROOT / "build" / "runs" / f"az_sweep-{a.corner}").resolve()
    run.mkdir(parents=True, exist_ok=True)
    t0 = time.time()
    pdk = os.environ["PDK_ROOT"] + "/ihp-sg13g2"
    shutil.copy(pdk + "/libs.tech/ngspice/.spiceinit", run / ".spiceinit")
    hdr, vcc = header(run, a.corner)
    net = cells(run)
    ev, tend = schedule(codes, ramp)
    os.environ["SIGNOFF_VCC"] = str(vcc)
    env = dict(os.environ, PDK="ihp-sg13g2")
    rd, rc = short_impedance(run, hdr, net, env)
    print(f"cal_short_rdiff_ohm = {rd:.4g}")
    print(f"cal_short_rcm_ohm = {rc:.4g}", flush=True)
    try:
        ics, nhbt = solve_start(run, str(hdr), str(net), env)
    except lane_start.StartError as e:
        sys.exit(f"az_sweep: {e}")
    (run / "az_sweep.sp").write_text("\n".join(sweep_deck(run, hdr, net, ev, tend, ics)) + "\n")
    (run / "schedule.json").write_text(json.dumps(ev))
    with open(run / "az_sweep.log", "w") as fo:
        r = subprocess.run(["ngspice", "-b", str(run / "az_sweep.sp")], cwd=run, stdout=fo,
                           stderr=subprocess.STDOUT, env=env)
    text = (run / "az_sweep.log").read_text(errors="replace")
    if r.returncode != 0 or "\nEND" not in text or re.search(r"^\s*Error", text, re.M):
        sys.exit(f"az_sweep: ngspice failed, see {run / 'az_sweep.log'}")
    out, lines = analyse(run, ev)
    out["runtime_s"] = time.time() - t0
    for k, x in out.items():
        print(f"{k} = {x:.4g}" if isinstance(x, float) else f"{k} = {x}")
    print(f"# corner {a.corner}, {nhbt} HBTs, run folder {run}")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
