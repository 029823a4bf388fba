#!/usr/bin/env python3
"""The offset bench: the slicers' offset before and after the logic's trim, at the summer common
mode that each tap code gives (transistors, schematic, fixed-seed mismatch, latches in track mode).

Run by signoff as a command bench (`signoff sim signoff/crestrx.toml offset --samples N`): one run
is one mismatch sample at one temperature. It writes one ngspice deck around $SIGNOFF_HEADER (the
kit's models with their mismatch sections, .temp, vdd and vcc, the sample's seed) and
$SIGNOFF_NETLIST (the leaf cells), with the lane's own levels (spice/slicers.sp, which includes
spice/dfe_half.sp). One operating point, then ONE transient in which the codes, cal and the summer
input are changed by `alter` at pauses (`stop when time > t` / `resume`), so the sample keeps its
mismatch through the run, and the trim search runs in the session's control loop.

The start (solve_start; docs/notes/offset-bench-operating-point.md): with the kit's self-heating
on the deck has no reliable operating point. A DC session with self-heating off (the header's
HBT library with `selft = 0`, the sample's own mismatch) finds only the starting point, in
partitions (PARTS); the bench's run with the real header (self-heating on) holds every node there
by .ic, solves its own operating point, releases them at t = 0 and settles for SETTLE_START before
pair 0. Every figure comes from that run. After each tap-code step the run waits SETTLE_CODES for
the summer's thermal transient.

Circuit: half e of the lane's slicer section, wired as in spice/crestrx_lane.sp: dfe_half (dfe_sum,
its two tap_dac, tap_sel, the lat_in1 of D_e and E_e, the data latch with its trim_dac and L2),
slicer_e (E_e), the spare S (slicer_s, its two-input lat_in listening to summer e) and cm_replica
(ib33/ib34), whose cm feeds the lat_in1 and S's lat_in. CRESTRX_OFFSET_ALL=1 adds half o (D_o,
E_o, replica o) while designing: twice the CPU time. Tap inputs: static decisions (CML-H levels
behind 250 ohm) into tap_sel a and tap 2. Summer input: the CTLE's common mode vcc - 0.2 V behind
200 ohm a side. Codes and controls: a 0/1 source times {vdd} through 1 kohm. Bias: 100 uA each.

Track mode, not clocked: every latch (L2 too) is held transparent by a static CML-L clock (vcc -
0.85 / vcc - 1.15 V behind 50 ohm), so a position's decision is the sign of its latch output
q_p - q_n, and near balance q = gain x (v_in + v_offset - v_trim). This is the offset of the input
pair, its loads, the lat_in path and the trim current at the real common mode; the hold pair's own
mismatch (common to cal and operation, trimmed out by the same code) and the latch's memory of a
clocked decision (hysteresis, self-heating) are not seen here (docs/calibration.md). A clocked run
of this circuit costs about 40 CPU s a simulated ns (docs/notes/offset-bench-cost.md).

For each tap-code pair (tap1, tap2), first (0, 0):
1. cal high on every position (shorted at the replica cm); the logic's sign-sign search on all at
   once: decision 1 (mon[i] = 1: offset above trim) raises the code by one, 0 lowers it; a position
   stops at the first code whose decision differs from its first (the flip); from the previous
   pair's codes (0 at the first pair). The loop's codes are checked against a replay of its own
   decisions through offset_measure.sign_sign_search. The codes at (0, 0) are the fixed-cm trim.
2. cal low, each summer's input centred for zero output; readings at the found code, with the
   input 6 mV higher (the gain), at the code one up (the trim step) and at the fixed-cm code: the
   residual offset, the trim step and the untrimmed offset follow (benches/offset/offset_measure.py).

Figures (mV, at the slicer input): untrimmed_mv (worst |offset| without trim), residual_mv (worst
|offset - trim| after the trim at the replica cm, over positions and pairs: row offset_trimmed),
fixed_cm_residual_mv (after the trim at the (0, 0) common mode), residual_dither_mv (also at the
code before the flip, where the logic's search dithers), summer_offset_mv (summer e's output
differential at zero input and codes 0/0: the dfe_sum pair's own offset, invisible to an auto-zero
at lat_in), replica_cm_err_mv (worst |replica cm - summer cm| during the searches), start_drift_mv
(the largest change of a latch output or the summer's output over the last SETTLE_CHECK of the
settle after the start, output-referred), trim_lsb_mv, search_steps_max, runtime_s (wall). Exits non-zero when ngspice or a measurement fails.
"""
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches" / "offset"))
sys.path.insert(0, str(ROOT / "benches" / "lane"))
import offset_measure as measure  # noqa: E402
import start as lane_start  # noqa: E402  (the lane's start: the HBT library without self-heating)

# Positions simulated: the data and the error position of half e and the spare S (listening to
# summer e). All five (both halves) cost about twice the CPU time, over the run's budget;
# CRESTRX_OFFSET_ALL=1 adds D_o and E_o while designing.
ALL = ["de", "do", "ee", "eo", "s"]           # position index i = 0..4 (the logic's order)
HALF = {"de": "e", "do": "o", "ee": "e", "eo": "o", "s": "e"}
POS = ALL if os.environ.get("CRESTRX_OFFSET_ALL") else ["de", "ee", "s"]
# Tap-code pairs, (0, 0) first (the fixed-cm trim is taken there): the summer's common mode
# depends on |tap1| + |tap2| (0, 64, 62 and 31 LSB of tap current here), the differential on
# their signs. CRESTRX_OFFSET_PAIRS ("t1:t2,...") overrides while designing only.
PAIRS = [(0, 0), (-32, -32), (31, 31), (-16, 15)]
if os.environ.get("CRESTRX_OFFSET_PAIRS"):
    PAIRS = [tuple(int(x) for x in p.split(":")) for p in os.environ["CRESTRX_OFFSET_PAIRS"].split(",")]
