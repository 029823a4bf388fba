# cml_latch: the power-down switch starved the tail

What failed: the first cml_latch put an hv NMOS switch (40 um, gate at vdd through an inverter)
between the clock pair's emitters and the lv tail mirror, so that pd could park the tail while
the hv device, not the lv tail, takes the floating emitter voltage. latch_clk2q at tt measured
0.78 mA instead of 1.0 mA and 194 mV of single-ended swing instead of 250 mV.

Cause: the hv NMOS needs about 1 V of Vgs at 1 mA (its threshold is high); with the gate at
1.2 V its source sat at 0.15 V, and the lv tail mirror (Vdsat about 0.2 V) was in triode.

Fix: the switch gate is pulled to vcc by a 220 kohm rhigh resistor and to vss by a small hv
NMOS driven by pd (no static current while on; 11 uA while parked). With Vgs about 1.8 V a
10 um switch drops about 50 mV: the tail reads 0.975 mA at tt, the lv tail keeps 0.29 V (slow)
to 0.57 V (fast) of Vds, swing 228-238 mV over corners. cml_latch_sel uses the same drive.
vdd is now unused inside cml_latch (the pin stays, as the contract lists it).
