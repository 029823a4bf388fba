# ctle: boost at code 0 too high from the split tails' drain capacitance

What failed: the first ctle sizing (tails 25 x (10/1 um, ng=2) lv NMOS behind 100 ohm rppd,
emitter resistor 180 ohm, switches 6 um per unit) boosted 1.8 dB at 5 GHz at code 0 (tt),
against a limit of 1 dB. With the switched-capacitor array disconnected it still boosted
1.3 dB; with ideal tail currents it boosted 0.06 dB.

Cause: with split tails each emitter sees its tail's drain capacitance to vss (about 90 fF for
250 um of drain width; the 100 ohm series rppd isolates it little at 5 GHz). For the
differential signal two such capacitors in series act as a capacitor between the emitters, in
parallel with the switched array: a zero that no code switches off. The off switches add the
rest (their junctions, in series with the array's capacitors).

Fix: tails made 25 x (2/0.3 um) (46 fF at the drain; the ib diode 2/0.3 um still sits at
0.70 V at slow, under the contract's 0.75 V), emitter resistor lowered to 147 ohm (less
boost per farad of parasitic, and the DC gain rose from -0.4 dB to +0.8 dB), switch units
4 um, ng=1 (about 1 fF/um off-state). The array's unit was raised to 10 x 10 um to keep
code 15 at 8.3 to 8.8 dB. Result (frontend_ac.sp): code 0 boost 0.52 / 0.49 / 0.57 dB at
tt / slow / fast.