DELTA = 0.006          # summer input step for each position's gain (V)
G_NOM = 0.42           # the summers' gain (tt), only to centre their outputs at zero
SETTLE_START = 60e-9   # after the release of the start's .ic at t = 0, before pair 0: the HBTs'
#                        thermal nodes settle with about 12 ns (the kit's rth x cth and the
#                        electrothermal loop; hand run of 0 C sample 2: 1.2 mV at a latch output
#                        at 0.5 ns, 0.04 mV at 40 ns, 0.003 mV from 70 to 99 ns)
SETTLE_CHECK = 10e-9   # the drift over the last part of SETTLE_START is printed (start_drift_mv)
SETTLE_CODES = 60e-9   # after a tap-code step (pairs 1 to 3): the summer's HBTs take a new current
#                        and settle thermally like the latches (hand runs of 0 C sample 2: with
#                        1 ns the fixed-cm residuals at -32/-32 read 0.4 to 0.6 mV off and the
#                        replica cm error 4.07 mV against 2.64 mV settled)
TMAX = 50e-12          # the transient's largest step: 50 ps gave the figures of 20 ps within
#                        0.02 mV with these settles (0 C sample 2, half the CPU time); 100 ps did not
SETTLE_PAIR = 1.0e-9   # after cal high at pair 0 (tap DACs, replica, lat_in) and cal high (tap DACs, replica, lat_in)
SETTLE_STEP = 0.5e-9   # after a trim step (the trim DAC's cascode nodes: 0.8 mV off after 0.3 ns,
#                        0.06 mV after 0.6 ns, hand run of 100 C sample 1)
SETTLE_OP = 1.2e-9     # after cal low (lat_in back on the summer) and the input centred
SETTLE_FINE = 0.5e-9   # after a small input or trim change in operation
SEARCH_STEPS = 40


def bits(v, n=6):
    u = v & ((1 << n) - 1)
    return [(u >> k) & 1 for k in range(n)]


def code_src(name, value):
    """A 0/1 source times {vdd}, through 1 kohm into NAMEk (k = 0..5)."""
    out = []
    for k, b in enumerate(bits(value)):
        out += [f"Vb_{name}{k} b_{name}{k} 0 {b}", f"Eb_{name}{k} x_{name}{k} 0 b_{name}{k} 0 {{vdd}}",
                f"Rb_{name}{k} x_{name}{k} {name}{k} 1k"]
    return out


def netlist_part():
    L = ["Vvcc vcc 0 {vcc}", "Vvdd vdd 0 {vdd}", "Vvss vss 0 0"]
    # static clock: every latch transparent (ck_p above ck_n at its pins), CML-L, 50 ohm
    L += ["Vckh ckh0 0 {vcc-0.85}", "Vckl ckl0 0 {vcc-1.15}", "Rckh ckh0 ckh 50", "Rckl ckl0 ckl 50"]
    L += code_src("t1_", PAIRS[0][0]) + code_src("t2_", PAIRS[0][1])
    for p in ALL:
        L += code_src(f"tr{p}", 0) if p in POS else []
    L += ["Vb_cal b_cal 0 0", "Eb_cal x_cal 0 b_cal 0 {vdd}"] + [f"Rcal{i} x_cal cal{i} 1k" for i in range(5)]
    for h in ("e", "o"):
        L += [f"Vin{h} vin{h} 0 0",
              f"Bi{h}p i{h}p0 0 V = {{vcc-0.2}} + 0.5*v(vin{h})",
              f"Bi{h}n i{h}n0 0 V = {{vcc-0.2}} - 0.5*v(vin{h})",
              f"Ri{h}p i{h}p0 in{h}_p 200", f"Ri{h}n i{h}n0 in{h}_n 200"]
        for t in ("f", "t2"):
            L += [f"R{t}{h}p vcc {t}{h}_p 250", f"V{t}{h}n {t}{h}nx 0 {{vcc-0.25}}",
                  f"R{t}{h}n {t}{h}nx {t}{h}_n 250"]
    L += ["Rsodd 0 sodd 1k", "Rseven vdd seven 1k", "Rselx 0 selx 1k", "Rpdt2 0 pdt2 1k", "Rpd 0 pdl 1k"]
    for k in [1, 2, 3, 4, 5, 6, 7, 8, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20, 21, 22, 23, 33, 34, 35, 36]:
        L.append(f"Iib{k} vdd ib{k} 100u")
    t1 = " ".join(f"t1_{k}" for k in range(6))
    t2 = " ".join(f"t2_{k}" for k in range(6))
    tr = {p: " ".join(f"tr{p}{k}" for k in range(6)) for p in POS}
    z6 = " ".join(["vss"] * 6)
    odd = "do" in POS
    L += [
        # the two halves as in spice/crestrx_lane.sp; tap inputs static; every clock transparent
        f"xhe ine_p ine_n t2e_p t2e_n se_p se_n fe_p fe_n qs_p qs_n selx",
        f"+ ckh ckl ckh ckl qde_p qde_n q2de_p q2de_n cme cal0 cal2 lee_p lee_n",
        f"+ {t1} {t2} pdt2 {tr['de']} pdl ib1 ib3 ib5 ib7 ib11 ib12 ib19 vcc vdd vss dfe_half",
        f"xee lee_p lee_n ckh ckl qee_p qee_n {tr['ee']} {z6} pdl ib15 ib21 vcc vdd vss slicer_e",
        # S: edge high (an even position) = transparent while ck_p < ck_n at its pins; its L2's
        # edge is high too, so that it is transparent as well (held, it would be bistable)
        f"xsp se_p se_n so_p so_n cme sodd cal4 ckl ckh seven seven qs_p qs_n q2s_p q2s_n",
        f"+ {tr['s']} {z6} pdl ib17 ib18 ib23 vcc vdd vss slicer_s",
        f"xre {t1} {t2} pdt2 cme ib33 ib34 vcc vdd vss cm_replica"]
    if odd:
        L += [f"xho ino_p ino_n t2o_p t2o_n so_p so_n fo_p fo_n qs_p qs_n selx",
              f"+ ckh ckl ckh ckl qdo_p qdo_n q2do_p q2do_n cmo cal1 cal3 leo_p leo_n",
              f"+ {t1} {t2} pdt2 {tr['do']} pdl ib2 ib4 ib6 ib8 ib13 ib14 ib20 vcc vdd vss dfe_half",
              f"xeo leo_p leo_n ckh ckl qeo_p qeo_n {tr['eo']} {z6} pdl ib16 ib22 vcc vdd vss slicer_e",
              f"xro {t1} {t2} pdt2 cmo ib35 ib36 vcc vdd vss cm_replica"]
    else:
        # S's lat_in b input (summer o) and the o half's cm: the o summer's output level, fixed
        L += ["Rsop vcc so_p 1k", "Rson vcc so_n 1k", "Rcmo vcc cmo 1k"]
    # the differences the control loop reads (bench-side probes, no load on the circuit)
    L += ["Bdse dse 0 V = v(se_p)-v(se_n)", "Bdso dso 0 V = v(so_p)-v(so_n)"]
    L += [f"Bd{p} d{p} 0 V = v(q{p}_p)-v(q{p}_n)" for p in POS]
    if not odd:
        L += ["Rinop ino_p 0 1meg", "Rinon ino_n 0 1meg"]
    L += ["Bcme dcme 0 V = v(cme)-0.5*(v(se_p)+v(se_n))", "Bcmo dcmo 0 V = v(cmo)-0.5*(v(so_p)+v(so_n))"]
    return L


