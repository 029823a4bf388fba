# cml_latch: sensitivity runs that made no sense (HBT self-heating)

What failed: latch_clk2q's sensitivity loop (data toggling every period, q checked at the end
of each hold) gave non-monotonic results: at fast, 5 mV and 3 mV failed (q stuck in one state)
while 2 mV and 0.5 mV passed.

Cause: the kit's npn13G2 model has self-heating on (selft=1): for Nx=1, rth = 11.3 kK/W and
cth = 0.43 pJ/K, a 5 ns thermal time constant. A hold device on at 1 mA and 0.6-0.7 V Vce runs
about 7 K hotter, about 10 mV of Vbe. The deck's operating point was computed with the latch
holding, so one hold device started hot and the latch favoured that state by several mV for
nanoseconds. Rerunning the same deck with selft=0 on the latch's HBTs (a hand check in a scratch
folder, not a project bench) resolved 0.5 mV at fast, which confirmed the cause.

Fix (bench): the clock starts with the latch transparent and the data at zero, so the
operating point is thermally balanced, and 1.2 ns of 50 mV data precede the small amplitude.
After that fix: smallest input resolved to 80 % of full swing, 1.0 mV tt, 5 mV slow (2 mV
gives the right sign), 0.5 mV fast.

What stays (design, open): the memory is real in the model. After a long run of identical
decisions (comparable to 5 ns) the latch is biased towards the held state by a few mV. PRBS7 at
5 Gb/s per half has runs of at most a few bits, and latch_ff passes at 5 mV (without its trim
DAC) at every corner, but a long-run pattern would show it. Larger Nx in the hold pair lowers
rth (about Nx^-0.9) at the cost of capacitance; not tried.

Later: the memory was measured as hysteresis with the latch's real load (latch_hyst), split into
an L2 kick-back part and a hold-pair self-heating part, and cured in the cell:
cml_latch-hysteresis-kickback-and-heating.md.
