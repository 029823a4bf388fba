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
at lat_in), replica_cm_err_mv (worst |replica cm - summer cm| during the searches), trim_lsb_mv,
search_steps_max, runtime_s (wall). Exits non-zero when ngspice or a measurement fails.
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
import offset_measure as measure  # noqa: E402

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
SETTLE_PAIR = 1.0e-9   # after a tap-code change and cal high (tap DACs, replica, lat_in)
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
    C += ["let tnow = 0.5e-9", "stop when time > $&tnow", "tran 5p 10u 0 20p", "let nl = length(time) - 1"]
    for j, (a, b) in enumerate(PAIRS):
        C.append(f"* ---- pair {j}: tap1 {a}, tap2 {b} ----")
        C += [f"let t1 = {a}", f"let t2 = {b}"]
        C += set_code_lines("t1_", "t1") + set_code_lines("t2_", "t2")
        C += ["alter vb_cal dc = 1", "alter vine dc = 0", "alter vino dc = 0"]
        C += pause(SETTLE_PAIR)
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


def write_deck(run, header, netlist, rshunt=1e9):
    lines = ["offset bench: slicer offsets before and after the trim at the replica common mode",
             f".include {header}", f".include {netlist}", f".include {ROOT / 'spice' / 'slicers.sp'}",
             "* rshunt: a shunt from every node to ground (the operating point with the latches' tail",
             "* switches and the lat_in level shifters does not converge without it)",
             f".option rshunt={rshunt:g}"]
    lines += netlist_part()
    lines += [x.replace("{RUN}", str(run)) for x in control_part()]
    (run / "offset.sp").write_text("\n".join(lines) + "\n")


TAGS = ("CAL", "OPR", "OPD", "OPL", "OPF")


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
            if t == "OPF" and j == 0:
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


def main():
    t0 = time.time()
    run = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "runs" / "offset"))
    run.mkdir(parents=True, exist_ok=True)
    log, err = run / "offset.log", run / "offset.err"
    # The operating point is fragile (docs/notes/offset-bench-operating-point.md): a 10 Mohm shunt
    # on every node (at most 0.25 uA a node: under 0.1 mV on the slicers' 250 ohm outputs) and,
    # when that does not converge, 100 Mohm and then 1 Gohm.
    for rshunt in (1e7, 1e8, 1e9):
        write_deck(run, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], rshunt)
        # ngspice's own notes ("condition met" at every pause) go to stderr, apart from the echoes
        with open(log, "w") as fo, open(err, "w") as fe:
            # the kit's .spiceinit builds its OSDI paths from $PDK (this machine exports sky130A)
            env = dict(os.environ, PDK="ihp-sg13g2")
            r = subprocess.run(["ngspice", "-b", str(run / "offset.sp")], cwd=run, stdout=fo, stderr=fe, env=env)
        if "operating point could not be simulated" not in log.read_text(errors="replace") + err.read_text(errors="replace"):
            break
        print(f"# no operating point with rshunt = {rshunt:g} ohm: run again with a smaller shunt")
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
