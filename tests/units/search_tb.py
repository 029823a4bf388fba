"""cocotb cases of crestrx_search, built alone on the lane's parameters (W 7, WIN 8, BLANK 4,
SAT 1, REV 2: already small, a window is 12 word cycles and a sweep over the whole range
under 800 cycles, so nothing is shrunk).

The monitor is a model slicer (Slicer): its input is (X - code) * step + noise, so codes
below X read 1 ("raise") and codes above read 0; inside a dead band (|input| < db) the latch
alternates from decision to decision, and the monitor shows one decision in 16 of it, two a
word cycle (m[0], m[1]). Every case is seeded."""
import random

import cocotb
from cocotb.triggers import FallingEdge

import unit_harness as harness
from unit_common import start, s

P = harness.cfg()["params"]
W, WIN, BLANK, SAT, REV = P["W"], P["WIN"], P["BLANK"], P["SAT"], P["REV"]
STEP = BLANK + WIN                    # word cycles a window takes
TOP, BOT = 2 ** (W - 1) - 1, -2 ** (W - 1)


class Slicer:
    """The model slicer behind the monitor. X: the code at which its offset is cancelled;
    step: mV a code; db: dead-band half width (mV); sigma: noise (mV rms); lag: word cycles
    between a code and the monitor samples it gives (within BLANK)."""

    def __init__(self, X, step=1.0, db=0.0, sigma=0.0, seed=1, lag=1):
        self.X, self.step, self.db, self.sigma, self.lag = X, step, db, sigma, lag
        self.rng = random.Random(seed)
        self.last = 0
        self.hist = []

    def decide(self, code):
        v = (self.X - code) * self.step + self.rng.gauss(0.0, self.sigma)
        self.last = (1 - self.last) if abs(v) < self.db else int(v > 0)
        return self.last

    def samples(self, k, code):
        self.hist.append(code)
        c = self.hist[max(0, len(self.hist) - 1 - self.lag)]
        out = []
        for _ in range(2):
            for _ in range(16):           # the monitor shows the 16th decision
                d = self.decide(c)
            out.append(d)
        return out


IDLE = dict(init=0, init_val=0, run=0, m=0, hold=0, hold_val=0)


async def setup(dut):
    await start(dut, IDLE)
    await FallingEdge(dut.clk)


async def init_to(dut, v):
    dut.init_val.value = v
    dut.init.value = 1
    await FallingEdge(dut.clk)
    dut.init.value = 0


async def run(dut, monitor, cycles, stop_at_done=True, drop=True):
    """run high for up to `cycles` edges; monitor(k, code) gives the two samples for edge k
    (k = 0 the first edge that sees run high). Returns the codes and dones read after each
    edge, and the code at run's rise."""
    code0 = s(dut.code)
    codes, dones = [], []
    dut.run.value = 1
    for k in range(cycles):
        m0, m1 = monitor(k, s(dut.code))
        dut.m.value = (m1 << 1) | m0
        await FallingEdge(dut.clk)
        codes.append(s(dut.code))
        dones.append(int(dut.done.value))
        if stop_at_done and dones[-1]:
            break
    if drop:
        dut.run.value = 0
        await FallingEdge(dut.clk)
    return code0, codes, dones


def reversals(code0, codes):
    """Direction changes of the code's steps."""
    n, last, prev = 0, 0, code0
    for c in codes:
        d = (c > prev) - (c < prev)
        if d and last and d != last:
            n += 1
        if d:
            last = d
        prev = c
    return n


def first_done(dones):
    return dones.index(1) if 1 in dones else None


async def clean_case(dut, start_code, B):
    """A slicer with no noise and no dead band whose decision changes between B - 1 (raise)
    and B (lower). Known answer: done at code B, after (B - start) + 3 windows from below and
    (start - B + 1) + 3 from above, each window BLANK + WIN cycles; REV reversals before."""
    await setup(dut)
    await init_to(dut, start_code)
    sl = Slicer(B - 0.5, lag=BLANK)            # the longest lag the blanking allows
    code0, codes, dones = await run(dut, sl.samples, 200 * STEP)
    k = first_done(dones)
    assert k is not None, f"no done from {start_code} (code {codes[-1]})"
    n_win = (B - start_code + 3) if start_code < B else (start_code - B + 1 + 3)
    assert k == n_win * STEP - 1, f"done after edge {k}, expected {n_win} windows ({n_win * STEP - 1})"
    assert codes[k] == B, f"ended at {codes[k]}, expected {B}"
    assert reversals(code0, codes[:k]) >= REV
    # every step of the sweep lands on a window end
    for i in range(1, k + 1):
        if codes[i] != codes[i - 1]:
            assert (i + 1) % STEP == 0, f"code stepped after edge {i}, not a window end"


