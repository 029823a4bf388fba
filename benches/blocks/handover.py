#!/usr/bin/env python3
"""Hand-over bench: one rotation step of the spare S, make-before-break, on the blocks that carry it.

Circuit (every block of the IP on transistors, the kit's models at the corner of
tools/rundeck.sh's header):
  clk_buf        the 5 GHz clock (+-0.25 V a side behind 50 ohm, 30 ps edges, DC-coupled at
                 0.8 vcc, clk_buf's own input centre tap); cka to every first latch, ckb to the
                 L2s and demux8, as in spice/crestrx_lane.sp
  summers        two stand-ins (e and o), each per side vcc - 105 mV (dfe_sum's output common
                 mode at tap code 0) +- 40 mV of PRBS7 at 10 Gb/s, 30 ps edges, behind 88 ohm
                 (dfe_sum's load resistor) with 40 fF on the node (its collectors and wire)
  positions      D_e, D_o: lat_in1 + slicer_d; E_e, E_o: lat_in1 + slicer_e (threshold dlev);
                 S: slicer_s (lat_in on both summers, cml_latch_sel, trim DAC, L2); each half's
                 cm from its own cm_replica (tap codes 0)
  selectors      data_sel e / o (tap_sel: the L2 of D_e / D_o or S's) into demux8 and into the
                 own summer's tap-2 pairs; tap_sel o (tap 1 of summer o: D_e's q or S's) and
                 tap_sel e (D_o's or S's) into the other summer's tap-1 pairs; each pair pair
                 as benches/blocks/tapsel_delay.sp (HBT bases, 88 ohm + 60 fF loads)
  spare_dec      spare_pos and cal0/cal1 into sel_de / sel_do, s_odd / s_even, s_err, lev
  monitors       mon on qde and qs (their CMOS clocks ck125m and ckl held low), the latch outputs'
                 real loads, clocked by demux8's monitor clock buffers
Every block's instance line is built from the level that defines it (spice/crestrx_lane.sp and
spice/dfe_half.sp: lane_blocks), its lane ports tied as LANE_PORTS says, so that a port added to
a block in the lane reaches this bench too.
  controls       codes, spare_pos and cal: CMOS steps 0 / vdd through 1 kohm, 50 ps ramps
Start: an operating point, the supplies and the 100 uA bias currents at their values from t = 0
(the controls, the clock and the stand-ins at their t = 0 values). ngspice finds none for the deck
as it is (NaN in the self-heating HBTs' temperatures, as the lane's start found: benches/lane/
start.py), so operating_point solves it with the HBTs' self-heating off
(start.no_selfheat_header) and the transient holds every electrical node there while it solves
its own operating point with self-heating on, released at t = 0 (start.hold_lines, as the lane
bench). tap_sel's cascode gate vcg and mirror gate ib thus start at their DC values (a uic start
from zero left vcg at 0.41 V 7 ns in and the selectors' outputs at +-8 to +-40 mV:
docs/notes/handover-tapsel-vcg-start.md). The step's timing is unchanged: it starts after T_POS.

Step (the order of rtl/crestrx_seq.sv, R_POS, R_TAKE, R_BACK, time-compressed): spare_pos = p at
T_POS, cal[p-1] high at T_ON, low at T_OFF, spare_pos = 0 at T_END.
  --pos 1: into D_e and back. Prints the hand-over margins and the wrong samples:
    handover_margin_on_ps   first decision of the shorted D_e (the first sampling edge at which
                            its latch input differs from summer e by more than half the
                            stand-in's 80 mV) minus the instant both selectors have taken S
                            (the later of sel and each selector's own selb through vdd / 2)
    handover_margin_off_ps  the instant either selector starts back to D_e (the earlier of sel
                            and selb through vdd / 2) minus the end of the last shorted decision
                            (its edge plus one period: the next decision replaces it)
    wrong_data_sel / wrong_tap_sel   decisions of the even half (every rising edge from
                            T_POS - 0.5 ns to the end) wrong at data_sel e's output (sampled 140 ps
                            after the edge, where demux8's div1 samples) and at tap_sel o's
                            (sampled at the next falling edge, where D_o decides on it)
    A bound that holds at any phase of cal against the clock is each margin less one period.
  --pos 3: into E_e and back (cal2): no selector moves; prints the same wrong samples (the
    even half's data while E_e's lat_in1 shorts on summer e) and E_e's short window.
Also printed: the short's delays after the cal edges (on: first latch input error over 40 mV;
off: last), sel_de's and the selectors' selb edges after the cal edges, and D_e's own wrong
decisions outside its short (the sampling's sanity; with --pos 3 over every sample, d_e_wrong).

usage: python3 benches/blocks/handover.py [--corner tt|slow|fast] [--pos 1|3] [--out DIR]
It writes DIR/handover.sp and runs it through tools/rundeck.sh (one ngspice thread).
"""
import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches" / "lane"))
import measure  # noqa: E402
import start  # noqa: E402
import tx  # noqa: E402

