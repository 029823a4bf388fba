"""crestrx_ctrl on Icarus with the model's plant closing every loop (cocotb side).

Rig drives clk312 (3.2 ns), resets the logic, and on every falling edge of clk312 reads the
lane codes from the logic, steps the plant (model.plant.Lane.cycle) by one 312.5 MHz cycle and
drives its d[31:0] and mon[4:0] into the logic, which captures them on the next rising edge.
It also gives register writes and reads on the word clock and a record of the codes.

What it records on every clk312 cycle from the reset's release (times in us from there):
  phase_log   (t, phase, codes) at every change of the sequencer's state (dut.u_seq.st)
  pin_log     (t, spare_pos, cal) at every change of either
  mchk_cnt    the monitor check's disagreement counts (dut.u_mchk.cnt) as last seen in phase 9
  hold_dev    per held code (Rig.hold_pins), the cycles on which its pin was not the held value
What it can do to the lane: Force replaces one mon bit by an alternating, stuck or seeded noise
bit while the sequencer is in given phases (optionally at one spare_pos).
The judges below (decode_status, timeout_check, handback, ...) are plain functions of those
records, so that tests/test_logic.py checks them without a simulator.
"""
import random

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
A_PINS, A_FAIL, A_PRBS_ERR = 0x19, 0x1A, 0x20
A_RW = [A_CTRL, A_CTLE, A_OVR_EN] + [A_OVR[k] for k in A_OVR]    # the read-write registers
CTRL_LP, CTRL_PRBS31, CTRL_LOOP, CTRL_INJECT, CTRL_CLEAR, CTRL_RESTART = 1, 2, 4, 8, 16, 256
CTRL_CLR_REFUSED = 32     # CTRL[5]: clear STATUS[15] (a write was refused)
PHASE = {0: "start", 1: "trim", 2: "ctle", 3: "lms", 4: "rot_pos", 5: "rot_spare_az",
         6: "rot_spare_release", 7: "rot_take", 8: "rot_back", 9: "mon_check", 15: "fail"}
PHASE_NUM = {v: k for k, v in PHASE.items()}
# FAIL[3:0] (register 0x1A)
FAIL_NAME = {0: "none", 1: "trim_timeout", 2: "ctle_timeout", 3: "mon_check",
             4: "lms_timeout", 5: "lms_pinned", 6: "lms_uncorrelated", 7: "az_timeout"}
FAIL_CODE = {v: k for k, v in FAIL_NAME.items()}
POSITIONS = ("D_e", "D_o", "E_e", "E_o", "S")       # mon[i], cal[i], FAIL[4 + i]
PINNED = ("tap1", "tap2", "dlev")                   # STATUS[12 + i]
WORD_NS = 6.4                                       # one word cycle (clk156)
# the override fields' ranges (docs/logic.md, Registers; crestrx_regs)
OVR_RANGE = {"tap1": (-32, 31), "tap2": (-32, 31), "dlev": (0, 63),
             **{k: (-64, 63) for k in ("trim_de", "trim_do", "trim_ee", "trim_eo", "trim_s")}}
CTRL_RESERVED = [6, 7] + list(range(9, 16))


def refused_writes():
    """(label, address, value) of writes the port must refuse: unknown addresses, read-only
    ones, every field just outside its range (16-bit two's complement for the signed ones)
    and CTRL with a reserved bit (one with the restart bit too, which must not restart)."""
    w = [("unknown 0x0C", 0x0C, 0x0001), ("unknown 0x30", 0x30, 0x1234),
         ("unknown 0xFF", 0xFF, 0xFFFF), ("read-only STATUS", A_STATUS, 0x0001),
         ("read-only code tap1", A_CODE["tap1"], 0x0003), ("read-only FAIL", A_FAIL, 0x0000),
         ("CTLE 16", A_CTLE, 16), ("CTLE -1", A_CTLE, 0xFFFF),
         ("OVR_EN 256", A_OVR_EN, 0x100), ("OVR_EN 0x1FF", A_OVR_EN, 0x1FF)]
    for k, (lo, hi) in OVR_RANGE.items():
        w.append((f"{k} {hi + 1}", A_OVR[k], (hi + 1) & 0xFFFF))
        w.append((f"{k} {lo - 1}", A_OVR[k], (lo - 1) & 0xFFFF))
    for b in (6, 7, 9, 12, 15):
        w.append((f"CTRL reserved bit {b}", A_CTRL, (1 << b) | CTRL_LP))
    w.append(("CTRL restart with bit 6", A_CTRL, CTRL_RESTART | (1 << 6) | CTRL_LP))
    return w


