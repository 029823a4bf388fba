# The monitors carried a different bit of d at each corner

What failed: in the clean-clone CI run of 2026-12-19 (lane bench, 412 bits, schematic) the data
monitors carried a different bit of d at each corner: mon0 and mon4 (D_e and the spare on
summer e) carried bit 24 of the word of d one word later at tt, bit 30 at fast and bit 26 three
words earlier at slow; mon1 (D_o) bits 31 / 29 / 3, not unique at slow. The logic
(rtl/crestrx_sslms.sv, MON_LAG) and the model (mon_bit_e 0, mon_bit_o 1, mon_lag_words 2)
take one fixed bit place, so SS-LMS would pair each error sign with the wrong data bits.

Cause: mon is cml2cmos's CML-to-CMOS stage on the position's first-latch output (a
5 Gb/s stream that holds each decision for about 100 ps) and a CMOS flip-flop on ck312. Which
decision a ck312 edge caught depended on the CML-to-CMOS delay (159 to 282 ps over the
corners, more than a 5 GHz period) and on the delay from the 5 GHz clock through the dividers,
cml2cmos_l and wordclk to ck312, which moves by several 100 ps over the corners; and the stage
cannot follow 5 Gb/s, so it mostly delivered whichever long run of equal decisions was there.
Nothing tied the capture edge to a phase of the 5 GHz clock.

A fix tried, and not in this tree: mon takes the position's decision on the clock edges on
which the demultiplexer takes the bit of one stream: a CML latch on the L2's phase of ckb (the
decision held for a 200 ps period, as the position's L2 holds it), a CML flip-flop on the rising
edge of demux8's first divider phase (ci for an even position, cq for an odd one: demux8's first
level, branch a), a CML flip-flop on the rising edge of c125 (the second level, branch a), then
cml2cmos's stage, deser4's first shift flip-flop (falling edge of ck125) and deser4's output
flip-flop (rising edge of ckl). An even mon's path is then stream s6's and an odd one's s7's,
loaded on the edge that loads d: bit 30 / 31 of the same word of d at every corner, whatever
state the dividers start in. demux8 brought ci and cq out as ports; each mon took 1.04 mA from
vcc, 0.15 mA from vdd and 0.1 mA of bias (against 0.24 and 0.14 mA).

What that gave (lane bench, `signoff sim signoff/crestrx.toml lane --corner C`, schematic, 412
bits, hand codes, 2026-12-19, in a work tree of that design on top of commit 0f530ca):
- tt: 0 errors in 288 bits, eye 110.1 mVppd / 0.979 UI, 12.72 pJ/bit (11.63 before); mon0 and
  mon4 on bit 30 at lag 0 (0 of 18 disagree, next best 4 of 18), mon1 on bit 31 (0 of 9).
- fast: 0 errors in 320 bits, eye 105.0 mVppd / 0.939 UI, 14.54 pJ/bit (13.32 before); bit 30
  (0 of 20, next best 2) and bit 31 (0 of 10, next best 2) at lag 0.
- slow: FAILED. d, ck312 and mon stayed at vdd for the whole run ("ck312 has no rising edge"):
  demux8's first divider no longer divided by 2 (its ci/cq crossed zero at a quarter of the
  5 GHz clock's rate in a part-lane bench at slow), under the monitors' added clock load (6 more
  HBT bases and about 30 fF of wire on ci, 4 and 20 fF on cq).

So this tree keeps the first monitors (a CMOS flip-flop on ck312), whose bit moves with the
corner (signoff/pending: mon). What the fix still needs: the monitors' clock from a buffer of
their own off ci/cq (or less load on them) so that the divider keeps dividing at slow, and the
energy it costs (about 1.1 pJ/bit at tt).
