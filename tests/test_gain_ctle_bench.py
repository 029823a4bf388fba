"""Checks of the inputs that benches/blocks/gain_ctle.sp's measurements rest on: the inline
bench transmitter must be what benches/lane/tx.py writes (bits, edges, sign, timing), the bit
vectors of its eye measurement must be the transmitted PRBS7 in order, and its eye sampling
must stay inside the transient. A deck that lost or garbled any of them must fail here."""
import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "lane"))
import tx  # noqa: E402

DECK = ROOT / "benches" / "blocks" / "gain_ctle.sp"
T0, TR, NBITS = 2e-10, 30e-12, 254


def pwl_of(text, source):
    """(t, v) points of the PWL of one V source of the deck; raises if absent or garbled."""
    m = re.search(rf"^{source} \S+ 0 pwl\((.*?)\)", text, re.S | re.M | re.I)
    if not m:
        raise ValueError(f"no pwl source {source}")
    nums = m.group(1).replace("\n+", " ").split()
    if len(nums) % 2:
        raise ValueError(f"odd number of values in {source}")
    vals = [float(x) for x in nums]
    return list(zip(vals[0::2], vals[1::2]))


def eye_bits(text):
    """The 127 bits the deck's eye measurement compares with, in order."""
    a = re.search(r"compose bits values ([01 ]+)\n", text)
    b = re.search(r"compose bits2 values ([01 ]+)\n", text)
    if not (a and b):
        raise ValueError("eye bit vectors missing")
    bits = [int(x) for x in a.group(1).split() + b.group(1).split()]
    if len(bits) != 127:
        raise ValueError(f"{len(bits)} eye bits, not 127")
    return bits


def expected_side(sign):
    """tx.py's points for one side, with the deck's edit: 0 V until t0 - tr, then bit 0."""
    pts = tx.pwl_points(tx.prbs7(NBITS, 0x7F), tr=TR, amp=0.4, t0=T0, sign=sign)
    return [(0.0, 0.0), (T0 - TR, 0.0), (T0, pts[0][1])] + pts[1:]


@pytest.fixture(scope="module")
def deck():
    return DECK.read_text()


@pytest.mark.parametrize("source,sign", [("Vtxp", 1), ("Vtxn", -1)])
def test_transmitter_is_tx_py(deck, source, sign):
    got = pwl_of(deck, source)
    exp = expected_side(sign)
    assert len(got) == len(exp)
    for (tg, vg), (te, ve) in zip(got, exp):
        assert tg == pytest.approx(te, abs=1e-15)
        assert vg == pytest.approx(ve, abs=1e-9)


def test_sides_are_opposite(deck):
    p, n = pwl_of(deck, "Vtxp"), pwl_of(deck, "Vtxn")
    assert [t for t, _ in p] == [t for t, _ in n]
    assert all(a == -b for (_, a), (_, b) in zip(p, n))
    # a 1 is out_p high: bit 6 of seed 0x7F's sequence is the first 1
    t6 = T0 + 6 * 1e-10 + TR
    assert max(v for t, v in p if abs(t - t6) < 1e-13) == pytest.approx(0.4)


def test_eye_bits_are_the_sent_prbs7_in_order(deck):
    bits = eye_bits(deck)
    assert bits == tx.prbs7(127, 0x7F)
    # a shifted or reversed vector must not pass
    assert bits != bits[1:] + bits[:1] and bits != bits[::-1]


def test_eye_sampling_inside_the_transient(deck):
    stop = re.search(r"tran 1p ([0-9.]+)n 0", deck)
    first = re.search(r"let i = (\d+)\n\s*while i < (\d+)", deck)
    dmax = re.search(r"while dd <= (\d+)", deck)
    assert stop and first and dmax
    last_idx = 200 + (int(first.group(2)) - 1) * 100 + int(dmax.group(1))
    assert last_idx < float(stop.group(1)) * 1000
    assert int(first.group(2)) <= 127   # the bit index k = i mod 127 needs no wrap here


def test_garbled_inputs_fail():
    with pytest.raises(ValueError):
        pwl_of("Vtxp ep 0 dc 0\n", "Vtxp")
    with pytest.raises(ValueError):
        pwl_of("Vtxp ep 0 pwl(0 0 1e-10)\n", "Vtxp")
    with pytest.raises(ValueError):
        eye_bits("compose bits values 0 1\n")
    with pytest.raises(ValueError):
        eye_bits("compose bits values 0 1\ncompose bits2 values 1 0\n")