def accepted_writes():
    """(label, address, value) at the edges of every override's range, CTLE 15 and OVR_EN
    255: the port must take them (the refusals are not those of a port that refuses all)."""
    w = [("CTLE 15", A_CTLE, 15), ("OVR_EN 255", A_OVR_EN, 0xFF)]
    for k, (lo, hi) in OVR_RANGE.items():
        w += [(f"{k} {hi}", A_OVR[k], hi & 0xFFFF), (f"{k} {lo}", A_OVR[k], lo & 0xFFFF)]
    return w


def decode_status(status, fail):
    """STATUS (0x01) and FAIL (0x1A) as names. A field value the map does not know reads "?"
    (a phase or a fail code that the logic must never show)."""
    s, f = int(status), int(fail)
    if not (0 <= s <= 0xFFFF and 0 <= f <= 0xFFFF):
        raise ValueError(f"a register is 16 bits: STATUS {s!r}, FAIL {f!r}")
    return dict(train_done=bool(s & 1), train_fail=bool(s & 2), prbs_lock=bool(s & 4),
                prbs_inv=bool(s & 8), phase=PHASE.get((s >> 4) & 15, "?"),
                fail_phase=PHASE.get((s >> 8) & 15, "?"),
                pinned=[n for i, n in enumerate(PINNED) if s >> (12 + i) & 1],
                write_refused=bool(s >> 15 & 1),
                fail_code=f & 15, fail=FAIL_NAME.get(f & 15, "?"),
                mon_bad=[n for i, n in enumerate(POSITIONS) if f >> (4 + i) & 1],
                fail_reserved=f >> 9)


def phase_num(phase):
    """A phase as the sequencer's state number, from a number or a name (PHASE)."""
    return PHASE_NUM[phase] if isinstance(phase, str) else int(phase)


def phase_entries(phase_log, phase):
    """Times at which the sequencer entered `phase` (a number or a name)."""
    ph = phase_num(phase)
    return [t for t, p, *_ in phase_log if p == ph]


def words_since_entry(phase_log, t_us, phase):
    """(word cycles, entry time): from the last entry into `phase` at or before t_us to t_us,
    unrounded; (None, None) when t_us is None or no such entry was logged."""
    if t_us is None:
        return None, None
    ts = [t for t in phase_entries(phase_log, phase) if t <= t_us]
    if not ts:
        return None, None
    return (t_us - ts[-1]) * 1000.0 / WORD_NS, ts[-1]


def timeout_check(phase_log, t_fail_us, phase, tmo_words, tol_words=2):
    """A time-out fires TMO word cycles after its phase began: train_fail (at t_fail_us) against
    the last entry into `phase` before it. The sequencer counts from its state's first cycle and
    decides on the count's next edge (TMO + 1 cycles); the log sees the state on the clk312 edge
    after it changed (a quarter of a word later): the firing is taken as within tol_words of TMO.
    Returns dict(ok, dt_words, t_enter_us); no entry before t_fail: not ok."""
    dt, t_enter = words_since_entry(phase_log, t_fail_us, phase)
    if dt is None or tmo_words <= 0:
        return dict(ok=False, dt_words=None, t_enter_us=None)
    return dict(ok=abs(dt - tmo_words) <= tol_words, dt_words=round(dt, 2),
                t_enter_us=round(t_enter, 4))


def handback(pin_log, t_fail_us, p, cal_bit):
    """After a rotation step's time-out the position goes back in the contract's order: the
    pins (spare_pos, cal) from train_fail on are exactly (p, cal_bit) -> (p, 0) -> (0, 0): the
    shorted slicer released first with the spare still in place, then the spare home.
    Returns (ok, the sequence seen)."""
    if t_fail_us is None:
        return False, []
    before = [(sp, c) for t, sp, c in pin_log if t <= t_fail_us]
    seq = before[-1:] + [(sp, c) for t, sp, c in pin_log if t > t_fail_us]
    return seq == [(p, cal_bit), (p, 0), (0, 0)], seq