def set_code_lines(src, vec):
    """Control lines that put the signed code in vector `vec` on sources Vb_SRC0..5."""
    out = [f"let uu = {vec}", "if uu lt 0", "  let uu = uu + 64", "end"]
    for k in range(6):
        out += [f"let bb = floor(uu/{2 ** k}) - 2*floor(uu/{2 ** (k + 1)})", f"alter vb_{src}{k} dc = $&bb"]
    return out


def pause(dt):
    return [f"let tnow = tnow + {dt:g}", "delete all", "stop when time > $&tnow", "resume",
            "let nl = length(time) - 1"]


PROBES = ["dse", "dso"] + [f"d{p}" for p in POS] + ["dcme", "dcmo"]
NREC = 2 + len(PROBES)


def read(tag, j):
    """Echo the probes at the last point: TAG j dse dso d_de d_do d_ee d_eo d_s dcme dcmo."""
    return [f"let r{x} = v({x})[nl]" for x in PROBES] + [
        f'echo "{tag} {j} ' + " ".join(f"$&r{x}" for x in PROBES) + '"']


def control_part():
    C = [".control", "set num_threads=1", "option numdgt=8"]
    vecs = ["uu", "bb", "tnow", "nl", "step", "ndone", "nxt", "t1", "t2", "vx", "vxe", "vxo"] + [f"r{x}" for x in PROBES]
    for p in POS:
        vecs += [f"c{p}", f"s0{p}", f"dn{p}", f"k{p}", f"f{p}", f"z{p}", f"w{p}"]
    C += [f"let {v} = 0" for v in vecs]
    C.append("save v(dse) v(dso) " + " ".join(f"v(d{p})" for p in POS) + " v(dcme) v(dcmo)")
    # the start's .ic are released at t = 0: the state of pair 0 (codes 0, cal low) settles,
    # thermal nodes too, and is read twice at its end (the drift that is left)
    C += [f"let tnow = {SETTLE_START - SETTLE_CHECK:g}", "stop when time > $&tnow",
          f"tran 5p 10u 0 {TMAX * 1e12:g}p", "let nl = length(time) - 1"]
    C += read("ST0", 0) + pause(SETTLE_CHECK) + read("ST1", 0)
    for j, (a, b) in enumerate(PAIRS):
        C.append(f"* ---- pair {j}: tap1 {a}, tap2 {b} ----")
        C += [f"let t1 = {a}", f"let t2 = {b}"]
        C += set_code_lines("t1_", "t1") + set_code_lines("t2_", "t2")
        C += ["alter vb_cal dc = 1", "alter vine dc = 0", "alter vino dc = 0"]
        # pair 0 follows the start's settle; every other pair follows a tap-code step, whose
        # thermal transient in the summer must settle too (SETTLE_CODES)
        C += pause(SETTLE_PAIR if j == 0 else SETTLE_CODES)
        # ---- the logic's trim search on all five at once, at the replica cm ----
        C += [f"let dn{p} = 0" for p in POS]
        C += ["let step = 0", f"while step < {SEARCH_STEPS}"]
        for p in POS:
            C += ["  " + x for x in set_code_lines(f"tr{p}", f"c{p}")]
        C += ["  " + x for x in pause(SETTLE_STEP)]
        C += [f"  let z{p} = v(d{p})[nl]" for p in POS]
        C.append(f'  echo "SRCH {j} $&step ' + " ".join(f"$&c{p} $&z{p}" for p in POS) + '"')
        for p in POS:
            C += [f"  if dn{p} eq 0",
                  f"    let k{p} = z{p} gt 0",
                  "    if step eq 0",
                  f"      let s0{p} = k{p}",
                  "    else",
                  f"      if k{p} ne s0{p}",
                  f"        let dn{p} = 1",
                  "      end",
                  "    end",
                  f"    if dn{p} eq 0",
                  f"      let nxt = c{p} + 2*s0{p} - 1",
                  "      if nxt lt -32",
                  f"        let dn{p} = 1",
                  "      else",
                  "        if nxt gt 31",
                  f"          let dn{p} = 1",
                  "        else",
                  f"          let c{p} = nxt",
                  "        end",
                  "      end",
                  "    end",
                  "  end"]
        C += ["  let ndone = " + " + ".join(f"dn{p}" for p in POS),
              "  let step = step + 1",
              "  if ndone eq %d" % len(POS), "    break", "  end", "end"]
        C += read("CAL", j)
        C.append(f'echo "TRIM {j} {a} {b} $&step $&ndone ' + " ".join(f"$&c{p}" for p in POS) + '"')
        if j == 0:
            C += [f"let f{p} = c{p}" for p in POS]
        # ---- operation (cal low): the slicers on their summer, the trims just found; each
        # summer's input centred so that its output is near zero (twice: gain not known) ----
        C += ["let vxe = -rdse/%g" % G_NOM, "let vxo = -rdso/%g" % G_NOM,
              "alter vine dc = $&vxe", "alter vino dc = $&vxo", "alter vb_cal dc = 0"]
        C += pause(SETTLE_OP) + [f"let r{x} = v({x})[nl]" for x in ("dse", "dso")]
        C += ["let vxe = vxe - rdse/%g" % G_NOM, "let vxo = vxo - rdso/%g" % G_NOM,
              "alter vine dc = $&vxe", "alter vino dc = $&vxo"]
        C += pause(SETTLE_FINE) + read("OPR", j)
        C += [f"let vx = vxe + {DELTA}", "alter vine dc = $&vx", f"let vx = vxo + {DELTA}", "alter vino dc = $&vx"]
        C += pause(SETTLE_FINE) + read("OPD", j)
        C += ["alter vine dc = $&vxe", "alter vino dc = $&vxo"]
        for p in POS:
            C += [f"let w{p} = c{p} + 1", f"if w{p} gt 31", f"  let w{p} = c{p} - 1", "end"]
            C += set_code_lines(f"tr{p}", f"w{p}")
        C += pause(SETTLE_FINE) + read("OPL", j)
        C.append('echo "LSBC ' + f"{j} " + " ".join(f"$&w{p}" for p in POS) + '"')
        if j > 0:
            for p in POS:
                C += set_code_lines(f"tr{p}", f"f{p}")
            C += pause(SETTLE_FINE) + read("OPF", j)
    C += ['echo "END"', ".endc", ".end"]
    return C


