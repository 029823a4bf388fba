# dfe_loop: tap 1 settles in 85 ps at slow on c63699c's latch cells (limit 80 ps)

**What failed.** `signoff sim signoff/crestrx_dfe.toml dfe_loop --corner slow --out
build/signoff/dfe1_slow` (2026-12-19 12:41 UTC, schematic, the command bench with the partitioned
start of docs/notes/dfe_loop-partitioned-start.md): tap1_loop_ps = 85.3 (rise 85.3, fall 85.3),
over the locked 80 ps. tt gives 68.4 and fast 53.5 (met). On 0f28584, with the older latch
cells, the same circuit gave 45.7 / 48.8 / 37.5 ps (tt / slow / fast).

**What the waveforms show (slow, the decision at 1.03 ns).** D_o's output (vqdo) crosses half
its swing about 28 ps after its clock's crossing; tap_sel e's output (vt1) is within 1 % of its
end value by 60 ps. The summer's output (vse) and D_e's latch input behind lat_in1 (vde) then
overshoot: vde peaks at 53 mV 50 to 60 ps after the crossing, against a held value of 47 mV, and
comes back into the 5 % band (+-4.4 mV) only at 85 ps. The figure is set by that slow tail, not by
the latch's clock-to-output time. The same run with self-heating off (a diagnostic by hand,
build/try/diag_slow, the kit's HBT cards at selft = 0 in the run too; not a figure) gives
85.5 ps: the tail is electrical, not thermal.

**Cause.** Not found. Only cml_latch, cml_latch_sel and trim_dac changed since 0f28584, so the
change is in what D_o drives into tap_sel e (its swing and edges, its trim steering pairs and
neutralising dummies on the emitters) or in what D_e's input stage loads lat_in1 with. The
overshoot and tail appear at the summer's output, after tap_sel, which points at a slow node in
the tap-1 path (the tap pairs' emitters on the tap DAC's output, see
docs/notes/dfe_sum-floating-tap-emitters.md) excited by a faster or larger step than before.

**Fix.** Open, for the latch cells' owner (the cells and the bench's loads were not changed
here). The check is this bench at slow (about 8 minutes).

**Update (2026-12-19, branch dfe2).** Cause found: the latches' Nx=2 neutralising dummies feed
D_e's (and E_e's, the spare's) own output swing back in phase onto its input, and tap_dac's
output capacitance on the tap pair's emitter is recharged through the pair while tap_sel's
output completes its slow swing (docs/notes/dfe_loop-slow-tail-cause.md). Three changes tried,
none kept (docs/attempts/tap1_loop-1.md .. -3.md): Nx=1 dummies 72.5 ps at slow but latch_hyst
4.4 / 6.4 mV tt / slow; Nx=1 in the first latches only 71.2 ps but 2.2 mV at slow; tap_dac's
cascodes halved 57.4 ps tt (sign-off run) and 71.6 ps slow (scratch), but the bench's start has no
operating point at slow with it.
