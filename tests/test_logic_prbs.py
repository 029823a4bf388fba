"""crestrx_prbs_chk alone in Icarus (cocotb's runner, as rtl/bench/sim.py builds the logic):
exact error counts on known inputs.

This file is both the pytest side and the cocotb module: pytest builds the checker with its
step module (rtl/crestrx_prbs_chk.sv, rtl/crestrx_prbs_next.sv) and runs the cocotb test
`prbs_cases` below in the simulator, which drives each case's words, records what the checker
showed, and writes one JSON line a case; the pytest tests then check each case's figures.
Every known answer is exact (a count of 1, 2, 15, 0xffff, a lock that is or is not there), so a
count that doubles, triples (the recurrence's three misses per flipped bit) or changes sign fails.
"""
import json
import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
HERE = Path(__file__).resolve().parent
SOURCES = [ROOT / "rtl" / "crestrx_prbs_next.sv", ROOT / "rtl" / "crestrx_prbs_chk.sv"]
GEN_SOURCES = [ROOT / "rtl" / "crestrx_prbs_next.sv", ROOT / "rtl" / "crestrx_prbs_gen.sv"]
PERIOD_NS = 6.4
LATENCY = 4       # read index of a word's count after the word (the header's k + 3 edge)
UNLOCK_BITS = 16


# ---------------------------------------------------------------- the reference sequences
def prbs_bits(n, sel31, seed=None):
    """n bits of PRBS7 (x^7 + x^6 + 1) or PRBS31 (x^31 + x^28 + 1), b(k) = b(k-TA) xor b(k-TB),
    bit 0 the earliest, from a seed of TB bits (default: every bit 1)."""
    ta, tb = (28, 31) if sel31 else (6, 7)
    b = list(seed) if seed is not None else [1] * tb
    assert len(b) == tb and any(b)
    while len(b) < n + tb:
        k = len(b)
        b.append(b[k - ta] ^ b[k - tb])
    return b[tb:tb + n]