UI = 100e-12
T_CK = 200e-12
CK_T0 = 50e-12          # the clock source's first rising ramp starts here (30 ps ramps)
DATA_T0 = 5e-12         # bit k of the stand-ins starts at DATA_T0 + k UI (the sampling edges at
#                         cka fall about 70 ps into a bit, the middle of its settled part)
AMP = 0.04              # stand-in swing a side (V)
CM_DROP = 0.105         # stand-in common mode below vcc (V)
# the step starts at 6 ns, the timing chosen for the earlier start (supplies ramped from 0, uic:
# the latches' outputs grew to full swing within about 4 ns at tt, 6 ns at slow); kept with the
# operating-point start, where the first 6 ns are the latches' settling from the held point
T_POS, T_ON, T_OFF, T_END = 6.0e-9, 8.0e-9, 14.0e-9, 16.0e-9
T_STOP = 17.0e-9
RAMP = 50e-12
DLEV = 14
NBITS = int(T_STOP / UI) + 2
SHORT_ERR = AMP         # latch input off the summer by more than this (differential): shorted


def step_pwl(name, node, edges, vdd="{vdd}"):
    """A 0 / vdd CMOS step source through 1 kohm: edges = [(t, level 0/1), ...] from 0."""
    pts, lev = ["0 0"], 0
    for t, new in edges:
        pts += [f"{t:.4e} {vdd if lev else 0}", f"{t + RAMP:.4e} {vdd if new else 0}"]
        lev = new
    return [f"V{name} {node}_s 0 PWL({' '.join(pts)})", f"R{name} {node}_s {node} 1k"]


LANE = ROOT / "spice" / "crestrx_lane.sp"
HALF = ROOT / "spice" / "dfe_half.sp"
# the lane's ports as the bench drives them: codes at 0 (tap codes, trims), dlev at the bench's
# code, spare_pos from the step, the power-downs from their 1 kohm ties, ground 0
LANE_PORTS = {**{f"tap{t}_{k}": "0" for t in (1, 2) for k in range(6)},
              **{f"trim_{p}{k}": "0" for p in ("de", "do", "ee", "eo", "s") for k in range(7)},
              **{f"spare_pos{k}": f"p{k}" for k in range(3)},
              "pd_tap2": "pdt2", "pd_err": "pd", "vss": "0"}
# the lane-level instances the bench takes whole (clock buffer, error slicers, spare, spare_dec,
# data_sel, cm_replica, demux8, the monitors of D_e and S)
LANE_INST = ["xckb", "xee", "xeo", "xsp", "xdec", "xdse", "xdso", "xcre", "xcro", "xdmx", "xmon0",
             "xmon4"]
# the parts of each dfe_half the bench takes (its summer is the bench's stand-in): the bench's
# instance names, and dfe_half's inner nets as the bench names them
HALF_INST = {"xhe": {"xts": "xtse", "xswd": "xswd", "xswe": "xswe", "xd": "xd"},
             "xho": {"xts": "xtso", "xswd": "xswdo", "xswe": "xsweo", "xd": "xdo"}}
HALF_NETS = {"xhe": {"t1_p": "t1e_p", "t1_n": "t1e_n", "ld_p": "lde_p", "ld_n": "lde_n"},
             "xho": {"t1_p": "t1o_p", "t1_n": "t1o_n", "ld_p": "ldo_p", "ld_n": "ldo_n"}}