RSHUNT = 1e9   # a 1 Gohm shunt from every node to ground (as the lane's deck has): 2.5 nA at most
if os.environ.get("CRESTRX_OFFSET_RSHUNT"):      # while designing only
    RSHUNT = float(os.environ["CRESTRX_OFFSET_RSHUNT"])


def deck_head(title, header, netlist):
    return [title, f".include {header}", f".include {netlist}",
            f".include {ROOT / 'spice' / 'slicers.sp'}",
            "* rshunt: a shunt from every node to ground (as in the lane's deck)",
            f".option rshunt={RSHUNT:g}"]


def write_deck(run, header, netlist, ics=()):
    """The bench's deck: the corner's real header (self-heating on), every node held at the
    start's solution by `ics` (.ic lines) while the transient solves its operating point."""
    lines = deck_head("offset bench: slicer offsets before and after the trim at the replica common mode",
                      header, netlist)
    lines += netlist_part()
    lines += ["* the start's solution (self-heating off, start_deck), held for the operating point only"]
    lines += list(ics)
    lines += [x.replace("{RUN}", str(run)) for x in control_part()]
    (run / "offset.sp").write_text("\n".join(lines) + "\n")


# ---- the start (docs/notes/offset-bench-operating-point.md, benches/lane/start.py) ----
# With the kit's self-heating on the deck has no reliable operating point (a second NaN in an off
# HBT's temperature passes ngspice's thermal limiting); with self-heating off the whole deck has
# one in some samples only, each part of it in all. The start solves the bench's circuit in its
# t = 0 state (pair 0's codes, cal low, trims 0, input 0) with the header's HBT library at
# `selft = 0`, in partitions in signal order, each partition's inputs from earlier ones driven by
# sources behind 100 ohm at their solved values (the spare's outputs into tap_sel, a feedback, at
# a CML guess). The bench's own run (the real header, self-heating on) holds every node so found
# by .ic, the thermal nodes at each HBT's rise p x rth, while it solves its own operating point;
# all are released at t = 0, and every figure comes from that run.
# The partitions, in signal order, of the bench's circuit with dfe_half and its slicer_d
# flattened (FLATTEN: the instances keep their hierarchical names, xhe.xsum, xhe.xd.xl1, ...,
# so that the nodes are those of the bench's own run): the whole dfe_half as one partition had
# no operating point at 100 C (typical, and 0 C sample 5), the whole slicer_s none at 100 C in
# three samples of ten; their pieces have.
FLATTEN = (("xhe", "dfe_half"), ("xho", "dfe_half"), ("xhe.xd", "slicer_d"), ("xho.xd", "slicer_d"),
           ("xsp", "slicer_s"))
