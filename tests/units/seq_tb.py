"""cocotb cases of crestrx_seq, built alone with SETTLE 3 and the time-outs TMO_TRIM 40,
TMO_CTLE 50, TMO_LMS 60, TMO_AZ 30 (not 8, 1024, 1024, 8192, 512: each phase a few tens of
cycles, and each time-out its own number so that one taken for another shows).

The inputs are stubs the test drives (Env): each search's s_done rises a set number of cycles
after its s_run and falls with it, the monitor check and SS-LMS answer likewise, ctle_valid
and the word (with or without transitions at the even and the odd bits) as the case says.
Every case records, after each rising edge, the phase and every output, and checks the whole
record against the header (check_trace): each phase left exactly on the edge where its
header's condition (or its time-out) holds, the rotation's order, each registered output
decoded from the state one cycle before, the flags, and the make-before-break order."""
import random

import cocotb
from cocotb.triggers import FallingEdge

import unit_harness as harness
from unit_common import start, u

P = harness.cfg()["params"]
SETTLE, TMO_TRIM, TMO_CTLE, TMO_LMS, TMO_AZ = (P["SETTLE"], P["TMO_TRIM"], P["TMO_CTLE"],
                                              P["TMO_LMS"], P["TMO_AZ"])
START, TRIM, CTLE, LMS, RPOS, RSAZ, RSREL, RTAKE, RBACK, MCHK, FAIL = \
    0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 15
ROT = (RPOS, RSAZ, RSREL, RTAKE, RBACK)
TMO = {TRIM: TMO_TRIM, CTLE: TMO_CTLE, LMS: TMO_LMS, RSAZ: TMO_AZ, RTAKE: TMO_AZ}
OUTS = ["init", "s_run", "lms_run", "mchk_run", "spare_pos", "cal", "dlev_zero", "pd_tap2",
        "pd_err"]
FLAGS = ["train_done", "train_fail", "fail_phase", "fail_code", "mon_bad"]
EVEN = [i for i in range(64) if i % 2 == 0]
ODD = [i for i in range(64) if i % 2 == 1]


# ---- the stub environment ----
class Env:
    """The five searches, the monitor check and SS-LMS as stubs. cfg keys:
    trim_delay  cycles of s_run before s_done, per search, in the trim phase
    rot_delay   the same in the rotation
    never       {("trim", i)} or {("rot", i, p)}: search i never done (in trim; in rotation
                with spare_pos p)
    ctle_at     the record of the CTLE code's first write: ctle_valid high from it on, ctle_wr
                a one-cycle pulse there (None: never written)
    ctle_rewrites  records of further writes (ctle_wr pulses)
    word        "good", "even_only", "odd_only", "none"
    mchk_delay, mchk_bad   cycles of mchk_run before mchk_done; the monitors that fail
    lms_delay   cycles of lms_run before lms_done (None: never)
    lms_fail    None, "pin", "cor", "both", after lms_fail_delay cycles of lms_run
    stale       mchk_done and lms_done high on every cycle (a stale done)
    hook(env, t, rec)  may set env.mode, env.restart for the next edge"""

    def __init__(self, seed=1, **cfg):
        self.cfg = dict(trim_delay=[4, 6, 5, 7, 9], rot_delay=3, never=set(), ctle_at=0,
                        ctle_rewrites=(),
                        word="good", mchk_delay=4, mchk_bad=0, lms_delay=6, lms_fail=None,
                        lms_fail_delay=5, hook=None, stale=False)
        self.cfg.update(cfg)
        self.rng = random.Random(seed)
        self.cnt = dict(s=[0] * 5, m=0, l=0)
        self.mode = 0
        self.restart = 0

    def word(self):
        kind = self.cfg["word"]
        w = self.rng.getrandbits(64)

        def both(w, places):
            # both values among the places, and among the six the sequencer looks at
            for group in (places, places[:2] + places[16:18] + places[30:]):
                vals = {(w >> i) & 1 for i in group}
                if len(vals) < 2:
                    w ^= 1 << group[0]
            return w

        def const(w, places, v):
            for i in places:
                w = (w | (1 << i)) if v else (w & ~(1 << i))
            return w
        if kind == "good":
            return both(both(w, EVEN), ODD)
        if kind == "even_only":
            return const(both(w, EVEN), ODD, self.rng.getrandbits(1))
        if kind == "odd_only":
            return const(both(w, ODD), EVEN, self.rng.getrandbits(1))
        return const(const(w, EVEN, 0), ODD, 0) if self.rng.getrandbits(1) else (1 << 64) - 1

    def inputs(self, t, rec):
        c = self.cfg
        s_done = 0
        for i in range(5):
            self.cnt["s"][i] = self.cnt["s"][i] + 1 if (rec["s_run"] >> i) & 1 else 0
            rot = rec["spare_pos"] != 0
            delay = c["rot_delay"] if rot else c["trim_delay"][i]
            key = ("rot", i, rec["spare_pos"]) if rot else ("trim", i)
            if self.cnt["s"][i] >= delay and key not in c["never"]:
                s_done |= 1 << i
        self.cnt["m"] = self.cnt["m"] + 1 if rec["mchk_run"] else 0
        self.cnt["l"] = self.cnt["l"] + 1 if rec["lms_run"] else 0
        mchk_done = int(self.cnt["m"] >= c["mchk_delay"])
        lms_done = int(c["lms_delay"] is not None and self.cnt["l"] >= c["lms_delay"]
                       and not c["lms_fail"])
        if c["stale"]:
            mchk_done, lms_done = 1, 1
        failing = c["lms_fail"] and self.cnt["l"] >= c["lms_fail_delay"]
        self.restart = 0
        if c["hook"]:
            c["hook"](self, t, rec)
        return dict(restart=self.restart, mode_lp=self.mode,
                    ctle_valid=int(c["ctle_at"] is not None and t >= c["ctle_at"]),
                    ctle_wr=int(t == c["ctle_at"] or t in c["ctle_rewrites"]),
                    word=self.word(), s_done=s_done, lms_done=lms_done,
                    lms_fail_pin=int(bool(failing) and c["lms_fail"] in ("pin", "both")),
                    lms_fail_cor=int(bool(failing) and c["lms_fail"] in ("cor", "both")),
                    mchk_done=mchk_done, mchk_bad=c["mchk_bad"] if mchk_done else 0)


