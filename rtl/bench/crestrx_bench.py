"""cocotb cases of the logic bench: crestrx_ctrl on Icarus around model.plant.Lane.

The driver (logic_bench.py) writes a JSON configuration and names it in CRESTRX_CFG; each case
appends one JSON line {case, ok, info} to cfg["out"]. A case that crashes writes nothing and the
driver counts it as failed.

Every case's plant carries cfg["plant_overrides"] (offsets well away from 0, both signs) beside
its own. The cases that must fail are judged alike (rig.judge_fail): train_fail with their fail
code recorded for their phase, train_done never, the lane parked in phase 15 (spare_pos 0, cal 0,
the codes unchanged for PARK_US); a time-out's firing is timed from its phase's start
(rig.timeout_check against the build's own parameter).
"""
import json
import os

import cocotb
from cocotb.triggers import Timer

from rig import (Rig, Force, A_CTRL, A_STATUS, A_CTLE, A_OVR_EN, A_OVR, A_CODE,
                 A_PRBS_ERR, CTRL_LP, CTRL_PRBS31, CTRL_LOOP, CTRL_INJECT, CTRL_CLEAR,
                 CTRL_RESTART, CTRL_CLR_REFUSED, TRAINED, PHASE, PHASE_NUM, POSITIONS,
                 signed16, judge_fail, timeout_check, handback, moved_positions,
                 refused_writes, accepted_writes, words_since_entry)

CFG = json.load(open(os.environ["CRESTRX_CFG"]))
PARK_US = 2.0          # a failed lane is watched this long in phase 15
TRIMS = ["trim_de", "trim_do", "trim_ee", "trim_eo", "trim_s"]


def lane(pattern="prbs7", params=None, **overrides):
    from model.plant import Lane
    ov = dict(CFG.get("plant_overrides", {}))
    ov.update(overrides)
    return Lane(params or CFG["params"], pattern=pattern, seed=CFG.get("seed", 1), **ov)


def record(case, ok, **info):
    with open(CFG["out"], "a") as f:
        f.write(json.dumps(dict(case=case, ok=bool(ok), info=info), default=str) + "\n")


def near(codes, expect):
    """Codes against the plant's expected ones: {name: (value, tolerance)}. Returns misses."""
    miss = {}
    for k, (v, tol) in expect.items():
        if abs(codes[k] - v) > tol:
            miss[k] = (codes[k], v, tol)
    return miss


def hdl(dut, name):
    return int(getattr(dut, name).value)


def max_us():
    return CFG.get("max_us", 200.0)


def words_in_phase(rig, t_us, phase):
    """Word cycles from the last entry into `phase` to t_us, to 0.01 (None without either)."""
    dt = words_since_entry(rig.phase_log, t_us, phase)[0]
    return None if dt is None else round(dt, 2)


def entry_codes(rig, phase, before_us):
    """Codes at the last entry into `phase` before before_us (rig.phase_log), or None."""
    ph = PHASE_NUM[phase]
    rows = [c for t, p, c in rig.phase_log if p == ph and t <= before_us]
    return rows[-1] if rows else None


def first_entry_after(rig, phase, after_us):
    """(t, codes) of the first entry into `phase` at or after after_us (a time-out's state
    change and train_fail's rise are seen on the same clk312 sample), or (None, None)."""
    ph = PHASE_NUM[phase]
    rows = [(t, c) for t, p, c in rig.phase_log if p == ph and t >= after_us]
    return rows[0] if rows else (None, None)


def phase_times(rig, since=0.0):
    """First entry (us) into each phase after `since`: the training's milestones."""
    out = {}
    for t, p, _ in rig.phase_log:
        if t >= since and PHASE.get(p, str(p)) not in out:
            out[PHASE.get(p, str(p))] = t
    return out


async def readback(rig):
    """The codes in use through the register port (0x10..0x18), signed where they are, each
    beside its pin at the instant it was read. Returns (read, pins)."""
    out, pins = {}, {}
    for k in TRAINED:
        v = await rig.rd(A_CODE[k])
        out[k] = v if k in ("ctle", "dlev") else signed16(v)
        pins[k] = rig.codes()[k]
    return out, pins


async def parked(rig):
    """Watch a failed lane for PARK_US: the codes it drives stay as they are, and the
    rotation's pins are home (spare_pos 0, cal 0). A rotation step's time-out first hands the
    position back (SETTLE cycles in rot_back): the watch starts in phase 15.
    Returns (ok, codes, status)."""
    in_fail = await rig.wait_phase("fail", rig.now_us() + 1.0)
    await rig.words(4)                 # an abandoned search restores its code on its way out
    c0 = rig.codes()
    await rig.run_us(PARK_US)
    c1 = rig.codes()
    st = await rig.status()
    ok = in_fail and c0 == c1 and c1["spare_pos"] == 0 and c1["cal"] == 0
    return ok, {k: c1[k] for k in TRAINED}, st


