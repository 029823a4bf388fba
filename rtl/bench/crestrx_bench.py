"""cocotb cases of the logic bench: crestrx_ctrl on Icarus around model.plant.Lane.

The driver (logic_bench.py) writes a JSON configuration and names it in CRESTRX_CFG; each case
appends one JSON line {case, ok, info} to cfg["out"]. A case that crashes writes nothing and the
driver counts it as failed.
"""
import json
import os

import cocotb
from cocotb.triggers import Timer

from rig import (Rig, A_CTRL, A_CTLE, A_OVR_EN, A_OVR, A_CODE, A_PRBS_ERR, CTRL_LP,
                 CTRL_PRBS31, CTRL_LOOP, CTRL_INJECT, CTRL_CLEAR, CTRL_RESTART, TRAINED,
                 signed16)

CFG = json.load(open(os.environ["CRESTRX_CFG"]))


def lane(pattern="prbs7", **overrides):
    from model.plant import Lane
    ov = dict(CFG.get("plant_overrides", {}))
    ov.update(overrides)
    return Lane(CFG["params"], pattern=pattern, seed=CFG.get("seed", 1), **ov)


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


@cocotb.test()
async def train_full(dut):
    """Training converges: train_done, no train_fail, codes near the plant's expected ones,
    reset to train_done within the specification's 100 us."""
    rig = Rig(dut, lane())
    r = await rig.train(CFG["ctle"], max_us=CFG.get("max_us", 200.0))
    miss = near(r["codes"], CFG["expect"])
    await rig.run_us(CFG.get("rot_run_us", 10.0))       # the rotation goes on
    ok = (r["train_done"] and not r["train_fail"] and not miss and r["t_us"] <= 100.0
          and not rig.violations and rig.spare_seen == {1, 2, 3, 4})
    record("train_full", ok, t_us=round(r["t_us"], 3), codes=r["codes"], miss=miss,
           rotation_violations=rig.violations[:5], spare_seen=sorted(rig.spare_seen),
           status=r["status"], cycles=rig.cycles, trace_points=len(rig.trace),
           trace_tail=rig.trace[-12:])


@cocotb.test()
async def cal_fail(dut):
    """A calibration that can't succeed (CFG["fail_overrides"]: an offset beyond the trim range):
    train_fail from the foreground trim's time-out, never train_done."""
    rig = Rig(dut, lane(**CFG["fail_overrides"]))
    r = await rig.train(CFG["ctle"], max_us=CFG.get("max_us", 200.0))
    tmo_us = int(dut.TMO_TRIM.value) * 6.4e-3
    ok = (r["train_fail"] and not r["train_done"] and r["status"]["fail_phase"] == "trim"
          and tmo_us - 0.1 <= r["t_us"] <= tmo_us + 1.0)
    record("cal_fail", ok, t_us=round(r["t_us"], 3), tmo_us=tmo_us, status=r["status"],
           codes=r["codes"], overrides=CFG["fail_overrides"])


@cocotb.test()
async def cal_fail_dead(dut):
    """A dead trim DAC (CFG["dead_overrides"]: one slicer's trim step next to nothing, and an
    offset there): train_fail from the foreground trim's time-out, never train_done."""
    rig = Rig(dut, lane(**CFG["dead_overrides"]))
    r = await rig.train(CFG["ctle"], max_us=CFG.get("max_us", 200.0))
    tmo_us = int(dut.TMO_TRIM.value) * 6.4e-3
    ok = (r["train_fail"] and not r["train_done"] and r["status"]["fail_phase"] == "trim"
          and tmo_us - 0.1 <= r["t_us"] <= tmo_us + 1.0)
    record("cal_fail_dead", ok, t_us=round(r["t_us"], 3), tmo_us=tmo_us, status=r["status"],
           codes=r["codes"])


@cocotb.test()
async def no_ctle(dut):
    """No CTLE code is ever written: the CTLE phase times out and reports it."""
    rig = Rig(dut, lane())
    await rig.start()
    r = await rig.wait_trained(CFG.get("max_us", 200.0))
    st = await rig.status()
    ok = r["train_fail"] and not r["train_done"] and st["fail_phase"] == "ctle"
    record("no_ctle", ok, t_us=round(r["t_us"], 3), status=st)


@cocotb.test()
async def low_power(dut):
    """Low-power mode: trained as in full mode, then tap 2 and the error slicers parked
    (pd_tap2, pd_err high), the trained codes kept, rotation over D_e and D_o only, and the
    data still error-free on the PRBS checker."""
    rig = Rig(dut, lane())
    r = await rig.train(CFG["ctle"], mode="low_power", max_us=CFG.get("max_us", 200.0))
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


async def prbs_case(dut, name, pattern, sel31):
    rig = Rig(dut, lane(pattern=pattern))
    r = await rig.train(CFG["ctle"], max_us=CFG.get("max_us", 200.0))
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
    r = await rig.train(CFG["ctle"], max_us=CFG.get("max_us", 200.0), overrides=ovr)
    c = rig.codes()
    held = all(c[k] == v for k, v in ovr.items())
    readback = {}
    for k in TRAINED:
        v = await rig.rd(A_CODE[k])
        readback[k] = v if k in ("ctle", "dlev") else signed16(v)
    rb_ok = all(readback[k] == c[k] for k in TRAINED)
    others = {k: v for k, v in CFG["expect"].items() if k not in ovr and k != "tap1"
              and k != "dlev" and k != "tap2"}
    miss = near(r["codes"], others)
    await rig.wr(A_OVR_EN, 0)
    t_restart = rig.now_us()
    await rig.wr(A_CTRL, CTRL_RESTART)
    await Timer(100, unit="ns")
    r2 = await rig.wait_trained(t_restart + CFG.get("max_us", 200.0))
    c2 = rig.codes()
    miss2 = near(c2, CFG["expect"])
    ok = (r["train_done"] and not r["train_fail"] and held and rb_ok and not miss
          and r2["train_done"] and not r2["train_fail"] and not miss2)
    record("overrides", ok, overrides=ovr, codes=dict((k, c[k]) for k in TRAINED),
           held=held, readback=readback, miss=miss,
           after_release=dict((k, c2[k]) for k in TRAINED), miss_after_release=miss2,
           t_retrain_us=round(r2["t_us"] - t_restart, 3))
