# deser4 / wordclk: a netlisted leaf cell silently replaces a SPICE level of the same name

What was found: tools/rundeck.sh (and signoff's header) includes every build/cells/*.spice before a
deck's own `.include $ROOT/spice/deser4.sp`. ngspice keeps the first definition of a subcircuit name
and says nothing about the second (checked with a two-definition deck: the first one is used, no
warning). So once build/cells/deser4.spice and build/cells/wordclk.spice (the TSPC leaf cells, same
names) existed, every deck that included the standard-cell spice/deser4.sp or spice/wordclk.sp would
silently have simulated the TSPC cells, whose third port is ckl (a clock), not ld (a strobe): with the
same port count nothing errors, the circuit is just different.

Cause: two designs of one block under one name.

Fix: the TSPC cells replaced the standard-cell SPICE in the lane; spice/deser4.sp, spice/wordclk.sp
and the benches that used them were removed, and the ports became `d ck ckl q0 q1 q2 q3 vdd vss`
and `ck ckl ck312 vdd vss` (docs/architecture.md). While the TSPC cells were designed they were
netlisted and run from a private copy of the tools, so no other run picked them up.
