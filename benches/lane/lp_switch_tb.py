"""cocotb side of benches/lane/lp_switch.py: crestrx_ctrl trained in full mode on
model.plant.Lane, then switched to low power through its mode register.

Reads the configuration named by CRESTRX_CFG (params, ctle, max_us, wait_us, after_us, seed,
out) and writes one JSON result to cfg["out"]:
    train_done, train_fail, train_time_us, status   the full-mode training (rig.Rig.train)
    codes_full     every pin (rig.CODE_KEYS) as the logic drives it at train_done
    t_switch_us    when CTRL[0] (low power) was written, after train_done
    switched       pd_tap2 went high within wait_us of the write
    t_lp_us        when it did: the first low-power rotation step (the mode is taken at the
                   start of a step)
    codes_lp       every pin as the logic drives it on that cycle (the lane bench's codes)
    codes_after    every pin after_us later
    spare_seen, pd_seen   spare_pos values and (pd_tap2, pd_err) pairs on every cycle from
                   t_lp_us to the end
    violations     breaches of the rotation's make-before-break order (rig.check_rotation)
"""
import json
import os

import cocotb
from cocotb.triggers import FallingEdge

from rig import A_CTRL, CTRL_LP, Rig

CFG = json.load(open(os.environ["CRESTRX_CFG"]))


@cocotb.test()
async def full_then_low_power(dut):
    from model.plant import Lane
    lane = Lane(CFG["params"], pattern="prbs7", seed=CFG.get("seed", 1))
    rig = Rig(dut, lane)
    r = await rig.train(CFG["ctle"], mode="full", max_us=CFG["max_us"])
    out = dict(train_done=r["train_done"], train_fail=r["train_fail"], train_time_us=r["t_us"],
               status=r["status"], codes_full=rig.codes(), switched=False)
    if r["train_done"] and not r["train_fail"]:
        await rig.wr(A_CTRL, CTRL_LP)
        out["t_switch_us"] = rig.now_us()
        while dut.pd_tap2.value != 1 and rig.now_us() - out["t_switch_us"] < CFG["wait_us"]:
            await FallingEdge(dut.clk312)
        out["switched"] = bool(dut.pd_tap2.value == 1)
        if out["switched"]:
            # the plant loop reads the pins on this falling edge too: these are the codes the
            # lane gets on the first cycle of low power
            out["t_lp_us"] = rig.now_us()
            out["codes_lp"] = rig.codes()
            rig.spare_seen, rig.pd_seen, rig.violations = set(), set(), []
            await rig.run_us(CFG["after_us"])
            out["codes_after"] = rig.codes()
            out["spare_seen"] = sorted(rig.spare_seen)
            out["pd_seen"] = sorted(list(x) for x in rig.pd_seen)
            out["violations"] = [list(v) for v in rig.violations[:5]]
    with open(CFG["out"], "w") as f:
        json.dump(out, f)
