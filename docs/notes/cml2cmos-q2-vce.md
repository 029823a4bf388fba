# cml2cmos: second emitter follower over its Vce limit

What failed: the first version of cml2cmos had Q2 (the second emitter follower of each side) with a
3 kohm rppd (RC, 12 um) in its collector. c2c_tb at tt printed c2c_vce_q2_max_v = 1.69 V, over the
kit's 1.6 V vce_max for npn13G2, and colder corners would add about 0.1 V more.

Cause: Q2's emitter sits two Vbe below the input, so its Vce is vcc - Vin + Vbe1 + Vbe2 - Ic2 RC,
about 1.3 to 1.6 V static (the input's 250 mV swing moves it) plus edge overshoot, with only
0.23 V dropped in RC.

Fix: RC lengthened to 32 um (about 8.4 kohm, 0.6 V at 72 uA). c2c_tb then printed Q2 Vce between
0.65 and 1.42 V (tt), 0.64 and 1.33 V (slow), 0.54 and 1.39 V (fast), transients included.