async def codes_between_steps(rig):
    """The codes in use, read between two rotation steps (rot_pos: no auto-zero running; a
    code being auto-zeroed sweeps, its slicer shorted, and is not in use), dlev from its loop
    (rig.loop_codes). None when the rotation never gets there."""
    if not await rig.wait_phase("rot_pos", rig.now_us() + 20.0):
        return None
    return rig.loop_codes()


async def restart_from_rotation(rig):
    """Write a restart (CTRL[8]) while the rotation is between steps (rot_pos: the spare placed,
    nothing handed over), so that the pins' order at the restart is not a matter of timing
    (a restart during a hand-over: the case restart_in_rotation). Returns the write's time."""
    await rig.wait_phase("rot_pos", rig.now_us() + 20.0)
    t = rig.now_us()
    await rig.wr(A_CTRL, CTRL_RESTART)
    return t


async def restart_and_retrain(rig):
    """Write a restart (CTRL[8]) now and wait for the training after it. Returns (t, r, st,
    codes, miss, phases): the write's time, wait_trained's result, the status, the codes and
    their misses against the expected ones, and the first two phases after the write."""
    t = rig.now_us()
    await rig.wr(A_CTRL, CTRL_RESTART)
    await Timer(100, unit="ns")
    r = await rig.wait_trained(t + max_us())
    st = await rig.status()
    c = rig.codes()
    after = [PHASE.get(p) for tt, p, _ in rig.phase_log if tt > t][:2]
    return t, r, st, c, near(c, CFG["expect"]), after


async def fail_run(dut, lane_obj, forces=(), ctle=True):
    """Train (or only start, with no CTLE code written) with the given mon forcing and wait
    for train_fail or the time limit. Returns (rig, result)."""
    rig = Rig(dut, lane_obj)
    rig.forces = [Force.from_cfg(f) for f in forces]
    if ctle:
        r = await rig.train(CFG["ctle"], max_us=max_us())
    else:
        await rig.start()
        r = await rig.wait_trained(max_us())
        r["status"] = await rig.status()
    r["t_fail_us"] = rig.rises["train_fail"][0] if rig.rises["train_fail"] else None
    return rig, r


# ---------------------------------------------------------------------------------------
@cocotb.test()
async def train_full(dut):
    """Training converges: train_done, no train_fail, fail code none, codes near the plant's
    expected ones, reset to train_done within the specification's 100 us; then 10 us of
    rotation over all four positions without a breach of the make-before-break order, after
    which the codes in use (read between two steps) are still near expected (each background
    auto-zero brackets again)."""
    rig = Rig(dut, lane())
    r = await rig.train(CFG["ctle"], max_us=max_us())
    miss = near(r["codes"], CFG["expect"])
    await rig.run_us(CFG.get("rot_run_us", 10.0))       # the rotation goes on
    c = await codes_between_steps(rig) or {k: None for k in TRAINED}
    miss_rot = near(c, CFG["expect"]) if c["ctle"] is not None else {"rotation": "stopped"}
    st = r["status"]
    ok = (r["train_done"] and not r["train_fail"] and not miss and r["t_us"] <= 100.0
          and st["fail"] == "none" and not st["mon_bad"] and not st["write_refused"]
          and not miss_rot and not rig.violations and rig.spare_seen == {1, 2, 3, 4})
    record("train_full", ok, t_us=round(r["t_us"], 3), codes=r["codes"], miss=miss,
           codes_after_rotation={k: c[k] for k in TRAINED}, miss_after_rotation=miss_rot,
           phases_us=phase_times(rig), mon_check_disagreements=rig.mchk_cnt,
           rotation_violations=rig.violations[:5], spare_seen=sorted(rig.spare_seen),
           status=st, cycles=rig.cycles, trace_points=len(rig.trace),
           trace_tail=rig.trace[-6:])


