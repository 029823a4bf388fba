"""cocotb cases of crestrx_sslms, built alone (tests/test_logic_units.py says which parameters
each build has and why).

Two kinds of stimulus:
- votes: each word cycle the test chooses the four error samples outright (the data bit b(k),
  the two before it and the error sign, at the bit places the header gives for MON_BIT_E and
  MON_BIT_O) so that the cycle casts a chosen vote on each code; samples whose data bit is 0
  carry random b(k-1), b(k-2) (they must not vote) and the other bits of the word and mon2
  are random (a wrong bit place reads noise). The codes are compared, cycle by cycle, with
  the header's rule: each code integrates its votes and steps by one at +-K.
- channel: a small linear channel model (h0, h1, h2 in mV, a tap or level LSB of 1 mV,
  Gaussian noise, seeded) with the DFE on the codes the module drives: the data are the
  model's decisions and each error sample is the model's summer output at the monitor's bit
  against +dlev. The codes must go to the ones that cancel h1 and h2 and match h0."""
import random

import cocotb
from cocotb.triggers import FallingEdge

import unit_harness as harness
from unit_common import start, s, u

P = harness.cfg()["params"]
K_TAP, K_LEV, REV, WIN, BAND = P["K_TAP"], P["K_LEV"], P["REV"], P["WIN"], P["BAND"]
E, O = P["MON_BIT_E"], P["MON_BIT_O"]
DLEV_START = 32
# the four samples of a word pair: (data bit k, k-1, k-2) as places in ext = {word, prev},
# where ext[k + 2] = word[k] and ext[1:0] = the previous pair's word[63:62]; the mon2 bit
PLACES = [(E + 2, E + 1, E, 2), (O + 2, O + 1, O, 3),
          (E + 34, E + 33, E + 32, 7), (O + 34, O + 33, O + 32, 8)]
RANGES = {"tap1": (-32, 31), "tap2": (-32, 31), "dlev": (0, 63)}
NAMES = ("dlev", "tap1", "tap2")
HOLD_BIT = {"tap1": 0, "tap2": 1, "dlev": 2}

# no sample votes and none has data bit 0: every data bit 1, every b(k-1), b(k-2) 1, the even
# samples' error bits 1 and the odd ones' 0 (votes +1 +1 -1 -1 on every code)
NEUTRAL_WORD, NEUTRAL_MON2 = (1 << 64) - 1, (1 << 2) | (1 << 7)
IDLE = dict(init=0, run=0, word=NEUTRAL_WORD, mon2=NEUTRAL_MON2, hold=0, hold_tap1=0,
            hold_tap2=0, hold_dlev=0)


LAT = None      # word cycles from a pair's samples to the codes they move (probe_latency)
JUDGE = None    # cycles from a window's last edge to the edge that raises done or fail_cor


def halt(dut):
    """run low, and the word and mon2 neutral (no votes, no data-0 sample: nothing left in a
    pipeline)."""
    dut.run.value = 0
    dut.word.value = NEUTRAL_WORD
    dut.mon2.value = NEUTRAL_MON2


async def init(dut):
    dut.init.value = 1
    await FallingEdge(dut.clk)
    dut.init.value = 0


def odd_sample(e):
    """(word, mon2) with the earlier odd sample alone voting: its data bit 1 (bit MON_BIT_O of
    the word), the two before it 0, its error bit e: votes (dlev, tap1, tap2) = (-1, +1, +1)
    for e = 0, (+1, -1, -1) for e = 1. Every other sample has data bit 0 and error bit 0 (the
    bits set are no other sample's data bit, whatever the places)."""
    return 1 << O, e << 3


async def probe_latency(dut):
    """The header gives the update rule and the windows, not the pipeline: the cycles from a
    word pair's samples to the step they cause (LAT) and from a window's last edge to the done
    it gives (JUDGE) are measured once a build, each must be 0 or 1, and every exact check
    allows just that many. The probe: the earlier odd sample alone votes +1 on the taps and -1
    on dlev for K cycles, then the other way for K: each code steps both ways; then no votes:
    done at the first window's end."""
    global LAT, JUDGE
    halt(dut)
    await FallingEdge(dut.clk)
    K = max(K_TAP, K_LEV)
    assert K_TAP == K_LEV and 2 * K + 2 < WIN
    plan = [odd_sample(0)] * K + [odd_sample(1)] * K
    dut.run.value = 1
    step_at, done_at = None, None
    for j in range(WIN + 4):
        dut.word.value, dut.mon2.value = plan[j] if j < len(plan) else (0, 0)  # 0: data-0, e 0
        await FallingEdge(dut.clk)
        if step_at is None and s(dut.tap1) != 0:
            step_at = j
        if done_at is None and int(dut.done.value):
            done_at = j
    halt(dut)
    await FallingEdge(dut.clk)
    assert step_at is not None, "tap1 never stepped on K_TAP votes"
    LAT = step_at - (K_TAP - 1)
    assert LAT in (0, 1), f"vote latency {LAT} cycles"
    assert done_at is not None, "no done after every code stepped up and down"
    JUDGE = done_at - (WIN - 1)
    assert JUDGE in (0, 1), f"done {JUDGE} cycles after the window's last edge"
    await init(dut)