def read(dut):
    r = {k: u(getattr(dut, k)) for k in OUTS + FLAGS}
    r["phase"] = u(dut.phase)
    return r


async def run(dut, env, cycles, until=None):
    """Reset, then `cycles` edges with the stubs; record 0 is read at reset's release (before
    the first edge), record t after edge t. Each record holds the inputs set after it."""
    await start(dut, dict(restart=0, mode_lp=0, ctle_valid=0, ctle_wr=0, word=0, s_done=0, lms_done=0,
                          lms_fail_pin=0, lms_fail_cor=0, mchk_done=0, mchk_bad=0))
    recs = []
    for t in range(cycles + 1):
        rec = read(dut)
        inp = env.inputs(t, rec)
        for k, v in inp.items():
            getattr(dut, k).value = v
        rec["in"] = inp
        recs.append(rec)
        if until and until(recs):
            break
        await FallingEdge(dut.clk)
    return recs


# ---- the header's account, cycle by cycle ----
def decode(ph, p, lp, tin):
    rot = ph in ROT
    s_run = 31 if ph == TRIM else 16 if ph == RSAZ else (1 << (p - 1)) if ph == RTAKE else 0
    return dict(init=int(ph == START), s_run=s_run, cal=s_run, lms_run=int(ph == LMS),
                mchk_run=int(ph == MCHK and tin >= SETTLE), spare_pos=p if rot else 0,
                dlev_zero=int(ph in (TRIM, MCHK) or (ph in (RSAZ, RTAKE) and p >= 3)),
                pd_tap2=int(rot and lp), pd_err=int(rot and lp))


def sig(w, places):
    return len({(w >> i) & 1 for i in places}) == 2


