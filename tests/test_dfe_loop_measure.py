"""Tests of the dfe_loop bench's measurement (benches/dfe/loop_measure.py).

Known answers: a synthetic D_o clock (5 GHz, falling crossings every 200 ps, stopped low twice)
with decisions alternating in sign, and a D_e input that, after each decision, waits a dead time
D and then settles exponentially with time constant tau onto +-A (the sign set by the decision
and by the tap's polarity); its 5 % settling instant is D + tau ln 20 after the crossing.
Unequal settling for the two directions, in both orders and with both tap polarities, checks
that the worst is the one reported and that the directions are not swapped. A factor of two in
tau must show. A missing file, a garbled line, a missing column, a run without clock stops and a
flat (no loop) input must fail.
"""
import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "dfe"))
import loop_measure as M  # noqa: E402

DT = 0.25e-12
T_END = 2.5e-9
T0 = 0.225e-9                       # first falling crossing
STOPS = [(1.43e-9, 1.9e-9), (2.03e-9, T_END + 1e-9)]


def clock(x):
    for a, b in STOPS:
        if a <= x < b:
            return -0.25
    ph = (x - T0) % 200e-12
    return -0.25 if ph < 100e-12 else 0.25


def synth(rise=(20e-12, 10e-12), fall=(20e-12, 10e-12), amp=0.046, pol=-1, vin=0.02):
    """rise/fall: (dead time, tau) of the steps in vde going up / down. pol: the sign of vde
    that a positive decision gives (a positive tap code makes it negative)."""
    t = [i * DT for i in range(int(T_END / DT) + 1)]
    vck = [clock(x) for x in t]
    xs = M.crossings(t, vck, falling=True)
    vde, vdo, vq = [], [], []
    v = -pol * amp
    k, seg_start, v_start, target, dead, tau, sgn = -1, None, v, v, 0.0, 1e-12, -1
    for x in t:
        while k + 1 < len(xs) and xs[k + 1] <= x:
            k += 1
            sgn = 1 if k % 2 == 0 else -1
            target = pol * sgn * amp
            dead, tau = rise if target > v else fall
            seg_start, v_start = xs[k], v
        if seg_start is not None and x >= seg_start + dead:
            v = target + (v_start - target) * math.exp(-(x - seg_start - dead) / tau)
        vde.append(v)
        vq.append(0.25 * sgn)
        # D_o's input for decision j is there from 50 ps before its crossing to 150 ps after
        j = next((i for i, c in enumerate(xs) if c + 150e-12 > x), len(xs))
        vdo.append(vin * (1 if j % 2 == 0 else -1))
    return dict(time=t, vck=vck, vde=vde, vdo=vdo, vqdo=vq)


def expected(dead_tau):
    dead, tau = dead_tau
    return (dead + tau * math.log(20)) * 1e12


def test_known_answer():
    r = M.measure(synth())
    assert r["tap1_loop_ps"] == pytest.approx(expected((20e-12, 10e-12)), abs=1.0)
    assert r["tap1_step_mv"] == pytest.approx(92, abs=0.5)
    assert r["do_input_mv"] == pytest.approx(20, abs=0.5)
    assert r["unsettled"] == 0
    assert r["edges"] >= 6


@pytest.mark.parametrize("pol", [1, -1])
@pytest.mark.parametrize("slow_rise", [True, False])
def test_worst_direction_in_both_orders(pol, slow_rise):
    slow, fast = (30e-12, 12e-12), (15e-12, 6e-12)
    rise, fall = (slow, fast) if slow_rise else (fast, slow)
    r = M.measure(synth(rise=rise, fall=fall, pol=pol))
    assert r["tap1_loop_ps"] == pytest.approx(expected(slow), abs=1.0)
    assert r["tap1_loop_rise_ps"] == pytest.approx(expected(rise), abs=1.0)
    assert r["tap1_loop_fall_ps"] == pytest.approx(expected(fall), abs=1.0)


def test_factor_two_in_tau_is_seen():
    r1 = M.measure(synth(rise=(10e-12, 10e-12), fall=(10e-12, 10e-12)))
    r2 = M.measure(synth(rise=(10e-12, 20e-12), fall=(10e-12, 20e-12)))
    assert r2["tap1_loop_ps"] - r1["tap1_loop_ps"] == pytest.approx(10 * math.log(20), abs=1.0)


def test_unsettled_reports_the_ui():
    r = M.measure(synth(rise=(20e-12, 40e-12), fall=(20e-12, 40e-12)))
    assert r["tap1_loop_ps"] == pytest.approx(100, abs=0.5)
    assert r["unsettled"] > 0


def write(tmp_path, cols, names=("time", "vck", "vde", "vdo", "vqdo")):
    lines = [" ".join(names)]
    for i in range(len(cols["time"])):
        lines.append(" ".join(f"{cols[n][i]:.8e}" for n in names))
    (tmp_path / "loop.txt").write_text("\n".join(lines) + "\n")


def test_file_round_trip(tmp_path, capsys):
    write(tmp_path, synth())
    assert M.main(["x", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert f"tap1_loop_ps = {expected((20e-12, 10e-12)):.2f}"[:18] in out


def test_missing_file_fails(tmp_path):
    assert M.main(["x", str(tmp_path)]) != 0


def test_garbled_line_fails(tmp_path):
    write(tmp_path, synth())
    p = tmp_path / "loop.txt"
    lines = p.read_text().splitlines()
    lines[500] = lines[500].split()[0] + " nan 0.1 0.2 0.3"
    p.write_text("\n".join(lines) + "\n")
    assert M.main(["x", str(tmp_path)]) != 0


def test_missing_column_fails(tmp_path):
    write(tmp_path, synth(), names=("time", "vck", "vde", "vdo"))
    assert M.main(["x", str(tmp_path)]) != 0


def test_no_clock_stop_fails():
    c = synth()
    c["vck"] = [0.25 if ((x - T0) % 200e-12) >= 100e-12 else -0.25 for x in c["time"]]
    with pytest.raises(ValueError):
        M.measure(c)


def test_flat_input_fails():
    c = synth()
    c["vde"] = [0.001] * len(c["vde"])
    with pytest.raises(ValueError):
        M.measure(c)