async def trim_timeout_case(dut, name, lane_obj, pos, forces=()):
    """The foreground trim cannot finish at position `pos`: train_fail with fail code 1 at
    TMO_TRIM word cycles after the trim began; the unfinished search, which had moved, back
    at its start code 0 (an abandoned search restores its code); the other four searches
    finished with codes near expected and keep them."""
    rig, r = await fail_run(dut, lane_obj, forces)
    tc = timeout_check(rig.phase_log, r["t_fail_us"], "trim", hdl(dut, "TMO_TRIM"))
    at_fail = entry_codes(rig, "fail", 1e9) or {}
    ok_p, codes, st = await parked(rig)
    jok, why = judge_fail(st, rig.rises["train_done"], "trim_timeout", "trim")
    k = TRIMS[pos]
    others = {t: CFG["expect"][t] for t in TRIMS if t != k}
    miss = near(codes, others)
    kept = all(codes[t] == at_fail.get(t) for t in others)
    moved = at_fail.get(k) not in (None, 0)
    ok = jok and tc["ok"] and ok_p and codes[k] == 0 and moved and not miss and kept
    record(name, ok, why=why, t_fail_us=r["t_fail_us"], timeout=tc,
           tmo_words=hdl(dut, "TMO_TRIM"), position=POSITIONS[pos],
           code_at_timeout=at_fail.get(k), at_rail=at_fail.get(k) in (63, -64),
           code_after=codes[k], others_miss=miss, others_kept=kept, parked=ok_p,
           codes=codes, status=st, forced_words=[f.n for f in rig.forces])


@cocotb.test()
async def cal_fail(dut):
    """A calibration that can't succeed (cfg fail_overrides: D_o's offset beyond the trim's
    reach): the trim's time-out (fail code 1)."""
    await trim_timeout_case(dut, "cal_fail", lane(**CFG["fail_overrides"]), 1)


@cocotb.test()
async def cal_fail_dead(dut):
    """A dead trim DAC (cfg dead_overrides: E_e's step next to nothing, and an offset there):
    the trim's time-out (fail code 1)."""
    await trim_timeout_case(dut, "cal_fail_dead", lane(**CFG["dead_overrides"]), 2)


@cocotb.test()
async def trim_mon_alt(dut):
    """D_o's monitor alternates from word to word through the foreground trim: a window
    counts 8 ones in 16, never saturated, so the search decides nothing and never ends:
    the trim's time-out (fail code 1), no false done."""
    await trim_timeout_case(dut, "trim_mon_alt", lane(), 1,
                            [dict(bit=1, kind="alt", phases=["trim"])])


@cocotb.test()
async def trim_mon_noise(dut):
    """E_o's monitor is a fair coin (seeded) through the foreground trim: a window saturates
    with probability 34 / 65536, so no bracket: the trim's time-out (fail code 1)."""
    await trim_timeout_case(dut, "trim_mon_noise", lane(), 3,
                            [dict(bit=3, kind="noise", phases=["trim"], seed=11)])


@cocotb.test()
async def no_ctle(dut):
    """No CTLE code is ever written: the CTLE phase times out (fail code 2, TMO_CTLE word
    cycles after it began). Then the CTLE code and a restart (CTRL[8]) from the fail state:
    training again from the trim, train_done with the expected codes, the fail flags and the
    fail code cleared."""
    rig, r = await fail_run(dut, lane(), ctle=False)
    tc = timeout_check(rig.phase_log, r["t_fail_us"], "ctle", hdl(dut, "TMO_CTLE"))
    ok_p, codes, st = await parked(rig)
    jok, why = judge_fail(st, rig.rises["train_done"], "ctle_timeout", "ctle")
    await rig.wr(A_CTLE, CFG["ctle"])
    t_rs, r2, st2, c2, miss2, after = await restart_and_retrain(rig)
    ok2 = (r2["train_done"] and not r2["train_fail"] and not miss2 and st2["fail"] == "none"
           and st2["fail_phase"] == "start" and after == ["start", "trim"])
    record("no_ctle", jok and tc["ok"] and ok_p and ok2, why=why, t_fail_us=r["t_fail_us"],
           timeout=tc, tmo_words=hdl(dut, "TMO_CTLE"), parked=ok_p, status=st,
           restart_phases=after, retrain_us=round(r2["t_us"] - t_rs, 3),
           status_after_restart=st2, miss_after_restart=miss2,
           codes_after_restart={k: c2[k] for k in TRAINED})