def check_trace(recs):
    """Every record against the header: the phase after each edge, the outputs (the decode of
    the state before the edge: registered), the flags. Returns the rotation steps as
    [(record of the step's first cycle, p, lp)]."""
    g = dict(ph=START, tin=0, p=1, lp=0, failing=0, restarting=0, train_done=0, train_fail=0,
             fail_phase=0, fail_code=0, mon_bad=0, since_wr=0)
    steps = []
    r0 = recs[0]
    assert r0["phase"] == START and all(r0[k] == 0 for k in OUTS + FLAGS), f"after reset: {r0}"
    for t in range(1, len(recs)):
        prev, cur, i = recs[t - 1], recs[t], recs[t - 1]["in"]
        ph, tin = g["ph"], g["tin"]
        want_out = decode(ph, g["p"], g["lp"], tin)
        got_out = {k: cur[k] for k in OUTS}
        if g["restarting"] and ph == RBACK and got_out["pd_tap2"] == got_out["pd_err"] == 0:
            # a restart's hand-back: the header does not say whether the step's mode holds
            want_out.update(pd_tap2=0, pd_err=0)
        assert got_out == want_out, \
            f"record {t}: outputs {got_out}, expected {want_out} (one cycle after phase {ph}, p {g['p']})"
        nxt = ph
        # CTLE: SETTLE cycles since the last write (the edge that takes its pulse counts 0);
        # the module may take one cycle more (SETTLE + 1), not less
        since = 0 if i["ctle_wr"] else g["since_wr"] + 1
        if i["restart"]:
            # to START at once, but a position handed over (R_TAKE, R_BACK) is handed back
            # through R_BACK first (the same p: spare_pos held while cal drops)
            if ph in (RTAKE, RBACK):
                nxt = RBACK
                g.update(restarting=1)
            else:
                nxt = START
                g.update(p=1, lp=0, restarting=0)
            g.update(failing=0, train_done=0, train_fail=0, fail_phase=0, fail_code=0,
                     mon_bad=0)
        elif ph in TMO and tin >= TMO[ph]:
            g.update(train_fail=1, fail_phase=ph,
                     fail_code={TRIM: 1, CTLE: 2, LMS: 4}.get(ph, 7))
            if ph in ROT:
                nxt, g["failing"] = RBACK, 1
            else:
                nxt = FAIL
        elif ph == START:
            nxt = TRIM
        elif ph == TRIM:
            if i["s_done"] == 31 and tin >= SETTLE:
                nxt = CTLE
        elif ph == CTLE:
            # written, SETTLE cycles since the phase began and since the last write, a signal
            ready = (i["ctle_valid"] and tin >= SETTLE and sig(i["word"], EVEN)
                     and sig(i["word"], ODD))
            may, must = ready and since >= SETTLE, ready and since >= SETTLE + 1
            if must or (may and cur["phase"] == MCHK):
                nxt = MCHK
        elif ph == MCHK:
            if i["mchk_done"] and prev["mchk_run"]:
                if i["mchk_bad"]:
                    nxt = FAIL
                    g.update(train_fail=1, fail_phase=MCHK, fail_code=3, mon_bad=i["mchk_bad"])
                else:
                    nxt = LMS
        elif ph == LMS:
            if i["lms_fail_pin"] or i["lms_fail_cor"]:
                nxt = FAIL
                g.update(train_fail=1, fail_phase=LMS, fail_code=5 if i["lms_fail_pin"] else 6)
            elif i["lms_done"] and prev["lms_run"]:
                nxt = RPOS
                g.update(p=1, lp=i["mode_lp"])
        elif ph == RPOS:
            if tin >= SETTLE:
                nxt = RSAZ
        elif ph == RSAZ:
            if (i["s_done"] >> 4) & 1 and tin >= SETTLE:
                nxt = RSREL
        elif ph == RSREL:
            if tin >= SETTLE:
                nxt = RTAKE
        elif ph == RTAKE:
            if (i["s_done"] >> (g["p"] - 1)) & 1 and tin >= SETTLE:
                nxt = RBACK
        elif ph == RBACK:
            if tin >= SETTLE:
                if g["restarting"]:
                    nxt = START
                    g.update(p=1, lp=0, restarting=0)
                elif g["failing"]:
                    nxt = FAIL
                else:
                    nxt = RPOS
                    m = i["mode_lp"]
                    if (m and g["p"] >= 2) or g["p"] == 4:
                        g.update(train_done=1, p=1)
                    else:
                        g["p"] += 1
                    g["lp"] = m
        assert cur["phase"] == nxt, \
            f"record {t}: phase {cur['phase']}, expected {nxt} (from {ph} after {tin} cycles)"
        got_f = {k: cur[k] for k in FLAGS}
        want_f = {k: g[k] for k in FLAGS}
        assert got_f == want_f, f"record {t}: flags {got_f}, expected {want_f}"
        if nxt == RPOS and ph != RPOS:
            steps.append((t, g["p"], g["lp"]))
        g["tin"] = 0 if (nxt != ph or i["restart"]) else tin + 1
        g["ph"] = nxt
        g["since_wr"] = since
    return steps