@cocotb.test()
async def clean_from_below(dut):
    await clean_case(dut, -10, 17)


@cocotb.test()
async def clean_from_above(dut):
    await clean_case(dut, 50, 17)


async def model_case(dut, start_code, X, db=0.6, sigma=0.15, seed=3, max_extra=4):
    """A dead band around X (code X inside it, X +- 1 outside) and noise: done within 1 code
    of X, after REV reversals, within |start - X| + 3 + max_extra windows."""
    await setup(dut)
    await init_to(dut, start_code)
    sl = Slicer(X, db=db, sigma=sigma, seed=seed)
    code0, codes, dones = await run(dut, sl.samples, 200 * STEP)
    k = first_done(dones)
    assert k is not None, f"no done from {start_code}, X {X} (code {codes[-1]})"
    assert abs(codes[k] - X) <= 1, f"ended at {codes[k]}, X {X}"
    n_rev = reversals(code0, codes[:k])
    assert n_rev >= REV, f"done after {n_rev} reversals"
    n_win = (k + 1) / STEP
    assert n_win == int(n_win), f"done after edge {k}: not at a window end"
    assert n_win <= abs(start_code - X) + 3 + max_extra, f"{n_win} windows from {start_code}"
    return codes[k], n_win


@cocotb.test()
async def model_from_below(dut):
    await model_case(dut, -20, 9)


@cocotb.test()
async def model_from_above(dut):
    await model_case(dut, 40, 9)


@cocotb.test()
async def model_inside_dead_band(dut):
    for seed in (1, 2, 3, 4):
        await model_case(dut, 9, 9, db=0.6, seed=seed)


@cocotb.test()
async def model_near_top_rail(dut):
    # X one code inside the rail, and half a code (the rail reads lower, one below raise)
    await model_case(dut, 0, TOP - 1)
    await model_case(dut, 20, TOP - 0.5, db=0.3)


@cocotb.test()
async def model_near_bottom_rail(dut):
    await model_case(dut, 0, BOT + 1)
    await model_case(dut, -20, BOT + 0.5, db=0.3)


# ---- monitors that must never give done ----
async def never_done(dut, monitor, rail, start_code=0, windows=160):
    await setup(dut)
    await init_to(dut, start_code)
    code0, codes, dones = await run(dut, monitor, windows * STEP)
    assert 1 not in dones, f"done at edge {first_done(dones)}, code {codes[first_done(dones)]}"
    assert codes[-1] == rail, f"code {codes[-1]}, expected the rail {rail}"


@cocotb.test()
async def alternating_word_to_word_never_done(dut):
    # each 32-bit word's sample alternates: 8 ones in 16, never decisive: sweeps up to the rail
    await never_done(dut, lambda k, c: (0, 1), TOP)


@cocotb.test()
async def alternating_cycle_to_cycle_never_done(dut):
    await never_done(dut, lambda k, c: (k % 2, k % 2), TOP, start_code=-30)


@cocotb.test()
async def noise_never_done(dut):
    rng = random.Random(7)
    await never_done(dut, lambda k, c: (rng.getrandbits(1), rng.getrandbits(1)), TOP)


@cocotb.test()
async def stuck_never_done(dut):
    await never_done(dut, lambda k, c: (1, 1), TOP)
    await never_done(dut, lambda k, c: (0, 0), BOT)


@cocotb.test()
async def offset_beyond_range_sits_at_rail(dut):
    await never_done(dut, Slicer(TOP + 20, sigma=0.2).samples, TOP, start_code=40)
    await never_done(dut, Slicer(BOT - 20, sigma=0.2).samples, BOT, start_code=-40)