PARTS = (("replica", ("xre", "xro")),
         ("summer", ("xhe.xsum", "xhe.xt1", "xhe.xt2", "xhe.xts",
                     "xho.xsum", "xho.xt1", "xho.xt2", "xho.xts")),
         ("lat_in", ("xhe.xswd", "xhe.xswe", "xho.xswd", "xho.xswe")),
         ("data", ("xhe.xd.xl1", "xhe.xd.xtrim", "xho.xd.xl1", "xho.xd.xtrim")),
         ("l2", ("xhe.xd.xl2", "xho.xd.xl2")),
         ("error", ("xee", "xeo")),
         ("spare_in", ("xsp.xsw",)),
         ("spare", ("xsp.xl1", "xsp.xtrim")),
         ("spare_l2", ("xsp.xl2",)))
# feedback from a later partition: net -> (the partition that drives it, guess below vcc): the
# spare's outputs into tap_sel's fbs input (the off input: sel is low)
GUESS_BELOW_VCC = {"qs_p": ("spare", 0.12), "qs_n": ("spare", 0.12)}
PROBES_B = ("bd", "bcm")                            # the control loop's probes: not in the start


def joined_lines(lines):
    """Netlist lines with their `+` continuations joined."""
    out = []
    for line in lines:
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def top_instances(lines):
    """{instance: subckt} of the deck's own X lines (netlist_part)."""
    out = {}
    for line in joined_lines(lines):
        tok = line.split()
        if tok and tok[0][0] in "xX":
            out[tok[0].lower()] = [t for t in tok[1:] if "=" not in t][-1].lower()
    return out


def instance_nets(lines):
    """{instance: set of its nets} of the deck's own X lines."""
    out = {}
    for line in joined_lines(lines):
        tok = line.split()
        if tok and tok[0][0] in "xX":
            out[tok[0].lower()] = set(t.lower() for t in [t for t in tok[1:] if "=" not in t][:-1])
    return out


def source_nodes(lines):
    """Nodes that a bench source (V, E or B) drives directly, the supplies among them."""
    out = set()
    for line in joined_lines(lines):
        tok = line.split()
        if tok and tok[0][0] in "vVeEbB":
            out.add(tok[1].lower())
    return out


def bench_nets(lines):
    """Nets of the bench's own elements (sources, resistors, current sources), its probes left
    out: the start drives none of them from a partition; each partition has them all."""
    out = set()
    for line in joined_lines(lines):
        tok = line.split()
        if not tok or tok[0][0] in "xX*." or tok[0].lower().startswith(PROBES_B):
            continue
        out |= set(t.lower() for t in tok[1:3])
        if tok[0][0] in "eE":
            out |= set(t.lower() for t in tok[3:5])
    return out


def partition_plan(lines, parts=PARTS):
    """[(name, instances, {input net: source of its value})]: an input is a net of the
    partition's instances that an earlier partition's instances own (its value from there) or a
    feedback in GUESS_BELOW_VCC (its value a guess); the bench's own nets are never inputs.
    Every instance must be in exactly one partition."""
    nets = instance_nets(lines)
    bench = bench_nets(lines)
    placed = [i for _, pre in parts for i in pre if i in nets]
    if sorted(placed) != sorted(nets) or len(set(placed)) != len(placed):
        raise lane_start.StartError(f"start: instances {sorted(nets)} not each in one partition")
    owned, plan = {}, []
    for name, pre in parts:
        mine = [i for i in pre if i in nets]
        if not mine:
            continue
        my = set().union(*(nets[i] for i in mine)) - bench
        inputs = {n: owned[n] for n in sorted(my) if n in owned}
        inputs.update({n: "guess" for n in sorted(my)
                       if n not in owned and n in GUESS_BELOW_VCC and GUESS_BELOW_VCC[n][0] != name})
        for n in my - set(inputs):
            owned.setdefault(n, name)
        plan.append((name, mine, inputs))
    return plan


def subckt_body(text, name):
    """(ports, X lines) of subckt `name` in a SPICE text; only subcircuit instances are
    expected in it (a hand-written level)."""
    ports, body, cur = None, [], False
    for line in joined_lines(text.splitlines()):
        tok = line.split()
        if not tok or tok[0].startswith("*"):
            continue
        if tok[0].lower() == ".subckt" and tok[1].lower() == name:
            ports, cur = [t.lower() for t in tok[2:]], True
        elif cur and tok[0].lower().startswith(".ends"):
            break
        elif cur:
            if tok[0][0] not in "xX":
                raise lane_start.StartError(f"subckt {name}: {tok[0]} is not a subcircuit instance")
            body.append(line)
    if ports is None or not body:
        raise lane_start.StartError(f"subckt {name} not found")
    return ports, body


def flatten(lines, inst, ports, body):
    """The X line of `inst` replaced by its subckt's body: each instance named inst.NAME, each
    port by the net connected to it, each internal net inst.NET (ngspice's own names)."""
    out, done = [], False
    for line in joined_lines(lines):
        tok = line.split()
        if not (tok and tok[0].lower() == inst):
            out.append(line)
            continue
        conn = [t.lower() for t in tok[1:] if "=" not in t][:-1]
        if len(conn) != len(ports):
            raise lane_start.StartError(f"{inst}: {len(conn)} nets for {len(ports)} ports")
        net = dict(zip(ports, conn))
        for b in body:
            bt = b.split()
            names = [t for t in bt[1:] if "=" not in t]
            params = [t for t in bt[1:] if "=" in t]
            mapped = [net.get(n.lower(), f"{inst}.{n.lower()}") for n in names[:-1]]
            out.append(" ".join([f"{inst}.{bt[0].lower()}"] + mapped + [names[-1]] + params))
        done = True
    if not done:
        raise lane_start.StartError(f"no instance {inst} to flatten")
    return out