def subckt_body(path, name):
    """(ports, instance lines) of subcircuit NAME in a SPICE file, '+' continuations joined and
    comments dropped; each instance line as its list of tokens."""
    lines, cur = [], None
    for raw in Path(path).read_text().splitlines():
        ln = raw.split(";")[0].rstrip()
        if not ln.strip() or ln.lstrip().startswith("*"):
            continue
        if ln.startswith("+"):
            if cur is None:
                raise ValueError(f"{path}: continuation without a line")
            cur.extend(ln[1:].split())
        else:
            cur = ln.split()
            lines.append(cur)
    inside, ports, body = False, None, []
    for tok in lines:
        if tok[0].lower() == ".subckt" and tok[1] == name:
            inside, ports = True, tok[2:]
        elif inside and tok[0].lower() == ".ends":
            return ports, body
        elif inside:
            body.append(tok)
    raise ValueError(f"{path}: no subcircuit {name}")


def instance(body, name):
    hits = [t for t in body if t[0] == name]
    if len(hits) != 1:
        raise ValueError(f"instance {name}: {len(hits)} lines")
    return hits[0]


def lane_blocks():
    """The instance lines of LANE_INST and HALF_INST, their nets renamed: a lane port by
    LANE_PORTS (left as it is when the bench drives a net of that name), a dfe_half port through
    the half's instance line in the lane, a dfe_half inner net by HALF_NETS."""
    lports, lbody = subckt_body(LANE, "crestrx_lane")
    lnet = lambda n: LANE_PORTS.get(n, n)
    out = []
    for name in LANE_INST:
        tok = instance(lbody, name)
        out.append(" ".join([tok[0]] + [lnet(n) for n in tok[1:-1]] + [tok[-1]]))
    hports, hbody = subckt_body(HALF, "dfe_half")
    for half, names in HALF_INST.items():
        htok = instance(lbody, half)
        if len(htok) - 2 != len(hports):
            raise ValueError(f"{half}: {len(htok) - 2} nets for dfe_half's {len(hports)} ports")
        formal = dict(zip(hports, htok[1:-1]))
        for inner, bench_name in names.items():
            tok = instance(hbody, inner)
            nets = []
            for n in tok[1:-1]:
                if n in formal:
                    nets.append(lnet(formal[n]))
                elif n in HALF_NETS[half]:
                    nets.append(HALF_NETS[half][n])
                else:
                    raise ValueError(f"{half}.{inner}: inner net {n} has no bench name")
            out.append(" ".join([bench_name] + nets + [tok[-1]]))
    return out


