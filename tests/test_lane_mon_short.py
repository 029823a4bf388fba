"""mon0 against D_e's own decisions over the short (lane.mon0_short_figures,
measure.mon_capture_instants, measure.mon_short_check) on synthetic waveforms with known
answers."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "lane"))
import lane  # noqa: E402
import measure  # noqa: E402

VDD = 1.2
NS = 1e-9
# word m: the decision that mon0 carries is the instant 3.2 m - 0.8 ns, read at 3.2 m + 1.7 ns
B = {4: 0, 5: 1, 6: 0, 7: 0, 8: 1, 9: 0}     # the decisions around each word's instant


def _clocks(t):
    """The synthetic clocks: ck (cka) rises at 0.2 n ns, ckb in phase (falls at 0.2 n + 0.1),
    c2 rises at 0.4 n - 0.65, c4 at 0.8 n - 0.6, ck125 falls at 0.8 n - 0.2, ckl rises at
    3.2 m + 0.2 and ck312 at 3.2 m + 1.7: a read at 3.2 m + 1.7 ns carries the instant 3.2 m - 0.8."""
    tn = t / NS
    ck = np.sin(2 * np.pi * tn / 0.2)
    c2 = np.sin(2 * np.pi * (tn + 0.65) / 0.4)
    c4 = np.sin(2 * np.pi * (tn + 0.6) / 0.8)
    ck125 = np.where(np.mod(tn + 0.2, 0.8) >= 0.4, VDD, 0.0)
    ckl = np.where(np.mod(tn - 0.2, 3.2) < 1.6, VDD, 0.0)
    ck312 = np.where(np.mod(tn - 1.7, 3.2) < 1.6, VDD, 0.0)
    return dict(ck=ck, ckb=ck.copy(), c2=c2, c4=c4, ck125=ck125, ckl=ckl, ck312=ck312)


def _decisions(n_inst, flip=None, weak=None):
    """dec[n] of the instant 0.2 n ns: B of the word whose instant is nearest; flip: {n: value}."""
    dec = np.array([B.get((n + 12) // 16, 0) for n in range(n_inst)])
    for n, v in (flip or {}).items():
        dec[n] = v
    return dec


def _table(path, mon_lag_words=0, flip=None, weak=(), swap=False, drop=None, ck312_shift=0.0):
    """The wrdata table: D_e's q (+-0.3 V, 30 ps after each instant; +-2 mV at the instants of
    `weak`), mon0 set 160 ps after each ckl edge to the decision of its word's instant (of the word
    mon_lag_words before, a wrong capture), all lane columns mon0_short_figures reads."""
    t = np.arange(0.0, 36 * NS, 5e-12)
    c = _clocks(t)
    if ck312_shift:
        c["ck312"] = np.where(np.mod(t / NS - 1.7 - ck312_shift, 3.2) < 1.6, VDD, 0.0)
    n_inst = int(36 / 0.2) + 2
    dec = _decisions(n_inst, flip)
    k = np.floor((t / NS - 0.03) / 0.2).astype(int)       # the decision q shows at t
    amp = np.full(n_inst, 0.3)
    for n in weak:
        amp[n] = 0.002
    q = np.where(k >= 0, (2 * dec[np.clip(k, 0, None)] - 1) * amp[np.clip(k, 0, None)], 0.0)
    if swap:
        q = -q
    m = np.floor((t / NS - 0.2 - 0.16) / 3.2).astype(int)  # the last ckl edge's word (+160 ps)
    src = m - mon_lag_words
    mon = np.array([dec[16 * j - 4] if 16 * j - 4 >= 0 else 0 for j in src])
    cols = {"v(ck312)": c["ck312"], "v(mon0)": VDD * mon,
            "v(xlane.cka_p)": c["ck"] / 2, "v(xlane.cka_n)": -c["ck"] / 2,
            "v(xlane.qde_p)": 2.2 + q / 2, "v(xlane.qde_n)": 2.2 - q / 2,
            "v(xlane.ckb_p)": c["ckb"] / 2, "v(xlane.ckb_n)": -c["ckb"] / 2,
            "v(xlane.mci_p)": c["c2"] / 2, "v(xlane.mci_n)": -c["c2"] / 2,
            "v(xlane.mck_p)": c["c4"] / 2, "v(xlane.mck_n)": -c["c4"] / 2,
            "v(xlane.ck125m)": c["ck125"], "v(xlane.ckl)": c["ckl"]}
    if drop:
        del cols[drop]
    names = ["time"] + list(cols)
    rows = np.column_stack([t] + [cols[n] for n in cols])
    path.write_text(" ".join(names) + "\n"
                    + "\n".join(" ".join(f"{x:.12g}" for x in r) for r in rows) + "\n")
    return path


def _fig(out, key):
    return int([ln for ln in out if ln.startswith(key + " = ")][0].split("=")[1])


def test_the_capture_chain_finds_the_instant_each_read_carries():
    t = np.arange(0.0, 20 * NS, 5e-12)
    c = _clocks(t)
    reads = np.array([3.2 * m + 1.7 for m in (2, 3, 4)]) * NS
    ch = measure.mon_capture_instants(t, reads, c["ckl"], c["ck125"], c["c4"], c["c2"], c["ckb"],
                                      c["ck"], VDD)
    assert ch[:, 0] == pytest.approx(reads - 2.5 * NS, abs=1e-12)        # the instant
    assert ch[:, 1] == pytest.approx(reads - 2.4 * NS, abs=1e-12)        # latch A closes
    assert ch[:, 5] == pytest.approx(reads - 1.5 * NS, abs=5e-12)        # the ckl edge
    # a read too soon after its ckl edge, and one before any edge, fail
    with pytest.raises(measure.MeasureError, match="after ckl's edge"):
        measure.mon_capture_instants(t, [6.7 * NS], c["ckl"], c["ck125"], c["c4"], c["c2"],
                                     c["ckb"], c["ck"], VDD)
    with pytest.raises(measure.MeasureError, match="no rising edge of ckl"):
        measure.mon_capture_instants(t, [0.1 * NS], c["ckl"], c["ck125"], c["c4"], c["c2"],
                                     c["ckb"], c["ck"], VDD)
    # ckb rising between A's close and c2's edge (A open again): fails
    ckb = np.sin(2 * np.pi * (t / NS + 0.07) / 0.2)
    with pytest.raises(measure.MeasureError, match="latch A open"):
        measure.mon_capture_instants(t, reads, c["ckl"], c["ck125"], c["c4"], c["c2"], ckb,
                                     c["ck"], VDD)


def test_mon0_against_de_over_the_short(tmp_path):
    out = lane.mon0_short_figures(_table(tmp_path / "a.dat"), VDD)
    # the short (12.85 to 25.6 ns) holds the instants of words 5..8 (15.2, 18.4, 21.6, 24.8 ns)
    assert _fig(out, "mon0_short_compared") == 4
    assert _fig(out, "mon0_short_mismatches") == 0
    assert _fig(out, "mon0_short_alternating") == 0 and _fig(out, "mon0_short_unresolved") == 0
    words = [ln for ln in out if ln.startswith("# info_mon0_short_word")]
    assert len(words) == 4 and "read 17.70" in words[0] and "instant 15.200 ns, mon0 1" in words[0]
    assert "each read 2.50 ns after its instant" in " ".join(out)


def test_a_mon_a_word_late_is_caught(tmp_path):
    # mon0 carrying the decision of the word before: words 5..8 read 0, 1, 0, 0 against 1, 0, 0, 1
    out = lane.mon0_short_figures(_table(tmp_path / "b.dat", mon_lag_words=1), VDD)
    assert _fig(out, "mon0_short_compared") == 4 and _fig(out, "mon0_short_mismatches") == 3
    assert sum("MISMATCH" in ln for ln in out) == 3


def test_a_swapped_latch_output_is_caught(tmp_path):
    out = lane.mon0_short_figures(_table(tmp_path / "c.dat", swap=True), VDD)
    assert _fig(out, "mon0_short_compared") == 4 and _fig(out, "mon0_short_mismatches") == 4


def test_alternating_and_unresolved_words_are_counted_apart(tmp_path):
    # word 6's instant is n = 92 (18.4 ns): its neighbour flips (the memory band); word 7's
    # (n = 108, 21.6 ns) decision is weak
    dat = _table(tmp_path / "d.dat", flip={93: 1}, weak=(108,))
    out = lane.mon0_short_figures(dat, VDD)
    assert _fig(out, "mon0_short_alternating") == 1 and _fig(out, "mon0_short_unresolved") == 1
    assert _fig(out, "mon0_short_compared") == 2 and _fig(out, "mon0_short_mismatches") == 0
    # the decision at word 8's instant (n = 124, 24.8 ns) flipped, its neighbours not:
    # alternating, counted apart
    dat = _table(tmp_path / "e.dat", flip={124: 0})
    out = lane.mon0_short_figures(dat, VDD)
    assert _fig(out, "mon0_short_alternating") == 1 and _fig(out, "mon0_short_mismatches") == 0
    assert "1 of the 1 alternating words read D_e's decision at their own instant" in " ".join(out)
    # word 7's instant (n = 108) flipped to 1 between two 0s: mon0 on time reads it, mon0 a word
    # late reads word 6's 0 there (and at word 8 the flipped 1, which matches: 2 of 3 miss)
    out = lane.mon0_short_figures(_table(tmp_path / "f.dat", flip={108: 1}), VDD)
    assert "1 of the 1 alternating words" in " ".join(out)
    out = lane.mon0_short_figures(_table(tmp_path / "g.dat", flip={108: 1}, mon_lag_words=1), VDD)
    assert "0 of the 1 alternating words" in " ".join(out)
    assert _fig(out, "mon0_short_compared") == 3 and _fig(out, "mon0_short_mismatches") == 2


@pytest.mark.parametrize("col", ["v(xlane.ckl)", "v(xlane.qde_n)", "v(mon0)", "v(xlane.mci_p)",
                                 "v(xlane.cka_p)"])
def test_a_missing_column_fails(tmp_path, col):
    with pytest.raises(measure.MeasureError, match="no vector"):
        lane.mon0_short_figures(_table(tmp_path / "m.dat", drop=col), VDD)


def test_no_word_inside_the_short_fails(tmp_path):
    dat = _table(tmp_path / "n.dat")
    with pytest.raises(measure.MeasureError, match="no mon word"):
        lane.mon0_short_figures(dat, VDD, steps=(("cal0", 33.0e-9, 1), ("cal0", 33.5e-9, 0)))
    with pytest.raises(lane.LaneError, match="no cal0"):
        lane.mon0_short_figures(dat, VDD, steps=(("spare_pos0", 9.6e-9, 1),))


def test_a_garbled_table_fails(tmp_path):
    dat = _table(tmp_path / "g.dat")
    lines = dat.read_text().splitlines()
    lines[500] = lines[500].replace(" ", " x", 1)
    dat.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError):
        lane.mon0_short_figures(dat, VDD)


def test_mon_short_check_rejects_bad_inputs():
    t = np.arange(0.0, 4 * NS, 5e-12)
    ck = np.sin(2 * np.pi * t / 0.2e-9)
    q = np.ones_like(t)
    with pytest.raises(measure.MeasureError, match="0 or 1"):
        measure.mon_short_check(t, q, ck, ck, [2e-9], [2], [1.0e-9], (0.5e-9, 3e-9))
    with pytest.raises(measure.MeasureError, match="reads"):
        measure.mon_short_check(t, q, ck, ck, [2e-9, 2.1e-9], [1], [1.0e-9], (0.5e-9, 3e-9))
    with pytest.raises(measure.MeasureError, match="not a rising crossing"):
        measure.mon_short_check(t, q, ck, ck, [2e-9], [1], [1.05e-9], (0.5e-9, 3e-9))
    with pytest.raises(measure.MeasureError, match="time base"):
        measure.mon_short_check(t, q[:-1], ck, ck, [2e-9], [1], [1.0e-9], (0.5e-9, 3e-9))
