# trim_dac: output compression, unequal load, and the lev range

What failed (1): with 10 um hv cascodes and 2u/1u lv units, trim code 31 gave 158 uA instead
of 31 x 5.84 uA = 181 uA, and lev code 63 only 815 uA of 1.4 mA.
Cause: the hv NMOS cascode (gate at vdd) needs about 0.95 V of Vgs at 160 uA, so the summing
node fell to 0.24 V and the units, short and in weak inversion, lost current with Vds.
Fix: cascodes 20 um (trim) and 20 um (lev), units 2u/2u. Trim code 31 now 174 uA (tt).

What failed (2): the cascode drains sit on the latch outputs. With MCP + MCL on io_p and only
MCN on io_n the load was unequal; latch_ff (L1 with its DAC) failed at +-5 mV at slow.
Fix: MDN, an off hv NMOS like MCL, on io_n: 18.8 / 17.8 fF at io_p / io_n (hand ac check at
slow). latch_ff at slow still fails at +-5 mV (7 of 40 bits) with the DAC attached and passes
at 10 mV and above: the extra 18 fF per side slows the latch's reset. Open.

Open (contract): lev LSB is 4 trim LSB (23.5 uA, 4.4 mV tt) as asked, but a current sunk at
the latch output can only move the threshold while it is below the latch's 1 mA tail: lev
reaches 167 mV (tt), 106 mV (slow, compressed) and at fast code 63 sinks more than the tail can
balance (no threshold). Linearity: to code 24 (88-93 mV) at tt and fast; at slow the lev
threshold is already 12 % low at code 8 (35 mV) and 27 % low at 16 (59 mV). Beyond about
0.4 mA the extra drop on q_p is estimated (not measured) to push the hold-pair Vce under 0.4 V.
