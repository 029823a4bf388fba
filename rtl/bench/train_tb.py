"""cocotb side of train.py: one training of crestrx_ctrl on model.plant.Lane.

Reads the configuration named by CRESTRX_CFG (params, ctle, mode, pattern, max_us, seed, out)
and writes one JSON result to cfg["out"].
"""
import json
import os

import cocotb

from rig import Rig

CFG = json.load(open(os.environ["CRESTRX_CFG"]))


@cocotb.test()
async def train(dut):
    from model.plant import Lane
    lane = Lane(CFG["params"], pattern=CFG["pattern"], seed=CFG.get("seed", 1))
    rig = Rig(dut, lane)
    r = await rig.train(CFG["ctle"], mode=CFG["mode"], max_us=CFG["max_us"])
    out = dict(codes=r["codes"], train_done=r["train_done"], train_fail=r["train_fail"],
               train_time_us=r["t_us"], trace=[list(t) for t in rig.trace],
               status=r["status"], cycles=rig.cycles)
    with open(CFG["out"], "w") as f:
        json.dump(out, f)
