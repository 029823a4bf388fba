# The whole lane simulated too slowly

What failed: the first whole-lane transient (schematic, typical corner) took 15 CPU minutes
for 64 bits, about 14 s a bit, where a lane should cost about a second a bit; 448 bits would
have taken close to two hours a corner.

Cause: the lane held 3,786 PSP MOSFETs (OSDI models, expensive to evaluate) and 344 HBTs, and
2,600 of the MOSFETs were the eight standard-cell deserialisers and their word counter
(sg13g2_dfrbpq_1 flip-flops and sg13g2_mux2_1 load muxes). Each time point cost about 0.25 s
at a mean step of 1.8 ps (the bench had capped the step at 2 ps).

Fix: the deserialiser and word counter became transistor-level TSPC cells (deser4 86 MOS,
wordclk 28 MOS; 716 MOS for the eight and the counter against 2,616), the lane deck uses KLU
(`.option klu`, 1.4 times faster on a 0.6 ns test) and a 5 ps step cap (the kit's 5 GHz clock
edges still set the step where they move). `.option rshunt=1e9` (1 Gohm from each node to
ground) stays: without it the whole lane's operating point had failed.

Later (2026-12-19): with deser4 and wordclk as static flip-flops (100 and 34 MOS; 834 MOS for the
eight and the counter), a 380-bit lane run at tt (schematic, the committed data-path cells, hand
codes, two-step start) took 35 s for the first operating point and 26.3 minutes for the
transient, 4.2 s a bit in all under a load of about 7 on 8 cores: 0 errors in 288 bits compared,
eye 221 mVppd / 0.93 UI, 10.58 pJ/bit.