def judge_fail(status, done_rises, code, phase):
    """A training that must fail: STATUS/FAIL (decode_status) show train_fail, not train_done,
    the lane parked in phase 15, the fail code `code` (number or name) recorded for the phase
    `phase` (number or name), and train_done never rose (done_rises: its rises seen).
    Returns (ok, [what was wrong])."""
    want = FAIL_NAME[code] if isinstance(code, int) else code
    ph = PHASE[phase] if isinstance(phase, int) else phase
    if want not in FAIL_CODE or ph not in PHASE_NUM:
        raise ValueError(f"unknown fail code {code!r} or phase {phase!r}")
    why = []
    if not status.get("train_fail"):
        why.append("no train_fail")
    if status.get("train_done") or done_rises:
        why.append("train_done")
    if status.get("phase") != "fail":
        why.append(f"phase {status.get('phase')}")
    if status.get("fail") != want:
        why.append(f"fail code {status.get('fail')}")
    if status.get("fail_phase") != ph:
        why.append(f"fail phase {status.get('fail_phase')}")
    return not why, why


def moved_positions(built, plant):
    """The positions (names) whose monitor the logic, built with the places `built`
    (sim.hdl_params: MON_LAG, MON_BIT_E, MON_BIT_O), pairs with a bit other than the one the
    plant's monitor carries (plant: mon_lag_words, mon_bit_e, mon_bit_o). Another lag moves
    every position; another even bit D_e, E_e and S (S sits on summer e at spare_pos 0, as in
    the monitor check); another odd bit D_o and E_o."""
    if int(built["MON_LAG"]) != int(plant["mon_lag_words"]):
        return list(POSITIONS)
    e = int(built["MON_BIT_E"]) != int(plant["mon_bit_e"])
    o = int(built["MON_BIT_O"]) != int(plant["mon_bit_o"])
    return [n for i, n in enumerate(POSITIONS) if (e if i in (0, 2, 4) else o)]


