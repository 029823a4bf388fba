# tap_dac: an LSB too coarse for the channel's h1 (the taps over-cancelled)

**What failed.** In the first lane, tap 1 = 26 subtracted about 1.7 times the channel's h1: the
linear h1 at the summer output was 23.6 mV at tt, 34.6 mV slow and 18.5 mV fast, only 7 LSB of
the 3.24 mV tap LSB at tt (tap_dac's 30 uA times the summer's 110 ohm), so a handful of codes
spanned the whole useful range and the hand codes sat far above it.

**Cause.** The LSB had been sized for tap weights up to 0.6 of a 400 mVppd main cursor, not for
the channel's h1 with the CTLE in front.

**Fix.** I_lsb is now 15 uA (tap_dac's reference diode has 20 fingers of 5 uA instead of 10 of
10 uA) and the summer's load 88 ohm, so the LSB at the data latch's input is 1.36 mV tt, 1.42 mV
slow, 1.32 mV fast (dfe_loop's tap-1 step over 62 codes; schematic) and the range +-41 .. 44 mV.
With the summer's gain now 0.43 - 0.48 (sum_main) instead of about 0.78, h1 at the summer output
scales to about 14 mV tt, 19 mV slow, 11 mV fast: 10, 13 and 8 codes, inside the +31 range with
room for the CTLE codes that give more h1, at 1.3 - 1.4 mV a step. (The h1 figures were scaled
by the gain ratio, not measured again through the channel.)