@cocotb.test()
async def lms_timeout(dut):
    """SS-LMS time-out, on a build with TMO_LMS below LMS_WIN: SS-LMS ends done only at the
    end of a window of LMS_WIN word cycles, and fails uncorrelated only there; a natural
    plant pins no code. So fail code 4, TMO_LMS word cycles after SS-LMS began."""
    tmo, win = hdl(dut, "TMO_LMS"), hdl(dut, "LMS_WIN")
    rig, r = await fail_run(dut, lane())
    tc = timeout_check(rig.phase_log, r["t_fail_us"], "lms", tmo)
    ok_p, codes, st = await parked(rig)
    jok, why = judge_fail(st, rig.rises["train_done"], "lms_timeout", "lms")
    ok = tmo < win and jok and tc["ok"] and ok_p
    record("lms_timeout", ok, why=why, tmo_words=tmo, lms_win=win, t_fail_us=r["t_fail_us"],
           timeout=tc, parked=ok_p, codes=codes, status=st, build=CFG.get("hdl"))


async def mon_case(dut, name, **plant):
    """The plant's monitors carry other places than the logic was built for: the monitor
    check (phase 9) fails (fail code 3) with mon_bad naming exactly the positions moved
    (rig.moved_positions), at the end of its window; training never done."""
    built = {k: hdl(dut, k) for k in ("MON_LAG", "MON_BIT_E", "MON_BIT_O")}
    lo = lane(**plant)
    want = moved_positions(built, lo.p)
    rig, r = await fail_run(dut, lo)
    ok_p, codes, st = await parked(rig)
    jok, why = judge_fail(st, rig.rises["train_done"], "mon_check", "mon_check")
    dt = words_in_phase(rig, r["t_fail_us"], "mon_check")
    ok = bool(want) and jok and st["mon_bad"] == want and ok_p
    record(name, ok, why=why, plant=plant, built=built, mon_bad=st["mon_bad"], expected=want,
           disagreements=rig.mchk_cnt, of_samples=2 * hdl(dut, "MCHK_WIN"),
           allowed=hdl(dut, "MCHK_MAX"), t_fail_us=r["t_fail_us"], words_in_check=dt,
           parked=ok_p, status=st)


@cocotb.test()
async def mon_place(dut):
    """The even monitors carry bit 28 (the logic built for 30)."""
    await mon_case(dut, "mon_place", mon_bit_e=28)


@cocotb.test()
async def mon_lag(dut):
    """Every monitor runs one word ahead of d (the logic built for lag 0)."""
    await mon_case(dut, "mon_lag", mon_lag_words=1)


async def az_case(dut, name, phase, pos, force):
    """A monitor that never saturates during one auto-zero of the first rotation round (the
    spare at position p = 1): the auto-zero's time-out (fail code 7, TMO_AZ word cycles after
    the step began); the position handed back in the contract's order (rig.handback: the
    shorted slicer released with the spare in place, then spare_pos 0); the auto-zeroed
    slicer's trim code, which had moved, back at the value it had when the step began; no
    train_done (the round never completed)."""
    rig, r = await fail_run(dut, lane(), [force])
    tf = r["t_fail_us"]
    tc = timeout_check(rig.phase_log, tf, phase, hdl(dut, "TMO_AZ"))
    k = TRIMS[pos]
    start = (entry_codes(rig, phase, tf) or {}).get(k) if tf is not None else None
    t_back, swept = first_entry_after(rig, "rot_back", tf if tf is not None else 1e9)
    ok_p, codes, st = await parked(rig)
    jok, why = judge_fail(st, rig.rises["train_done"], "az_timeout", phase)
    cal_bit = 1 << pos
    hb_ok, seq = handback(rig.pin_log, tf, 1, cal_bit) if tf is not None else (False, [])
    moved = swept is not None and start is not None and swept[k] != start
    ok = (jok and tc["ok"] and hb_ok and ok_p and start is not None and codes[k] == start
          and moved and not rig.violations)
    record(name, ok, why=why, t_fail_us=tf, timeout=tc, tmo_words=hdl(dut, "TMO_AZ"),
           position=POSITIONS[pos], code_at_step_start=start,
           code_at_timeout=swept[k] if swept else None, code_after=codes[k],
           handback=seq, rotation_violations=rig.violations[:5], parked=ok_p, status=st,
           forced_words=[f.n for f in rig.forces])


@cocotb.test()
async def az_mon_alt(dut):
    """D_e's monitor alternates from word to word while D_e is auto-zeroed (phase 7,
    rot_take, at spare_pos 1)."""
    await az_case(dut, "az_mon_alt", "rot_take", 0,
                  dict(bit=0, kind="alt", phases=["rot_take"], spare_pos=1))


@cocotb.test()
async def az_spare_noise(dut):
    """The spare's monitor is a fair coin (seeded) while the spare is auto-zeroed at D_e's
    summer (phase 5, rot_spare_az, at spare_pos 1)."""
    await az_case(dut, "az_spare_noise", "rot_spare_az", 4,
                  dict(bit=4, kind="noise", phases=["rot_spare_az"], spare_pos=1, seed=12))