def check_mbb(recs):
    """The make-before-break order on (spare_pos, cal): while the spare carries a position p,
    cal[3:0] is 0 or cal[p-1] alone and cal[4] only with cal[3:0] = 0; with spare_pos 0, cal is
    0 or all five (the trim); spare_pos moves only with cal 0 before and after, but on the
    cycle a restart from a phase that hands no position over (R_POS, R_SAZ, R_SREL: the spare
    carries nothing there) reaches the lines: the header sends those to START at once."""
    for t in range(len(recs)):
        sp, cal = recs[t]["spare_pos"], recs[t]["cal"]
        if sp:
            assert 1 <= sp <= 4, f"record {t}: spare_pos {sp}"
            assert cal & 15 in (0, 1 << (sp - 1)), f"record {t}: cal {cal:05b} with spare_pos {sp}"
            assert not (cal & 16 and cal & 15), f"record {t}: cal {cal:05b}: spare shorted while carrying"
        else:
            assert cal in (0, 31), f"record {t}: cal {cal:05b} with spare_pos 0"
        restarted = (t >= 2 and recs[t - 2]["in"]["restart"]
                     and recs[t - 2]["phase"] not in (RTAKE, RBACK))
        if t and recs[t - 1]["spare_pos"] != sp and not restarted:
            assert recs[t - 1]["cal"] == 0 and cal == 0, \
                f"record {t}: spare_pos {recs[t - 1]['spare_pos']} -> {sp} with cal {recs[t - 1]['cal']:05b} -> {cal:05b}"


def phases(recs):
    """The phases in order, each run of one phase once."""
    out = []
    for r in recs:
        if not out or out[-1] != r["phase"]:
            out.append(r["phase"])
    return out


def runs(recs, ph):
    """Lengths of the runs of phase ph, in records."""
    out, n = [], 0
    for r in recs + [dict(phase=-1)]:
        if r["phase"] == ph:
            n += 1
        elif n:
            out.append(n)
            n = 0
    return out


async def traced(dut, env, cycles, until=None):
    recs = await run(dut, env, cycles, until)
    steps = check_trace(recs)
    check_mbb(recs)
    return recs, steps


TRAIN = [START, TRIM, CTLE, MCHK, LMS]
STEP = [RPOS, RSAZ, RSREL, RTAKE, RBACK]


def first(recs, pred):
    for t, r in enumerate(recs):
        if pred(r):
            return t
    return None


# ======================================== cases ==============================================
@cocotb.test()
async def full_mode_order(dut):
    """0 -> 1 -> 2 -> 9 -> 3, then 4..8 for p = 1, 2, 3, 4 and again; train_done when the
    first round is back (the first cycle of the second round's first step), not before; each
    fixed step SETTLE + 1 cycles."""
    recs, steps = await traced(dut, Env(seed=1), 600)
    ph = phases(recs)
    assert ph[:5 + 5 * 8] == TRAIN + STEP * 8, ph[:45]
    assert [p for _, p, _ in steps[:9]] == [1, 2, 3, 4, 1, 2, 3, 4, 1], steps[:9]
    t_done = first(recs, lambda r: r["train_done"])
    assert t_done == steps[4][0], f"train_done at record {t_done}, second round at {steps[4][0]}"
    assert all(r["pd_tap2"] == 0 and r["pd_err"] == 0 for r in recs)
    for f in (RPOS, RSREL, RBACK):
        assert set(runs(recs, f)[:-1]) == {SETTLE + 1}, (f, runs(recs, f))
    # each cal[p-1] used, each with its own spare_pos
    for p in (1, 2, 3, 4):
        assert any(r["cal"] == 1 << (p - 1) and r["spare_pos"] == p for r in recs)
    assert not any(r["train_fail"] for r in recs)