def flat_part(lines=None):
    """The bench's circuit with the FLATTEN instances flattened (the start's partitions)."""
    lines = netlist_part() if lines is None else lines
    texts = (ROOT / "spice" / "dfe_half.sp").read_text() + "\n" + (ROOT / "spice" / "slicers.sp").read_text()
    present = top_instances(lines)
    for inst, cell in FLATTEN:
        if inst.split(".")[0] not in present:
            continue
        ports, body = subckt_body(texts, cell)
        lines = flatten(lines, inst, ports, body)
    return lines


def partition_lines(lines, keep, drive):
    """The bench's circuit with only the instances in keep, without the probes, and a source
    behind 100 ohm at the given value on each driven net."""
    out = []
    for line in joined_lines(lines):
        tok = line.split()
        if tok and tok[0][0] in "xX" and tok[0].lower() not in keep:
            continue
        if tok and tok[0].lower().startswith(PROBES_B):
            continue
        out.append(line)
    for n, v in sorted(drive.items()):
        out += [f"vstart_{n} {n}_start 0 {v:.9g}", f"rstart_{n} {n}_start {n} 100"]
    return out


def hbt_paths(instances, found):
    """Hierarchical paths (xhe.xsum.xq1, ...) of every npn13G2 under the top instances;
    found: {subckt: [(instance, subckt or model)]} (lane_start.subckts)."""
    out = []

    def walk(path, cell):
        for inst, name in found.get(cell, ()):
            if name == "npn13g2":
                out.append(f"{path}.{inst}")
            elif name.startswith("npn13g2") or name.startswith("pnp"):
                raise lane_start.StartError(f"{path}.{inst}: HBT {name} is not handled by the start")
            elif name in found:
                walk(f"{path}.{inst}", name)

    for inst, cell in instances.items():
        if cell not in found:
            raise lane_start.StartError(f"instance {inst}: subckt {cell} not found")
        walk(inst, cell)
    return out


def start_deck(path, header_noheat, netlist, body, paths, raw):
    """A start partition's deck: body (partition_lines) with an `op` at self-heating off,
    written to raw, and each HBT's power and rth printed."""
    lines = deck_head("offset bench start: operating point with self-heating off", header_noheat,
                      netlist)
    lines += list(body)
    lines += [".control", "set num_threads=1", "op", "set filetype=ascii", f"write {raw}"]
    lines += lane_start.thermal_prints(paths).splitlines()
    lines += [".endc", ".end"]
    Path(path).write_text("\n".join(lines) + "\n")


def read_raw_op(path):
    """Names and values of an ascii raw file of one operating point."""
    names, values, part = [], [], None
    for line in Path(path).read_text().splitlines():
        if line.startswith("Variables:"):
            part = "vars"
            continue
        if line.startswith("Values:"):
            part = "vals"
            continue
        tok = line.split()
        if part == "vars" and len(tok) >= 3:
            names.append(tok[1])
        elif part == "vals" and tok:
            values.append(float(tok[-1]))
    if not names or len(names) != len(values):
        raise lane_start.StartError(f"{path}: {len(names)} names and {len(values)} values")
    return dict(zip(names, values))


def node_values(raw_values):
    """{node: volts} of a raw operating point: node voltages only, lower case; a non-finite
    value raises."""
    out = {}
    for k, v in raw_values.items():
        if not (k.startswith("v(") and k.endswith(")")) or "#" in k:
            continue
        if not np.isfinite(v):
            raise lane_start.StartError(f"start: node {k} is {v}")
        out[k[2:-1].lower()] = v
    return out


def take_nodes(vals, mine, nets_of_mine, inputs, taken):
    """The nodes a partition contributes to the joined solution: the nets of its instances not
    driven here and not taken before (the bench's nets from the first partition that loads
    them), and its instances' internal nodes but the HBTs' own t and s1."""
    out = {}
    for node, v in vals.items():
        if node in nets_of_mine:
            if node not in inputs and node not in taken:
                out[node] = v
        elif any(node.startswith(i + ".") for i in mine) and not lane_start.hbt_internal(node):
            out[node] = v
    return out


def start_ics(joined, skip):
    """.ic lines of the joined solution, the nodes in skip (set by their own sources) left out."""
    held = {k: v for k, v in joined.items() if k not in skip}
    if len(held) < 50:
        raise lane_start.StartError(f"start: only {len(held)} nodes in the solution")
    return lane_start.ic_lines(held)