async def lms_err_case(dut, name, kind, code, pinned=()):
    """The error slicers' monitors (mon[2], mon[3]) replaced during SS-LMS (phase 3): training
    ends in train_fail with fail code `code` (and `pinned` the codes STATUS[14:12] names),
    never train_done."""
    forces = [dict(bit=b, kind=kind, phases=["lms"], seed=20 + b) for b in (2, 3)]
    rig, r = await fail_run(dut, lane(), forces)
    dt = words_in_phase(rig, r["t_fail_us"], "lms")
    ok_p, codes, st = await parked(rig)
    jok, why = judge_fail(st, rig.rises["train_done"], code, "lms")
    ok = jok and st["pinned"] == list(pinned) and ok_p
    record(name, ok, why=why, kind=kind, expected=code, fail=st["fail"],
           pinned=st["pinned"], t_fail_us=r["t_fail_us"], words_in_lms=dt,
           lms_win=hdl(dut, "LMS_WIN"), codes=codes, parked=ok_p, status=st)


@cocotb.test()
async def lms_err_alt(dut):
    """Alternating from word to word: each word pair's earlier sample reads one value and
    the later the other, so half the samples on a data 0 read 1 (> 1/8): uncorrelated
    (fail code 6) at the first window's end; dlev's votes cancel (no pin)."""
    await lms_err_case(dut, "lms_err_alt", "alt", "lms_uncorrelated")


@cocotb.test()
async def lms_err_one(dut):
    """Stuck at 1: every sample above dlev, so dlev climbs one code per 16 votes (about 8
    word cycles) from 32 and pins at 63 well before the first window ends (fail code 5,
    STATUS[14] dlev), although every data-0 sample reads 1 as well."""
    await lms_err_case(dut, "lms_err_one", "one", "lms_pinned", ["dlev"])


@cocotb.test()
async def lms_err_noise(dut):
    """A fair coin: half the data-0 samples read 1: uncorrelated (fail code 6) at the first
    window's end; dlev only random-walks, too slowly to reach a rail."""
    await lms_err_case(dut, "lms_err_noise", "noise", "lms_uncorrelated")


@cocotb.test()
async def lms_pinned_provisional(dut):
    """model/provisional.py's set: its level DAC is linear to 24 codes only, below the bit's
    level (logic_bench.expected_codes says dlev pins: (63, 0)), so SS-LMS ends pinned: fail
    code 5 with dlev alone pinned (STATUS[14:12] = 100), dlev at 63."""
    pe = CFG["provisional_expect"]
    rig, r = await fail_run(dut, lane(params=CFG["provisional"]))
    ok_p, codes, st = await parked(rig)
    jok, why = judge_fail(st, rig.rises["train_done"], "lms_pinned", "lms")
    premise = list(pe["dlev"]) == [63, 0]
    ok = premise and jok and st["pinned"] == ["dlev"] and codes["dlev"] == 63 and ok_p
    record("lms_pinned_provisional", ok, why=why, premise_dlev_pins=premise,
           pinned=st["pinned"], t_fail_us=r["t_fail_us"],
           words_in_lms=words_in_phase(rig, r["t_fail_us"], "lms"),
           codes=codes, expected=pe, parked=ok_p, status=st)


@cocotb.test()
async def low_power(dut):
    """Low-power mode: trained as in full mode, then tap 2 and the error slicers parked
    (pd_tap2, pd_err high), the trained codes kept, rotation over D_e and D_o only, and the
    data still error-free on the PRBS checker."""
    rig = Rig(dut, lane())
    r = await rig.train(CFG["ctle"], mode="low_power", max_us=max_us())
    at_done = dict(r["codes"])
    await rig.run_us(CFG.get("lp_run_us", 20.0))
    c = rig.codes()
    kept = all(c[k] == at_done[k] for k in ("ctle", "tap1", "tap2", "dlev"))
    locked, e0, e1 = await prbs_check(rig, False, CFG.get("prbs_words", 2000), base=CTRL_LP)
    miss = near(at_done, CFG["expect"])
    ok = (r["train_done"] and not r["train_fail"] and kept and not miss
          and rig.spare_seen == {1, 2} and not rig.violations
          and rig.pd_seen == {(1, 1)} and locked and e0 == 0)
    record("low_power", ok, t_us=round(r["t_us"], 3), codes_at_done=at_done,
           codes_after=dict((k, c[k]) for k in TRAINED), kept=kept, miss=miss,
           spare_seen=sorted(rig.spare_seen), pd_seen=sorted(rig.pd_seen),
           rotation_violations=rig.violations[:5], prbs_lock=locked, prbs_errors=e0)