@cocotb.test()
async def low_power_order(dut):
    """Low power from the start: the rotation over p = 1, 2 only, pd_tap2 = pd_err = 1 on
    every cycle of it (one cycle after the state), train_done after p = 2 is back."""
    env = Env(seed=2)
    env.mode = 1
    recs, steps = await traced(dut, env, 500)
    assert [p for _, p, _ in steps[:7]] == [1, 2, 1, 2, 1, 2, 1], steps[:7]
    assert all(lp == 1 for _, _, lp in steps)
    assert not any(r["cal"] & 0b01100 for r in recs if r["spare_pos"])
    assert first(recs, lambda r: r["train_done"]) == steps[2][0]
    t0 = steps[0][0]
    assert all(r["pd_tap2"] == 0 for r in recs[:t0 + 1])
    assert all(r["pd_tap2"] == 1 and r["pd_err"] == 1 for r in recs[t0 + 1:])


@cocotb.test()
async def mode_taken_at_each_step_start(dut):
    """Full mode; low power written during p = 2's auto-zero of the freed slicer: that step
    ends in full mode (pd 0), the next step is p = 1 in low power and train_done rises with it
    (the round over D_e, D_o is complete); full mode written during that step's spare
    auto-zero: it ends in low power, the next steps are p = 2, 3, 4 in full mode."""
    state = dict(n=0)

    def hook(env, t, rec):
        if rec["phase"] == RTAKE and rec["spare_pos"] == 2 and state["n"] == 0:
            env.mode, state["n"] = 1, 1
        if rec["phase"] == RSAZ and rec["pd_tap2"] and state["n"] == 1:
            env.mode, state["n"] = 0, 2
    recs, steps = await traced(dut, Env(seed=3, hook=hook), 600)
    assert [(p, lp) for _, p, lp in steps[:6]] == [(1, 0), (2, 0), (1, 1), (2, 0), (3, 0), (4, 0)], steps[:6]
    assert first(recs, lambda r: r["train_done"]) == steps[2][0]
    # pd high exactly on the low-power step's cycles, one cycle late
    a, b = steps[2][0], steps[3][0]
    pd = [t for t, r in enumerate(recs) if r["pd_tap2"]]
    assert pd == list(range(a + 1, b + 1)), (pd[:3], pd[-3:], a, b)


async def restart_case(dut, target, p=None, nth=2):
    """Reset, train with the stubs, and pulse restart on the nth cycle of phase `target` (of
    the step at position p for a rotation phase; "fail": FAIL after an SS-LMS pin; "round2":
    R_TAKE after train_done). Returns the records and the record whose inputs carry it."""
    st = dict(seen=0, done=False, t=None)

    def hook(env, t, rec):
        if st["done"]:
            return
        if target == "round2":
            hit = rec["train_done"] and rec["phase"] == RTAKE
        elif target == "fail":
            hit = rec["phase"] == FAIL
        else:
            hit = rec["phase"] == target and (p is None or rec["spare_pos"] == p)
        if hit:
            st["seen"] += 1
            if st["seen"] == nth:
                env.restart, st["done"], st["t"] = 1, True, t
    env = Env(seed=4, hook=hook, **(dict(lms_fail="pin") if target == "fail" else {}))
    if target == START:
        # START lasts one cycle: restart held over the first three, START stays
        def hook0(env, t, rec):
            if t in (0, 1, 2):
                env.restart = 1
                st["t"] = t
        env.cfg["hook"] = hook0
    recs, steps = await traced(dut, env, 400)
    assert st["t"] is not None, f"{target}: never reached"
    dut.rst_n.value = 0
    await FallingEdge(dut.clk)
    return recs, st["t"]


def check_restart(recs, t, target, p):
    """After a restart: every flag cleared at once; from R_TAKE or R_BACK the position handed
    back first (R_BACK for SETTLE + 1 cycles, spare_pos still p and cal 0 on its lines), then
    START; from anywhere else START at once; then TRIM with init."""
    r = recs[t + 1]
    assert all(r[k] == 0 for k in FLAGS), (target, r)
    n = 0
    if target in (RTAKE, RBACK, "round2"):
        assert [x["phase"] for x in recs[t + 1:t + 3 + SETTLE]] == [RBACK] * (SETTLE + 1) + [START], \
            (target, [x["phase"] for x in recs[t + 1:t + 3 + SETTLE]])
        sc = [(x["spare_pos"], x["cal"]) for x in recs[t + 2:t + 3 + SETTLE]]
        assert sc == [(p, 0)] * (SETTLE + 1), f"{target} at p {p}: hand-back lines {sc}"
        n = SETTLE + 1
    assert recs[t + 1 + n]["phase"] == START, (target, recs[t + 1 + n])
    assert recs[t + 2 + n]["phase"] == TRIM and recs[t + 2 + n]["init"] == 1, (target, recs[t + 2 + n])