def solve_start(run, header, netlist, env):
    """Solve the start's partitions in order; returns the .ic lines and the number of HBTs
    (raises StartError when a partition finds no operating point: the bench's failure). The
    start has the sample's own mismatch (the header's sections and seed) at self-heating off."""
    noheat = lane_start.no_selfheat_header(header, run)
    part = flat_part()
    found = lane_start.subckts("\n".join(deck_head("", header, netlist)),
                               os.environ.get("PDK_ROOT", "/nonexistent"))
    insts, nets = top_instances(part), instance_nets(part)
    joined, solved, report, nhbt = {}, {}, [], 0
    vcc = float(os.environ.get("SIGNOFF_VCC", "2.5"))
    for name, mine, inputs in partition_plan(part):
        drive = {n: (solved[n] if src != "guess" else vcc - GUESS_BELOW_VCC[n][1]) for n, src in inputs.items()}
        paths = hbt_paths({i: insts[i] for i in mine}, found)
        nhbt += len(paths)
        raw = run / f"start_{name}.raw"
        if raw.exists():
            raw.unlink()
        deck = run / f"start_{name}.sp"
        start_deck(deck, noheat, netlist, partition_lines(part, set(mine), drive), paths, raw)
        with open(run / f"start_{name}.log", "w") as fh:
            r = subprocess.run(["ngspice", "-b", str(deck)], cwd=run, stdout=fh,
                               stderr=subprocess.STDOUT, env=env)
        text = (run / f"start_{name}.log").read_text(errors="replace")
        if (r.returncode != 0 or not raw.exists() or "singular matrix" in text
                or re.search(r"^\s*Error", text, re.M)):
            raise lane_start.StartError(f"start: partition {name} found no operating point with "
                                        f"self-heating off, see {run / f'start_{name}.log'}")
        vals = node_values(read_raw_op(raw))
        mynets = set().union(*(nets[i] for i in mine))
        got = take_nodes(vals, set(mine), mynets, inputs, joined)
        rise = lane_start.thermal_rise(text, paths)
        joined.update(got)
        joined.update(rise)
        solved.update({n: v for n, v in got.items() if n in mynets})
        report.append(f"{name}: {len(mine)} instances, {len(drive)} inputs driven "
                      f"({', '.join(f'{n} {v:.4f}' for n, v in drive.items()) or 'none'}), "
                      f"{len(got)} nodes, hottest HBT {max(rise.values(), default=0):.1f} K")
    missing = sorted(n for n in set().union(*nets.values()) - set(joined) - source_nodes(part))
    if missing:
        raise lane_start.StartError(f"start: no value for nets {missing[:5]}")
    (run / "start.txt").write_text("\n".join(report) + "\n")
    return start_ics(joined, source_nodes(part)), nhbt


TAGS = ("CAL", "OPR", "OPD", "OPL", "OPF", "ST0", "ST1")


def parse_log(text, npairs):
    """The control loop's echoes: per pair the trims found and the probe readings."""
    rec = {}
    for line in text.splitlines():
        f = line.split()
        if not f or f[0] not in TAGS + ("TRIM", "LSBC", "SRCH"):
            continue
        try:
            [float(x) for x in f[1:]]
        except ValueError:
            raise measure.MeasureError(f"garbled line in offset.log: {line!r}") from None
        if f[0] in TAGS:
            if len(f) != NREC:
                raise measure.MeasureError(f"garbled line in offset.log: {line!r}")
            rec[(f[0], int(f[1]))] = dict(zip(PROBES, (float(x) for x in f[2:])))
        elif f[0] == "TRIM":
            if len(f) != 6 + len(POS):
                raise measure.MeasureError(f"garbled line in offset.log: {line!r}")
            rec[("TRIM", int(f[1]))] = dict(t1=int(f[2]), t2=int(f[3]), steps=int(float(f[4])),
                                            ndone=int(float(f[5])),
                                            codes={p: int(round(float(x))) for p, x in zip(POS, f[6:])})
        elif f[0] == "SRCH":
            if len(f) != 3 + 2 * len(POS):
                raise measure.MeasureError(f"garbled line in offset.log: {line!r}")
            # the decision at a code is the one of the step that first set it (a stopped
            # position keeps its code and goes on being read)
            for i, p in enumerate(POS):
                rec.setdefault(("SRCH", int(f[1]), p), {}).setdefault(
                    int(round(float(f[3 + 2 * i]))), int(float(f[4 + 2 * i]) > 0))
        elif f[0] == "LSBC":
            if len(f) != 2 + len(POS):
                raise measure.MeasureError(f"garbled line in offset.log: {line!r}")
            rec[("LSBC", int(f[1]))] = {p: int(round(float(x))) for p, x in zip(POS, f[2:])}
    for j in range(npairs):
        for t in ("TRIM", "LSBC") + TAGS:
            if (t == "OPF" and j == 0) or (t in ("ST0", "ST1") and j > 0):
                continue
            if (t, j) not in rec:
                raise measure.MeasureError(f"offset.log: no {t} record for pair {j}")
    return rec


def figures(rec, npairs):
    """Per pair and position: untrimmed offset, residual after the replica-cm trim and after
    the fixed-cm trim, trim LSB (all V, at the slicer input), from the track-mode readings."""
    out = {k: {} for k in ("untrimmed", "residual", "fixed", "lsb", "dither")}
    for j in range(npairs):
        codes = rec[("TRIM", j)]["codes"]
        start = rec[("TRIM", j - 1)]["codes"] if j > 0 else {p: 0 for p in POS}
        fixed = rec[("TRIM", 0)]["codes"]
        for p in POS:
            vo = "dse" if HALF[p] == "e" else "dso"
            r0, rd, rl = rec[("OPR", j)], rec[("OPD", j)], rec[("OPL", j)]
            rf = rec[("OPF", j)] if j > 0 else r0
            gain = measure.track_gain(r0[f"d{p}"], r0[vo], rd[f"d{p}"], rd[vo])
            res = measure.track_residual(r0[f"d{p}"], r0[vo], gain)
            fix = measure.track_residual(rf[f"d{p}"], rf[vo], gain)
            rl_ = measure.track_residual(rl[f"d{p}"], rl[vo], gain)
            lsb = measure.trim_step(res, rl_, rec[("LSBC", j)][p] - codes[p])
            out["residual"][(j, p)] = res
            out["fixed"][(j, p)] = fix
            out["lsb"][(j, p)] = lsb
            # the trim DAC's step does not depend on the tap codes: the one read at (0, 0), the
            # pair that follows the operating point (every other pair follows a tap-code step,
            # whose self-heating transient in the summer is still settling)
            l0 = out["lsb"][(0, p)]
            out["untrimmed"][(j, p)] = res + codes[p] * l0
            # the logic's search goes on dithering between the flip code and the one before it
            # (crestrx_search: done after three reversals): the residual at the code before
            d = 1 if codes[p] > start[p] else -1
            out["dither"][(j, p)] = res + d * l0
    return out


