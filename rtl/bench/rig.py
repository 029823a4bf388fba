"""crestrx_ctrl on Icarus with the model's plant closing every loop (cocotb side).

Rig drives clk312 (3.2 ns), resets the logic, and on every falling edge of clk312 reads the
lane codes from the logic, steps the plant (model.plant.Lane.cycle) by one 312.5 MHz cycle and
drives its d[31:0] and mon[4:0] into the logic, which captures them on the next rising edge.
It also gives register writes and reads on the word clock and a record of the codes.
"""
import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer, First, ReadOnly
from cocotb.utils import get_sim_time

CODE_KEYS = ["ctle", "tap1", "tap2", "dlev", "trim_de", "trim_do", "trim_ee", "trim_eo",
             "trim_s", "spare_pos", "cal", "pd_tap2", "pd_err"]
SIGNED = {"tap1", "tap2", "trim_de", "trim_do", "trim_ee", "trim_eo", "trim_s"}
ONE_BIT = {"pd_tap2", "pd_err"}
TRAINED = ["ctle", "tap1", "tap2", "dlev", "trim_de", "trim_do", "trim_ee", "trim_eo", "trim_s"]

# register map (docs/logic.md)
A_CTRL, A_STATUS, A_CTLE, A_OVR_EN = 0x00, 0x01, 0x02, 0x03
A_OVR = {"tap1": 0x04, "tap2": 0x05, "dlev": 0x06, "trim_de": 0x07, "trim_do": 0x08,
         "trim_ee": 0x09, "trim_eo": 0x0A, "trim_s": 0x0B}
OVR_BIT = {"tap1": 0, "tap2": 1, "dlev": 2, "trim_de": 3, "trim_do": 4, "trim_ee": 5,
           "trim_eo": 6, "trim_s": 7}
A_CODE = {k: 0x10 + i for i, k in enumerate(TRAINED)}
A_PINS, A_PRBS_ERR = 0x19, 0x20
CTRL_LP, CTRL_PRBS31, CTRL_LOOP, CTRL_INJECT, CTRL_CLEAR, CTRL_RESTART = 1, 2, 4, 8, 16, 256
PHASE = {0: "start", 1: "trim", 2: "ctle", 3: "lms", 4: "rot_pos", 5: "rot_spare_az",
         6: "rot_spare_release", 7: "rot_take", 8: "rot_back", 15: "fail"}


RESET_WORDS = 4   # clk156 cycles after rst_n's release before the first register write


def signed16(v):
    """A 16-bit register read as a signed code (the signed codes read sign-extended: taps 6
    bits, trims 7 bits)."""
    v &= 0xFFFF
    return v - 0x10000 if v & 0x8000 else v


