* crestrx backplane channel: the project's own model of a board trace, no standard claimed.
*
* .subckt channel in_p in_n out_p out_n
*   Two uncoupled single-ended 50 ohm lines, one a side (the odd mode of a pair whose coupling
*   is neglected), so the differential insertion loss between 100 ohm differential
*   terminations equals the single-ended S21 of one side between 50 ohm terminations.
*   Reference: the global ground node 0 (used inside; the port list has no reference pin).
*
* One side (chan_side), from in to out:
*   Cpad 250 fF | half shunt | 100 RLGC sections (3 ps each, 0.3 ns) | lossless T line 1.7 ns | Cpad 250 fF
*   The ladder is its sections as series Z then shunt Y, with a half shunt at each end (so it
*   is symmetric, a pi ladder). It carries all of the loss and is kept electrically short;
*   the T line (ngspice T element, rel=10) carries the bulk delay. No LTRA, TXL or CPL.
*
* Values, per section. They are printed by channel/fit_channel.py (numpy) and typed in here
* rounded to 4 digits; tests/test_channel.py checks the result with ngspice.
*   R0  = 0.05 ohm      DC resistance: 5 ohm a side over the trace (project assumption).
*   Rsk || Lsk, k=0..4  skin effect: Re Z rises as sqrt(f). Corners Rsk/(2 pi Lsk) at 15 MHz,
*                       100 MHz, 700 MHz, 5 GHz, 35 GHz; the Rsk are a least-squares fit of
*                       Re Z to ks*sqrt(f) over 50 MHz-20 GHz (within 2.2 %).
*   Rdk + Cdk, k=0..4   dielectric loss across the section's C: Re Y rises as f. Same
*                       corners 1/(2 pi Rdk Cdk); least-squares fit of Re Y to kd*f over
*                       50 MHz-20 GHz (within 3.1 %).
*   ks, kd              one scale (line loss split 40 % conductor, 60 % dielectric at 5 GHz)
*                       solved so that |S21| at 5 GHz, pads and T line included, is 14.0 dB.
*   Lm = 133.6 pH, Cm = 35.27 fF  set so that the total L and C of a section at 5 GHz (Lm plus
*                       the skin branches' internal L, Cm plus the dielectric branches' C) are
*                       150 pH and 60 fF: 50 ohm and 3 ps a section at 5 GHz.
*   Cpad = 250 fF       board pad plus via barrel at each end of each side: the project's own
*                       assumption for a ball pad and a through via, lumped; no standard claimed.
*                       (The receiver's own 200 fF of ESD per side is in rx_pad, not here.)
* Fit figures (channel/fit_channel.py, ABCD cascade): IL 4.42 dB at 1 GHz, 14.00 at 5 GHz,
* 24.8 at 10 GHz, 48.3 at 20 GHz; the 100-section ladder differs from the distributed line of
* the same Z and Y by 0.10 dB and 0.34 ps at 10 GHz (0.68 dB, 1.2 ps at 20 GHz).
* Total delay about 2.0 ns (0.3 ns ladder + 1.7 ns T line).

* series Z of one section
.subckt chan_zs a b
R0  a  z1 0.05
Lm  z1 z2 133.6p
Rs0 z2 z3 0.04798
Ls0 z2 z3 509.1p
Rs1 z3 z4 0.07004
Ls1 z3 z4 111.5p
Rs2 z4 z5 0.2029
Ls2 z4 z5 46.12p
Rs3 z5 z6 0.5108
Ls3 z5 z6 16.26p
Rs4 z6 b  1.648
Ls4 z6 b  7.492p
.ends chan_zs

* shunt Y of one section
.subckt chan_ys a
Cm  a  0  35.27f
Rd0 a  d0 652.8k
Cd0 d0 0  16.25f
Rd1 a  d1 114.4k
Cd1 d1 0  13.91f
Rd2 a  d2 15.63k
Cd2 d2 0  14.55f
Rd3 a  d3 2307
Cd3 d3 0  13.80f
Rd4 a  d4 253.9
Cd4 d4 0  17.91f
.ends chan_ys

* half of chan_ys (admittance halved: C halved, R doubled), at each end of the ladder
.subckt chan_yh a
Cm  a  0  17.63f
Rd0 a  d0 1.306meg
Cd0 d0 0  8.127f
Rd1 a  d1 228.9k
Cd1 d1 0  6.954f
Rd2 a  d2 31.26k
Cd2 d2 0  7.274f
Rd3 a  d3 4614
Cd3 d3 0  6.899f
Rd4 a  d4 507.8
Cd4 d4 0  8.954f
.ends chan_yh

.subckt chan_sec a b
Xz a b chan_zs
Xy b chan_ys
.ends chan_sec

.subckt chan_sec10 a b
X1  a  n1 chan_sec
X2  n1 n2 chan_sec
X3  n2 n3 chan_sec
X4  n3 n4 chan_sec
X5  n4 n5 chan_sec
X6  n5 n6 chan_sec
X7  n6 n7 chan_sec
X8  n7 n8 chan_sec
X9  n8 n9 chan_sec
X10 n9 b  chan_sec
.ends chan_sec10

* one side: pad, 100 sections (9 x 10 + 9 + a last one with a half shunt), T line, pad
.subckt chan_side in out
Cpad1 in 0 250f
Xh1 in chan_yh
XA1 in s1  chan_sec10
XA2 s1 s2  chan_sec10
XA3 s2 s3  chan_sec10
XA4 s3 s4  chan_sec10
XA5 s4 s5  chan_sec10
XA6 s5 s6  chan_sec10
XA7 s6 s7  chan_sec10
XA8 s7 s8  chan_sec10
XA9 s8 s9  chan_sec10
XB1 s9 t1  chan_sec
XB2 t1 t2  chan_sec
XB3 t2 t3  chan_sec
XB4 t3 t4  chan_sec
XB5 t4 t5  chan_sec
XB6 t5 t6  chan_sec
XB7 t6 t7  chan_sec
XB8 t7 t8  chan_sec
XB9 t8 t9  chan_sec
XZ  t9 lad chan_zs
Xh2 lad chan_yh
T1  lad 0 out 0 Z0=50 TD=1.7n rel=10
Cpad2 out 0 250f
.ends chan_side

.subckt channel in_p in_n out_p out_n
Xp in_p out_p chan_side
Xn in_n out_n chan_side
.ends channel