@cocotb.test()
async def restart_from_each_phase(dut):
    """restart for one cycle in each phase (its second cycle, or its first for START; the
    rotation's at p = 1), from FAIL, and from R_TAKE in the second round (train_done cleared):
    every flag cleared at once, START at once or after the hand-back, then the trim."""
    for target in [START, TRIM, CTLE, MCHK, LMS, RPOS, RSAZ, RSREL, RTAKE, RBACK, "fail",
                   "round2"]:
        p = 1 if target in ROT or target == "round2" else None
        recs, t = await restart_case(dut, target, p, nth=1 if target in (START, "round2") else 2)
        check_restart(recs, t, target, p)


@cocotb.test()
async def restart_in_handover_keeps_the_position(dut):
    """The header: a restart while a position is handed over (R_TAKE, R_BACK) hands it back
    through R_BACK first, so the make-before-break order holds on a restart too. At p = 3 in
    R_TAKE, p = 2 on R_BACK's first cycle and p = 4 in R_TAKE: spare_pos stays p while cal
    drops and through R_BACK."""
    for target, p, nth in ((RTAKE, 3, 2), (RBACK, 2, 1), (RTAKE, 4, 3)):
        recs, t = await restart_case(dut, target, p, nth=nth)
        check_restart(recs, t, target, p)


async def fail_case(dut, phase, code, cycles=400, **kw):
    recs, steps = await traced(dut, Env(seed=5, **kw), cycles)
    last = recs[-1]
    assert last["phase"] == FAIL and last["train_fail"] == 1 and last["train_done"] == 0, last
    assert last["fail_code"] == code and last["fail_phase"] == phase,         (last["fail_code"], last["fail_phase"], code, phase)
    # parked: every line to the lane low, nothing running
    assert all(last[k] == 0 for k in OUTS), last
    dut.rst_n.value = 0
    await FallingEdge(dut.clk)
    return recs


@cocotb.test()
async def fail_1_trim_timeout(dut):
    recs = await fail_case(dut, TRIM, 1, never={("trim", 3)})
    assert runs(recs, TRIM) == [TMO_TRIM + 1], runs(recs, TRIM)


@cocotb.test()
async def fail_2_ctle_timeout(dut):
    for kw in (dict(ctle_at=None), dict(word="even_only"), dict(word="odd_only"),
               dict(word="none")):
        recs = await fail_case(dut, CTLE, 2, **kw)
        assert runs(recs, CTLE) == [TMO_CTLE + 1], (kw, runs(recs, CTLE))


def _late_ctle(k):
    st = dict(n=0)

    def hook(env, t, rec):
        if rec["phase"] == CTLE:
            st["n"] += 1
            if st["n"] == k:
                env.cfg["ctle_at"] = t
    return hook


@cocotb.test()
async def ctle_settles_after_the_write(dut):
    """The header: wait until the CTLE code has been written and SETTLE word cycles have passed
    since the phase began and since the last write. The first write 20 cycles into the phase:
    the phase lasts SETTLE cycles after it (the write's pulse, then SETTLE cycles, then the
    edge that leaves: SETTLE to SETTLE + 2 records after the record that carries the write's
    pulse, as the module counts). Then, from a code valid from the start, a rewrite on the
    phase's SETTLE-th cycle holds the phase SETTLE cycles more. No failure either way."""
    recs = await run(dut, Env(seed=7, ctle_at=None, hook=_late_ctle(20)), 200)
    t_w = first(recs, lambda r: r["in"]["ctle_valid"])         # set after this record
    t_out = first(recs, lambda r: r["phase"] == MCHK)
    assert t_out is not None and SETTLE <= t_out - t_w <= SETTLE + 2, \
        f"left CTLE {t_out - t_w} cycle(s) after the first write, SETTLE is {SETTLE}"
    check_trace(recs)
    check_mbb(recs)
    dut.rst_n.value = 0
    await FallingEdge(dut.clk)
    st = dict(n=0)

    def rewrite(env, t, rec):
        if rec["phase"] == CTLE:
            st["n"] += 1
            if st["n"] == SETTLE:
                env.cfg["ctle_rewrites"] = (t,)
    recs = await run(dut, Env(seed=9, hook=rewrite), 200)
    t_w = recs.index([r for r in recs if r["in"]["ctle_wr"] and r["phase"] == CTLE][0])
    t_out = first(recs, lambda r: r["phase"] == MCHK)
    assert SETTLE <= t_out - t_w <= SETTLE + 2, f"left CTLE {t_out - t_w} cycle(s) after a rewrite"
    check_trace(recs)