async def prbs_check(rig, sel31, words, base=0):
    """Clear the counter, wait for lock, count errors over `words` words; then flip one bit
    of d and count again. base: the other CTRL bits to keep (the mode).
    Returns (locked, errors_clean, errors_after_one_flip)."""
    dut = rig.dut
    await rig.wr(A_CTRL, base | (CTRL_PRBS31 if sel31 else 0) | CTRL_CLEAR)
    for _ in range(64):
        await rig.words(1)
        if dut.prbs_lock.value == 1:
            break
    locked = dut.prbs_lock.value == 1
    await rig.wr(A_CTRL, base | (CTRL_PRBS31 if sel31 else 0) | CTRL_CLEAR)
    await rig.words(words)
    e0 = await rig.rd(A_PRBS_ERR)
    locked = locked and dut.prbs_lock.value == 1
    rig.flip = 1 << 13
    await rig.words(16)
    e1 = await rig.rd(A_PRBS_ERR)
    return locked, e0, e1


async def prbs_case(dut, name, pattern, sel31):
    rig = Rig(dut, lane(pattern=pattern))
    r = await rig.train(CFG["ctle"], max_us=max_us())
    locked, e0, e1 = await prbs_check(rig, sel31, CFG.get("prbs_words", 2000))
    # loopback self-test: the generator into the checker, one injected error
    mode = CTRL_PRBS31 if sel31 else 0
    await rig.wr(A_CTRL, mode | CTRL_LOOP | CTRL_CLEAR)
    await rig.words(32)
    lb_lock = dut.prbs_lock.value == 1
    await rig.wr(A_CTRL, mode | CTRL_LOOP | CTRL_CLEAR)
    await rig.words(200)
    l0 = await rig.rd(A_PRBS_ERR)
    await rig.wr(A_CTRL, mode | CTRL_LOOP | CTRL_INJECT)
    await rig.words(16)
    l1 = await rig.rd(A_PRBS_ERR)
    bits = 64 * CFG.get("prbs_words", 2000)
    ok = (r["train_done"] and locked and e0 == 0 and e1 == 1 and lb_lock and l0 == 0
          and l1 == 1 and not rig.violations)
    record(name, ok, t_us=round(r["t_us"], 3), lock=locked, errors=e0, bits_checked=bits,
           rotation_violations=rig.violations[:5], spare_seen=sorted(rig.spare_seen),
           errors_after_one_flip=e1, loopback_lock=lb_lock, loopback_errors=l0,
           loopback_after_inject=l1)


@cocotb.test()
async def prbs7(dut):
    """PRBS7 from the plant's transmitter: checker locks, zero errors over the words checked,
    one flipped bit of d counts exactly one error; the same in loopback from the generator."""
    await prbs_case(dut, "prbs7", "prbs7", False)


@cocotb.test()
async def prbs31(dut):
    """PRBS31: as prbs7."""
    await prbs_case(dut, "prbs31", "prbs31", True)


@cocotb.test()
async def overrides(dut):
    """A written override holds its code against its loop through a whole training; the
    others train as usual; the register reads give back what is in use; releasing the
    overrides and restarting trains the codes back."""
    ovr = CFG["overrides"]
    rig = Rig(dut, lane())
    r = await rig.train(CFG["ctle"], max_us=max_us(), overrides=ovr)
    c = rig.codes()
    held = all(c[k] == v for k, v in ovr.items())
    rb, rb_pins = await readback(rig)
    rb_ok = rb == rb_pins
    others = {k: v for k, v in CFG["expect"].items() if k not in ovr and k != "tap1"
              and k != "dlev" and k != "tap2"}
    miss = near(r["codes"], others)
    await rig.wr(A_OVR_EN, 0)
    t_restart = await restart_from_rotation(rig)
    await Timer(100, unit="ns")
    r2 = await rig.wait_trained(t_restart + max_us())
    c2 = rig.codes()
    miss2 = near(c2, CFG["expect"])
    ok = (r["train_done"] and not r["train_fail"] and held and rb_ok and not miss
          and r2["train_done"] and not r2["train_fail"] and not miss2 and not rig.violations)
    record("overrides", ok, rotation_violations=rig.violations[:5], overrides=ovr,
           codes=dict((k, c[k]) for k in TRAINED),
           held=held, readback=rb, miss=miss,
           after_release=dict((k, c2[k]) for k in TRAINED), miss_after_release=miss2,
           t_retrain_us=round(r2["t_us"] - t_restart, 3))


