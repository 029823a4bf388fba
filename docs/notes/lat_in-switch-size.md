# lat_in: wide series switches cost more delay than they saved

What failed: the first lat_in used 30 um / 0.4 um hv PMOS series switches (R_on about 220 ohm).
latin_sw at tt: 83 fF added at the summer node and 28 ps of added delay with the summer's
250 ohm source, against 4.5 fF of latch input (the degenerated pair).

Cause: the hv PMOS has R_on x W of about 6.5 kohm.um at Vgs = -2.3 V and about 1.4 fF/um of
capacitance per switch, and each side carries an on switch and an off switch. The delay is
about 250 ohm x C_added + R_on x (latch + wire + switch output C): the first term grows with
W, the second falls with it; with a latch input this small the optimum is near W = 8-10 um.

Fix: 10 um / 0.4 um (ng=2) series switches, 2 um cal switches: added capacitance 35 fF, added
delay 21 ps tt, 27 ps slow, 18 ps fast, R_on 600-710 ohm tt (850-1000 slow) over the
2.2-2.45 V signal range. Still a large share of the 100 ps DFE loop: an lv PMOS with its gate
driven to about vcc - 1.2 V (all its voltages within 1.32 V) would have a few times less R x C;
not built (it needs a vcc - 1.2 V gate rail).

Bench note: with the latch's pd pin tied straight to ground the operating points after
`reset` did not converge in this deck; pd through 1 kohm (as in the other benches) converged.

Superseded: the lane now uses lat_in1 (one input) for the four regular positions, with lv PMOS
switches gated from a divider rail at about vcc - 1.2 V (latin_sw: 11.8 fF added, 7.8 ps at tt).