def deck(pos):
    bits = tx.prbs7(NBITS, 0x7F)
    prbs = tx.pwl_points(bits, ui=UI, tr=30e-12, amp=1.0, vcm=0.0, t0=DATA_T0)
    pwl = " ".join(f"{t:.5e} {v:g}" for t, v in prbs)
    L = [f"handover bench: spare rotation step into position {pos} and back"]
    L += [".include $ROOT/spice/slicers.sp", ".include $ROOT/spice/spare_dec.sp",
          ".include $ROOT/spice/demux8.sp"]
    L += ["Vvcc vcc 0 {vcc}", "Vvdd vdd 0 {vdd}"]
    for k in [7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20, 21, 22, 23, 24, 25, 26, 27, 28,
              29, 30, 31, 32, 33, 34, 35, 36, 37, 38, 39, 40, 44]:
        L.append(f"Iib{k} vdd ib{k} 100u")
    # clock
    L += [f"Vckd ckd 0 PULSE(-0.25 0.25 {CK_T0:.4e} 30p 30p 70p 200p)",
          "Bckp ckp_s 0 V = 0.8*v(vcc) + v(ckd)", "Bckn ckn_s 0 V = 0.8*v(vcc) - v(ckd)",
          "Rckp ckp_s ck_p 50", "Rckn ckn_s ck_n 50"]
    # summer stand-ins
    L += [f"Vprbs prbs 0 PWL({pwl})"]
    for h in ("e", "o"):
        L += [f"Bs{h}p s{h}p_x 0 V = v(vcc) - {CM_DROP} + {AMP}*v(prbs)",
              f"Bs{h}n s{h}n_x 0 V = v(vcc) - {CM_DROP} - {AMP}*v(prbs)",
              f"Rs{h}p s{h}p_x s{h}_p 88", f"Rs{h}n s{h}n_x s{h}_n 88",
              f"Cs{h}p s{h}_p 0 40f", f"Cs{h}n s{h}_n 0 40f"]
    # codes
    L += ["Vvddb vdd_b 0 {vdd}"]
    for k in range(6):
        L.append(f"Rdlev{k} {'vdd_b' if (DLEV >> k) & 1 else '0'} dlev{k} 1k")
    # the monitors' CMOS clocks (deser4's ck125m and the word clock ckl) held low: the monitors
    # load the latch outputs and demux8's monitor clock buffers, their words are not read
    L += ["Rpd 0 pd 1k", "Rpdt2 0 pdt2 1k", "Rck125m 0 ck125m 1k", "Rckl 0 ckl 1k"]
    # the step
    cal = {1: 0, 3: 2}[pos]
    pbits = [(pos >> k) & 1 for k in range(3)]
    for k in range(3):
        L += step_pwl(f"p{k}", f"p{k}", [(T_POS, 1), (T_END, 0)] if pbits[k] else [])
    for k in range(5):
        L += step_pwl(f"cal{k}", f"cal{k}", [(T_ON, 1), (T_OFF, 0)] if k == cal else [])
    # the IP's blocks: every instance line built from the level that defines it (spice/crestrx_lane.sp,
    # spice/dfe_half.sp), so that the bench's port lists follow the lane's
    L += lane_blocks()
    # the selectors' HBT loads (tap_sel's next stages: the other summer's tap-1 pairs, the own
    # summer's tap-2 pairs, demux8)
    L += [".subckt tapload t_p t_n vcc ia=0.47m ib=15u",
          "XQA1 cp t_p eA 0 npn13G2 Nx=1", "XQA2 cn t_n eA 0 npn13G2 Nx=1",
          "IA eA 0 {ia}",
          "XQB1 cn t_p eB 0 npn13G2 Nx=1", "XQB2 cp t_n eB 0 npn13G2 Nx=1",
          "IB eB 0 {ib}",
          "RLp vcc cp 88", "RLn vcc cn 88", "CLp cp 0 60f", "CLn cn 0 60f", ".ends tapload",
          "xl1o t1o_p t1o_n vcc tapload", "xl1e t1e_p t1e_n vcc tapload",
          "xl2e de_p de_n vcc tapload", "xl2o do_p do_n vcc tapload"]
    sw = "xswd" if pos == 1 else "xswe"
    li = "lde" if pos == 1 else "lee"
    vecs = ["v(cka_p)", "v(cka_n)", "v(se_p)", "v(se_n)", f"v({li}_p)", f"v({li}_n)",
            "v(lde_p)", "v(lde_n)", "v(de_p)", "v(de_n)", "v(t1o_p)", "v(t1o_n)", "v(sel_de)",
            "v(xdse.selb)", "v(xtso.selb)", f"v(cal{cal})", f"v({sw}.gc)", f"v({sw}.sc)",
            f"v({sw}.sa)", "v(qs_p)", "v(qs_n)", "v(qde_p)", "v(qde_n)", "v(vdd)"]
    vecs = list(dict.fromkeys(vecs))
    L += [".option rshunt=1e9", ".control", "set num_threads=1", "set wr_singlescale",
          "set wr_vecnames", "option numdgt=9", "save " + " ".join(vecs),
          f"tran 1p {T_STOP:.4e} 0 2p", "wrdata handover.dat " + " ".join(vecs),
          "rusage cputime", ".endc", ".end"]
    return "\n".join(L) + "\n", bits


def first_last(mask):
    k = np.nonzero(mask)[0]
    return (k[0], k[-1]) if len(k) else (None, None)


