# cml2cmos: 33 ps duty-cycle distortion at 1.25 GHz

What failed: the first sizing (first inverter MI1 PMOS 2 um / NMOS 1 um, CMOS stage tail MT m=2)
gave, in c2c_tb at tt, a clock rise delay of 211 ps and a fall delay of 244 ps: the output's high
time was 33 ps longer than half the period (data edges spread 36 ps over 16 edges).

Cause: the 5-transistor stage's output x rises through the PMOS mirror faster than it falls
through the tail current, and the first inverter's threshold was near mid-supply, so the slow
falling edge of x was detected late.

Fix: MI1's PMOS widened to 3 um (threshold raised, the falling edge of x is seen earlier) and the
tail to m=3. c2c_tb then printed a duty-cycle distortion of -3.8 ps (tt), -8.8 ps (slow),
+4.8 ps (fast), and a data-edge delay spread of 3.5 / 8.5 / 6.6 ps over 16 edges.
