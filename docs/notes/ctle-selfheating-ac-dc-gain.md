# ctle: "DC gain" read from an AC sweep is wrong with the kit's HBT self-heating

What failed: frontend_ac.sp first took the CTLE's DC gain from the AC sweep at 100 kHz
(0.78 dB at tt) and the boost as gain(5 GHz) minus that. The DC-sweep bench
(frontend_dc.sp) gave 1.29 dB for the same circuit and operating point.

Cause: the kit's npn13G2 has self-heating on (selft=1; Nx=2: rth about 6 kK/W, cth about
0.8 pJ/K, a thermal pole near 30 MHz). Below that pole ngspice's AC result differs from both
the DC sweep and a transient: measured on the front end at tt, AC gives 0.78 dB flat from
100 Hz to 1 MHz, rising to 1.08 dB above 100 MHz; a DC sweep gives 1.29 dB and a 1 MHz,
20 mVpk transient gives 1.29 dB. With selft=0 on the HBT instances (a test copy only),
AC and DC agree (1.08 dB). So the AC linearisation of the thermal feedback is what is off,
not the DC. Above about 300 MHz the thermal node is frozen and AC, DC-free effects agree.
It made the boost read 0.5 dB high at every code.

Fix: the DC gain in frontend_ac.sp is now a true DC transfer (a DC sweep of a small
differential current into the CTLE pins), and boost = AC gain at 5 GHz minus that. The
AC gain at 100 kHz is printed only for reference (ac_gain_100k_c0_db). Any HBT block bench
that takes a "DC" or low-frequency gain from an AC sweep is exposed to the same error:
take it from `dc` or a slow transient.