def words_of(bits):
    """64-bit words, bit 0 of each word the earliest bit."""
    return [sum(bit << j for j, bit in enumerate(bits[64 * w:64 * w + 64]))
            for w in range(len(bits) // 64)]


def prbs_words(n, sel31, invert=False):
    w = words_of(prbs_bits(64 * n, sel31))
    return [x ^ (2 ** 64 - 1) for x in w] if invert else w


def flip(word, *bit_list):
    for b in bit_list:
        word ^= 1 << b
    return word


def test_reference_sequences():
    """The reference itself: PRBS7's period is 127 bits, PRBS31's recurrence holds, and a
    word's bit 0 is the earliest bit."""
    b = prbs_bits(3 * 127, False)
    assert b[:127] == b[127:254] and b[:126] != b[1:127]
    assert sum(b[:127]) == 64                      # a maximal-length sequence: 64 ones, 63 zeros
    c = prbs_bits(500, True)
    assert all(c[k] == c[k - 28] ^ c[k - 31] for k in range(31, 500))
    assert words_of([1] + [0] * 63) == [1]


# ---------------------------------------------------------------- the cases (words to drive)
def cases():
    """Each case: sel31, the words, the cycles at which clear or sel31 change, what to record."""
    c = {}
    c["clean7"] = dict(sel31=False, words=prbs_words(200, False))
    c["clean31"] = dict(sel31=True, words=prbs_words(200, True))
    w = prbs_words(200, False)
    w[60] = flip(w[60], 13)
    c["flip1_7"] = dict(sel31=False, words=w, mark=60)
    w = prbs_words(200, True)
    w[60] = flip(w[60], 13)
    c["flip1_31"] = dict(sel31=True, words=w, mark=60)
    w = prbs_words(200, True)
    w[60] = flip(w[60], 5, 40)
    w[90] = flip(w[90], 63)
    c["flip2_31"] = dict(sel31=True, words=w, probe=80)
    w = prbs_words(200, False, invert=True)
    w[70] = flip(w[70], 0)
    c["inverted7"] = dict(sel31=False, words=w, probe=60)
    w = prbs_words(300, True)
    w[60] = flip(w[60], *range(15))                      # 15 mismatches: counted, lock kept
    w[100] = flip(w[100], *range(3, 3 + UNLOCK_BITS))     # 16: lock dropped, not counted
    c["unlock16"] = dict(sel31=True, words=w, probe=90, mark=100)
    w = prbs_words(300, False)
    w[50] = flip(w[50], 1, 2, 3)
    for k in (98, 100, 101, 150):           # 98 still in the pipeline and 100 (clear's own
        w[k] = flip(w[k], 7)                # cycle): not counted; 101 and 150 counted
    c["clear"] = dict(sel31=False, words=w, clear_at=100, probe=97)
    c["stuck0"] = dict(sel31=False, words=[0] * 200)
    c["stuck1_31"] = dict(sel31=True, words=[2 ** 64 - 1] * 200)
    n = 4800
    w = prbs_words(n, False)
    for k in range(20, n):
        w[k] = flip(w[k], *range(0, 28, 2))               # 14 mismatches a word
    c["saturate"] = dict(sel31=False, words=w, probe=120)
    w7 = prbs_words(100, False)
    w31 = prbs_words(200, True)
    c["sel_change"] = dict(sel31=False, words=w7 + w31, sel_at=100)
    return c


# ---------------------------------------------------------------- the cocotb side
try:
    import cocotb
    from cocotb.clock import Clock
    from cocotb.triggers import FallingEdge
except ImportError:        # the pytest side without cocotb: the build below fails loudly
    cocotb = None


async def _run_case(dut, case):
    """Reset, then one word a cycle: at each falling edge read lock, inv and errors (every
    rising edge before it has acted) and drive the next word (taken at the next rising edge).
    Returns the trace: (lock, inv, errors) read before word i is driven, for each i (the last
    read is before the last word: every case ends on words that keep the sequence going)."""
    dut.rst_n.value = 0
    dut.clear.value = 0
    dut.sel31.value = int(case["sel31"])
    dut["in"].value = 0
    for _ in range(4):
        await FallingEdge(dut.clk)
    dut.rst_n.value = 1
    trace = []
    for i, word in enumerate(case["words"]):
        await FallingEdge(dut.clk)
        trace.append((int(dut.lock.value), int(dut.inv.value), int(dut.errors.value)))
        dut.clear.value = int(case.get("clear_at") == i)
        if case.get("sel_at") == i:
            dut.sel31.value = int(not case["sel31"])
        dut["in"].value = word
    return trace


if cocotb is not None:
    @cocotb.test()
    async def prbs_cases(dut):
        """Every case of cases(), one after the other, each from reset; one JSON line each."""
        cocotb.start_soon(Clock(dut.clk, PERIOD_NS, unit="ns").start())
        out = Path(os.environ["CRESTRX_PRBS_OUT"])
        with out.open("w") as f:
            for name, case in cases().items():
                trace = await _run_case(dut, case)
                f.write(json.dumps(dict(case=name, trace=trace)) + "\n")


if cocotb is not None:
    @cocotb.test()
    async def prbs_gen_words(dut):
        """crestrx_prbs_gen: 40 words of PRBS7, then 40 of PRBS31 (each from reset), the second
        with one inject; one JSON line of words each."""
        cocotb.start_soon(Clock(dut.clk, PERIOD_NS, unit="ns").start())
        out = Path(os.environ["CRESTRX_PRBS_OUT"])
        with out.open("w") as f:
            for sel31, inject_at in ((0, None), (1, 20)):
                dut.rst_n.value = 0
                dut.en.value = 0
                dut.inject.value = 0
                dut.sel31.value = sel31
                for _ in range(3):
                    await FallingEdge(dut.clk)
                dut.rst_n.value = 1
                dut.en.value = 1
                words = []
                for i in range(42):
                    await FallingEdge(dut.clk)
                    words.append(int(dut.out.value))
                    dut.inject.value = int(i == inject_at)
                f.write(json.dumps(dict(sel31=sel31, inject_at=inject_at, words=words)) + "\n")


# ---------------------------------------------------------------- the pytest side
def _run(tmp_path_factory, name, sources, top, testcase):
    from cocotb_tools.runner import get_runner
    build = tmp_path_factory.mktemp(name)
    out = build / "out.jsonl"
    runner = get_runner("icarus")
    runner.build(sources=[str(s) for s in sources], hdl_toplevel=top,
                 build_args=["-g2012"], build_dir=str(build), timescale=("1ns", "1ps"),
                 always=True, log_file=str(build / "build.log"))
    runner.test(test_module="test_logic_prbs", hdl_toplevel=top, testcase=testcase,
                build_dir=str(build), test_dir=str(build),
                extra_env={"CRESTRX_PRBS_OUT": str(out), "PYTHONPATH": str(HERE)},
                results_xml=str(build / "results.xml"), log_file=str(build / "sim.log"))
    assert out.exists(), f"the simulation wrote no results: {build / 'sim.log'}"
    return [json.loads(line) for line in out.read_text().splitlines() if line.strip()]


def test_generator_runs_the_sequences(tmp_path_factory):
    """The generator (on the same step module as the checker): after its seed word (all ones,
    its state at reset) its words continue PRBS7 and PRBS31 from it, bit 0 the earliest, and
    one inject flips bit 0 of one word and nothing else."""
    rows = _run(tmp_path_factory, "prbs_gen", GEN_SOURCES, "crestrx_prbs_gen", "prbs_gen_words")
    assert [r["sel31"] for r in rows] == [0, 1]
    for r in rows:
        ta, tb = (28, 31) if r["sel31"] else (6, 7)
        words = [w for w in r["words"] if w][:36]         # from the first word it puts out
        assert len(words) == 36 and words[0] == 2 ** 64 - 1
        bits = [(w >> j) & 1 for w in words for j in range(64)]
        # the stream as the recurrence continues it from the seed word
        want = bits[:64]
        for k in range(64, len(bits)):
            want.append(want[k - ta] ^ want[k - tb])
        diff = [k for k in range(len(bits)) if bits[k] != want[k]]
        if r["inject_at"] is None:
            assert diff == []
        else:
            assert len(diff) == 1 and diff[0] % 64 == 0, diff



@pytest.fixture(scope="module")
def traces(tmp_path_factory):
    rows = _run(tmp_path_factory, "prbs_chk", SOURCES, "crestrx_prbs_chk", "prbs_cases")
    got = {r["case"]: r["trace"] for r in rows}
    assert set(got) == set(cases()), f"cases missing from the run: {set(cases()) - set(got)}"
    return got


def final(tr):
    return tr[-1]


def first_lock(tr):
    return next((i for i, t in enumerate(tr) if t[0] == 1), None)


def test_clean_sequences_lock_with_no_error(traces):
    for name in ("clean7", "clean31"):
        tr = traces[name]
        assert final(tr) == [1, 0, 0], name
        # locks on the first words: 4 predicted in a row (the first hunted word's prediction
        # needs the word before it) plus the pipeline, and never lets go on a clean stream
        k = first_lock(tr)
        assert k is not None and k <= 10, (name, k)
        assert all(t[0] == 1 and t[2] == 0 for t in tr[k:]), name


def test_one_flipped_bit_counts_one(traces):
    for name in ("flip1_7", "flip1_31"):
        tr = traces[name]
        assert final(tr) == [1, 0, 1], name
        mark = cases()[name]["mark"]
        # the count arrives LATENCY reads after the word (the header's latency), not before
        assert tr[mark + LATENCY - 1][2] == 0 and tr[mark + LATENCY][2] == 1, name


def test_two_flips_in_one_word_count_two(traces):
    tr = traces["flip2_31"]
    assert tr[cases()["flip2_31"]["probe"]] == [1, 0, 2]
    assert final(tr) == [1, 0, 3]            # and one more flip in a later word: 3


def test_inverted_sequence_locks_inverted(traces):
    tr = traces["inverted7"]
    assert tr[cases()["inverted7"]["probe"]] == [1, 1, 0]
    assert final(tr) == [1, 1, 1]            # one flipped bit of the inverted stream: 1


def test_word_of_unlock_bits_drops_the_lock_uncounted(traces):
    tr = traces["unlock16"]
    c = cases()["unlock16"]
    assert tr[c["probe"]] == [1, 0, 15]      # 15 mismatches: counted, lock kept
    mark = c["mark"]
    assert tr[mark + LATENCY - 1] == [1, 0, 15]
    assert tr[mark + LATENCY][0] == 0 and tr[mark + LATENCY][2] == 15   # dropped, not counted
    assert final(tr) == [1, 0, 15]           # locked again on the clean words after it
    relock = first_lock(tr[mark + LATENCY:])
    assert relock is not None and relock <= 12


def test_clear(traces):
    tr = traces["clear"]
    c = cases()["clear"]
    assert tr[c["probe"]] == [1, 0, 3]
    assert tr[c["clear_at"] + 1][2] == 0     # zeroed at the edge right after clear
    assert final(tr) == [1, 0, 2]            # the flips of words 101 and 150 only


def test_stuck_word_never_locks(traces):
    for name in ("stuck0", "stuck1_31"):
        assert all(t[0] == 0 and t[2] == 0 for t in traces[name]), name


def test_saturation(traces):
    tr = traces["saturate"]
    c = cases()["saturate"]
    # 14 a word from word 20 on: exact below the top, then held at 0xffff with the lock kept
    p = c["probe"]
    assert tr[p][2] == 14 * (p - LATENCY - 20 + 1)
    assert final(tr) == [1, 0, 0xFFFF]
    top = next(i for i, t in enumerate(tr) if t[2] == 0xFFFF)
    assert all(t[2] == 0xFFFF for t in tr[top:])
    # the last count below the top is the one that a 14 more would carry past it
    assert 0xFFFF - 14 < tr[top - 1][2] + 14


def test_sel31_change_rehunts(traces):
    tr = traces["sel_change"]
    at = cases()["sel_change"]["sel_at"]
    assert tr[at] == [1, 0, 0]               # locked on PRBS7
    assert tr[at + 2][0] == 0                # the change drops the lock
    assert final(tr) == [1, 0, 0]            # and it locks on PRBS31, with no error counted
    assert all(t[2] == 0 for t in tr)