# ---- scripted windows: thresholds, the half window, REV, the bracket's middle ----
def scripted(ones_per_window):
    """Window w's counted samples hold ones_per_window[w] ones (first samples first, m[0]
    before m[1]); its BLANK cycles carry the other value, which must not count."""
    def mon(k, code):
        w, pos = divmod(k, STEP)
        n = ones_per_window[min(w, len(ones_per_window) - 1)]
        if pos < BLANK:
            v = 0 if n >= WIN else 1
            return v, v
        j = pos - BLANK
        return int(2 * j < n), int(2 * j + 1 < n)
    return mon


@cocotb.test()
async def scripted_windows(dut):
    """From 0: 0 ones lowers (no reversal: the first decisive window), 8 (exactly half) and
    14 decide nothing (the sweep goes on down), 15 raises (reversal 1, lo = -3), 2 and 8
    decide nothing (up), 1 lowers at 2 (reversal 2, hi stays 0, the lowest), and the next
    window ends the search at (lo + hi + 1) >> 1 = -1 with done."""
    assert (WIN, SAT, REV) == (8, 1, 2)
    wins = [0, 8, 14, 15, 8, 2, 8, 8, 1, 8]
    expect = [-1, -2, -3, -2, -1, 0, 1, 2, 1, -1]
    await setup(dut)
    await init_to(dut, 0)
    code0, codes, dones = await run(dut, scripted(wins), len(wins) * STEP + 3 * STEP,
                                    stop_at_done=False, drop=False)
    got = [codes[(w + 1) * STEP - 1] for w in range(len(wins))]
    assert got == expect, f"codes after each window {got}, expected {expect}"
    k = first_done(dones)
    assert k == len(wins) * STEP - 1, f"done after edge {k}, expected {len(wins) * STEP - 1}"
    # the code then stays (and done with it) while run is high
    assert all(c == -1 for c in codes[k:]) and all(dones[k:])


async def scripted_case(dut, wins, expect, extra=3):
    await setup(dut)
    await init_to(dut, 0)
    code0, codes, dones = await run(dut, scripted(wins), len(wins) * STEP + extra * STEP,
                                    stop_at_done=False, drop=False)
    got = [codes[(w + 1) * STEP - 1] for w in range(len(wins))]
    assert got == expect, f"windows {wins}: codes after each {got}, expected {expect}"
    k = first_done(dones)
    assert k == len(wins) * STEP - 1, f"done after edge {k}, expected {len(wins) * STEP - 1}"
    dut.run.value = 0
    await FallingEdge(dut.clk)


@cocotb.test()
async def bracket_keeps_highest_raise_and_lowest_lower(dut):
    """lo is the highest code that read raise, hi the lowest that read lower, not the last:
    raises at 0 and 1, a lower at 2 (reversal 1), down through two undecided windows to a raise
    at -1 (reversal 2): the end is (1 + 2 + 1) >> 1 = 2, not (-1 + 2 + 1) >> 1 = 1. And the
    mirror: lowers at 0 and -1, a raise at -2, up to a lower at 1: (-2 - 1 + 1) >> 1 = -1."""
    await scripted_case(dut, [16, 16, 0, 8, 8, 16, 8], [1, 2, 1, 0, -1, 0, 2])
    await scripted_case(dut, [0, 0, 16, 8, 8, 0, 8], [-1, -2, -1, 0, 1, 0, -1])


@cocotb.test()
async def a_new_run_starts_afresh(dut):
    """A run abandoned after its first reversal, then a new run from the restored code: the new
    one takes as many windows as a first one ((B - start) + 3): nothing of the old run's
    reversals, direction or bracket is kept."""
    await setup(dut)
    await init_to(dut, 0)
    B = 5
    code0, codes, dones = await run(dut, Slicer(B - 0.5).samples, (B + 1) * STEP + 2,
                                    stop_at_done=False)
    assert 1 not in dones and s(dut.code) == 0
    code0, codes, dones = await run(dut, Slicer(B - 0.5).samples, 40 * STEP)
    k = first_done(dones)
    assert k == (B + 3) * STEP - 1, f"done after edge {k}, expected {(B + 3) * STEP - 1}"
    assert codes[k] == B