class Rig:
    def __init__(self, dut, lane):
        self.dut = dut
        self.lane = lane
        self.h = {k: getattr(dut, k) for k in CODE_KEYS}
        self.flip = 0            # bits of the next d word to flip (an injected error)
        self.cycles = 0
        self.t0_us = None        # reset release
        self.trace = []          # (t_us, tap1, tap2, dlev) whenever one of them changes
        self.spare_seen = set()  # spare_pos values seen after train_done
        self.pd_seen = set()     # (pd_tap2, pd_err) seen after train_done
        self.last = None
        self._loop = None
        self.prev_sc = (0, 0)
        self.violations = []     # breaches of the rotation's make-before-break order

    def check_rotation(self, sp, cal, t=0.0):
        """The contract's order: position p-1 is handed to the spare (cal[p-1]) only while
        spare_pos = p; the spare is never shorted (cal[4]) while it carries a position;
        spare_pos moves only while no position is handed over."""
        psp, pcal = self.prev_sc
        self.prev_sc = (sp, cal)
        t = round(t, 4)
        if sp != 0 and cal & 0xF not in (0, 1 << (sp - 1)):
            self.violations.append((t, sp, cal, "cal of a position other than spare_pos - 1"))
        if sp != 0 and cal & 0x10 and cal & 0xF:
            self.violations.append((t, sp, cal, "spare shorted while it carries a position"))
        if sp != psp and (cal & 0xF or pcal & 0xF):
            self.violations.append((t, sp, cal, "spare_pos moved while a position was handed over"))

    def codes(self):
        c = {}
        for k, h in self.h.items():
            v = h.value
            if k in ONE_BIT:
                c[k] = int(v)
            else:
                c[k] = v.to_signed() if k in SIGNED else v.to_unsigned()
        return c

    async def _plant_loop(self):
        dut = self.dut
        while True:
            await FallingEdge(dut.clk312)
            c = self.codes()
            d, mon = self.lane.cycle(c)
            if self.flip:
                d ^= self.flip
                self.flip = 0
            dut.d.value = int(d) & 0xFFFFFFFF
            dut.mon.value = int(mon) & 0x1F
            self.cycles += 1
            if self.t0_us is not None:
                self.check_rotation(c["spare_pos"], c["cal"], self.now_us())
            key = (c["tap1"], c["tap2"], c["dlev"])
            if key != self.last:
                self.last = key
                self.trace.append((self.now_us(), *key))
            if self.t0_us is not None and dut.train_done.value == 1:
                self.spare_seen.add(c["spare_pos"])
                self.pd_seen.add((c["pd_tap2"], c["pd_err"]))

    def now_us(self):
        t = get_sim_time("ns") / 1000.0
        return t - self.t0_us if self.t0_us is not None else -t

    async def start(self, reset_cycles=8):
        dut = self.dut
        dut.rst_n.value = 0
        dut.d.value = 0
        dut.mon.value = 0
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        dut.reg_we.value = 0
        cocotb.start_soon(Clock(dut.clk312, 3.2, unit="ns").start())
        for _ in range(reset_cycles):
            await FallingEdge(dut.clk312)
        self._loop = cocotb.start_soon(self._plant_loop())
        await FallingEdge(dut.clk312)
        dut.rst_n.value = 1
        self.t0_us = get_sim_time("ns") / 1000.0
        # the word clock's reset is released two clk312 and then two clk156 cycles later
        # (crestrx_retime's synchronisers): the register port takes writes from then on
        for _ in range(RESET_WORDS):
            await RisingEdge(dut.clk156)

    async def wr(self, addr, data):
        dut = self.dut
        await FallingEdge(dut.clk156)
        dut.reg_addr.value = addr
        dut.reg_wdata.value = data & 0xFFFF
        dut.reg_we.value = 1
        await FallingEdge(dut.clk156)
        dut.reg_we.value = 0

    async def rd(self, addr):
        dut = self.dut
        await FallingEdge(dut.clk156)
        dut.reg_addr.value = addr
        await Timer(1, unit="ns")
        await ReadOnly()
        return dut.reg_rdata.value.to_unsigned()

    async def status(self):
        s = await self.rd(A_STATUS)
        return dict(train_done=bool(s & 1), train_fail=bool(s & 2), prbs_lock=bool(s & 4),
                    prbs_inv=bool(s & 8), phase=PHASE.get((s >> 4) & 15, "?"),
                    fail_phase=PHASE.get((s >> 8) & 15, "?"))

    async def wait_trained(self, max_us):
        """Wait for train_done or train_fail, at most max_us after reset release."""
        dut = self.dut
        left = max_us - self.now_us()
        if dut.train_done.value != 1 and dut.train_fail.value != 1 and left > 0:
            await First(RisingEdge(dut.train_done), RisingEdge(dut.train_fail),
                        Timer(round(left * 1000.0, 1), unit="ns"))
        t = self.now_us()
        return dict(train_done=bool(dut.train_done.value == 1),
                    train_fail=bool(dut.train_fail.value == 1), t_us=t)

    async def run_us(self, us):
        await Timer(round(us * 1000.0, 1), unit="ns")

    async def words(self, n):
        for _ in range(n):
            await RisingEdge(self.dut.clk156)

    async def train(self, ctle, mode="full", max_us=200.0, overrides=None):
        """Reset, set the mode and the CTLE code (and any overrides) through the register
        port, and wait for the training's end. Returns the codes and the timing."""
        await self.start()
        ctrl = CTRL_LP if mode == "low_power" else 0
        if ctrl:
            await self.wr(A_CTRL, ctrl)
        for k, v in (overrides or {}).items():
            await self.wr(A_OVR[k], v)
        await self.wr(A_CTLE, ctle)
        r = await self.wait_trained(max_us)
        c = self.codes()
        r["codes"] = {k: c[k] for k in TRAINED}
        r["train_time_us"] = r["t_us"] if r["train_done"] else None
        r["status"] = await self.status()
        return r
