# handover bench: its deck still wires mon's old port list

What failed: benches/blocks/handover.py's deck (handover.deck(1), written out and run through
tools/rundeck.sh at fast on 2026-12-20, to read the switching events of lat_in, lat_in1 and
tap_sel at the cal edges with benches/blocks/switch_stress.py) stops before its transient:
`Too few parameters for subcircuit type "mon" (instance: xxmon0)`, and the same for xmon4.

Cause: the deck instantiates mon as `xmon0 qde_p qde_n ck312 mon0 vcc vdd 0 mon` (seven nets),
the port list of an earlier mon; cells/mon.sch now has fifteen ports
(in_p in_n ck_p ck_n c2_p c2_n c4_p c4_n ck125 ckl mon ib vcc vdd vss), with the clocks that
the capture on demux8's stream edges takes (docs/notes/mon-capture-corner.md).

Fix: not made here (the bench is outside this change). Until the deck wires mon's clocks and ib
as spice/crestrx_lane.sp does, the hand-over figures that cells/tap_sel.sch quotes come from an
earlier run of the bench, and tap_sel's hand-over after its hv cascodes (the same select
inverter and switch gates, so the same selb load) has not been simulated. lat_in's
cal-edge switching events have no other bench in the tree that runs them.
