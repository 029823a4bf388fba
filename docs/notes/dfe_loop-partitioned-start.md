# dfe_loop: the deck has no operating point with the second-cut latches; a partitioned start

**What failed.** On c63699c (the current cml_latch, cml_latch_sel with its tail bleeds, trim_dac)
`signoff sim signoff/crestrx_dfe.toml dfe_loop --corner tt` (deck bench, 2026-12-19 12:19 UTC)
gave no value: "The temperature limiting function received NaN" once, then dynamic gmin, true
gmin and source stepping failed and the transient op stopped at "timestep too small". The
same deck with the kit's HBT cards switched to no self-heating (`+ selft = 0` after each
`level = 9`, as benches/lane/start.py does) also failed, after 8 minutes, with NaN in every
node: the whole deck has no operating point either way.

**Cause (two, found by partitions).** With self-heating off, each instance group of the deck
(PARTITIONS in benches/dfe/dfe_loop.py: clock, half o, half e, error slicers, spare, data_sel)
was solved alone with its inputs from earlier groups driven behind 100 ohm. Half o's group
still failed with NaN everywhere at tt, and whether it converged was decided by a 6 uV change
in the clock level that drove it: the Newton iteration was on a knife edge.
  - The bench's bias sources are ideal 100 uA current sources into the cells' diode-connected
    ib pins. With a 1 Mohm resistor across each (a Norton resistance, as the lane's iref
    source has) half o's group converged at once at tt, with or without 1 Gohm shunts, and
    summer o's gain moved by under 0.1 % (0.4442 against 0.4439). While the iteration has a
    mirror off, an ideal current source drives its pin to any voltage.
  - At slow the Norton resistors alone were not enough; with `.option rshunt=1e9` as well (the
    lane's decks have it) half o's group converged. Nodes that only MOS leakage ties down
    (trim_dac's level mirrors behind off switches at code 0) are the likely other half; not
    pinned down further.
No node without a DC path was found in the cells: nothing in a cell was changed.

**Fix (the bench).** dfe_loop is a command bench (benches/dfe/dfe_loop.py; the circuit stays
in benches/dfe/dfe_loop.sp) that starts the way the lane does: the partitions solved in signal
order with self-heating off, the Norton resistors and rshunt (all three in the start's decks
only), joined; then the deck's transient on the corner's real header (the kit's models,
self-heating on, ideal bias sources, no rshunt) with all 818 nodes held by `.ic` (thermal nodes
at p x rth) for its transient operating point, released at t = 0. The input amplitude comes from
summer o's DC gain in a first pass over the clock and half o (self-heating off; printed as
start_gain_o_dc); do_input_mv is what D_o resolved in the run. The figures come from the run.

**Runs (2026-12-19, schematic, commit with this note).** `signoff sim signoff/crestrx_dfe.toml
dfe_loop --corner C --out build/signoff/dfe1_C`: every partition converged in seconds at tt,
slow and fast; the held transient operating point converged at once (dynamic gmin stepping)
with self-heating on and no NaN message; the whole run took 385 to 432 s a corner. tap1_loop_ps
68.4 tt, 85.3 slow (over the limit: docs/notes/dfe_loop-slow-over-limit.md), 53.5 fast. The
start's own choices barely move the figure: a tt run whose start had the Norton resistors but
no rshunt gave 68.60 ps against 68.44.
`signoff run signoff/crestrx_dfe.toml -j 2` (13:04 to 13:19 UTC) gave the same three values to
the last printed digit (68.4406 / 85.2839 / 53.4503 ps).
