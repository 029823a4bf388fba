"""Tests of the bench transmitter benches/lane/tx.py: the PRBS7 generator, the PWL source,
and a tiny ngspice 45 run of the written transmitter into a matched load (one thread)."""
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "lane"))
import tx  # noqa: E402

# PRBS7 from seed 0x7F, worked out by hand from b(n) = b(n-7) xor b(n-6) with the seven
# bits before the first all ones (not taken from any document)
PREFIX_7F = "00000010000011000010100011110010"


def test_prbs7_known_prefix():
    assert "".join(map(str, tx.prbs7(32, 0x7F))) == PREFIX_7F


def test_prbs7_is_maximal_length():
    s = tx.prbs7(254, 0x7F)
    assert s[:127] == s[127:]
    assert sum(s[:127]) == 64
    # maximal length: the 127 windows of 7 bits are 127 different non-zero states
    w = {tuple(s[k:k + 7]) for k in range(127)}
    assert len(w) == 127 and (0,) * 7 not in w
    # the recurrence holds everywhere
    assert all(s[n] == s[n - 7] ^ s[n - 6] for n in range(7, 254))


def test_prbs7_other_seed_is_a_shift():
    a = tx.prbs7(127, 0x7F)
    b = tx.prbs7(127, 0x15)
    assert a != b
    assert any(b == a[k:] + a[:k] for k in range(127))


@pytest.mark.parametrize("seed", [0, 128, -1, 0.5])
def test_prbs7_bad_seed_fails(seed):
    with pytest.raises(ValueError):
        tx.prbs7(10, seed)


def test_pwl_points_edges_and_levels():
    bits = [1, 0, 0, 1, 1, 0]
    p = tx.pwl_points(bits, ui=100e-12, tr=30e-12, amp=0.4, vcm=0.1)
    t = [q[0] for q in p]
    assert all(b > a for a, b in zip(t, t[1:]))
    assert p[0] == (0.0, pytest.approx(0.5))
    # first change at the 1->0 boundary (100 ps), a 30 ps ramp
    assert p[1] == (pytest.approx(100e-12), pytest.approx(0.5))
    assert p[2] == (pytest.approx(130e-12), pytest.approx(-0.3))
    n = tx.pwl_points(bits, sign=-1, vcm=0.1)
    assert n[0][1] == pytest.approx(-0.3)
    with pytest.raises(ValueError):
        tx.pwl_points([], ui=100e-12)
    with pytest.raises(ValueError):
        tx.pwl_points([1, 2])


def test_recover_and_errors_fail_on_bad_input():
    with pytest.raises(ValueError):
        tx.recover_bits([0.0, 1e-9], [0.0], 3)
    with pytest.raises(ValueError):
        tx.recover_bits([0.0, 1e-10], [0.0, 0.0], 3)
    with pytest.raises(ValueError):
        tx.bit_errors([1, 0], [1])


def run_tx_deck(tmp_path, nbits, swap=False):
    sp = tmp_path / "tx_prbs7.sp"
    assert tx.main([str(sp), "--bits", str(nbits), "--seed", "0x7F"]) == 0
    bits = [int(c) for c in sp.with_suffix(".bits").read_text().strip()]
    conn = "txn txp" if swap else "txp txn"
    deck = tmp_path / "tx_check.sp"
    deck.write_text(
        "tx check: PRBS7 transmitter into a matched load\n"
        f".include {sp}\n"
        f"Xtx {conn} tx_prbs7\n"
        "Rlp txp 0 50\nRln txn 0 50\n"
        ".control\nset num_threads=1\n"
        f"tran 1p {nbits * 100e-12 + 50e-12:g}\n"
        "let vd = v(txp) - v(txn)\n"
        "set wr_singlescale\nset wr_vecnames\nwrdata tx.txt vd\n"
        ".endc\n.end\n")
    p = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True,
                       text=True, timeout=300)
    log = p.stdout + p.stderr
    assert p.returncode == 0 and not any(ln.lower().startswith("error")
                                         for ln in log.splitlines()), log[-2000:]
    a = np.loadtxt(tmp_path / "tx.txt", skiprows=1, ndmin=2)
    return bits, a[:, 0], a[:, 1]


def test_ngspice_bits_levels_edges(tmp_path):
    n = 60
    bits, t, v = run_tx_deck(tmp_path, n)
    assert bits == tx.prbs7(n, 0x7F)
    rx = tx.recover_bits(t, v, n)
    assert tx.bit_errors(rx, bits) == 0
    # 800 mVppd into the matched load: +-0.4 V differential at mid-bit
    vm = np.interp(tx.mid_bit_times(n), t, v)
    assert np.allclose(np.abs(vm), 0.4, rtol=0.01), (vm.min(), vm.max())
    # the first rising edge: 0-1 at bit 6, ramp 600..630 ps; 20-80 % takes 18 ps
    k = bits.index(1)
    tb = k * 100e-12
    seg = (t > tb - 20e-12) & (t < tb + 60e-12)
    ts, vs = t[seg], v[seg]
    t20 = np.interp(-0.4 + 0.2 * 0.8, vs, ts)
    t80 = np.interp(-0.4 + 0.8 * 0.8, vs, ts)
    assert t80 - t20 == pytest.approx(18e-12, abs=1.5e-12)
    assert (t20 + t80) / 2 == pytest.approx(tb + 15e-12, abs=1.5e-12)


def test_ngspice_swapped_polarity_is_detected(tmp_path):
    n = 60
    bits, t, v = run_tx_deck(tmp_path, n, swap=True)
    rx = tx.recover_bits(t, v, n)
    assert tx.bit_errors(rx, bits) == n


def test_smooth_square_is_shared_with_the_offset_bench():
    """One smooth clock for both benches (the offset bench imports it), its default edge 40 ps."""
    sys.path.insert(0, str(ROOT / "benches" / "offset"))
    import offset
    assert offset.smooth_square is tx.smooth_square and offset.smooth_a is tx.smooth_a
    assert tx.smooth_square(50e-12, 200e-12) == tx.smooth_square(50e-12, 200e-12, 40e-12)


def test_smooth_square_lane_clock_known_answer():
    per, edge, t_r = 200e-12, 30e-12, 66e-12
    expr = tx.smooth_square(t_r, per, edge)
    f = lambda t: eval(expr, {"tanh": np.tanh, "sin": np.sin, "time": t})
    a = tx.smooth_a(per, edge)
    assert a / np.tanh(a) == pytest.approx(per / (np.pi * edge), rel=1e-9)
    h = 1e-15
    assert abs(f(t_r)) < 1e-9
    assert (f(t_r + h) - f(t_r - h)) / (2 * h) == pytest.approx(2 / edge, rel=1e-4)
    assert f(t_r + per / 4) == pytest.approx(1.0) and f(t_r + 3 * per / 4) == pytest.approx(-1.0)
    # sharper than a 40 ps clock of the same period: higher 10 ps after the crossing
    slow = tx.smooth_square(t_r, per, 40e-12)
    assert f(t_r + 10e-12) > eval(slow, {"tanh": np.tanh, "sin": np.sin, "time": t_r + 10e-12}) > 0
    with pytest.raises(ValueError):
        tx.smooth_square(0.0, 60e-12, 30e-12)            # no square of that period and edge
