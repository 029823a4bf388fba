# logic: the PRBS step made the Icarus bench several times slower

**What failed.** The first logic bench ran at about 3.6 ms of wall time per 312.5 MHz cycle
(the plant itself takes 0.3 ms), so a training of 50 us took over a minute. A plain Verilog
testbench of crestrx_ctrl alone (no cocotb, random d) ran 30,000 cycles in 7.2 s; with the
PRBS checker's body removed it took 1.6 s.

**Cause.** `crestrx_prbs_next` wrote the 64-bit step bit by bit, `assign nxt[j] = h[64 + j -
TA] ^ h[64 + j - TB]` over the 128-bit vector `h = {nxt, prev}`. Icarus schedules on whole
vectors: each new bit of `nxt` changed `h` and woke all 64 bit assignments again, about
64 × 64 events a word, in each of the four instances. A first fix (each bit as the xor of a
mask of `prev`, unrolled at elaboration) removed the loop but was no faster: 256 64-bit
reductions a word.

**Fix.** The recurrence runs TA bits at a time over the history in one `always_comb`
(`h |= ((h << TA) ^ (h << TB)) & block`), 11 steps for PRBS7 and 3 for PRBS31; the checker's
hunt prediction is two shifted part-selects of `{in, prev}`, with no recurrence; the
generator only steps in loopback. The same testbench now runs 30,000 cycles in 1.9 s, and
the cocotb bench at about 0.14 ms a cycle plus the plant. Yosys synthesises the same XOR
network either way.