@cocotb.test()
async def half_windows_are_no_reversal(dut):
    """After a lower and a raise (one reversal), windows of exactly half ones: the code
    goes on up, never done."""
    wins = [0, 15] + [WIN] * 12
    await setup(dut)
    await init_to(dut, 0)
    code0, codes, dones = await run(dut, scripted(wins), len(wins) * STEP,
                                    stop_at_done=False, drop=False)
    assert 1 not in dones
    got = [codes[(w + 1) * STEP - 1] for w in range(len(wins))]
    expect = [-1] + list(range(0, len(wins) - 1))
    assert got == expect, f"codes after each window {got}, expected {expect}"


# ---- hold, init, abandon ----
@cocotb.test()
async def hold_follows_hold_val_and_reads_done(dut):
    await setup(dut)
    await init_to(dut, 4)
    dut.hold.value = 1
    for runv in (1, 0):
        dut.run.value = runv
        for v in (23, -40, TOP, BOT, 0):
            dut.hold_val.value = v
            dut.m.value = 0b11 if v < 0 else 0   # a monitor asking the other way
            for _ in range(3):
                await FallingEdge(dut.clk)
                assert s(dut.code) == v, f"code {s(dut.code)}, hold_val {v} (run {runv})"
                assert int(dut.done.value) == 1
    dut.hold.value = 0
    dut.run.value = 0
    await FallingEdge(dut.clk)
    assert int(dut.done.value) == 0


@cocotb.test()
async def one_cycle_hold_is_the_start_code(dut):
    """An override held for a single cycle during a run: the code is hold_val, and a search
    abandoned after it goes back to hold_val (the code it had when it started), not to the code
    before the override."""
    await setup(dut)
    await init_to(dut, 5)
    dut.run.value = 1
    dut.m.value = 0b11
    for _ in range(3):
        await FallingEdge(dut.clk)
    dut.hold.value, dut.hold_val.value = 1, 20
    await FallingEdge(dut.clk)
    dut.hold.value = 0
    assert s(dut.code) == 20
    code0, codes, dones = await run(dut, Slicer(40.5).samples, 3 * STEP + 2, stop_at_done=False)
    assert codes[-1] == 23, codes[-1]
    assert s(dut.code) == 20, f"abandoned after a one-cycle hold: code {s(dut.code)}, expected 20"


@cocotb.test()
async def init_loads_init_val(dut):
    await setup(dut)
    for v in (-37, TOP, BOT, 12):
        await init_to(dut, v)
        assert s(dut.code) == v, f"code {s(dut.code)} after init to {v}"
        assert int(dut.done.value) == 0
    # init also ends a finished search: done low, the code init_val
    sl = Slicer(5.5)
    await run(dut, sl.samples, 100 * STEP, drop=False)
    assert int(dut.done.value) == 1 and s(dut.code) == 6
    await init_to(dut, -3)
    assert s(dut.code) == -3 and int(dut.done.value) == 0
    dut.run.value = 0


@cocotb.test()
async def run_falling_before_done_restores_start(dut):
    await setup(dut)
    await init_to(dut, 5)
    # abandoned after 3 windows: back to 5
    code0, codes, dones = await run(dut, Slicer(30.5).samples, 3 * STEP + 2, stop_at_done=False)
    assert codes[-1] == 8, codes[-1]
    assert s(dut.code) == 5, f"code {s(dut.code)} after an abandoned search, expected 5"
    # a search that ends keeps its code when run falls
    code0, codes, dones = await run(dut, Slicer(10.5).samples, 100 * STEP)
    assert dones[-1] == 1 and codes[-1] == 11
    assert s(dut.code) == 11 and int(dut.done.value) == 0
    await FallingEdge(dut.clk)
    assert s(dut.code) == 11
    # the next search starts from the code in use, and an abandoned one goes back to it
    code0, codes, dones = await run(dut, Slicer(-30.5).samples, 4 * STEP + 5, stop_at_done=False)
    assert codes[-1] == 7, codes[-1]
    assert s(dut.code) == 11, f"code {s(dut.code)} after an abandoned search, expected 11"