@cocotb.test()
async def fail_3_monitor_check(dut):
    for bad in (0b00100, 0b10001):
        recs = await fail_case(dut, MCHK, 3, mchk_bad=bad)
        assert recs[-1]["mon_bad"] == bad
        assert phases(recs) == [START, TRIM, CTLE, MCHK, FAIL]


@cocotb.test()
async def fail_4_lms_timeout(dut):
    recs = await fail_case(dut, LMS, 4, lms_delay=None)
    assert runs(recs, LMS) == [TMO_LMS + 1], runs(recs, LMS)


@cocotb.test()
async def fail_5_6_lms_pin_cor(dut):
    for how, code in (("pin", 5), ("cor", 6), ("both", 5)):
        recs = await fail_case(dut, LMS, code, lms_fail=how)
        assert phases(recs) == TRAIN + [FAIL]


@cocotb.test()
async def fail_7_az_timeout_spare(dut):
    """The spare's auto-zero at p = 2 never ends: after TMO_AZ + 1 cycles the position is
    handed back: cal 0 first with spare_pos still 2 for SETTLE + 1 cycles, then FAIL with
    spare_pos 0."""
    recs = await fail_case(dut, RSAZ, 7, never={("rot", 4, 2)})
    assert runs(recs, RSAZ)[1] == TMO_AZ + 1, runs(recs, RSAZ)
    t = first(recs, lambda r: r["phase"] == FAIL)
    assert [r["phase"] for r in recs[t - SETTLE - 2:t]] == [RSAZ] + [RBACK] * (SETTLE + 1)
    # the lines: cal[4] drops one cycle after RSAZ, spare_pos stays 2 until one after RBACK
    sc = [(r["spare_pos"], r["cal"]) for r in recs[t - SETTLE - 2:t + 2]]
    assert sc == [(2, 16), (2, 16)] + [(2, 0)] * (SETTLE + 1) + [(0, 0)], sc


@cocotb.test()
async def fail_7_az_timeout_take(dut):
    """The freed slicer's auto-zero at p = 3 (cal[2]) never ends: cal[2] drops with the spare
    still carrying position 3, then FAIL with spare_pos 0."""
    recs = await fail_case(dut, RTAKE, 7, never={("rot", 2, 3)})
    assert runs(recs, RTAKE)[2] == TMO_AZ + 1, runs(recs, RTAKE)
    t = first(recs, lambda r: r["phase"] == FAIL)
    sc = [(r["spare_pos"], r["cal"]) for r in recs[t - SETTLE - 2:t + 2]]
    assert sc == [(3, 4), (3, 4)] + [(3, 0)] * (SETTLE + 1) + [(0, 0)], sc
    assert all(r["dlev_zero"] for r in recs[t - 2 * SETTLE:t - SETTLE - 1])


@cocotb.test()
async def stale_done_waits_for_the_run(dut):
    """mchk_done and lms_done high on every cycle: the monitor check still waits its SETTLE
    cycles and its window's run (SETTLE + 2 cycles in MCHK: mchk_run is registered), SS-LMS its
    run (2 cycles), and a monitor that failed is still reported."""
    recs, steps = await traced(dut, Env(seed=8, stale=True), 300)
    assert phases(recs)[:6] == TRAIN + [RPOS]
    assert runs(recs, MCHK) == [SETTLE + 2] and runs(recs, LMS) == [2], (runs(recs, MCHK), runs(recs, LMS))


@cocotb.test()
async def fail_holds_until_restart(dut):
    """FAIL stays whatever the inputs do (every stub done, words with transitions)."""
    recs = await fail_case(dut, LMS, 6, cycles=400, lms_fail="cor")
    t = first(recs, lambda r: r["phase"] == FAIL)
    assert len(recs) - t > 200 and all(r["phase"] == FAIL for r in recs[t:])