class Force:
    """Replace mon[bit] with `kind` while the sequencer's state is in `phases` (numbers or
    names) and, if spare_pos is given, the spare is there:
      alt    alternates from word to word (one clk312 cycle a word: 0, 1, 0, 1, ...)
      one, zero   stuck at 1 / 0
      noise  a fair coin per word, seeded (random.Random(seed))"""
    KINDS = ("alt", "one", "zero", "noise")

    def __init__(self, bit, kind, phases, spare_pos=None, seed=1):
        if kind not in self.KINDS:
            raise ValueError(f"kind must be one of {self.KINDS}, got {kind!r}")
        if not 0 <= int(bit) <= 4:
            raise ValueError(f"mon has bits 0..4, got {bit!r}")
        self.bit, self.kind = int(bit), kind
        self.phases = {phase_num(x) for x in phases}
        if not self.phases:
            raise ValueError("no phase to force in")
        self.spare_pos = spare_pos
        self.rng = random.Random(seed)
        self.n = 0                                  # words forced

    @classmethod
    def from_cfg(cls, d):
        return cls(d["bit"], d["kind"], d["phases"], d.get("spare_pos"), d.get("seed", 1))

    def apply(self, mon, phase, spare_pos, cycle):
        if phase not in self.phases or (self.spare_pos is not None
                                        and spare_pos != self.spare_pos):
            return mon
        v = {"alt": cycle & 1, "one": 1, "zero": 0}.get(self.kind)
        if v is None:
            v = self.rng.getrandbits(1)
        self.n += 1
        return (mon & ~(1 << self.bit)) | (v << self.bit)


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
        self.forces = []         # Force: mon bits replaced
        self.phase = None
        self.phase_log = []      # (t_us, phase, codes) at every change of dut.u_seq.st
        self.pin_log = []        # (t_us, spare_pos, cal) at every change
        self.mchk_cnt = None     # the monitor check's counts, last seen in phase 9
        self.holds = {}          # code -> value its pin must show (hold_pins)
        self.hold_dev = {}       # code -> [cycles off, first (t, value)]
        self._dz = [0, 0, 0]     # dlev_zero over the last three clk312 samples
        self.rises = {"train_done": [], "train_fail": []}   # t_us of each rise, as sampled
        self._lv = {"train_done": 0, "train_fail": 0}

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

    def loop_codes(self):
        """The codes as the loops hold them: the pins, but dlev from SS-LMS's register (the
        pin is driven 0 while an error slicer is auto-zeroed)."""
        c = self.codes()
        c["dlev"] = int(self.dut.u_lms.dlev.value)
        return c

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
            st = int(dut.u_seq.st.value) if self.t0_us is not None else None
            for f in self.forces:
                mon = f.apply(mon, st, c["spare_pos"], self.cycles)
            dut.d.value = int(d) & 0xFFFFFFFF
            dut.mon.value = int(mon) & 0x1F
            self.cycles += 1
            if self.t0_us is not None:
                t = self.now_us()
                self.check_rotation(c["spare_pos"], c["cal"], t)
                if st != self.phase:
                    self.phase = st
                    self.phase_log.append((round(t, 4), st, {k: c[k] for k in TRAINED}))
                sc = (c["spare_pos"], c["cal"])
                if not self.pin_log or self.pin_log[-1][1:] != sc:
                    self.pin_log.append((round(t, 4), *sc))
                for k in self.rises:
                    v = int(getattr(dut, k).value)
                    if v and not self._lv[k]:
                        self.rises[k].append(round(t, 4))
                    self._lv[k] = v
                if st == PHASE_NUM["mon_check"]:
                    self.mchk_cnt = [int(dut.u_mchk.cnt[i].value) for i in range(5)]
                self._dz = self._dz[1:] + [int(dut.dlev_zero.value)]
                if self.holds:
                    self._check_holds(c, t)
            key = (c["tap1"], c["tap2"], c["dlev"])
            if key != self.last:
                self.last = key
                self.trace.append((self.now_us(), *key))
            if self.t0_us is not None and dut.train_done.value == 1:
                self.spare_seen.add(c["spare_pos"])
                self.pd_seen.add((c["pd_tap2"], c["pd_err"]))

    def hold_pins(self, holds):
        """From now on, count the cycles on which a held code's pin is not its value. dlev is
        driven 0 while the sequencer says dlev_zero (an error slicer auto-zeroed, the trim,
        the monitor check): its pin lags dlev_zero by a word (a flip-flop), so 0 is its
        held value while dlev_zero was high on any of the last three clk312 samples."""
        self.holds = dict(holds)
        self.hold_dev = {k: [0, None] for k in holds}

    def _check_holds(self, c, t):
        for k, v in self.holds.items():
            if c[k] == v or (k == "dlev" and c[k] == 0 and any(self._dz)):
                continue
            dev = self.hold_dev[k]
            dev[0] += 1
            if dev[1] is None:
                dev[1] = (round(t, 4), c[k])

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
        """Read a register: the address goes out at a falling edge of clk156, and reg_rdata (a
        flip-flop) shows that register from the next rising edge on."""
        dut = self.dut
        await FallingEdge(dut.clk156)
        dut.reg_addr.value = addr
        await RisingEdge(dut.clk156)
        await ReadOnly()
        return dut.reg_rdata.value.to_unsigned()

    async def status(self):
        """STATUS and FAIL through the register port, decoded (decode_status)."""
        s = await self.rd(A_STATUS)
        f = await self.rd(A_FAIL)
        return decode_status(s, f)

    async def rw_regs(self):
        """Every read-write register as it reads back: {address: value}."""
        return {a: await self.rd(a) for a in A_RW}

    async def wait_phase(self, phase, max_us):
        """Wait (word by word) until the sequencer is in `phase`, at most until max_us after
        the reset's release. Returns whether it got there."""
        ph = phase_num(phase)
        while self.now_us() < max_us:
            if int(self.dut.u_seq.st.value) == ph:
                return True
            await RisingEdge(self.dut.clk156)
        return False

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
        r["t_fail_us"] = self.rises["train_fail"][-1] if self.rises["train_fail"] else None
        return r
