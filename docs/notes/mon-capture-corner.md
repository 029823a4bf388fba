# The monitors carry a different bit of d at each corner (a fix tried: capture on the streams' edges)

What failed: in the clean-clone CI run of 2026-12-19 (lane bench, 412 bits, schematic) the data
monitors carried a different bit of d at each corner: mon0 and mon4 (D_e and the spare on
summer e) carried bit 24 of the word of d one word later at tt, bit 30 at fast and bit 26 three
words earlier at slow; mon1 (D_o) bits 31 / 29 / 3, not unique at slow. The logic
(rtl/crestrx_sslms.sv, MON_LAG) and the model (mon_bit_e 0, mon_bit_o 1, mon_lag_words 2)
take one fixed bit place, so SS-LMS would pair each error sign with the wrong data bits.

Cause: mon (this tree's) is cml2cmos's CML-to-CMOS stage on the position's first-latch output (a
5 Gb/s stream that holds each decision for about 100 ps) and a CMOS flip-flop on ck312. Which
decision a ck312 edge caught depended on the CML-to-CMOS delay (159 to 282 ps over the
corners, more than a 5 GHz period) and on the delay from the 5 GHz clock through the dividers,
cml2cmos_l and wordclk to ck312, which moves by several 100 ps over the corners; and the stage
cannot follow 5 Gb/s, so it mostly delivered whichever long run of equal decisions was there.
Nothing tied the capture edge to a phase of the 5 GHz clock.

## The fix (in this tree)

