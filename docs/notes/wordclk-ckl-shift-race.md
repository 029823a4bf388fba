# wordclk: ckl rose at the shift registers' next update at slow, and deser4's output register lost bits

What failed: with the monitors' capture on the streams' edges (docs/notes/mon-capture-corner.md),
the slow lane lost 9 of 288 bits, 8 of them in q0 of a deser4 (its output register), and
benches/blocks/mon_chain.sp at slow lost 23 of 256 bits of d (lane and mon_chain runs of
2026-12-20, schematic, docs/notes/mon-ckl-load.md). On mon_chain the output register's master
closed 4 to 20 ps after the shift register's data settled: a setup race it lost now and then.

Cause: wordclk counted on the RISING edge of ck, and ckl rose a flop and a three-inverter chain
later: 308 / 419 / 231 ps after ck rose (tt / slow / fast), so 663 / 759 / 595 ps after deser4's
shift clock (ck's falling edge, local ckn) and only 136 / 39 / 204 ps before the next one
(benches/blocks/deserlean_tb.sp on the first wordclk). At slow the output register loaded just as
the shift register moved: which state it took depended on a few ps of ckl's load and edge (the
five monitors on ckl and ck125 took it over the edge). The half period that the first design
gave the two registers (docs/notes/deser4-lean-sampling-edge.md) was spent in the counter's and
the chain's own delay.

Fix (cells/wordclk.sch):
1. The counter on ck's FALLING edge, the shift registers' own edge (ck and ckn swapped on its
   eight transmission gates), so ckl rises a fixed delay after a shift update instead of just
   before the next. deserlean_tb (schematic, 2026-12-20, `tools/rundeck.sh
   $PWD/benches/blocks/deserlean_tb.sp C`): ckl 295 / 400 / 220 ps after ck fell, 246 / 337 / 182
   ps after deser4's shift clock and 555 / 464 / 619 ps before the next; 0 errors in 1248 bits at
   each corner. That left little setup for a register whose shift flip-flop is slower than
   deser4's: mon_tb at slow with ckl 318 ps after ck125's fall (its tt placement) read mon 0 in
   every word (4 of 8 words wrong): the monitor's shift flip-flop changed s0 216 ps after the fall
   (its local inverter N 0.3 / P 0.6 um), about 100 ps before ckl rose, too little for a rising s0
   through the output master's transmission gate at slow. mon_chain on this step (wordclk only,
   the monitors on ck125 and ckl directly) was stopped before it ended: no figures.
2. A delay pair before the chain: MD1 (N 0.3 / P 0.6 um, long channel) into MD2 (N 0.5 / P 1 um).
   At L = 0.5 um (185 / 267 / 144 ps at tt / slow / fast) ckl rose 432 / 605 / 326 ps after the
   shift clock in deserlean_tb, but on the lane's own clocks at slow (mon_chain, ck125 from
   cml2cmos_l with its slow edges) 115 to 137 ps before the next shift clock (hold 208 ps at the
   least). At L = 0.25 um, kept (100 / 148 / 79 ps): deserlean_tb ckl 395 / 548 / 299 ps after ck
   falls, 347 / 485 / 261 ps after deser4's shift clock and 455 / 316 / 540 ps before the next,
   0 errors in 1248 bits at each corner; mon_tb with ckl 400 ps after ck125's fall: 0 capture
   errors in 8 words at tt, slow and fast. On mon_chain (schematic, 2026-12-20, the monitors on
   ck125m, docs/notes/mon-ckl-load.md): at slow ckl 508 to 521 ps after deser4's shift clock and
   280 to 283 ps before the next, the eight output registers' setup at least 445 ps and hold at
   least 314 ps, the monitors' 501 and 259 ps, 0 errors in 224 bits of d; at tt / fast ckl 354 to 365
   / 263 to 274 ps after the shift clock and 431 / 525 ps before the next, setup at least 304 / 226
   ps and hold 450 / 539 ps (the monitors' 387 and 383 / 292 and 482 ps), 0 errors in 224 / 256 bits.
Which serial bit lands in which place of d is set by the dividers' start and by which shift
update ckl loads; the lane bench finds the word alignment (as deserlean_tb finds its lag from the
first word), and the monitors, loaded on the same ckl edge as d, carry the same places of d.