async def setup(dut):
    await start(dut, IDLE)
    await FallingEdge(dut.clk)
    await init(dut)
    if LAT is None:
        await probe_latency(dut)


def codes(dut):
    return dict(tap1=s(dut.tap1), tap2=s(dut.tap2), dlev=u(dut.dlev))


def state(dut):
    return dict(codes(dut), done=int(dut.done.value), fail_pin=int(dut.fail_pin.value),
                fail_cor=int(dut.fail_cor.value), pinned=u(dut.pinned))


# ---- the vote driver ----
class Votes:
    """Makes (word, mon2) for a word cycle from the votes wanted on (dlev, tap1, tap2). The
    places must not overlap (a build with MON_BIT_E and MON_BIT_O apart, none below 2)."""

    def __init__(self, seed=1):
        self.rng = random.Random(seed)
        used = set()
        for pl in PLACES:
            for x in pl[:3]:
                assert 2 <= x < 66 and x not in used, "places overlap: not a vote build"
                used.add(x)

    def n_for(self, v):
        par = {x % 2 for x in v}
        assert len(par) == 1, f"votes {v}: mixed parity"
        par = par.pop()
        lo = max(abs(x) for x in v)
        ns = [n for n in range(lo, 5) if n % 2 == par]
        assert ns, f"votes {v}: more than 4"
        return self.rng.choice(ns)

    def make(self, v, e_zero=0, n=None):
        """v = (dlev, tap1, tap2) votes of this cycle. e_zero: how many of the samples whose
        data bit is 0 read 1 (for the correlation check), as a count."""
        rng = self.rng
        n = self.n_for(v) if n is None else n
        assert all(abs(x) <= n and (n - x) % 2 == 0 for x in v), (v, n)
        slots = rng.sample(range(4), 4)
        vote_slots, zero_slots = slots[:n], slots[n:]
        # per code, which of the voting samples vote +1: (n + v) / 2 of them
        plus = [set(rng.sample(vote_slots, (n + x) // 2)) for x in v]
        ext = rng.getrandbits(66)
        mon2 = rng.getrandbits(10)

        def setb(x, i, b):
            return (x | (1 << i)) if b else (x & ~(1 << i))
        n_e1 = int(e_zero)
        for sl in vote_slots:
            bk, b1, b2, m = PLACES[sl]
            e = int(sl in plus[0])                     # dlev: +1 when e = 1
            ext = setb(ext, bk, 1)
            ext = setb(ext, b1, e if sl in plus[1] else 1 - e)
            ext = setb(ext, b2, e if sl in plus[2] else 1 - e)
            mon2 = setb(mon2, m, e)
        for i, sl in enumerate(zero_slots):
            bk, b1, b2, m = PLACES[sl]
            ext = setb(ext, bk, 0)
            mon2 = setb(mon2, m, int(i < n_e1))
        assert n_e1 <= len(zero_slots)
        return ext, mon2


class Rule:
    """The header's rule for the codes, cycle by cycle."""

    def __init__(self, dlev=DLEV_START, tap1=0, tap2=0):
        self.c = dict(dlev=dlev, tap1=tap1, tap2=tap2)
        self.a = dict(dlev=0, tap1=0, tap2=0)
        self.pn = dict(dlev=0, tap1=0, tap2=0)
        self.q = [(0, 0, 0)] * LAT          # votes on their way (the module's latency)

    def halt(self):
        """run low: the accumulators and the votes on their way dropped; codes kept."""
        self.a = dict(dlev=0, tap1=0, tap2=0)
        self.q = [(0, 0, 0)] * LAT

    def step(self, v, hold=None):
        """One edge with run high: the votes of this cycle's samples go in, those of LAT cycles
        ago are integrated; a held code follows its value at once."""
        self.q.append(tuple(v))
        v = self.q.pop(0)
        hold = hold or {}
        for name, x in zip(NAMES, v):
            if name in hold:
                self.c[name], self.a[name] = hold[name], 0
                continue
            k = K_LEV if name == "dlev" else K_TAP
            lo, hi = RANGES[name]
            a = self.a[name] + x
            if abs(a) >= k:
                self.a[name] = 0
                up = a > 0
                if (up and self.c[name] == hi) or (not up and self.c[name] == lo):
                    self.pn[name] += 1
                else:
                    self.c[name] += 1 if up else -1
                    self.pn[name] = 0
            else:
                self.a[name] = a

    def pinned(self):
        return sum((self.pn[n] >= REV) << HOLD_BIT[n] for n in NAMES)


async def drive(dut, vd, plan, hold=None, rule=None, check=True, stop=None):
    """Drive the votes of plan (a list of (dlev, tap1, tap2), or of (votes, e_zero)) with run
    high; compare the codes with the rule after every edge. Returns the states read after
    each edge."""
    out = []
    dut.run.value = 1
    for j, item in enumerate(plan):
        v, ez, n = (tuple(item) + (0, None))[:3] if isinstance(item[0], tuple) else (item, 0, None)
        ext, mon2 = vd.make(v, ez, n)
        dut.word.value = ext >> 2           # ext[1:0] is the module's memory: no place uses it
        dut.mon2.value = mon2
        if rule is not None:
            rule.step(v, hold)
        await FallingEdge(dut.clk)
        st = state(dut)
        out.append(st)
        if check and rule is not None:
            got = {k: st[k] for k in NAMES}
            assert got == rule.c, f"edge {j}: codes {got}, the rule's {rule.c} (votes {v})"
            assert st["pinned"] == rule.pinned(), f"edge {j}: pinned {st['pinned']:03b}, the rule's {rule.pinned():03b}"
        if stop and stop(st):
            break
    return out


def const(v, n):
    return [tuple(v)] * n


# ======================================= vote cases ==========================================
@cocotb.test()
async def votes_step_each_code_at_k(dut):
    """One code at a time pushed by +-2 votes a cycle (the others 0): it steps by one every
    K/2 cycles, exactly as the rule; a data-0 sample never votes."""
    await setup(dut)
    vd = Votes(seed=11)
    rule = Rule()
    for name in ("tap1", "tap2", "dlev"):
        for sign in (+1, -1, -1, +1):
            v = [0, 0, 0]
            v[NAMES.index(name)] = 2 * sign
            await drive(dut, vd, const(v, 3 * K_TAP), rule=rule)
            # run low between pushes clears the accumulators, keeps the codes
            halt(dut)
            await FallingEdge(dut.clk)
            rule.halt()
            assert codes(dut) == rule.c
    st = codes(dut)
    assert st == dict(dlev=DLEV_START, tap1=0, tap2=0), st


@cocotb.test()
async def votes_odd_and_mixed_follow_the_rule(dut):
    """Random votes (seeded) on all three codes at once, odd and even, with the sign of each
    chosen per sample: the codes follow the rule cycle by cycle for 600 cycles, drifting so
    that each code walks away from its start and back."""
    await setup(dut)
    vd = Votes(seed=5)
    rng = random.Random(9)
    rule = Rule()
    plan = []
    for seg in range(12):
        bias = [rng.choice((-1, 0, 1)) for _ in range(3)]
        for _ in range(50):
            n = rng.choice((1, 2, 3, 4))
            v = []
            for b in bias:
                choices = [x for x in range(-n, n + 1, 2)]
                w = [max(0.05, 1 + b * x / n) for x in choices]
                v.append(rng.choices(choices, w)[0])
            plan.append(tuple(v))
    await drive(dut, vd, plan, rule=rule)


@cocotb.test()
async def done_at_window_end_when_every_code_dithers(dut):
    """In the first window each code steps up then down (one code a cycle at +-4 votes); done
    rises at the window's end (WIN cycles after run's rise) and not before."""
    await setup(dut)
    vd = Votes(seed=2)
    plan = []
    for i in range(3):
        for sgn in (+4, -4):
            v = [0, 0, 0]
            v[i] = sgn
            plan += const(v, K_TAP // 4 if i else K_LEV // 4)
    plan += const((0, 0, 0), WIN + 4 - len(plan))
    rule = Rule()
    out = await drive(dut, vd, plan, rule=rule, check=True)
    dones = [o["done"] for o in out]
    assert dones.index(1) == WIN - 1 + JUDGE, f"done after edge {dones.index(1)}, window end {WIN - 1}"
    assert all(dones[WIN - 1 + JUDGE:]), "done fell with run still high"
    # run low clears done; a new run whose codes stand still gives no done; nor after init
    halt(dut)
    await FallingEdge(dut.clk)
    assert int(dut.done.value) == 0, "done kept with run low"
    rule.halt()
    out = await drive(dut, vd, const((0, 0, 0), WIN + 4), rule=rule)
    assert not any(o["done"] for o in out), "done in a new run whose codes stood still"
    dut.init.value = 1
    await FallingEdge(dut.clk)
    dut.init.value = 0
    assert int(dut.done.value) == 0
    halt(dut)


def dither(i, amp, k=4):
    """Code i up by amp codes and back down, at one step a cycle."""
    plan = []
    for sgn in (+4, -4):
        v = [0, 0, 0]
        v[i] = sgn
        plan += const(v, amp * k // 4)
    return plan


@cocotb.test()
async def done_needs_every_code_within_band(dut):
    """tap1 goes up BAND codes and back (excursion BAND: converged); then, after init, up
    BAND + 1 and back (not converged); then a window in which dlev only rises, and one in which
    tap2 stands still: no done."""
    for amp, want in ((BAND, 1), (BAND + 1, 0)):
        await setup(dut)
        vd = Votes(seed=3 + amp)
        plan = dither(1, amp, K_TAP) + dither(2, 1, K_TAP) + dither(0, 1, K_LEV)
        assert len(plan) < WIN - 2
        plan += const((0, 0, 0), WIN + 1 - len(plan))
        out = await drive(dut, vd, plan, rule=Rule())
        assert out[WIN - 1 + JUDGE]["done"] == want, f"tap1 excursion {amp}: done {out[WIN - 1 + JUDGE]['done']}"
        assert not any(o["done"] for o in out[:WIN - 1 + JUDGE])
        halt(dut)
    # each code in turn: a window in which it only rises by one (the others dither), and one
    # in which it does not step at all: no done
    for i, name in enumerate(NAMES):
        others = [j for j in range(3) if j != i]
        up = [0, 0, 0]
        up[i] = 4
        kk = K_LEV if name == "dlev" else K_TAP
        for plan_i in (const(tuple(up), kk // 4), []):
            await setup(dut)
            vd = Votes(seed=8 + i)
            plan = plan_i + dither(others[0], 1, K_TAP) + dither(others[1], 1, K_TAP)
            plan += const((0, 0, 0), WIN + 2 - len(plan))
            out = await drive(dut, vd, plan, rule=Rule())
            assert not any(o["done"] for o in out), \
                f"done with {name} {'only rising' if plan_i else 'standing still'}"
            halt(dut)


@cocotb.test()
async def held_code_follows_its_value_and_counts_converged(dut):
    """tap1 held: it follows hold_tap1 (with run high and low) whatever its votes, never pins;
    with tap2 and dlev dithering, done at the window end."""
    await setup(dut)
    vd = Votes(seed=4)
    dut.hold.value = 0b001
    for hv in (-7, 31, -32, 5):
        dut.hold_tap1.value = hv
        await FallingEdge(dut.clk)
        assert s(dut.tap1) == hv, f"run low: tap1 {s(dut.tap1)}, hold_tap1 {hv}"
    rule = Rule(tap1=5)
    plan = []
    for i in range(12):
        plan.append((0, 4, 0))           # tap1's votes push up: held, it stays
    plan += dither(2, 1, K_TAP) + dither(0, 1, K_LEV)
    plan += const((0, 4, 0), WIN + 1 - len(plan))
    out = await drive(dut, vd, plan, hold={"tap1": 5}, rule=rule)
    assert out[WIN - 1 + JUDGE]["done"] == 1, "a held code does not count as converged"
    assert all(o["pinned"] == 0 and o["fail_pin"] == 0 for o in out)
    halt(dut)
    await FallingEdge(dut.clk)
    # held tap2 and dlev too, with run low and high
    dut.hold.value = 0b111
    dut.hold_tap2.value = -20
    dut.hold_dlev.value = 50
    await FallingEdge(dut.clk)
    assert codes(dut) == dict(tap1=5, tap2=-20, dlev=50), codes(dut)
    dut.hold_dlev.value = 1
    dut.run.value = 1
    dut.word.value = (1 << 64) - 1
    dut.mon2.value = (1 << 10) - 1
    for _ in range(3):
        await FallingEdge(dut.clk)
    assert codes(dut) == dict(tap1=5, tap2=-20, dlev=1), codes(dut)
    halt(dut)
    dut.hold.value = 0
    # each code held in turn, the other two dithering: done at the window end
    for i, name in enumerate(NAMES):
        await setup(dut)
        vd = Votes(seed=40 + i)
        hv = {"dlev": 50, "tap1": -9, "tap2": 12}[name]
        dut.hold.value = 1 << HOLD_BIT[name]
        getattr(dut, "hold_" + name).value = hv
        others = [j for j in range(3) if j != i]
        plan = dither(others[0], 1, K_TAP) + dither(others[1], 1, K_TAP)
        push = [0, 0, 0]
        push[i] = 4                          # the held code's votes push it: it stays
        plan += const(tuple(push), WIN + 1 - len(plan))
        st = dict(dlev=DLEV_START, tap1=0, tap2=0)
        st[name] = hv
        out = await drive(dut, vd, plan, hold={name: hv}, rule=Rule(**st))
        assert out[WIN - 1 + JUDGE]["done"] == 1, f"held {name}: no done"
        assert not any(o["done"] for o in out[:WIN - 1 + JUDGE])
        halt(dut)
        dut.hold.value = 0


async def pin_case(dut, name, sign, seed):
    await setup(dut)
    vd = Votes(seed=seed)
    v = [0, 0, 0]
    i = NAMES.index(name)
    v[i] = 4 * sign
    lo, hi = RANGES[name]
    start_c = DLEV_START if name == "dlev" else 0
    to_rail = (hi - start_c) if sign > 0 else (start_c - lo)
    rule = Rule()
    out = await drive(dut, vd, const(v, to_rail + REV + 4), rule=rule)
    bit = 1 << HOLD_BIT[name]
    # K/4 cycles a step: the REV-th step beyond the rail is at edge (to_rail + REV) * K/4 - 1
    per = (K_LEV if name == "dlev" else K_TAP) // 4
    assert per == 1
    j_pin = to_rail + REV - 1 + LAT
    pins = [o["pinned"] for o in out]
    fails = [o["fail_pin"] for o in out]
    assert pins.index(bit) == j_pin, f"{name}: pinned {bit:03b} after edge {pins.index(bit)}, expected {j_pin}"
    assert set(pins[:j_pin]) == {0} and set(pins[j_pin:]) == {bit}, pins
    assert fails.index(1) == j_pin + 1, f"fail_pin after edge {fails.index(1)}, expected {j_pin + 1}"
    assert not any(o["fail_cor"] or o["done"] for o in out)
    # pinned still reads after run falls (STATUS[14:12]); init clears it
    halt(dut)
    await FallingEdge(dut.clk)
    assert u(dut.pinned) == bit and int(dut.fail_pin.value) == 0
    dut.init.value = 1
    await FallingEdge(dut.clk)
    dut.init.value = 0
    assert u(dut.pinned) == 0
    assert codes(dut) == dict(tap1=0, tap2=0, dlev=DLEV_START), "init does not restore the start codes"


@cocotb.test()
async def pinned_tap1_top(dut):
    await pin_case(dut, "tap1", +1, 21)


@cocotb.test()
async def pinned_tap2_bottom(dut):
    await pin_case(dut, "tap2", -1, 22)


@cocotb.test()
async def pinned_dlev_top(dut):
    await pin_case(dut, "dlev", +1, 23)


@cocotb.test()
async def pinned_dlev_bottom(dut):
    await pin_case(dut, "dlev", -1, 24)


@cocotb.test()
async def pinned_needs_rev_in_a_row(dut):
    """tap1 at its rail asks beyond it REV - 1 times, steps back, goes to the rail again and
    asks REV - 1 times more: no pin; one more: pinned."""
    await setup(dut)
    vd = Votes(seed=31)
    plan = const((0, 4, 0), 31 + REV - 1) + const((0, -4, 0), 1) + const((0, 4, 0), 1 + REV - 1)
    rule = Rule()
    out = await drive(dut, vd, plan + const((0, 0, 0), LAT), rule=rule)
    assert not any(o["pinned"] or o["fail_pin"] for o in out), "pinned without REV in a row"
    out = await drive(dut, vd, const((0, 4, 0), 1) + const((0, 0, 0), LAT + 1), rule=rule)
    assert out[LAT]["pinned"] == 1 and out[LAT + 1]["fail_pin"] == 1, out


async def cor_case(dut, n_e1, seed):
    """Window 1: two samples a cycle whose data bit is 0 (none in the window's last cycle or
    two, which the module's window takes or drops after its latency): n0 = 2 (WIN - 1 - LAT);
    n_e1 of them read 1, in the window's first cycles; the other two samples vote and cancel."""
    await setup(dut)
    vd = Votes(seed=seed)
    plan, left = [], n_e1
    for j in range(WIN - 1 - LAT):
        ez = min(2, left)
        left -= ez
        plan.append(((0, 0, 0), ez, 2))
    assert left == 0
    plan += [((0, 0, 0), 0, 4)] * (4 + LAT)  # the window's last cycles and after: 4 voting samples
    out = await drive(dut, vd, plan, rule=Rule())
    return [o["fail_cor"] for o in out], out


@cocotb.test()
async def fail_cor_more_than_an_eighth(dut):
    await setup(dut)                 # measures LAT
    n0 = 2 * (WIN - 1 - LAT)        # the window's last cycle (of samples LAT cycles old) not counted
    lim = n0 // 8
    fc, out = await cor_case(dut, lim, 41)
    assert not any(fc), f"fail_cor with {lim} of {n0} data-0 samples reading 1"
    fc, out = await cor_case(dut, lim + 1, 42)
    assert fc.index(1) == WIN - 1 + JUDGE, f"fail_cor after edge {fc.index(1) if 1 in fc else None}, expected the window end {WIN - 1}"
    assert not any(o["fail_pin"] or o["done"] for o in out)


@cocotb.test()
async def prev_pair_bits_vote_for_bit_0(dut):
    """Built with MON_BIT_E 0: the earlier word's even sample is bit 0, its b(k-1) and b(k-2)
    bits 63 and 62 of the word pair before; the later word's even sample is bit 32, with bits
    31 and 30. Each cycle those two samples vote with random bits (the odd ones have data bit
    0), and the codes follow the rule for 300 cycles."""
    assert E == 0 and O >= 3 and O + 34 < 62 + 2, "a build with MON_BIT_E 0"
    await setup(dut)
    rng = random.Random(77)
    n = 300
    smp = [[(rng.getrandbits(1), rng.getrandbits(1), rng.getrandbits(1)) for _ in range(2)]
           for _ in range(n + 1)]               # (e, b1, b2) of samples 0 and 2
    words, mons, votes = [], [], []
    for j in range(n + 1):
        w = rng.getrandbits(64)
        m = rng.getrandbits(10)
        v = [0, 0, 0]
        for (e, b1, b2), sl in zip(smp[j], (0, 2)):
            bk_i, b1_i, b2_i, mb = PLACES[sl]
            for x, b in ((bk_i, 1), (b1_i, b1), (b2_i, b2)):
                if x >= 2:
                    w = (w | (1 << (x - 2))) if b else (w & ~(1 << (x - 2)))
            m = (m & ~(1 << mb)) | (e << mb)
            v[0] += 1 if e else -1
            v[1] += 1 if e == b1 else -1
            v[2] += 1 if e == b2 else -1
        for sl in (1, 3):
            bk_i, _, _, mb = PLACES[sl]
            w &= ~(1 << (bk_i - 2))
            m &= ~(1 << mb)
        words.append(w)
        mons.append(m)
        votes.append(tuple(v))
    # bits 63:62 of each word are the next pair's b(k-1), b(k-2) of bit 0
    for j in range(n + 1):
        e, b1, b2 = smp[j][0]
        if j:
            words[j - 1] = (words[j - 1] & ~(3 << 62)) | (b1 << 63) | (b2 << 62)
    # the pair before the first: a cycle with run low
    dut.word.value = (smp[0][0][1] << 63) | (smp[0][0][2] << 62)
    await FallingEdge(dut.clk)
    rule = Rule()
    dut.run.value = 1
    for j in range(n):
        dut.word.value = words[j]
        dut.mon2.value = mons[j]
        rule.step(votes[j])
        await FallingEdge(dut.clk)
        got = codes(dut)
        assert got == rule.c, f"edge {j}: codes {got}, the rule's {rule.c} (votes {votes[j]})"
    halt(dut)


@cocotb.test()
async def fail_cor_counts_the_windows_last_cycle(dut):
    """The header: fail_cor when, in a window, more than 1/8 of the samples whose data bit is
    0 read 1. A window whose only data-0 samples (2, both reading 1) are in its last cycle has
    2 of 2: fail_cor at its end."""
    await setup(dut)
    vd = Votes(seed=91)
    # the samples that reach the window's last edge: those of cycle WIN - 1 - LAT
    plan = ([((0, 0, 0), 0, 4)] * (WIN - 1 - LAT) + [((0, 0, 0), 2, 2)]
            + [((0, 0, 0), 0, 4)] * (WIN + 2 + LAT))
    out = await drive(dut, vd, plan, rule=Rule())
    fc = [o["fail_cor"] for o in out]
    assert 1 in fc[:WIN + JUDGE], \
        f"no fail_cor for the window's last cycle (first at {fc.index(1) if 1 in fc else None})"


@cocotb.test()
async def done_sees_the_windows_last_step(dut):
    """The header: done when every code stepped both ways and stayed within BAND codes in the
    window. tap1 dithers at the window's start, then climbs BAND + 1 codes, the last step on the
    window's second-to-last edge (its code held through the window's last cycle): tap1 did not
    stay within BAND, no done."""
    await setup(dut)
    vd = Votes(seed=92)
    plan = dither(1, 1, K_TAP) + dither(2, 1, K_TAP) + dither(0, 1, K_LEV)
    climb = const((0, 4, 0), (BAND + 1) * K_TAP // 4)
    plan += const((0, 0, 0), WIN - 1 - LAT - len(plan) - len(climb)) + climb + const((0, 0, 0), 3 + LAT)
    out = await drive(dut, vd, plan, rule=Rule())
    assert out[WIN - 2]["tap1"] == BAND + 1 and min(o["tap1"] for o in out[:WIN]) == 0
    assert not any(o["done"] for o in out), "done with tap1 BAND + 1 codes apart in the window"


@cocotb.test()
async def init_restores_start_codes_and_run_low_keeps_codes(dut):
    await setup(dut)
    vd = Votes(seed=51)
    rule = Rule()
    await drive(dut, vd, const((4, 4, -4), 9) + const((0, 2, 0), 6), rule=rule)
    halt(dut)
    for _ in range(3):
        await FallingEdge(dut.clk)
        assert codes(dut) == rule.c, "run low changed a code"
        assert state(dut)["done"] == 0
    dut.init.value = 1
    await FallingEdge(dut.clk)
    dut.init.value = 0
    assert codes(dut) == dict(tap1=0, tap2=0, dlev=DLEV_START), codes(dut)
    # init clears the accumulators: half a step's votes then K/2 more make exactly one step
    await drive(dut, vd, const((0, 2, 0), K_TAP // 2), rule=Rule())


# ====================================== channel cases ========================================
class Channel:
    """Bits a(n) = +-1 (seeded); summer y(n) = h0 a(n) + h1 a(n-1) + h2 a(n-2)
    - tap1 d(n-1) - tap2 d(n-2) + noise (mV, 1 mV a code), d(n) = sign(y(n)), the data the
    word carries; the error slicer at the monitor's bit reads y(n) > dlev. err: None, or
    'stuck1', 'alt', 'random' for an error sign that does not follow the data."""

    def __init__(self, h0, h1, h2, sigma=2.0, seed=1, err=None):
        self.h0, self.h1, self.h2, self.sigma = h0, h1, h2, sigma
        self.rng = random.Random(seed)
        self.a = [1, -1]
        self.d = [1, -1]
        self.err = err
        self.k = 0

    def cycle(self, c):
        rng = self.rng
        word, y = 0, {}
        a, d = self.a, self.d
        for n in range(64):
            an = 1 if rng.getrandbits(1) else -1
            yn = (self.h0 * an + self.h1 * a[-1] + self.h2 * a[-2]
                  - c["tap1"] * d[-1] - c["tap2"] * d[-2] + rng.gauss(0.0, self.sigma))
            dn = 1 if yn > 0 else -1
            a = [a[-1], an]
            d = [d[-1], dn]
            if dn > 0:
                word |= 1 << n
            y[n] = yn
        self.a, self.d = a, d
        mon2 = rng.getrandbits(10)
        for bitn, m in ((E, 2), (O, 3), (32 + E, 7), (32 + O, 8)):
            if self.err is None:
                e = int(y[bitn] > c["dlev"])
            elif self.err == "stuck1":
                e = 1
            elif self.err == "alt":
                e = int(bitn < 32) ^ (self.k & 1)
            else:
                e = rng.getrandbits(1)
            mon2 = (mon2 & ~(1 << m)) | (e << m)
        self.k += 1
        return word, mon2


async def run_channel(dut, ch, cycles, stop_on_end=True):
    out = []
    dut.run.value = 1
    for j in range(cycles):
        w, m = ch.cycle(codes(dut))
        dut.word.value = w
        dut.mon2.value = m
        await FallingEdge(dut.clk)
        st = state(dut)
        out.append(st)
        if stop_on_end and (st["done"] or st["fail_pin"] or st["fail_cor"]):
            break
    halt(dut)
    return out


def dithered(trace, w, name, strict):
    """Whether code `name` dithered in window w (edges w*WIN .. w*WIN + WIN - 1) of a trace
    read after each edge: an up and a down step and max - min within BAND. The module's own
    account of a window's edges is one edge either way of this one, so a strict and a loose
    reading: every window it calls converged must pass the loose one, and every window that
    passes the strict one must be called converged."""
    a, b = w * WIN, w * WIN + WIN - 1
    lo_s, hi_s = (a, b - 1) if strict else (a - 1, b)
    vals = [trace[j][name] for j in range(max(0, a - 2), b + 1)]
    steps = [trace[j][name] - trace[j - 1][name] for j in range(max(1, lo_s), hi_s + 1)]
    up, dn = any(x > 0 for x in steps), any(x < 0 for x in steps)
    band = max(vals) - min(vals) <= (BAND if strict else BAND + 1)
    return up and dn and band


async def converge_case(dut, h0, h1, h2, seed, max_windows=60):
    await setup(dut)
    ch = Channel(h0, h1, h2, seed=seed)
    out = await run_channel(dut, ch, max_windows * WIN)
    last = out[-1]
    assert last["done"] and not last["fail_pin"] and not last["fail_cor"], \
        f"no done in {len(out)} cycles: {last}"
    k = len(out) - 1 - JUDGE
    assert (k + 1) % WIN == 0, f"done after edge {k + JUDGE}: not a window end"
    w_done = k // WIN
    for name in NAMES:
        assert dithered(out, w_done, name, strict=False), f"done with {name} not dithering"
    for w in range(w_done):
        assert not all(dithered(out, w, n, strict=True) for n in NAMES), \
            f"window {w}: every code dithered, no done"
    want = dict(tap1=h1, tap2=h2, dlev=h0)
    got = codes(dut)
    dut._log.info(f"channel h0 {h0} h1 {h1} h2 {h2} seed {seed}: {got} at window {w_done}")
    for name in NAMES:
        assert abs(got[name] - want[name]) <= BAND, f"{name} {got[name]}, expected {want[name]} +- {BAND}"
    return got, w_done


@cocotb.test()
async def channel_converges(dut):
    for seed in (1, 2, 3):
        await converge_case(dut, 40, 12, -5, seed)


@cocotb.test()
async def channel_negative_h1_moves_tap1_down(dut):
    # the sign of the update: h1 < 0 (and h2 > 0) takes the taps below 0
    await converge_case(dut, 28, -10, 6, 4)


@cocotb.test()
async def channel_h1_beyond_range_pins_tap1(dut):
    await setup(dut)
    ch = Channel(40, 35, 0, seed=5)
    out = await run_channel(dut, ch, 40 * WIN)
    last = out[-1]
    assert last["fail_pin"] == 1 and last["pinned"] == 0b001, last
    assert last["tap1"] == 31 and not last["fail_cor"] and not last["done"], last


async def bad_error_case(dut, err, seed):
    await setup(dut)
    ch = Channel(40, 12, -5, seed=seed, err=err)
    out = await run_channel(dut, ch, 4 * WIN)
    return out


@cocotb.test()
async def error_sign_not_following_data_fail_cor(dut):
    """An error sign stuck at 1, alternating from word to word, or random: fail_cor at the
    first window's end. On this build (WIN 32, K_LEV 4) that is before a stuck 1 could pin dlev
    (31 steps of K_LEV votes at about 2 votes a cycle, some 62 cycles): fail_cor, not fail_pin."""
    for err, seed in (("stuck1", 61), ("alt", 62), ("random", 63)):
        out = await bad_error_case(dut, err, seed)
        last = out[-1]
        assert last["fail_cor"] == 1 and last["fail_pin"] == 0 and last["done"] == 0, (err, last)
        assert len(out) == WIN + JUDGE, f"{err}: fail_cor after edge {len(out) - 1}, expected {WIN - 1 + JUDGE}"


@cocotb.test()
async def lane_stuck_error_sign_pins_dlev_first(dut):
    """On the lane's parameters (K_LEV 16, WIN 512) an error sign stuck at 1 walks dlev to 63
    in some 250 cycles, before the first window ends: fail_pin with pinned = dlev (the
    sequencer's F_LMS_PIN), not fail_cor. A random error sign pins nothing and ends in fail_cor
    at the first window end."""
    out = await bad_error_case(dut, "stuck1", 71)
    last = out[-1]
    assert last["fail_pin"] == 1 and last["pinned"] == 0b100 and last["dlev"] == 63, last
    assert last["fail_cor"] == 0 and len(out) < WIN, (len(out), last)
    out = await bad_error_case(dut, "random", 72)
    last = out[-1]
    assert last["fail_cor"] == 1 and last["fail_pin"] == 0 and len(out) == WIN + JUDGE, (len(out), last)