@cocotb.test()
async def overrides_all(dut):
    """Every override (tap1, tap2, dlev and the five trims) written before the CTLE code, at
    a value away from what its loop trains to (cfg holds, logic_bench.override_holds): each
    pin shows its held value on every cycle through the training and 10 us of rotation (dlev
    0 only while the logic must drive it 0, rig.hold_pins), the override and code registers
    read back the held values, OVR_EN 0xFF. Then OVR_EN = 0 without a restart: within
    release_run_us the rotation's auto-zeros take every trim to its expected code (read between
    two steps, codes_between_steps), while the
    taps and dlev stay where they were held (SS-LMS does not run in the rotation). Then a
    restart trains every code to its expected value."""
    holds = CFG["holds"]
    rig = Rig(dut, lane())
    await rig.start()
    for k, v in holds.items():
        await rig.wr(A_OVR[k], v)
    await rig.words(2)
    rig.hold_pins(holds)
    t_hold = rig.now_us()
    await rig.wr(A_CTLE, CFG["ctle"])
    r = await rig.wait_trained(max_us())
    await rig.run_us(CFG.get("rot_run_us", 10.0))
    dev = {k: v for k, v in rig.hold_dev.items() if v[0]}
    rb, rb_pins = await readback(rig)
    rb_ok = rb == rb_pins
    ovr_rb = {k: signed16(await rig.rd(A_OVR[k])) for k in holds}
    en = await rig.rd(A_OVR_EN)
    # release, no restart
    await rig.wr(A_OVR_EN, 0)
    t_rel = rig.now_us()
    rig.hold_pins({k: holds[k] for k in ("tap1", "tap2", "dlev")})
    await rig.run_us(CFG.get("release_run_us", 20.0))
    c_rel = await codes_between_steps(rig) or {k: None for k in TRAINED}
    miss_rel = (near(c_rel, {k: CFG["expect"][k] for k in TRIMS})
                if c_rel["ctle"] is not None else {"rotation": "stopped"})
    dev_rel = {k: v for k, v in rig.hold_dev.items() if v[0]}
    back_us = {}
    for k in TRIMS:
        v, tol = CFG["expect"][k]
        ts = [t for t, p, cc in rig.phase_log if t > t_rel and abs(cc[k] - v) <= tol]
        back_us[k] = round(ts[0] - t_rel, 3) if ts else None
    rig.hold_pins({})
    # restart: every loop trains again
    t_rs = await restart_from_rotation(rig)
    await Timer(100, unit="ns")
    r2 = await rig.wait_trained(t_rs + max_us())
    c2 = rig.codes()
    miss2 = near(c2, CFG["expect"])
    ok = (r["train_done"] and not r["train_fail"] and not dev and rb_ok and ovr_rb == holds
          and en == 0xFF and not miss_rel and not dev_rel and r2["train_done"]
          and not r2["train_fail"] and not miss2 and not rig.violations)
    record("overrides_all", ok, holds=holds, t_hold_from_us=round(t_hold, 3),
           t_done_us=round(r["t_us"], 3), hold_deviations=dev, readback=rb,
           override_regs=ovr_rb, ovr_en=en, t_release_us=round(t_rel, 3),
           after_release={k: c_rel[k] for k in TRAINED}, miss_after_release=miss_rel,
           trims_back_after_us=back_us, held_after_release_deviations=dev_rel,
           after_restart={k: c2[k] for k in TRAINED}, miss_after_restart=miss2,
           retrain_us=round(r2["t_us"] - t_rs, 3), rotation_violations=rig.violations[:5])


