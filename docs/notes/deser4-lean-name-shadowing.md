# deser4 lean / wordclk lean: a netlisted leaf cell silently replaces spice/deser4.sp

What was found: tools/rundeck.sh (and signoff's header) includes every build/cells/*.spice BEFORE the deck's
own `.include $ROOT/spice/deser4.sp`. ngspice keeps the FIRST definition of a subcircuit name and says
nothing about the second (checked with a two-definition deck: the first one is used, no warning).
So once build/cells/deser4.spice and build/cells/wordclk.spice (the lean leaf cells, same names) exist,
every deck that includes spice/deser4.sp or spice/wordclk.sp (benches/blocks/deser_tb.sp,
spice/crestrx_lane.sp) silently simulates the lean cells, whose third port is ckl (a clock), not ld (a
strobe): with the same port count nothing errors, the circuit is just different.

What was done: while designing, the lean cells were netlisted and run from a private copy of the tools
(outside the shared build/cells), so no other helper's run picked them up. build/cells/ of the project
does not hold deser4.spice or wordclk.spice from this work.

What the coordinator must choose: either the lean cells replace the standard-cell SPICE (drop the two
.include lines and spice/deser4.sp, spice/wordclk.sp from the lane; the contract's deser4 port `ld` becomes
`ckl`, wordclk's `ld` becomes `ckl`), or one pair is renamed. Both pairs must never be in one run.
