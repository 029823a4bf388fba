"""Reset test of crestrx_ctrl in Icarus: every output bit must be 0 or 1 after reset.

The RTL has no initial blocks, so Icarus starts every flip-flop at x. The inputs are driven
to 0 and clk312 runs; rst_n is held low for 8 cycles of clk312, then released; every output
bit is sampled at each falling edge of clk312 from the fourth cycle of reset to 400 cycles
after the release (the sequencer is then in its trim phase) and a bit that is ever x or z
counts once. The count goes to cfg["out"] as the case "reset". cfg["no_reset"] keeps rst_n
high from the start (the logic never reset): the test's own check that it sees unknowns.
"""
import json
import os

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge

CFG = json.load(open(os.environ["CRESTRX_CFG"]))
OUTPUTS = ["clk156", "word", "ctle", "tap1", "tap2", "dlev", "trim_de", "trim_do", "trim_ee",
           "trim_eo", "trim_s", "spare_pos", "cal", "pd_tap2", "pd_err", "prbs_lock",
           "prbs_errors", "train_done", "train_fail", "reg_rdata"]


@cocotb.test()
async def reset(dut):
    no_reset = bool(CFG.get("no_reset", False))
    dut.rst_n.value = 1 if no_reset else 0
    dut.d.value = 0
    dut.mon.value = 0
    dut.reg_addr.value = 0
    dut.reg_wdata.value = 0
    dut.reg_we.value = 0
    cocotb.start_soon(Clock(dut.clk312, 3.2, unit="ns").start())
    unknown = {}
    width = {}
    samples = 0
    for cyc in range(8 + 400):
        await FallingEdge(dut.clk312)
        if cyc == 8:
            dut.rst_n.value = 1
        if cyc < 3:
            continue
        # walk the register read address too, so every read path is seen
        dut.reg_addr.value = (cyc * 7) & 0x3F
        samples += 1
        for name in OUTPUTS:
            s = str(getattr(dut, name).value)
            width[name] = len(s)
            for i, ch in enumerate(s):
                if ch not in "01":
                    unknown.setdefault(name, set()).add(len(s) - 1 - i)
    n = sum(len(v) for v in unknown.values())
    with open(CFG["out"], "a") as f:
        f.write(json.dumps(dict(case="reset", ok=(n == 0 and samples > 0),
                                info=dict(reset_unknowns=n, samples=samples,
                                          output_bits=sum(width.values()),
                                          unknown={k: sorted(v) for k, v in unknown.items()})))
                + "\n")
