# cml_latch_sel: 13 ns to swap the clock edge (rhigh pull-up)

What failed: swapping the spare latch's edge took 13 ns at slow: each tail switch's gate was
pulled up to vcc by a 220 kohm rhigh resistor (no static current while on) against the gate
capacitance of the 10 um hv switch.

Fix: each gate is driven by a cross-coupled hv level shifter (as in lat_in) and an hv CMOS
inverter to vcc, from lv logic a = NOR(edge, pd), b = NOR(NOT edge, pd); no static current.
The same gates now also switch the trim/level steering pairs of the chosen edge.
Bench: benches/blocks/latch_sel_resel.sp (reselection time from the edge pin to the last wrong
sample, both directions).

Change of plan: a CMOS level-shifter drive (zero static current) made the cell's operating point
fail (cml_latch-operating-point.md), so the drive stays resistive: 8 kohm rhigh pull-ups (was
220 kohm) and 8u hv NMOS pull-downs (was 1u); 0.3 mA from vcc through the pulled-down side.
latch_sel_resel (schematic, transient from zero): reselection 0.26 ns tt, 0.36 ns slow, 0.26 ns
fast (last wrong sample after the edge pin's crossing, 200 ps sample spacing); the gates cross
80 % / 20 % of vcc 0.62 ns tt, 1.66 ns slow, 0.51 ns fast after it; the low gate sits at
0.18 V tt, 0.46 V slow, 0.15 V fast. 1 to 2 samples before the first swap disagree: the first
nanoseconds after the zero start (the check window was not moved after the change to uic).
