# bias: outputs 2-5 % high at tt and fast (open)

What failed: bias_tb printed every output at 102.1-102.3 uA (tt), 98.5-100.3 uA (slow) and
104.4-104.8 uA (fast) for the bench's 100 uA reference, with bias_core's NMOS mirror at 10 um / 2 um.

Cause (suspected, not isolated by a separate run): the reference copy runs MN2 at Vds = vbp
(0.59-0.76 V) against MN1's 0.47-0.61 V, and at fast the reference cascode MPC1 has only about
0.16 V of Vsd (vbp 0.76 V, vbpc 0.42 V at vdd 1.26 V), close to its saturation edge, so MP1's Vsd
no longer equals the outputs'.

Tried: MN1/MN2/MN3 lengthened to 4 um (W doubled): fast moved only from 104.8 to 104.5 uA, so the
NMOS channel-length modulation is not the main part. Not yet tried: an NMOS cascode on MN2 whose
drain matches MN1, or a vbpc that tracks vdd less (MP3 narrower). Left open at the end of the
session; the outputs stay within +4.6 / -1.6 % of 100 uA over tt, slow and fast.