mon (cells/mon.sch) takes the position's decision on the clock edges on which the demultiplexer
takes the bit of one stream:
- a CML latch on the L2's phase of ckb (it holds the decision for a 200 ps period, as the L2 does),
- a CML flip-flop on the rising edge of demux8's first-divider phase, I for an even position and
  Q for an odd one (demux8's first level, branch a),
- a CML flip-flop on the rising edge of ck1g25 (the second level, branch a),
- cml2cmos's CML-to-CMOS stage, deser4's first shift flip-flop (falling edge of ck125) and
  deser4's output flip-flop (rising edge of ckl), on ck125 and ckl directly as deser4 is.
An even monitor's path is stream s6's and an odd one's s7's, loaded on the ckl edge that loads d:
bit 30 (even) / 31 (odd) of the same word of d (lag 0), whatever state the dividers start in.
The five latches are cml_demux12's latch (0.15 mA tails). mon4 (the spare) is clocked as an even
position (S at spare_pos 0, on summer e); mon2 and mon3 (E_e, E_o) take the same capture, so they
carry sign(v - dlev) of bit 30 / 31. demux8 drives the monitors' clocks through three cml_cbuf
(ports mci, mcq, mck): hung on demux8's I and Q directly (a first version), the six more HBT bases
and the wire stopped demux8's first divider at slow.

Two more changes were needed before every corner carried d and the monitors right
(docs/notes/mon-ckl-load.md, docs/notes/wordclk-ckl-shift-race.md): wordclk counts on ck's falling
edge with a delay pair before its chain, so deser4's and the monitors' output registers load
between two shift updates (at slow they had loaded just as the shift register moved); and the
monitors take ck125 and ckl directly (through two local inverters each, a version tried, the
shift flip-flop sampled cmo some 200 ps late at slow).

## The first version of the capture, as recorded (it failed the slow lane)

The rest of this section records the first version of the capture (a work tree on top of commit
b3f28cc, schematic, 2026-12-20: the first wordclk, on ck's rising edge, and in its last step the
monitors' clocks through two local inverters). What "this tree" names below is that work tree.

mon (cells/mon.sch) takes the position's decision on the clock edges on which the demultiplexer
takes the bit of one stream:
- a CML latch on the L2's phase of ckb (it holds the decision for a 200 ps period, as the L2 does),
- a CML flip-flop on the rising edge of demux8's first-divider phase, I for an even position and
  Q for an odd one (demux8's first level, branch a),
- a CML flip-flop on the rising edge of ck1g25 (the second level, branch a),
- cml2cmos's CML-to-CMOS stage, deser4's first shift flip-flop (falling edge of ck125) and
  deser4's output flip-flop (rising edge of ckl).
An even monitor's path is stream s6's and an odd one's s7's, loaded on the ckl edge that loads d:
bit 30 (even) / 31 (odd) of the same word of d (lag 0), whatever state the dividers start in.
The five latches are cml_demux12's latch (0.15 mA tails). mon4 (the spare) is clocked as an even
position (S at spare_pos 0, on summer e); mon2 and mon3 (E_e, E_o) take the same capture, so they
carry sign(v - dlev) of bit 30 / 31.

A first version of this capture (in another work tree, on top of commit 0f530ca, 2026-12-19) hung
the monitors' clock pairs on demux8's I and Q directly (6 more HBT bases and about 30 fF of wire on
I, 4 and 20 fF on Q) and at slow demux8's first divider stopped dividing by 2 (d, ck312 and mon
stayed at vdd). Here each of I, Q and ck1g25 drives the monitors through a cml_cbuf of its own
(cells/cml_cbuf.sch: one CML pair at 0.2 mA on cml_div2's load, two followers at 0.2 mA; demux8's
ports mci, mcq, mck), so each divider output carries one more HBT base a side. cml_cbuf's common
load resistor is 1 k: at 250 ohm (cml_div2's) its input pair's Vce reached 1.70 V at fast in
mon_chain, over the model card's 1.6 V; 1.59 V at most now (cbuf_tb).

Figures (schematic, 2026-12-20, work tree on top of commit b3f28cc; tools/rundeck.sh DECK CORNER):
- benches/blocks/mon_chain.sp (clk_buf, demux8 with its buffers, the eight cml2cmos, cml2cmos_l,
  wordclk, the eight deser4 and the five monitors; PRBS7; starts from zero, uic, 28 to 32 ns):
  demux8's first divider divides by 2 at slow, tt and fast (div1_period_ps 400.1 / 400.0 / 400.0,
  div2 800.3 / 800.1 / 800.1); every monitor equals bit 30 (mon0, mon2, mon4) / 31 (mon1, mon3)
  of the same word of d in every word read (0 of 6 words differ at tt and fast, 0 of 8 at slow).
  tt and fast were run with cml_cbuf's common resistor at 250 ohm, slow at 1 k, all with the
  monitors' flip-flops on ck125 and ckl directly (before docs/notes/mon-ckl-load.md). d itself:
  0 errors in 192 bits at tt and fast; at slow 23 errors in 256 bits at the best start bit, by
  word 12, 0, 0, 0, 1, 2, 4, 4 (the first word 9.2 ns after the start from zero): the loss in
  deser4's output register that the slow lane shows too (docs/notes/mon-ckl-load.md). The same
  bench at slow on that fix was started at 10:41 UTC (build/runs/mon_chain4-slow).
  div1 at slow: data-pair Vce minimum 0.37 V (0.41 V while the master conducts, as div_chain's
  0.37 / 0.40 V without the monitors: docs/notes/cml_demux12-vce-below-0v4.md), clock pairs 0.71 V,
  tail drain 0.69 V. cml_cbuf delay from ci 25 / 20 / 17 ps (slow / tt / fast).
- benches/blocks/mon_tb.sp (the cell alone on PULSE clocks timed as in the lane): 0 capture errors
  in 8 words at tt, slow and fast, before and after mon-ckl-load.md's fix; CML-to-CMOS 168 / 223 /
  123 ps, ckl to mon 284 / 407 / 207 ps (tt / slow / fast; 163 / 229 / 121 ps before the fix); latch data and hold pairs' Vce minimum 0.38 / 0.28 / 0.42 V (0.51 / 0.38 /
  0.54 V while conducting): under 0.4 V at slow, as cml_demux12's (the same latch; OPEN in
  docs/notes/cml_demux12-vce-below-0v4.md); 2.89 / 2.52 / 3.36 mW a monitor.
