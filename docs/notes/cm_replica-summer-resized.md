# cm_replica: 30 to 90 mV off the summer after dfe_sum and tap_dac were resized

What failed: the first replica_cm run put the replica's common mode 5 mV (codes 0) to 89 mV
(codes -32/-32) below the summer's.

Cause: dfe_sum had been resized meanwhile (loads 110 -> 88 ohm a side, main tail 18 -> 21 units,
bleed resistors on the tap emitters) and tap_dac's LSB had halved (30 -> 15 uA), while the replica
still carried a third of the old currents. A first fix that mirrored the main copy from the tap
reference was 8 % high (a different current density from the summer's own tail).

Fix: the replica's sizes are derived from dfe_sum's and tap_dac's netlists (a third of each
current, the same units and densities: load unit m=2 + m=4, 7 of 21 tail units on their own
100 uA diode, one LSB unit where tap_dac has three, a bleed of 4/3 of one dfe_sum bleed), and the
main copy's drain was brought to the summer's tail-drain level (within 11 mV at codes 0). After
it: 1.80 mV worst at tt, 2.40 slow, 1.36 fast (replica_cm). A further resize of dfe_sum or
tap_dac needs the replica resized the same way.
