# ctle: the boost steps of the binary capacitor array were uneven

What failed: with the first array (cap_cmim unit 12 x 12 um, 218 fF a side, binary to 15
units) the 5 GHz boost rose 1.7 dB from code 0 to code 1 and only 1.2 dB over the last seven
codes: most of the code range gave almost the same boost, so the code steps were wasted where
the logic would search.

Cause: the array's capacitance is linear in the code, and at 5 GHz the emitter network
Re || C was already past its zero from code 1 on (omega Re C/2 about 0.5 at code 1 and 7.5 at
code 15), where the boost grows only as log(C) and then saturates against the switch
resistance and the HBTs' re.

Fix: a smaller unit, 9 x 9 um (0.56 of the area), and switches 2.8 um a unit (the same R_on C,
so the same switch pole), so that code 15 sits near omega Re C/2 = 4 and the codes use more
of the rising part of the curve. The boost at code 15 stays over 6 dB with over 1.2 dB of
margin at slow. Result (frontend_ac.sp, `signoff sim signoff/crestrx.toml ctle`, schematic,
boost at 5 GHz over the DC transfer): at tt the steps run from 0.90 dB (code 0 to 1) and
0.92 dB (1 to 2) down to 0.19 dB (14 to 15), and codes 9 to 15 span 1.56 dB (the first cut:
1.7 dB and 1.2 dB); boost_high 7.51 / 7.24 / 7.35 dB and boost_low -0.07 / 0.03 / -0.15 dB at
tt / slow / fast. Every code's boost is in the cell's comment. The steps still shrink with the
code: a binary array cannot make the boost linear in dB, since its capacitance is linear in
the code; a smaller unit still would spread them more but take code 15 towards the 6 dB row.