@cocotb.test()
async def reg_port(dut):
    """Bad input at the register port, then a restart during SS-LMS.
    Trained first; every code then held at its trained value (OVR_EN 0xFF, so that no
    search runs while the port is exercised) and CTRL = PRBS31. Each accepted write
    (rig.accepted_writes) reads back as written with STATUS[15] clear, the code restored
    after. Each refused write (rig.refused_writes) changes no read-write register, sets
    STATUS[15], and CTRL[5] = 1 clears it; none restarts training. Then the holds are
    released, a restart trains again, and a second restart written while SS-LMS runs
    starts training again from phase 1 (start, trim), which ends train_done with the
    expected codes, train_fail clear, fail code none, no code pinned, STATUS[15] clear."""
    rig = Rig(dut, lane())
    r = await rig.train(CFG["ctle"], max_us=max_us())
    trained = {k: r["codes"][k] for k in A_OVR}
    for k, v in trained.items():
        await rig.wr(A_OVR[k], v)
    base_ctrl = CTRL_PRBS31
    await rig.wr(A_CTRL, base_ctrl)
    t_sec = rig.now_us()
    bad_acc, bad_ref = [], []
    for label, a, v in accepted_writes():
        await rig.wr(a, v)
        got = await rig.rd(a)
        s = await rig.rd(A_STATUS)
        want = (v & 0xF) | 0x8000 if a == A_CTLE else v & 0xFFFF
        if got != want or s >> 15 & 1:
            bad_acc.append((label, got, s >> 15 & 1))
        if a == A_CTLE:
            await rig.wr(A_CTLE, CFG["ctle"])
        elif a != A_OVR_EN:
            k = [n for n, x in A_OVR.items() if x == a][0]
            await rig.wr(a, trained[k])
    n_ref = 0
    for label, a, v in refused_writes():
        before = await rig.rw_regs()
        await rig.wr(a, v)
        after = await rig.rw_regs()
        s1 = await rig.rd(A_STATUS) >> 15 & 1
        await rig.wr(A_CTRL, base_ctrl | CTRL_CLR_REFUSED)
        s2 = await rig.rd(A_STATUS) >> 15 & 1
        ctrl2 = await rig.rd(A_CTRL)
        n_ref += 1
        if after != before or s1 != 1 or s2 != 0 or ctrl2 != base_ctrl:
            bad_ref.append((label, {hex(x): (before[x], after[x]) for x in before
                                    if before[x] != after[x]}, s1, s2, ctrl2))
    restarted = [t for t, p, _ in rig.phase_log if t > t_sec and p == PHASE_NUM["start"]]
    t_sec_end = rig.now_us()
    await rig.wr(A_OVR_EN, 0)
    await rig.wr(A_CTRL, 0)
    # a restart, then a second one while SS-LMS runs
    t1 = await restart_from_rotation(rig)
    in_lms = await rig.wait_phase("lms", t1 + max_us())
    await rig.words(64)
    st_before = PHASE.get(int(dut.u_seq.st.value))
    t2, r2, st2, c2, miss2, after2 = await restart_and_retrain(rig)
    ok = (r["train_done"] and not bad_acc and not bad_ref and n_ref == len(refused_writes())
          and not restarted and in_lms and st_before == "lms" and after2 == ["start", "trim"]
          and r2["train_done"] and not r2["train_fail"] and not miss2
          and st2["fail"] == "none" and st2["fail_phase"] == "start" and not st2["pinned"]
          and not st2["write_refused"] and not st2["mon_bad"] and not rig.violations)
    record("reg_port", ok, rotation_violations=rig.violations[:5],
           accepted=len(accepted_writes()), accepted_wrong=bad_acc,
           refused=n_ref, refused_wrong=bad_ref, restarts_in_section=restarted,
           section_us=round(t_sec_end - t_sec, 3), phase_at_restart=st_before,
           phases_after_restart=after2, retrain_us=round(r2["t_us"] - t2, 3),
           status=st2, codes={k: c2[k] for k in TRAINED}, miss=miss2)


@cocotb.test()
async def restart_in_rotation(dut):
    """A restart written while a rotation step has a position handed over (rot_take, cal[p-1] high with the
    spare at p) must keep the make-before-break order as a time-out does: the pins go
    (p, cal[p-1]) -> (p, 0) -> (0, 0) before the trim shorts every position (0, 11111), and
    the make-before-break monitor sees no breach."""
    rig = Rig(dut, lane())
    r = await rig.train(CFG["ctle"], max_us=max_us())
    await rig.wait_phase("rot_take", rig.now_us() + 20.0)
    await rig.words(16)
    sp, cal = rig.codes()["spare_pos"], rig.codes()["cal"]
    t = rig.now_us()
    await rig.wr(A_CTRL, CTRL_RESTART)
    await rig.wait_phase("trim", rig.now_us() + 1.0)
    await rig.words(2)
    seq = ([(a, b) for tt, a, b in rig.pin_log if tt <= t][-1:]
           + [(a, b) for tt, a, b in rig.pin_log if tt > t])
    want = [(sp, cal), (sp, 0), (0, 0), (0, 31)]
    ok = r["train_done"] and seq[:4] == want and not rig.violations
    record("restart_in_rotation", ok, pins_from_restart=seq[:6], expected=want,
           rotation_violations=rig.violations[:5])