def start_drift(rec):
    """Largest change of a latch output or the summer's output (V, output-referred) over the
    last SETTLE_CHECK of the settle after the start's release: what is left of its transient."""
    a, b = rec[("ST0", 0)], rec[("ST1", 0)]
    keys = ["dse"] + [f"d{p}" for p in POS]
    return measure.worst_abs([b[k] - a[k] for k in keys])


def main():
    t0 = time.time()
    run = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "runs" / "offset"))
    run.mkdir(parents=True, exist_ok=True)
    log, err = run / "offset.log", run / "offset.err"
    # the kit's .spiceinit builds its OSDI paths from $PDK (this machine exports sky130A)
    env = dict(os.environ, PDK="ihp-sg13g2")
    try:
        ics, nhbt = solve_start(run, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], env)
    except lane_start.StartError as e:
        sys.exit(f"offset: {e}")
    print(f"# start: {len(ics)} .ic lines, {nhbt} HBTs, {time.time() - t0:.1f} s (start.txt, start_*.log)")
    write_deck(run, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], ics)
    # ngspice's own notes ("condition met" at every pause) go to stderr, apart from the echoes
    with open(log, "w") as fo, open(err, "w") as fe:
        r = subprocess.run(["ngspice", "-b", str(run / "offset.sp")], cwd=run, stdout=fo, stderr=fe, env=env)
    text = log.read_text(errors="replace")
    etext = err.read_text(errors="replace")
    errs = [l for l in (text + "\n" + etext).splitlines() if re.match(r"^\s*Error", l) or "fatal" in l.lower()]
    if r.returncode != 0 or errs or "\nEND" not in text:
        sys.stderr.write("\n".join(errs[:20]) + "\n" + text[-2000:] + etext[-1000:])
        sys.exit("offset: ngspice failed, see offset.log and offset.err")
    n = len(PAIRS)
    rec = parse_log(text, n)
    for j in range(n):
        if rec[("TRIM", j)]["ndone"] != len(POS):
            sys.exit(f"offset: the trim search of pair {j} did not stop for every position")
        # the control loop's search replayed on its own decisions by the reference model of the
        # logic's algorithm: the codes must agree (a broken loop would not)
        for p in POS:
            seen = rec.get(("SRCH", j, p), {})
            start = rec[("TRIM", j - 1)]["codes"][p] if j > 0 else 0

            def decide(c, seen=seen):
                if c not in seen:
                    raise measure.MeasureError(f"pair {j} {p}: the search skipped code {c}")
                return seen[c]
            code, _ = measure.sign_sign_search(decide, start=start)
            if code != rec[("TRIM", j)]["codes"][p]:
                sys.exit(f"offset: pair {j} {p}: the loop found {rec[('TRIM', j)]['codes'][p]}, the algorithm {code}")
    fig = figures(rec, n)
    mv = 1e3
    print(f"untrimmed_mv = {mv * measure.worst_abs(fig['untrimmed'].values()):.4g}")
    print(f"residual_mv = {mv * measure.worst_abs(fig['residual'].values()):.4g}")
    print(f"fixed_cm_residual_mv = {mv * measure.worst_abs(fig['fixed'].values()):.4g}")
    print(f"residual_dither_mv = {mv * measure.worst_abs(list(fig['residual'].values()) + list(fig['dither'].values())):.4g}")
    # the summers' output differential at zero input, codes 0/0 (read during the cal at pair 0)
    halves = ["dse", "dso"] if "do" in POS else ["dse"]
    print(f"summer_offset_mv = {mv * measure.worst_abs([rec[('CAL', 0)][k] for k in halves]):.4g}")
    cms = ["dcme", "dcmo"] if "do" in POS else ["dcme"]
    print(f"replica_cm_err_mv = {mv * measure.worst_abs([rec[('CAL', j)][k] for j in range(n) for k in cms]):.4g}")
    print(f"start_drift_mv = {mv * start_drift(rec):.4g}")
    print(f"trim_lsb_mv = {mv * float(np.mean([fig['lsb'][(0, p)] for p in POS])):.4g}")
    print(f"search_steps_max = {max(rec[('TRIM', j)]['steps'] for j in range(n))}")
    print(f"runtime_s = {time.time() - t0:.4g}")
    for j, (a, b) in enumerate(PAIRS):
        c = rec[("TRIM", j)]["codes"]
        print(f"# pair {j} tap1 {a} tap2 {b}: trim/untrimmed/residual/fixed-cm (mV) " + " ".join(
            f"{p}:{c[p]}/{mv * fig['untrimmed'][(j, p)]:.2f}/{mv * fig['residual'][(j, p)]:.2f}/"
            f"{mv * fig['fixed'][(j, p)]:.2f}" for p in POS))


if __name__ == "__main__":
    main()
