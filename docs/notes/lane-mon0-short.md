# mon0 against D_e over its short in the lane bench

What the lane and lane_lp benches check (benches/lane/lane.py mon0_short_figures,
benches/lane/measure.py mon_capture_instants and mon_short_check), and what two runs found.

**The check.** In the lane's rotation step cal0 is high from 12.8 to 25.6 ns: the spare carries
D_e's position and D_e's inputs are shorted at summer e's replica common mode (cme). Each word
of mon0 read at a rising edge of ck312 is followed back along mon0's capture chain in the
waveform (cells/mon.sch, as the offset bench's mon_capture does): the ckl edge before the read
(at least 0.4 ns before it), ck125m's falling edge before that, mck's (c4) and mci's (c2) rising
crossings before that, ckb's falling crossing before that (mon's latch A closes; ckb must not
rise again before c2's edge) and cka's rising crossing before that, D_e's decision instant. The
words whose instant lies inside the short (after cal0's 50 ps ramp, before its fall) are compared
with D_e's own first-latch decision there, the sign of q_p - q_n 90 ps after the instant (or at
A's close, if earlier). q_p / q_n are dfe_half's q ports, the data latch's output net, the same
net in the drawn half's flat extraction (the lane's qde_p / qde_n). A word whose decisions at its
instant and at the instants before and after are not all equal (the latch's memory band, or its
flip) is counted apart as alternating, one with |q| under 10 mV as unresolved; the others are
compared (mon0_short_compared, mon0_short_mismatches). A missing column, a broken chain or no
word inside the short fails the bench.

**Runs.**
- Design run, hand codes in low power, the schematic half, 300 bits (lane.py --hand-codes
  --low-power with tools/rundeck.sh's header, 2026-12-21 23:58 to 2026-12-22 00:18 UTC, the
  working tree's lane.py then, committed in 4adf56e with docstring edits; not a figure of the
  trained lane): 4 words inside the short, each read 3.16 ns
  after its instant; 1 compared, 0 mismatches, 3 alternating (D_e 1 0 1, 1 0 1, 0 0 1 around
  the instants), and in all 3 mon0 read the decision at its own instant. Along the chain at tt:
  A closes 96 ps after the instant, c2 62 ps after that, c4 273 ps, ck125m 638 ps, ckl 496 ps,
  the read 1.60 ns after ckl; q_p - q_n is past 100 mV 50 ps after the instant and about 235 mV
  at 90 ps.
- `signoff sim signoff/crestrx.toml lane --corner tt` and `... lane_lp --corner tt` (2026-12-22
  00:21 to 00:49 UTC, commit 031fde8, pipeline codes, both halves extracted): each 4 words, 2
  compared, 0 mismatches, 2 alternating (D_e 1 0 1 twice), both reading D_e's decision at their
  own instant.

**What it shows and what it doesn't.** mon0 carries D_e's first-latch decision of the instant
the chain gives, at D_e's shorted state in the lane, with the lane's own clocks and dividers. At
trim code 0 D_e's shorted decisions alternate at most instants (it sits in its memory band or at
its flip there): a word that agrees where both neighbours differ pins the instant to that one
decision, while the steady words confirm the word but not the instant. It is one position (D_e),
at one code, over four words of one run a corner; no search runs in the lane (the codes are
static), so the logic's search on these words is not exercised here.