- benches/blocks/cbuf_tb.sp: see cells/cml_cbuf.sch (472 / 500 / 443 mVppd out, 0.65 mA).
- Lane bench (`signoff sim signoff/crestrx.toml lane --corner C --out build/signoff/lane_mon_C`,
  412 bits, trained codes from the model's pipeline, started 09:44 UTC), with the monitors'
  flip-flops on ck125 and ckl directly (commit 15c231e):
  - tt: 0 errors in 288 bits, eye 111.27 mVppd / 0.987 UI, 13.22 pJ/bit (11.63 before);
    mon0 and mon4 on bit 30 at lag 0 (0 of 18 disagree, next best 4 of 18), mon1 on bit 31 at
    lag 0 (0 of 9, next best 1 of 9).
  - fast: 0 errors in 320 bits, eye 109.36 mVppd / 0.970 UI, 15.11 pJ/bit (13.32 before); bit 30
    (0 of 18, next best 2 of 18) and bit 31 (0 of 9, next best 2 of 9) at lag 0.
  - slow: FAILED, 9 errors in 288 bits (eye 104.95 mVppd / 0.995 UI, 11.69 pJ/bit), 8 of them
    in q0 of a deser4 (its output register): docs/notes/mon-ckl-load.md. The monitors there: bit 30 (0 of 18,
    next best 4 of 18) and bit 31 (0 of 9, next best 1 of 9) at lag 0.
  So the monitors carried bit 30 / 31 of the same word at every corner with 0 mismatches and a
  unique best, but the slow lane lost bits. The fix of mon-ckl-load.md (each monitor's ck125 and
  ckl through two local inverters, commit 525dcbc) was run on mon_tb (0 capture errors at tt,
  slow and fast) and on mon_chain at slow: d clean after its first word (12 errors, then 0 in the
  seven later words), but the monitors now differ from d in 5 of 8 words (even) and 2 of 8 (odd):
  the local inverters move the monitors' shift register's sampling instant on the CML-to-CMOS
  output by about 200 ps, to near its next change (races measured in docs/notes/mon-ckl-load.md). Its lane runs (build/signoff/lane_mon2_C) were stopped at
  11:15 UTC before they ended: no figures.

Cost: each monitor takes 1.02 mA from vcc, 0.18 mA from vdd and 0.1 mA of bias (against 0.24 and
0.14 mA), each buffer 0.65 mA from vcc and 0.1 mA of bias: 1.59 pJ/bit more at tt in the lane
(13.22 against 11.63; the row energy_lane allows 15), 1.79 at fast.

The offset bench on that cell (in the same record): each simulated position's mon wired as the
lane's even monitors on clk_buf's ckb, a 100 uA bias each, c2 / c4 as CML-L PULSEs behind 100 ohm
and ck125 / ckl as CMOS PULSEs behind 100 ohm into a kit inverter, timed from the bench's 5 GHz
source so that mon's word carries the middle of the confirming period's three decisions; the
wave check follows the capture back edge by edge to that decision. `make offset CORNER=tt`
(samples 1 and 2, 0 and 100 C) and `signoff sim signoff/crestrx.toml offset --corner slow
--samples 2 -j 2 --at temp=100` (2026-12-20, schematic): residual 1.632 / 2.523 mV (tt 0 C),
1.544 / 2.625 (tt 100 C), 1.812 / 3.416 (slow 100 C), mon_disagree 0 in all six; 853 to 1219 CPU s
a run (421 to 580 before, and about 500 CPU minutes for the rows' 30 runs). The tt 27 C runs
found no operating point in the monitors' start partition (latch A's clock and input balanced
at t = 0); a .nodeset retry was added and solved that partition alone, not run through a whole
run; slow 0 C not run; az_sweep still on the first mon.

## What this left open (for that design), and where it stands in this tree
In this tree: the slow corner is mended (wordclk counting on the shift edge, the monitors on
ck125 and ckl directly and on a cml2cmos_l of their own: docs/notes/wordclk-ckl-shift-race.md,
mon-ckl-load.md); the offset bench and az_sweep take the new mon, its clocks as the offset bench's
sources placed as mon_tb places them (az_sweep at tt since: mon equal to D_e's shorted decision in
9 of 9 reads). Still open: the energy, the
model's clock bench, and mon4 for an odd spare position (the last three items below).
- The slow corner: deser4's output register has only 4 to 20 ps of setup at slow against the
  shift that ends just before ckl, and the monitors' load on ckl takes it; the monitors need their
  shift register on ck125's own timing. Candidate (docs/notes/mon-ckl-load.md, not run): the
  monitors on ck125 and ckl directly and ckl delayed by some 50 to 100 ps in wordclk.
- The energy: 1.59 pJ/bit at tt for five monitors and three buffers (about 2.9 mW a monitor);
  the later stages run at 2.5 and 1.25 GHz and could take less tail current.
- benches/offset/offset.py and benches/offset/az_sweep.py still instantiate mon with the first
  monitor's ports (in_p in_n ck312 mon vcc vdd vss) and read mon a fixed time after a ck312 source
  edge: on this tree their decks do not netlist. The new mon needs ckb, demux8's mci / mck (or
  the same phases), ck125 and ckl, and it shows a decision of one ckb edge a word, one to two words
  after it, so the confirming period and mon's read need the bench's own demux8, cml2cmos_l and
  wordclk and a schedule on their edges. Not done here (signoff/pending: mon).
- model/blocks.py's clock bench puts demux8's first divider on ckb but not the five monitors'
  first latches (one clock pair each, 0.15 mA) that ckb now also carries.
- mon4 follows the spare as an even position only: with the spare standing in for an odd one
  (spare_pos on D_o or E_o), its first latch holds in the other half period and mon4's latch on
  the even L2 phase would take it while it tracks.
