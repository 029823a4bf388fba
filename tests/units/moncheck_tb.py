"""cocotb cases of crestrx_moncheck, built alone with WIN 16 and MAX 5 (not 256 and 64: a
window of 16 word cycles, 32 samples a position) and MON_BIT_E 6, MON_BIT_O 17 (not the
lane's 30 and 31, so that a bit place taken from the defaults or from the wrong parity shows).

The word is random (seeded); each position's two samples a cycle are its bit of the earlier
and of the later 32-bit word (bit MON_BIT_E for positions 0, 2, 4; MON_BIT_O for 1, 3),
flipped where the case plants a mismatch."""
import random

import cocotb
from cocotb.triggers import FallingEdge

import unit_harness as harness
from unit_common import start, u, bit

P = harness.cfg()["params"]
WIN, MAX, E, O = P["WIN"], P["MAX"], P["MON_BIT_E"], P["MON_BIT_O"]
PLACE = [E, O, E, O, E]


async def setup(dut):
    await start(dut, dict(run=0, word=0, mon2=0))
    await FallingEdge(dut.clk)


def spread(n, seed, span=WIN):
    """n mismatches over the 2*span samples (cycle, sample) of the window's first span
    cycles, the first and the last of them among them when n >= 2."""
    slots = [(c, h) for c in range(span) for h in (0, 1)]
    if n >= 2 * span:
        return set(slots)
    rng = random.Random(seed)
    pick = {slots[0], slots[-1]} if n >= 2 else set()
    rest = [x for x in slots if x not in pick]
    pick |= set(rng.sample(rest, n - len(pick)))
    return pick


async def window(dut, counts=None, seed=1, carry=None, cycles=None, after_mis=True, span=WIN):
    """Run high from the next edge for `cycles` edges (default WIN + 4). counts: mismatches a
    position inside the window (cycles 0..WIN-1 of run); after the window every sample of
    every position mismatches when after_mis (they must not count). carry(i, word, prev_word)
    -> (s0, s1) overrides what position i's monitor carries. Returns dones, bads read after
    each edge."""
    rng = random.Random(seed)
    mis = [spread(c, seed * 10 + i, span) for i, c in enumerate(counts or [0] * 5)]
    cycles = WIN + 4 if cycles is None else cycles
    dones, bads = [], []
    prev = rng.getrandbits(64)
    dut.run.value = 1
    for c in range(cycles):
        w = rng.getrandbits(64)
        m = 0
        for i in range(5):
            if carry is not None:
                s0, s1 = carry(i, w, prev)
            else:
                s0, s1 = bit(w, PLACE[i]), bit(w, 32 + PLACE[i])
            if c < WIN:
                s0 ^= int((c, 0) in mis[i])
                s1 ^= int((c, 1) in mis[i])
            elif after_mis:
                s0, s1 = 1 - s0, 1 - s1
            m |= (s0 << i) | (s1 << (5 + i))
        dut.word.value = w
        dut.mon2.value = m
        prev = w
        await FallingEdge(dut.clk)
        dones.append(int(dut.done.value))
        bads.append(u(dut.bad))
    return dones, bads


def mask(flags):
    return sum(int(f) << i for i, f in enumerate(flags))


@cocotb.test()
async def known_mismatch_counts(dut):
    """MAX mismatches pass, MAX + 1 fail, per position; the right positions flagged; done
    after the window's WIN cycles (read after the edge that follows them), not before."""
    cases = [[MAX, MAX + 1, 0, 2 * WIN, MAX - 1], [MAX + 1, MAX, MAX + 1, MAX, MAX + 1],
             [1, 0, MAX + 1, 0, 2]]
    for k, counts in enumerate(cases):
        await setup(dut)
        dones, bads = await window(dut, counts, seed=k + 1)
        want = mask(c > MAX for c in counts)
        assert dones.index(1) == WIN, f"done after edge {dones.index(1)}, expected {WIN}"
        assert bads[WIN] == want, f"counts {counts}: bad {bads[WIN]:05b}, expected {want:05b}"
        # done and bad then hold while run is high, whatever the monitors do
        assert all(dones[WIN:]) and all(b == want for b in bads[WIN:])
        assert all(b == 0 for b in bads[:WIN])
        dut.run.value = 0


@cocotb.test()
async def bit_places_even_and_odd(dut):
    """Each position's monitor carries its own bit but: position 0 the odd bit, position 1 the
    even bit, position 3 its bit one word cycle late, position 4 its two samples swapped
    between the words. Those fail; position 2 passes. Then every monitor on its own bit: none."""
    def wrong(i, w, prev):
        if i == 0:
            return bit(w, O), bit(w, 32 + O)
        if i == 1:
            return bit(w, E), bit(w, 32 + E)
        if i == 3:
            return bit(prev, O), bit(prev, 32 + O)
        if i == 4:
            return bit(w, 32 + E), bit(w, E)
        return bit(w, PLACE[i]), bit(w, 32 + PLACE[i])
    await setup(dut)
    dones, bads = await window(dut, seed=5, carry=wrong, after_mis=False)
    assert bads[WIN] == 0b11011, f"bad {bads[WIN]:05b}, expected 11011"
    dut.run.value = 0
    await setup(dut)
    dones, bads = await window(dut, seed=6, after_mis=False)
    assert dones[WIN] == 1 and bads[WIN] == 0, f"bad {bads[WIN]:05b} with every monitor right"


@cocotb.test()
async def run_low_clears(dut):
    """A window that flags every position, then run low: done and bad low at once; a new run
    counts afresh (MAX mismatches a position in each of two runs: no flag)."""
    await setup(dut)
    dones, bads = await window(dut, [2 * WIN] * 5, seed=7)
    assert bads[-1] == 0b11111
    dut.run.value = 0
    for _ in range(2):
        await FallingEdge(dut.clk)
        assert int(dut.done.value) == 0 and u(dut.bad) == 0
    for k in range(2):
        dones, bads = await window(dut, [MAX] * 5, seed=8 + k, after_mis=False)
        assert dones.index(1) == WIN and bads[WIN] == 0, f"run {k}: bad {bads[WIN]:05b}"
        dut.run.value = 0
        await FallingEdge(dut.clk)
    dones, bads = await window(dut, [MAX + 1] * 5, seed=11)
    assert dones.index(1) == WIN and bads[WIN] == 0b11111


@cocotb.test()
async def interrupted_window_starts_afresh(dut):
    """MAX mismatches in half a window, run low, then MAX in a full window: no flag (a count
    kept across run low would be 2 MAX)."""
    await setup(dut)
    dones, bads = await window(dut, [MAX] * 5, seed=12, cycles=WIN // 2, after_mis=False,
                               span=WIN // 2)
    assert not any(dones)
    dut.run.value = 0
    await FallingEdge(dut.clk)
    dones, bads = await window(dut, [MAX] * 5, seed=13, after_mis=False)
    assert dones.index(1) == WIN and bads[WIN] == 0, f"bad {bads[WIN]:05b}"