def analyse(dat, bits, pos, vdd):
    cal = {1: 0, 3: 2}[pos]
    li = "lde" if pos == 1 else "lee"
    w = measure.read_wrdata(dat)
    t = w["time"]
    g = lambda n: w[f"v({n})"]
    ck = g("cka_p") - g("cka_n")
    rise = measure.crossings(t, ck, 0.0, rising=True)
    fall = measure.crossings(t, ck, 0.0, rising=False)
    rise = rise[(rise > T_POS - 0.5e-9) & (rise < T_STOP - 2 * T_CK)]
    # the bit each rising edge decides: the one whose interval holds the edge
    kbit = np.floor((rise - DATA_T0) / UI).astype(int)
    exp = np.array(bits)[kbit]
    src = np.interp(rise, t, g("se_p") - g("se_n"))
    lat = np.interp(rise, t, g(f"{li}_p") - g(f"{li}_n"))
    shorted = np.abs(lat - src) > SHORT_ERR
    out = []
    i0, i1 = first_last(shorted)
    # D_e's first latch decision 60 ps into its hold, and the outputs
    qde = (np.interp(rise + 60e-12, t, g("qde_p") - g("qde_n")) > 0).astype(int)
    de = (np.interp(rise + 140e-12, t, g("de_p") - g("de_n")) > 0).astype(int)
    nxt = np.array([fall[fall > r][0] if np.any(fall > r) else r + T_CK / 2 for r in rise])
    t1o = (np.interp(nxt, t, g("t1o_p") - g("t1o_n")) > 0).astype(int)
    # data_sel's output lags D_e's decision by one edge (L2): compare de after edge k with bit k-1?
    # take the lag (0 or 1 edges) that gives the fewest errors outside the step
    best = None
    for lag in (0, 1, 2):
        e = exp[:len(exp) - lag] if lag else exp
        m = np.sum(de[lag:] != e)
        if best is None or m < best[1]:
            best = (lag, m)
    lag_de = best[0]
    wrong_de = int(np.sum(de[lag_de:] != (exp[:len(exp) - lag_de] if lag_de else exp)))
    wrong_t1 = int(np.sum(t1o != exp))
    own = qde != exp
    if pos != 1:
        i0 = None      # E_e is shorted, D_e must decide right throughout
    if i0 is not None:
        own_out = int(np.sum(own[:i0]) + np.sum(own[i1 + 1:]))
    else:
        own_out = int(np.sum(own))
    out += [f"samples = {len(rise)}", f"wrong_data_sel = {wrong_de}", f"wrong_tap_sel = {wrong_t1}",
            f"own_wrong_outside_short = {own_out}" if pos == 1 else f"d_e_wrong = {own_out}"]
    i0, i1 = first_last(shorted)
    out.append(f"# data_sel e sampled {lag_de} edge(s) after the deciding edge + 140 ps; "
               f"tap_sel o at the next falling edge")
    half = vdd / 2
    tc_on = T_ON + RAMP / 2
    tc_off = T_OFF + RAMP / 2
    if i0 is None:
        out.append("# no shorted decision found")
        return out
    t_first, t_last_end = rise[i0], rise[i1] + T_CK
    out += [f"short_first_decision_after_cal_rise_ps = {(t_first - tc_on) * 1e12:.1f}",
            f"short_last_decision_end_after_cal_fall_ps = {(t_last_end - tc_off) * 1e12:.1f}",
            f"shorted_decisions = {int(np.sum(shorted))}"]
    # the short's own delays: the lat_in1 gate nodes
    gc = g(f"{'xswd' if pos == 1 else 'xswe'}.gc")
    vcc_end = gc.max()
    gc_f = measure.crossings(t, gc, vcc_end / 2, rising=False)
    gc_r = measure.crossings(t, gc, vcc_end / 2, rising=True)
    gc_f = gc_f[gc_f > tc_on]
    gc_r = gc_r[gc_r > tc_off]
    if len(gc_f) and len(gc_r):
        out += [f"gc_fall_after_cal_rise_ps = {(gc_f[0] - tc_on) * 1e12:.1f}",
                f"gc_rise_after_cal_fall_ps = {(gc_r[0] - tc_off) * 1e12:.1f}"]
    if pos != 1:
        return out
    sel = g("sel_de")
    dsb, tsb = g("xdse.selb"), g("xtso.selb")

    def cross(v, rising, after):
        c = measure.crossings(t, v, half, rising=rising)
        c = c[c > after]
        return c[0] if len(c) else np.nan
    s_on = cross(sel, True, tc_on - 1e-9)
    s_off = cross(sel, False, tc_off - 1e-9)
    d_on, d_off = cross(dsb, False, tc_on - 1e-9), cross(dsb, True, tc_off - 1e-9)
    p_on, p_off = cross(tsb, False, tc_on - 1e-9), cross(tsb, True, tc_off - 1e-9)
    taken = max(s_on, d_on, p_on)
    back = min(s_off, d_off, p_off)
    out += [f"sel_de_rise_after_cal_ps = {(s_on - tc_on) * 1e12:.1f}",
            f"sel_de_fall_after_cal_ps = {(s_off - tc_off) * 1e12:.1f}",
            f"data_sel_selb_fall_after_cal_ps = {(d_on - tc_on) * 1e12:.1f}",
            f"data_sel_selb_rise_after_cal_ps = {(d_off - tc_off) * 1e12:.1f}",
            f"tap_sel_selb_fall_after_cal_ps = {(p_on - tc_on) * 1e12:.1f}",
            f"tap_sel_selb_rise_after_cal_ps = {(p_off - tc_off) * 1e12:.1f}",
            f"select_inverter_fall_ps = {(max(d_on, p_on) - s_on) * 1e12:.1f}",
            f"select_inverter_rise_ps = {(max(d_off, p_off) - s_off) * 1e12:.1f}",
            f"handover_margin_on_ps = {(t_first - taken) * 1e12:.1f}",
            f"handover_margin_off_ps = {(back - t_last_end) * 1e12:.1f}"]
    return out


