# cml_latch / cml_latch_sel: decks with several of the new latches found no operating point

What failed: after the latches got their trim steering pairs, neutralising dummies and (in
cml_latch_sel) the new gate drive, decks holding several of them failed at the operating point
("Transient op failed, timestep too small" after gmin and source stepping): latch_sel_resel
at every corner, trim_lsb at fast for some codes, latch_tail with both latches at slow (each
latch alone converged). With self-heating off in the core HBTs (a scratch check, not a bench)
the same decks converged; the log showed an HBT's thermal node going to NaN.
Cause: not pinned down. Tying io pins to vcc or to q (reverse-biased steering devices) made it
worse; leaving them open (the cell biases them through RP1/RP2) did not cure it alone.
Stand-in (benches): latch_hyst and latch_sel_resel start their transients from zero (uic); the
tail benches hold one latch a deck. Open: the lane's own operating point with five of these
latches and their L2s was not run; a lane run may need the same start-up or a nodeset.
