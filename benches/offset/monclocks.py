"""mon's bench clocks (cells/mon.sch) as benches/blocks/mon_tb.sp times them in the lane, for
benches/offset/az_sweep.py, which keeps mon on D_e (its mon_disagree). The offset bench carried
them until its capture chain left it (benches/offset/offset.py: each first latch keeps mon's
input stage as its load; mon's check over the short is the lane bench's).

mon_tb's t = 0 is a rising edge of ckb, and the word that starts at ckl's rising edge 1430 +
3200k ps carries the decision held from ckb's rising edge at 0 + 3200k ps (its latch A closes at
100, c2's flip-flop takes it at 170, c4's at 420, ck125's shift flip-flop on its falling edge at
1020, ckl's output flip-flop at 1430). ck is clk_buf's ckb (as in the lane); the other four are
bench sources with mon_tb's delays after a reference, the ckb rising edge at the decision
instant that a word is to carry.
"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "lane"))
from tx import smooth_square  # noqa: E402  (the smooth bench clock, shared with the lane)

EDGE = 40e-12          # the bench clocks' edges (0 to 100 %)
D_BUF = 10e-12         # the 5 GHz source's rising crossing to clk_buf's outputs' (the decision
#                        instant; at slow 11 ps); only to place mon's sources
MON_CKL = 1430e-12     # ckl's rising edge at mon's pin after mon_tb's t = 0 (its source's 50 %
#                        crossing 20 ps into a 40 ps edge; the word it loads carries the decision
#                        at t = 0)
MON_CLOCKS = (         # (name, mon_tb's PULSE delay after its t = 0, period): mon_tb's sources
    ("c2", 150e-12, 400e-12), ("c4", 400e-12, 800e-12),
    ("ck125", 600e-12, 800e-12), ("ckl", MON_CKL - 20e-12, 3200e-12))
MON_READ = 0.5e-9      # mon read this long after ckl's source edge: ckl to mon 274 ps slow
#                        (cells/mon.sch, mon_tb)


def first_crossing(name, ref, start):
    """The first zero crossing (rising or falling, s) of clock `name` (its t = 0 at ref) at or
    after `start`: its 50 % crossings fall at td + EDGE / 2 + k per / 2."""
    per = dict((n, pp) for n, _, pp in MON_CLOCKS)[name]
    td = (ref + dict((n, d) for n, d, _ in MON_CLOCKS)[name]) % per
    half = per / 2
    t0 = td + EDGE / 2
    k = max(0, int(np.ceil(round((start - t0) / half, 9))))
    return t0 + k * half


def cml_clock_lines(name, ref, smooth=False, start=None):
    """One of mon's CML-L clocks, c2 (2.5 GHz, demux8's buffered first-divider phase) or c4
    (1.25 GHz, buffered ck1g25), as benches/blocks/mon_tb.sp drives it, its t = 0 at `ref` (s): a
    pulse at cml_cbuf's level (vcc - 1.12 V +- 0.12 V a side, 40 ps edges, 50 % duty) behind 100
    ohm (a follower's output) on NAME_p / NAME_n; with `smooth` a B-source of smooth_square with
    the pulse's 50 % crossings, levels and slope at the crossings, no PULSE breakpoints. With
    `start` (s; smooth only) the smooth clock is held at its mid level (both sides vcc - 1.12 V)
    until its first zero crossing at or after start (first_crossing), where it starts without a
    step (times u(time - that crossing): a kink, no breakpoint)."""
    per = dict((n, pp) for n, _, pp in MON_CLOCKS)[name]
    td = (ref + dict((n, d) for n, d, _ in MON_CLOCKS)[name]) % per
    width = per / 2 - EDGE
    if start is not None and not smooth:
        raise ValueError("cml_clock_lines: a held start needs the smooth clock")
    if smooth:      # the pulse's 50 % crossings: rising at td + 20 ps, falling per / 2 later
        sq = smooth_square(td + EDGE / 2, per)
        if start is not None:
            sq = f"u(time-{first_crossing(name, ref, start):.10g})*{sq}"
        L = [f"B{name}p {name}p0 0 V = {{vcc-1.12}} + 0.12*{sq}",
             f"B{name}n {name}n0 0 V = {{vcc-1.12}} - 0.12*{sq}"]
    else:
        L = [f"V{name}p {name}p0 0 pulse({{vcc-1.24}} {{vcc-1.00}} {td:.6g} 40p 40p {width:g} {per:g})",
             f"V{name}n {name}n0 0 pulse({{vcc-1.00}} {{vcc-1.24}} {td:.6g} 40p 40p {width:g} {per:g})"]
    return L + [f"R{name}p {name}p0 {name}_p 100", f"R{name}n {name}n0 {name}_n 100"]


def mon_clock_lines(ref, smooth=False):
    """mon's clocks but ck (clk_buf's ckb) as benches/blocks/mon_tb.sp drives them, its t = 0 at
    `ref` (s): c2 (2.5 GHz, demux8's buffered first-divider phase) and c4 (1.25 GHz, buffered
    ck1g25) CML-L pulses at cml_cbuf's level (vcc - 1.12 V +- 0.12 V a side, 40 ps edges) behind
    100 ohm (a follower's output); ck125 (1.25 GHz) and ckl (312.5 MHz) CMOS pulses (40 ps edges)
    behind 100 ohm into a kit inverter each (mon_tb's 10 fF on the inverter's output left out:
    a bench capacitor would make the net the bench's, which the start then solves in every
    partition instead of taking it from the inverter's). With `smooth` each is a B-source of
    smooth_square with the pulse's 50 % crossings, levels and slope at the crossings (40 ps
    edges) behind the same 100 ohm: no PULSE breakpoints (docs/notes/offset-bench-cost.md)."""
    td = {name: (ref + d) % per for name, d, per in MON_CLOCKS}
    L = []
    for name in ("c2", "c4"):
        L += cml_clock_lines(name, ref, smooth)
    for name, inst, width, per in (("ck125", "xdrk", 360e-12, 800e-12), ("ckl", "xdrl", 1560e-12, 3200e-12)):
        if smooth:      # high, falling at td + 20 ps, rising per / 2 later
            L += [f"B{name} {name}s 0 V = {{vdd/2}}*(1 - {smooth_square(td[name] + EDGE / 2, per)})"]
        else:
            L += [f"V{name} {name}s 0 pulse({{vdd}} 0 {td[name]:.6g} 40p 40p {width:g} {per:g})"]
        L += [f"R{name} {name}s {name}a 100", f"{inst} {name} {name}a vdd vss sg13g2_inv_1"]
    return L


# mon's five CML latches (A..E: outputs n1..n5) at t = 0: A's clock (ckb, the 5 GHz clock at its
# mid level) and input (the first latch's output) are balanced, C and E hold; at tt 27 C the mon
# partition of the offset bench's start found no operating point from there (samples 1 and 2,
# 2026-12-20, commit 7b9cbb6), with every latch output .nodeset one way (p at vcc, n 0.24 V
# below: CML-H) it did (docs/notes/offset-bench-operating-point.md). Only where the partition
# fails at once.
def mon_latch_nodeset(monitors, latches=5):
    """(node, depth below vcc) for the first `latches` CML latch outputs (n1..) of each mon
    instance named."""
    return [(f"{x}.n{k}_{s}", d) for x in monitors for k in range(1, latches + 1)
            for s, d in (("p", 0.0), ("n", 0.24))]
