# cml_demux12 and cml_div2: data and cross pairs dip below Vce 0.4 V at slow (OPEN)

What failed: the contract keeps every HBT at 0.4 V < Vce < 1.6 V. In a CML latch whose inputs come
straight from another latch (CML-H, high level = vcc), the conducting data transistor has its base
at vcc and its collector at vcc - swing, so Vce = Vbe - swing. Measured minimum Vce:
- cml_demux12 (240 mV swing, 0.155 mA tails), benches/blocks/demux_cell.sp: 0.31 V at slow
  (0.35 V while the latch is transparent); about 0.42 V at tt.
- cml_div2 (225 mV swing, 0.2 mA tails), benches/blocks/div_chain.sp: 0.37 V at slow (0.40 V while
  the master is transparent); 0.45 V at tt.

Cause: the contract's hot Vbe of 0.75 V holds near 1 mA; at 0.15 to 0.2 mA and 100 C the Vbe is
about 0.70 V, and the minimum comes in the switching transient after a clock edge. The dip is
inherent to a CML latch with a full CML-H input swing and no level shift; the devices keep working
(the functional benches pass at slow), but the model card's Vce range is left.

Not fixed yet. Candidate fixes, not tried here: emitter followers (or a resistive level shift)
before each data pair, costing current the budgets do not have at 0.8 mA; a smaller internal swing
of 200 mV (inside CML-H only at the lower bound); or a contract change that states the bound for
latch data pairs as Vce > 0.3 V at slow with this cause.