def op_deck(text, raw):
    """The bench's deck with its transient replaced by an `op` written to raw (ascii)."""
    a, b = text.index(".control"), text.index(".endc")
    return (text[:a] + f".control\nset num_threads=1\nop\nset filetype=ascii\nwrite {raw}\n"
            + text[b:])


def with_holds(text, holds):
    """The bench's deck with the start's hold lines (start.hold_lines) before its .control."""
    a = text.index(".control")
    return text[:a] + "\n".join(holds) + "\n" + text[a:]


def operating_point(run, text, corner):
    """The start: the deck's operating point (supplies and currents at their values) solved with
    the HBTs' self-heating off (start.no_selfheat_header, as the lane's partitions), and the hold
    lines (start.hold_lines) that keep every electrical node there while the transient solves its
    own operating point with self-heating on, released at t = 0. No operating point raises."""
    run = Path(run)
    raw = run / "handover_op.raw"
    if raw.exists():
        raw.unlink()
    # the corner's header as tools/rundeck.sh writes it (run on a deck without an analysis,
    # in run/header/), then without self-heating; the op deck composed as rundeck composes its
    hdr = run / "header"
    hdr.mkdir(exist_ok=True)
    (hdr / "empty.sp").write_text("handover start: header only\n.end\n")
    subprocess.run([str(ROOT / "tools" / "rundeck.sh"), str(hdr / "empty.sp"), corner, str(hdr)],
                   capture_output=True, text=True)
    if not (hdr / "header.spice").exists():
        raise start.StartError(f"{hdr}: tools/rundeck.sh wrote no header.spice")
    noheat = start.no_selfheat_header(hdr / "header.spice", run)
    shutil.copy(hdr / ".spiceinit", run / ".spiceinit")      # the kit's OSDI models
    body = op_deck(text, raw).replace("$ROOT", str(ROOT)).split("\n", 1)
    (run / "op_noheat.sp").write_text(body[0] + f"\n.include {noheat}\n" + body[1])
    with open(run / "op_noheat.log", "w") as fh:
        r = subprocess.run(["ngspice", "-b", "op_noheat.sp"], cwd=run, stdout=fh,
                           stderr=subprocess.STDOUT)
    log = (run / "op_noheat.log").read_text(errors="replace")
    if r.returncode != 0 or not raw.exists() or re.search(r"^Error", log, re.M):
        raise start.StartError(f"handover: no operating point without self-heating, see "
                               f"{run}/op_noheat.log")
    joined = {k[2:-1]: v for k, v in start.read_raw_op(raw).items()
              if k.startswith("v(") and "#" not in k and not start.hbt_internal(k[2:-1])}
    return start.hold_lines(joined)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", default="tt", choices=("tt", "slow", "fast"))
    ap.add_argument("--pos", type=int, default=1, choices=(1, 3))
    ap.add_argument("--out", type=Path)
    ap.add_argument("--measure-only", action="store_true",
                    help="measure the run folder's handover.dat again, without simulating")
    a = ap.parse_args(argv)
    run = (a.out or ROOT / "build" / "runs" / f"handover-p{a.pos}-{a.corner}").resolve()
    run.mkdir(parents=True, exist_ok=True)
    text, bits = deck(a.pos)
    if not a.measure_only:
        holds = operating_point(run, text, a.corner)
        (run / "handover.sp").write_text(with_holds(text, holds))
        r = subprocess.run([str(ROOT / "tools" / "rundeck.sh"), str(run / "handover.sp"),
                            a.corner, str(run)], capture_output=True, text=True)
        if r.returncode != 0:
            sys.stderr.write(r.stderr)
            return 1
    vdd = {"tt": 1.2, "slow": 1.14, "fast": 1.26}[a.corner]
    print(f"# handover, corner {a.corner}, position {a.pos}, run {run}")
    print("\n".join(analyse(run / "handover.dat", bits, a.pos, vdd)), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
